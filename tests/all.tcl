# Test runner

set root [file dirname [file dirname [file normalize [info script]]]]
set folder [file join $root tests]
set started [clock milliseconds]
fconfigure stdout -buffering line

# Read the listed misses
set misses [dict create]
set fh [open [file join $folder misses.txt]]
foreach line [split [read $fh] \n] {
    if {[string trim $line] eq ""} {
        continue
    }
    set reason "no reason given"
    lassign [split $line \t] name text
    if {[string trim $text] ne ""} {
        set reason [string trim $text]
    }
    dict set misses [string trim $name] $reason
}
close $fh

set passed 0
set failed 0
set blocking 0
set ran {}

foreach file [lsort [glob -nocomplain -directory $folder *.test]] {
    set tail [file tail $file]
    puts "running $tail"

    # Run the file in its own tclsh and follow tcltest's verbose output
    set command [list [info nameofexecutable] $file -verbose {start pass skip body error} 2>@1]
    set chan [open |$command r]
    set names_passed {}
    set names_failed {}
    set summary {}
    while {[gets $chan line] >= 0} {
        puts $line
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            lappend names_passed $name
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            if {$name ni $names_failed} {
                lappend names_failed $name
            }
        } elseif {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total pass skip fail]} {
            set summary [list $pass $fail]
        }
    }
    set status 0
    if {[catch {close $chan} message]} {
        set status 1
    }

    # Count a file that stops early as one failure
    if {![llength $summary]} {
        puts "$tail stopped before its summary: $message"
        incr passed [llength $names_passed]
        incr failed [expr {[llength $names_failed] + 1}]
        incr blocking
    } else {
        lassign $summary pass fail
        incr passed $pass
        incr failed $fail
    }

    # Sort failures into listed misses and real failures
    foreach name $names_failed {
        lappend ran $name
        if {[dict exists $misses $name]} {
            puts "listed miss: $name: [dict get $misses $name]"
        } else {
            puts "FAILED: $name"
            incr blocking
        }
    }
    foreach name $names_passed {
        lappend ran $name
        if {[dict exists $misses $name]} {
            puts "listed miss passed: $name: [dict get $misses $name]"
        }
    }
    if {[llength $summary]} {
        puts "$tail: [lindex $summary 0] passed, [lindex $summary 1] failed"
    }
}

# Report listed misses that no file ran
dict for {name reason} $misses {
    if {$name ni $ran} {
        puts "listed miss not run: $name: $reason"
    }
}

puts [format "run time %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
puts "$passed passed, $failed failed"
exit [expr {$blocking ? 1 : 0}]
