# Servo loop-gain bench tests
#
# The margin cases use loop gains written here whose margins follow by hand;
# the netlist cases break a written memcap cell; the deck case runs the
# bench's command on the ideal stand-in of tests/cases/servo_ideal.spice.

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root benches servo.tcl]

# Real and imaginary parts of T = (w_u/s) / (1 + s/p) on a log grid, in Hz
proc one_pole {fu fp {from 100} {to 1e8} {per_decade 50}} {
    set fs {}
    set res {}
    set ims {}
    set count [expr {int(round(log10($to / $from) * $per_decade))}]
    for {set i 0} {$i <= $count} {incr i} {
        set f [expr {$from * 10 ** (double($i) / $per_decade)}]
        # T = (fu / (j f)) / (1 + j f/fp) = -j fu / (f (1 + j f/fp))
        set a [expr {$f / $fp}]
        set den [expr {$f * (1 + $a * $a)}]
        lappend fs $f
        lappend res [expr {-$fu * $a / $den}]
        lappend ims [expr {-$fu / $den}]
    }
    list $fs $res $ims
}

proc write_t {path fs res ims} {
    set lines {}
    foreach f $fs re $res im $ims {
        lappend lines [format "%.10e %.10e %.10e %.10e" $f $re $f $im]
    }
    write_text $path "[join $lines \n]\n"
}

test servo-margin-one-pole {one integrator and one pole at its unity frequency give 51.83 degrees at 0.786 fp} -body {
    lassign [servo::margin {*}[one_pole 1e5 1e5]] pm f
    puts [format "  margin %.3f deg at %.4g Hz" $pm $f]
    list [near $pm 51.83 0.005] [near $f 78600 0.01]
} -result {1 1}

test servo-margin-integrator {an integrator alone gives 90 degrees at its unity frequency} -body {
    lassign [servo::margin {*}[one_pole 1e5 1e12]] pm f
    list [near $pm 90 0.001] [near $f 1e5 0.01]
} -result {1 1}

test servo-margin-sign {the same loop gain of the other sign, positive feedback at the lowest frequency, fails} -body {
    lassign [one_pole 1e5 1e5] fs res ims
    servo::margin $fs [lmap v $res {expr {-$v}}] [lmap v $ims {expr {-$v}}]
} -returnCodes error -match glob -result {*does not oppose a slow error*}

test servo-margin-least-crossing {of two crossings the smaller margin is taken, in either order} -body {
    # |T| falls through 1 at 1 kHz, rises back at 10 kHz (phase -100) and
    # falls again at 100 kHz; the phases -60 and -130 of the two falls
    # come in both orders
    set a {{100 3 -60} {1e3 1 -60} {2e3 0.5 -60} {5e3 0.5 -100} {1e4 1 -100} {2e4 2 -100} {5e4 2 -130} {1e5 1 -130} {2e5 0.5 -130}}
    set b {{100 3 -130} {1e3 1 -130} {2e3 0.5 -130} {5e3 0.5 -100} {1e4 1 -100} {2e4 2 -100} {5e4 2 -60} {1e5 1 -60} {2e5 0.5 -60}}
    set result {}
    foreach points [list $a $b] {
        set fs {}; set res {}; set ims {}
        foreach point $points {
            lassign $point f m p
            lappend fs $f
            lappend res [expr {$m * cos($p * $servo::pi / 180)}]
            lappend ims [expr {$m * sin($p * $servo::pi / 180)}]
        }
        lappend result [format %.2f [lindex [servo::margin $fs $res $ims] 0]]
    }
    set result
} -result {50.00 50.00}

test servo-margin-unwrap {a phase past -180 degrees is unwrapped, giving a negative margin} -body {
    # three poles: T = 8 / (1 + s/w)^3 crosses at sqrt(3) w, phase -180 exactly
    set fs {}; set res {}; set ims {}
    for {set i 0} {$i <= 300} {incr i} {
        set f [expr {10 ** (2 + $i / 50.0)}]
        set x [expr {$f / 1e4}]
        # (1 + jx)^-3
        set m [expr {10.0 / (1 + $x * $x) ** 1.5}]
        set p [expr {-3 * atan($x)}]
        lappend fs $f
        lappend res [expr {$m * cos($p)}]
        lappend ims [expr {$m * sin($p)}]
    }
    lassign [servo::margin $fs $res $ims] pm f
    # |T| = 1 at x = sqrt(10^(2/3) - 1) = 1.908, phase -3 atan(1.908) = -186.8
    puts [format "  margin %.3f deg at %.4g Hz" $pm $f]
    list [expr {abs($pm - (180 - 3 * atan(sqrt(10 ** (2.0 / 3) - 1)) * 180 / $servo::pi)) < 0.3}] [expr {$pm < 0}]
} -result {1 1}

test servo-margin-positive-feedback {a phase at the lowest frequency just past 45 degrees above 0 or below -90 fails} -body {
    set result {}
    foreach degrees {45.5 -135.5 175} {
        set p [expr {$degrees * $servo::pi / 180}]
        lappend result [catch {servo::margin {100 1000} [list [expr {10 * cos($p)}] [expr {0.5 * cos($p)}]] \
            [list [expr {10 * sin($p)}] [expr {0.5 * sin($p)}]]} message] \
            [string match "*does not oppose*" $message]
    }
    set result
} -result {1 1 1 1 1 1}

test servo-margin-just-inside-phase {a phase at the lowest frequency just inside either bound is judged} -body {
    set result {}
    foreach degrees {44.5 -134.5} {
        set p [expr {$degrees * $servo::pi / 180}]
        lappend result [format %.1f [lindex [servo::margin {100 1000} [list [expr {10 * cos($p)}] [expr {0.5 * cos($p)}]] \
            [list [expr {10 * sin($p)}] [expr {0.5 * sin($p)}]]] 0]]
    }
    set result
} -result {224.5 45.5}

