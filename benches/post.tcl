# Bench measurement helpers

source [file join [file dirname [file dirname [file normalize [info script]]]] tool number.tcl]

namespace eval ::post {}

# The lines of a data file of a run that are not blank, as a flat list of
# line number and text; a missing file raises an error
proc ::post::lines {path} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] ne ""} {
            lappend lines $number $line
        }
    }
    return $lines
}

# The columns of one file that ngspice's wrdata wrote
#
# wrdata writes each vector as a pair of columns, the scale (frequency,
# time or the swept value) and the vector's value. Returns the scale and one
# list for each vector, as {scale {values ...}}. A missing file, a line of
# an odd count of fields, a field that is not a finite decimal number, pairs that
# disagree on the scale, a change in the count of vectors and a scale that
# does not increase all raise an error, so that no figure comes of them.
proc ::post::columns {path} {
    set scale {}
    set columns {}
    foreach {number line} [lines $path] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 2 || [llength $fields] % 2} {
            error "$path line $number: expected pairs of scale and value, got '$line'"
        }
        foreach field $fields {
            if {![number::is_real $field]} {
                error "$path line $number: '$field' is not a number"
            }
        }
        set fields [lmap field $fields {scan $field %g}]
        set x [lindex $fields 0]
        foreach {point value} $fields {
            if {$point != $x} {
                error "$path line $number: the vectors disagree on the scale"
            }
        }
        if {[llength $scale] && [llength $columns] != [llength $fields] / 2} {
            error "$path line $number: the number of vectors changes"
        }
        if {[llength $scale] && $x <= [lindex $scale end]} {
            error "$path line $number: scale value $x does not increase"
        }
        if {![llength $scale]} {
            set columns [lrepeat [expr {[llength $fields] / 2}] {}]
        }
        set index 0
        foreach {point value} $fields {
            lappend column($index) $value
            incr index
        }
        lappend scale $x
    }
    set index 0
    foreach unused $columns {
        lset columns $index $column($index)
        incr index
    }
    return [list $scale $columns]
}

# Run a measurement on the words of its command line and exit
#
# signoff runs a script after each run of its deck with SIGNOFF_DIR set to
# the run folder; by hand the folder is the first argument. name is the
# script's name for messages, usage its usage line, and extra the words it
# takes after the folder, at most. command is called with the folder and the
# extra words; any error exits 1 with its message, and a wrong call exits 2.
proc ::post::main {name usage extra command argv} {
    if {[llength $argv] > 1 + $extra} {
        puts stderr "usage: $usage"
        exit 2
    }
    if {[llength $argv]} {
        set argv [lassign $argv dir]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        puts stderr "$name: give the run folder or set SIGNOFF_DIR"
        exit 2
    }
    if {[catch {{*}$command $dir {*}$argv} message]} {
        puts stderr "$name: $message"
        exit 1
    }
    exit 0
}

# The folder, header and netlist that signoff gives a command bench, as a
# list; a missing variable raises an error
proc ::post::command_env {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    list $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)
}

# Run a project deck as a command bench does: write NAME.sp in the run
# folder with the title line given, signoff's header, the netlist given and
# the deck's lines after its title, its bias include taken from the
# project's root; run ngspice there and stop when it fails or its log holds
# an error
proc ::post::run_deck {root deck dir name title header netlist} {
    set fh [open [file join $root $deck]]
    set lines [split [read $fh] \n]
    close $fh
    set text [list $title ".include $header" ".include $netlist"]
    foreach line [lrange $lines 1 end] {
        if {$line eq ".include design/memcap/bias.spice"} {
            set line ".include [file join $root design memcap bias.spice]"
        }
        lappend text $line
    }
    set fh [open [file join $dir $name.sp] w]
    puts $fh [join $text \n]
    close $fh
    set previous [pwd]
    cd $dir
    try {
        set code [catch {exec ngspice -b $name.sp > $name.log 2>@1}]
    } finally {
        cd $previous
    }
    set fh [open [file join $dir $name.log]]
    set log [read $fh]
    close $fh
    if {$code || [regexp -line {^.*(Error|error:|aborted|no such vector).*$} $log]} {
        error "ngspice failed on $deck; see [file join $dir $name.log]"
    }
}
