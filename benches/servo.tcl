# servo: phase margin of the Z servo's loop with RESET asserted
#
# As a signoff command it copies the cells of $SIGNOFF_NETLIST into the run
# folder with the loop broken at the gate of the servo's output stage: in
# the memcap cell, every output-stage finger (XOP_*) whose gate is the held
# state S has its gate moved to SX, and SX is joined to S by 1 GH and driven
# from an AC source through 1 F (benches/servo.sp). These two elements are
# in the bench's copy only. It then runs benches/servo.sp on that copy and
# reads its two data files. By hand it reads the data files of a run folder:
#   tclsh benches/servo.tcl FOLDER
# For each V_BS end the loop gain T = -v(S)/v(SX) is read at every
# frequency; where |T| passes through 1 the phase margin is 180 degrees
# plus the phase of T, unwrapped from the lowest frequency, and the least
# margin over every such crossing is that end's figure. A loop whose phase
# at the lowest frequency is more than 45 degrees outside 0 to -90 degrees
# does not oppose a slow error as the servo must (at an operating point
# where a stage is cut off or the loop is latched), and gives no figure.

set here [file dirname [file normalize [info script]]]
source [file join $here post.tcl]

namespace eval servo {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pi 3.14159265358979
    # the cell whose loop is broken, the prefix of its output stage's
    # fingers, the net they leave and the net they move to
    variable cell memcap
    variable prefix XOP_
    variable held S
    variable broken SX
    # negative feedback with at most one integrator gives a phase from 0 to
    # -90 degrees at the lowest frequency; a loop whose phase there is more
    # than this many degrees outside that range is not judged
    variable phase_above 45
}

# The text of a netlist with the servo loop of the memcap cell broken at the
# output stage's gates; a netlist without that cell, its end or such a
# finger, or one that already uses the new net, raises an error
proc servo::broken {text} {
    variable cell
    variable prefix
    variable held
    variable broken
    set lines {}
    set inside 0
    set found 0
    set moved 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [string equal -nocase [lindex $words 1] $cell]} {
            set inside 1
            set found 1
        } elseif {$inside && [string equal -nocase [lindex $words 0] .ends]} {
            if {!$moved} {
                error "the $cell cell has no finger $prefix* with its gate on $held"
            }
            lappend lines "* loop broken at the output stage's gates by benches/servo.tcl" \
                "LSERVO $held $broken 1G" "CSERVO $broken INJECT 1" "VSERVO INJECT 0 dc 0 ac 1"
            set inside 0
        } elseif {$inside} {
            if {[lsearch -exact -nocase [lrange $words 1 end] $broken] >= 0} {
                error "the $cell cell already uses the net $broken"
            }
            if {[string match -nocase "$prefix*" [lindex $words 0]]} {
                if {![string equal -nocase [lindex $words 2] $held]} {
                    error "finger [lindex $words 0] of the $cell cell has its gate on [lindex $words 2], not $held"
                }
                set words [lreplace $words 2 2 $broken]
                set line [join $words " "]
                incr moved
            }
        }
        lappend lines $line
    }
    if {!$found} {
        error "the netlist has no $cell cell"
    }
    if {$inside} {
        error "the $cell cell has no .ends"
    }
    return [join $lines \n]
}

# Phase margin in degrees and the frequency in Hz of the crossing of |T|
# through 1 that gives the least margin, from frequencies and the real and
# imaginary parts of T
proc servo::margin {frequencies reals imaginaries} {
    variable pi
    variable phase_above
    if {[llength $frequencies] < 2 || [llength $reals] != [llength $frequencies]
            || [llength $imaginaries] != [llength $frequencies]} {
        error "the loop gain needs two or more frequencies with a real and an imaginary part each"
    }
    set magnitudes {}
    set phases {}
    foreach re $reals im $imaginaries {
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0} {
            error "the loop gain is 0 at a frequency"
        }
        set phase [expr {atan2($im, $re) * 180 / $pi}]
        if {[llength $phases]} {
            set previous [lindex $phases end]
            while {$phase - $previous > 180} {
                set phase [expr {$phase - 360}]
            }
            while {$phase - $previous < -180} {
                set phase [expr {$phase + 360}]
            }
        }
        lappend magnitudes $magnitude
        lappend phases $phase
    }
    set first [lindex $phases 0]
    if {$first > $phase_above || $first < -90 - $phase_above} {
        error [format "the phase of T is %.1f degrees at the lowest frequency %.4g Hz, so the loop does not oppose a slow error there and has no margin to judge" \
            $first [lindex $frequencies 0]]
    }
    if {[lindex $magnitudes 0] < 1} {
        error [format "|T| is %.4g, below 1, at the lowest frequency %.4g Hz, so the loop has no crossover to judge" \
            [lindex $magnitudes 0] [lindex $frequencies 0]]
    }
    set least ""
    for {set i 0} {$i < [llength $frequencies] - 1} {incr i} {
        set m0 [lindex $magnitudes $i]
        set m1 [lindex $magnitudes $i+1]
        if {($m0 >= 1) == ($m1 >= 1)} {
            continue
        }
        set share [expr {log($m0) / (log($m0) - log($m1))}]
        set f0 [lindex $frequencies $i]
        set f1 [lindex $frequencies $i+1]
        set frequency [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
        set phase [expr {[lindex $phases $i] + $share * ([lindex $phases $i+1] - [lindex $phases $i])}]
        set pm [expr {180 + $phase}]
        if {$least eq "" || $pm < [lindex $least 0]} {
            set least [list $pm $frequency]
        }
    }
    if {$least eq ""} {
        error [format "|T| stays at 1 or above up to %.4g Hz, so the loop has no crossover to judge" \
            [lindex $frequencies end]]
    }
    return $least
}

# Margin and crossover of one data file
proc servo::end_figures {path} {
    lassign [post::columns $path] frequencies columns
    if {[llength $columns] != 2} {
        error "$path holds [llength $columns] vectors, not the real and imaginary parts of T"
    }
    if {[lindex $frequencies 0] <= 0} {
        error "$path: the frequencies are not above 0"
    }
    margin $frequencies {*}$columns
}

# Print the figures of both ends of a run folder: each end's margin and
# crossover, then pm_deg, the smaller margin
proc servo::report {dir} {
    set least ""
    foreach end {low high} {
        lassign [end_figures [file join $dir servo_$end.dat]] pm frequency
        puts [format "pm_%s_deg = %.4f" $end $pm]
        puts [format "fc_%s_khz = %.6g" $end [expr {$frequency / 1e3}]]
        if {$least eq "" || $pm < $least} {
            set least $pm
        }
    }
    puts [format "pm_deg = %.4f" $least]
}

# As a signoff command: break the loop in a copy of the netlist, run the
# deck in the run folder, then report
proc servo::command {} {
    variable root
    lassign [post::command_env] dir header netlist
    set fh [open $netlist]
    set text [read $fh]
    close $fh
    set cells [file join $dir servo_cells.spice]
    set fh [open $cells w]
    puts $fh [broken $text]
    close $fh
    post::run_deck $root benches/servo.sp $dir servo "* servo: the loop gain deck on the broken copy" $header $cells
    report $dir
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 1} {
        post::main servo {tclsh benches/servo.tcl [DIR]} 0 servo::report $argv
    } elseif {[llength $argv] == 0 && [info exists ::env(SIGNOFF_NETLIST)]} {
        if {[catch {servo::command} message]} {
            puts stderr "servo: $message"
            exit 1
        }
        exit 0
    } else {
        puts stderr "usage: tclsh benches/servo.tcl [DIR], or as a signoff command"
        exit 2
    }
}
