# Shared test helpers

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$::argv
fconfigure stdout -buffering line

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch_folders {}
set scratch_count 0

# Make an empty folder with a unique name
proc scratch {} {
    global scratch_folders scratch_count
    set base /tmp
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    }
    set path [file join $base mobcap-tests-[pid]-[clock milliseconds]-[incr scratch_count]]
    file mkdir $path
    lappend scratch_folders $path
    return $path
}

# Remove the folders made by scratch
proc remove_scratch {} {
    global scratch_folders
    foreach path $scratch_folders {
        file delete -force $path
    }
    set scratch_folders {}
}

# Run a command and return its exit code and its output, stderr included
proc run {args} {
    set code 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            return -code error $output
        }
        set code [lindex $status 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# Whether a value lies within a share of a target
proc near {value target share} {
    if {![string is double -strict $value]} {
        return 0
    }
    expr {abs($value - $target) <= $share * abs($target)}
}

# Print the output of a command, indented
proc show {output} {
    foreach line [split [string trimright $output \n] \n] {
        puts "  $line"
    }
}

proc read_text {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

proc write_text {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# Replace one line of a text file (counted from 0)
proc replace_line {path row text} {
    set lines [split [string trimright [read_text $path] \n] \n]
    lset lines $row $text
    write_text $path "[join $lines \n]\n"
}

# A copy of a project file, in a new folder, with one text replaced
proc edited_copy {name old new} {
    set text [read_text [file join $::root $name]]
    if {[string first $old $text] < 0} {
        error "$name no longer holds '$old'"
    }
    set path [file join [scratch] [file tail $name]]
    write_text $path [string map [list $old $new] $text]
    return $path
}

proc bad_design {old new} {
    edited_copy spec/memcap.toml $old $new
}

proc bad_sizes {old new} {
    edited_copy design/memcap/sizes.tcl $old $new
}

# Kit root and figure lines, as the case deck runner reads them
source [file join $root tests deck.tcl]
interp alias {} pdk_root {} deck::kit
interp alias {} figures {} deck::figures

# A figure of a dict, or the word missing
proc figure {figures name} {
    expr {[dict exists $figures $name] ? [dict get $figures $name] : "missing"}
}

# A base folder holding the ideal stand-in VDTA with texts replaced, and the
# committed bias file
proc ideal_base {replacements} {
    global cases root
    set base [scratch]
    file mkdir [file join $base netlist] [file join $base design memcap]
    write_text [file join $base netlist vdta.spice] \
        [string map $replacements [read_text [file join $cases vdta_ideal.spice]]]
    file copy [file join $root design memcap bias.spice] [file join $base design memcap bias.spice]
    return $base
}
