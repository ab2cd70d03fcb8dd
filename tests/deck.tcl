#!/usr/bin/env tclsh
# Case deck runner

namespace eval deck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # temperature in C and supply in V that a deck may run at, ends included
    variable ranges {temperature {-100 200} supply {0.1 3.6}}
    variable usage {usage: tclsh tests/deck.tcl DECK CORNER TEMP VDD [BASE]
  Runs a deck of tests/cases on the schematic VDTA at one corner, temperature
  (C) and supply (V). BASE is the folder whose netlist/vdta.spice and
  design/memcap/bias.spice the deck reads (default: the project's root).
  The run folder is build/decks/DECK-CORNER-TEMP-VDD, with -BASE added
  when BASE is given.}
}

source [file join $deck::root tool fit.tcl]

# the kit's root, as the tool finds it
interp alias {} deck::kit {} fit::kit

# Stop on a corner that is not the kit's, or a temperature or supply that is
# not a finite number inside its range
proc deck::point {corner temp vdd} {
    variable ranges
    if {$corner ni {tt ss ff sf fs}} {
        error "corner '$corner' is not one of tt ss ff sf fs"
    }
    foreach {name value} [list temperature $temp supply $vdd] {
        set number [number::real $value $name]
        lassign [dict get $ranges $name] low high
        if {$number < $low || $number > $high} {
            error "$name $value is outside $low to $high"
        }
    }
}

# Run a deck at one point in a folder of its own; return ngspice's output.
# A deck's first line is its title; the header that replaces it loads the
# kit's corner, sets the temperature and supply and includes the VDTA.
proc deck::run {deck corner temp vdd {base ""} {folder ""}} {
    variable root
    if {$base eq ""} {
        set base $root
    }
    set base [file normalize $base]
    if {![file readable $deck]} {
        error "deck $deck is missing"
    }
    foreach name {netlist/vdta.spice design/memcap/bias.spice} {
        if {![file readable [file join $base $name]]} {
            error "$base has no $name"
        }
    }
    point $corner $temp $vdd
    set lib [file join [kit] sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $lib]} {
        error "no kit library at $lib"
    }
    if {$folder eq ""} {
        set name [file rootname [file tail $deck]]-$corner-$temp-$vdd
        if {$base ne $root} {
            append name -[file tail $base]
        }
        set folder [file join $root build decks $name]
    }
    file delete -force $folder
    file mkdir [file join $folder init]
    puts stderr "ngspice: [file tail $deck] at $corner, $temp C, $vdd V[expr {$base ne $root ? " on [file tail $base]" : ""}]"

    # one thread, and includes found from the base folder
    set fh [open [file join $folder init .spiceinit] w]
    puts $fh "set num_threads=1"
    puts $fh "set ngbehavior=hsa"
    puts $fh "set ng_nomodcheck"
    puts $fh "setcs sourcepath = ( \$sourcepath '$base' )"
    close $fh

    # header in place of the deck's title line
    set fh [open $deck]
    set lines [split [read $fh] \n]
    close $fh
    set header [list "[lindex $lines 0], $corner, $temp C, $vdd V" \
        ".lib $lib $corner" ".temp $temp" ".param vdd=$vdd" \
        ".include [file join $base netlist vdta.spice]"]
    set fh [open [file join $folder run.sp] w]
    puts $fh [join [concat $header [lrange $lines 1 end]] \n]
    close $fh

    # run in the folder, so that written data stays there
    set previous [pwd]
    set saved [array get ::env SPICE_USERINIT_DIR]
    set ::env(SPICE_USERINIT_DIR) [file join $folder init]
    cd $folder
    try {
        set code [catch {exec ngspice -b run.sp 2>@1} output options]
    } finally {
        cd $previous
        unset ::env(SPICE_USERINIT_DIR)
        array set ::env $saved
    }
    set fh [open [file join $folder run.log] w]
    puts $fh $output
    close $fh
    if {$code} {
        error "ngspice failed on $deck at $corner, $temp C, $vdd V; see [file join $folder run.log]"
    }
    if {[regexp -line {^.*(Error|error:|aborted|no such vector).*$} $output line]} {
        error "ngspice reported '$line' on $deck; see [file join $folder run.log]"
    }
    return $output
}

# Figure lines of an output as a list of names and values, in the order
# printed. A name printed twice stays twice; dict commands read the last.
proc deck::figures {output} {
    set pairs {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        lappend pairs $name $value
    }
    return $pairs
}

# Reasons the loop latched at one V_BS end, empty when it held
#
# The loop has latched when V_C2 left V_BF0 by the limit or more, or when
# v_in came within the margin of a rail, at any time in the five periods
# after release. A missing or non-numeric figure is a reason too.
proc deck::latched {figures end vdd {limit_mv 200} {margin_v 0.1}} {
    set reasons {}
    set values {}
    foreach name [list vc2_dev_${end}_mv vin_peak_${end}_v] {
        if {![dict exists $figures $name]} {
            lappend reasons "$name is missing"
            continue
        }
        set value [dict get $figures $name]
        if {![number::is_real $value]} {
            lappend reasons "$name is not a number: '$value'"
            continue
        }
        dict set values $name [scan $value %g]
    }
    if {[llength $reasons]} {
        return $reasons
    }
    set deviation [dict get $values vc2_dev_${end}_mv]
    if {$deviation >= $limit_mv} {
        lappend reasons "V_C2 left V_BF0 by $deviation mV"
    }
    set peak [dict get $values vin_peak_${end}_v]
    if {$peak >= $vdd / 2.0 - $margin_v} {
        lappend reasons "v_in reached $peak V, within $margin_v V of the rail"
    }
    return $reasons
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 4 || [llength $argv] > 5} {
        puts stderr $deck::usage
        exit 2
    }
    lassign $argv path corner temp vdd base
    if {[catch {deck::run $path $corner $temp $vdd $base} output]} {
        puts stderr "deck: $output"
        exit 1
    }
    foreach {name value} [deck::figures $output] {
        puts "$name = $value"
    }
}