test servo-margin-below-one-at-start {|T| just below 1 at the lowest frequency has no crossover and fails} -body {
    servo::margin {100 1000} {0.999 0.5} {0 0}
} -returnCodes error -match glob -result {*below 1*no crossover*}

test servo-margin-just-above-one-at-start {|T| just above 1 at the lowest frequency is judged} -body {
    format %.1f [lindex [servo::margin {100 1000} {1.001 0.5} {0 0}] 0]
} -result 180.0

test servo-margin-no-crossing {|T| that never falls through 1 fails} -body {
    servo::margin {100 1000} {5 2} {0 0}
} -returnCodes error -match glob -result {*stays at 1 or above*}

test servo-margin-short {one frequency fails} -body {
    servo::margin {100} {5} {0}
} -returnCodes error -match glob -result {*two or more*}

test servo-margin-zero {a zero loop gain fails} -body {
    servo::margin {100 1000} {5 0} {0 0}
} -returnCodes error -match glob -result {*is 0*}

test servo-report-least-end {the smaller margin of the two ends is pm_deg, in either order} -body {
    set result {}
    foreach {low high} {1e5 1e12 1e12 1e5} {
        set dir [scratch]
        write_t [file join $dir servo_low.dat] {*}[one_pole 1e5 $low]
        write_t [file join $dir servo_high.dat] {*}[one_pole 1e5 $high]
        set out [exec tclsh [file join $root benches servo.tcl] $dir]
        regexp -line {^pm_deg = (\S+)$} $out -> pm
        lappend result [format %.1f $pm]
    }
    set result
} -result {51.8 51.8}

test servo-report-missing {a missing data file fails the bench} -body {
    set dir [scratch]
    write_t [file join $dir servo_low.dat] {*}[one_pole 1e5 1e5]
    lindex [run tclsh [file join $root benches servo.tcl] $dir] 0
} -result 1

test servo-report-garbled {a garbled line fails the bench} -body {
    set dir [scratch]
    write_t [file join $dir servo_low.dat] {*}[one_pole 1e5 1e5]
    write_t [file join $dir servo_high.dat] {*}[one_pole 1e5 1e5]
    set fh [open [file join $dir servo_high.dat] a]
    puts $fh "1e9 0.1 1e9 x"
    close $fh
    run tclsh [file join $root benches servo.tcl] $dir
} -match glob -result {1 *not a number*}

test servo-report-one-vector {a data file of one vector fails the bench} -body {
    set dir [scratch]
    write_t [file join $dir servo_low.dat] {*}[one_pole 1e5 1e5]
    write_text [file join $dir servo_high.dat] "100 1\n1000 0.1\n"
    run tclsh [file join $root benches servo.tcl] $dir
} -match glob -result {1 *1 vectors*}

set cell ".subckt memcap IN VBS IBIAS RESET GND VDD VSS
XOP_1 OD S OC VSS m
XOP_2 OD S OC VSS m
XON_1 Z IBIAS OC VSS m
.ends"

test servo-broken-moves-gates {the output stage's gates move to SX and the break is added before .ends} -body {
    set text [servo::broken "* top\n.subckt other A S\nXOP_1 A S A A m\n.ends\n$cell"]
    list [regexp -all {XOP_\d OD SX OC VSS m} $text] [regexp {XOP_1 A S A A m} $text] \
        [regexp {LSERVO S SX 1G\nCSERVO SX INJECT 1\nVSERVO INJECT 0 dc 0 ac 1\n.ends$} $text]
} -result {2 1 1}

test servo-broken-no-cell {a netlist without the memcap cell fails} -body {
    servo::broken ".subckt vdta A B\n.ends"
} -returnCodes error -result {the netlist has no memcap cell}

test servo-broken-no-ends {a memcap cell without .ends fails} -body {
    servo::broken [string map {.ends {}} $cell]
} -returnCodes error -result {the memcap cell has no .ends}

test servo-broken-no-finger {a memcap cell without an output-stage finger fails} -body {
    servo::broken [string map {XOP_ XQ_} $cell]
} -returnCodes error -match glob -result {*has no finger XOP_\**}

test servo-broken-other-gate {a finger whose gate is not the held state fails} -body {
    servo::broken [string map {"XOP_2 OD S" "XOP_2 OD T"} $cell]
} -returnCodes error -match glob -result {*XOP_2*gate on T, not S}

test servo-broken-net-taken {a memcap cell that already uses SX fails} -body {
    servo::broken [string map {"XON_1 Z IBIAS" "XON_1 SX IBIAS"} $cell]
} -returnCodes error -result {the memcap cell already uses the net SX}

test servo-command-ideal {the bench's command on the ideal stand-in gives the hand margin of 51.83 degrees} -body {
    set dir [scratch]
    write_text [file join $dir header.spice] "* ideal\n.temp 27\n.param vdd=1.8\n"
    file copy [file join $cases servo_ideal.spice] [file join $dir cells.spice]
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_DIR $dir SIGNOFF_HEADER [file join $dir header.spice] \
        SIGNOFF_NETLIST [file join $dir cells.spice]]
    puts "  ngspice: benches/servo.sp on tests/cases/servo_ideal.spice"
    try {
        lassign [run tclsh [file join $root benches servo.tcl]] code out
    } finally {
        foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
            unset -nocomplain ::env($name)
        }
        array set ::env $saved
    }
    show $out
    set f [figures $out]
    list $code [near [figure $f pm_low_deg] 51.83 0.005] [near [figure $f fc_high_khz] 78.6 0.01] \
        [near [figure $f pm_deg] 51.83 0.005]
} -result {0 1 1 1}

remove_scratch
cleanupTests
