# Reset bench tests
#
# The figure cases read data files written here, whose ripple, offset and
# impedance follow by hand; the deck case runs benches/reset.sp on the
# ideal stand-in of tests/cases/reset_ideal.spice.

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root benches reset.tcl]

set pi 3.14159265358979
set f 10e6
set period [expr {1 / $f}]

# Write a data file: V_C2 = V_BF0 + offset + ripple/2 sin(2 pi 1 MHz t)
# before the start at 3 us; after release at 4.025 us, v(IN) = Z i with
# i = i0 cos(w t) and Z = r - j x, until release + 3 periods and a little
proc write_reset {path offset_mv ripple_mv r x args} {
    global pi f period
    set opts [dict merge {release 4.025e-6 start 3e-6 step 1e-9 vectors 7 extra ""} $args]
    set release [dict get $opts release]
    set start [dict get $opts start]
    set stop [expr {$release + 3.5 * $period}]
    set omega [expr {2 * $pi * $f}]
    set lines {}
    set n [expr {int(round($stop / [dict get $opts step]))}]
    for {set k 0} {$k <= $n} {incr k} {
        set t [expr {$k * [dict get $opts step]}]
        set vb0 0.1
        set vc2 [expr {$vb0 + 1e-3 * $offset_mv + 0.5e-3 * $ripple_mv * sin(2 * $pi * 1e6 * $t)}]
        set i [expr {$t >= $start ? 1e-5 * cos($omega * $t) : 0.0}]
        set vin [expr {$t >= $start ? 1e-5 * ($r * cos($omega * $t) + $x * sin($omega * $t)) : 0.0}]
        set values [list $vin $i $vc2 $vb0 $release $start $period]
        set values [lrange $values 0 [expr {[dict get $opts vectors] - 1}]]
        set line {}
        foreach value $values {
            append line [format "%.12e %.12e " $t $value]
        }
        lappend lines $line
    }
    write_text $path "[join $lines \n]\n[dict get $opts extra]"
}

test reset-figures-hand {ripple, offset and impedance of one end match the written values} -body {
    set dir [scratch]
    write_reset [file join $dir d.dat] 2.5 0.8 1000 1500
    set figures [reset::figures [reset::load [file join $dir d.dat]]]
    list [near [dict get $figures c2_ripple_mv] 0.8 0.002] [near [dict get $figures vc2_offset_mv] 2.5 0.001] \
        [near [dict get $figures r_ohm] 1000 0.002] [near [dict get $figures x_ohm] -1500 0.002]
} -result {1 1 1 1}

test reset-cm-hand {C_M of the report is 1/(w (wL - X)) with L of the committed fit at tt} -body {
    set dir [scratch]
    write_reset [file join $dir reset_low.dat] 1 0.5 1000 1591.55
    write_reset [file join $dir reset_high.dat] 1 0.5 1000 530.52
    set out [exec tclsh [file join $root benches reset.tcl] $dir tt]
    show $out
    set fig [figures $out]
    set row [fit::corner_row [file join $root design memcap fit.csv] fit.csv tt]
    set l [tuning::inductance $row]
    set omega [expr {2 * $pi * $f}]
    set low [expr {1e12 / ($omega * ($omega * $l + 1591.55))}]
    set high [expr {1e12 / ($omega * ($omega * $l + 530.52))}]
    list [near [figure $fig cm_low_pf] $low 0.002] [near [figure $fig cm_high_pf] $high 0.002] \
        [near [figure $fig cm_ratio] [expr {$high / $low}] 0.003]
} -result {1 1 1}

test reset-largest-either-order {the larger ripple and the larger offset magnitude are taken, in either order} -body {
    set result {}
    foreach {a b} {0.3 0.9 0.9 0.3} {
        set dir [scratch]
        write_reset [file join $dir reset_low.dat] [expr {-4 * $a}] $a 1000 1591.55
        write_reset [file join $dir reset_high.dat] [expr {4 * $b}] $b 1000 530.52
        set fig [figures [exec tclsh [file join $root benches reset.tcl] $dir tt]]
        lappend result [format %.2f [figure $fig c2_ripple_mv]] [format %.2f [figure $fig vc2_offset_mv]]
    }
    set result
} -result {0.90 3.60 0.90 3.60}

test reset-not-capacitive {an inductive input after release fails after the other figures} -body {
    set dir [scratch]
    write_reset [file join $dir reset_low.dat] 1 0.5 1000 1591.55
    write_reset [file join $dir reset_high.dat] 1 0.5 1000 -200
    lassign [run tclsh [file join $root benches reset.tcl] $dir tt] code out
    list $code [string match "*c2_ripple_mv = *" $out] [string match "*not capacitive*" $out]
} -result {1 1 1}

test reset-missing {a missing data file fails} -body {
    set dir [scratch]
    write_reset [file join $dir reset_low.dat] 1 0.5 1000 1591.55
    lindex [run tclsh [file join $root benches reset.tcl] $dir tt] 0
} -result 1

test reset-garbled {a garbled line fails} -body {
    set dir [scratch]
    write_reset [file join $dir d.dat] 1 0.5 1000 1591.55 extra "5e-6 1 5e-6 x\n"
    reset::load [file join $dir d.dat]
} -returnCodes error -match glob -result {*not a number*}

test reset-vectors {a data file of six vectors fails} -body {
    set dir [scratch]
    write_reset [file join $dir d.dat] 1 0.5 1000 1591.55 vectors 6
    reset::load [file join $dir d.dat]
} -returnCodes error -match glob -result {*holds 6 vectors, not 7}

test reset-window {a start less than the quiet window after the first sample fails} -body {
    set dir [scratch]
    write_reset [file join $dir d.dat] 1 0.5 1000 1591.55 start 1.9e-6 release 2.925e-6
    reset::figures [reset::load [file join $dir d.dat]]
} -returnCodes error -match glob -result {*quiet window*does not fit*}

test reset-window-just-fits {a start just past the quiet window after the first sample is read} -body {
    set dir [scratch]
    write_reset [file join $dir d.dat] 1 0.5 1000 1591.55 start 2.01e-6 release 3.035e-6
    format %.1f [dict get [reset::figures [reset::load [file join $dir d.dat]]] vc2_offset_mv]
} -result 1.0

test reset-few-points {fewer than 20 points a period after release fails} -body {
    set dir [scratch]
    write_reset [file join $dir d.dat] 1 0.5 1000 1591.55 step 6e-9
    reset::figures [reset::load [file join $dir d.dat]]
} -returnCodes error -match glob -result {*points in the 3 periods after release}

test reset-deck-ideal {the deck on the ideal stand-in gives its ripple, offset and 10 pF less the fit's L} -body {
    set base [scratch]
    file mkdir [file join $base netlist] [file join $base design memcap]
    file copy [file join $cases reset_ideal.spice] [file join $base netlist vdta.spice]
    file copy [file join $root design memcap bias.spice] [file join $base design memcap bias.spice]
    puts "  ngspice: benches/reset.sp on tests/cases/reset_ideal.spice, tt, 27 C, 1.8 V"
    set folder [file join $base run]
    deck::run [file join $root benches reset.sp] tt 27 1.8 $base $folder
    set out [exec tclsh [file join $root benches reset.tcl] $folder tt]
    show $out
    set fig [figures $out]
    set row [fit::corner_row [file join $root design memcap fit.csv] fit.csv tt]
    set omega [expr {2 * $pi * $f}]
    set cm [expr {1e12 / ($omega * ($omega * [tuning::inductance $row] + 1 / ($omega * 10e-12)))}]
    list [near [figure $fig c2_ripple_low_mv] 0.6 0.01] [near [figure $fig vc2_offset_high_mv] 2 0.01] \
        [near [figure $fig cm_low_pf] $cm 0.01] [near [figure $fig cm_ratio] 1 0.01]
} -result {1 1 1 1}

remove_scratch
cleanupTests
