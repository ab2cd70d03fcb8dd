# Direct-mode loop tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set loop_deck [file join $cases vdta_loop.sp]

# The latch judgement

set held {vc2_dev_low_mv 150.0 vin_peak_low_v 0.40}
foreach {name figures vdd expected} [list \
    held          $held                                           1.8  {} \
    vc2-under     {vc2_dev_low_mv 199.9 vin_peak_low_v 0.40}      1.8  {} \
    vc2-at        {vc2_dev_low_mv 200.0 vin_peak_low_v 0.40}      1.8  {{V_C2 left V_BF0 by 200.0 mV}} \
    vc2-over      {vc2_dev_low_mv 200.1 vin_peak_low_v 0.40}      1.8  {{V_C2 left V_BF0 by 200.1 mV}} \
    vin-under     {vc2_dev_low_mv 150.0 vin_peak_low_v 0.799}     1.8  {} \
    vin-over      {vc2_dev_low_mv 150.0 vin_peak_low_v 0.801}     1.8  {{v_in reached 0.801 V, within 0.1 V of the rail}} \
    vin-low-rail  {vc2_dev_low_mv 150.0 vin_peak_low_v 0.711}     1.62 {{v_in reached 0.711 V, within 0.1 V of the rail}} \
    both          {vc2_dev_low_mv 250.0 vin_peak_low_v 0.85}      1.8  {{V_C2 left V_BF0 by 250.0 mV} {v_in reached 0.85 V, within 0.1 V of the rail}} \
    missing       {vin_peak_low_v 0.40}                           1.8  {{vc2_dev_low_mv is missing}} \
    garbled       {vc2_dev_low_mv 1.5e vin_peak_low_v 0.40}       1.8  {{vc2_dev_low_mv is not a number: '1.5e'}} \
    nan           {vc2_dev_low_mv nan vin_peak_low_v 0.40}        1.8  {{vc2_dev_low_mv is not a number: 'nan'}} \
    overflow      {vc2_dev_low_mv 1e400 vin_peak_low_v 0.40}      1.8  {{vc2_dev_low_mv is not a number: '1e400'}} \
    underflow     {vc2_dev_low_mv 150.0 vin_peak_low_v -1e400}    1.8  {{vin_peak_low_v is not a number: '-1e400'}} \
    leading-zero  {vc2_dev_low_mv 0210 vin_peak_low_v 0.40}       1.8  {{V_C2 left V_BF0 by 210.0 mV}} \
    other-end     {vc2_dev_high_mv 10.0 vin_peak_high_v 0.10}     1.8  {{vc2_dev_low_mv is missing} {vin_peak_low_v is missing}}] {
    test loop-latched-$name "latch judgement: $figures at $vdd V" -body {
        puts "  deck::latched {$figures} low $vdd"
        deck::latched $figures low $vdd
    } -result $expected
}

# The deck on the ideal stand-in, against the hand figures of the linear loop

# 200 uA at 10 MHz, C1 = C2 = 5 pF; stand-in g_mF = g_mS = 1 mS, m = 3, k = 1/6
set omega [expr {2 * acos(-1) * 10e6}]
set vz_peak [expr {200e-6 / ($omega * 3 * 5e-12)}]
set ix_peak [expr {1e-3 * $vz_peak}]
set vin_peak [expr {hypot(200e-6, $ix_peak) / 1e-3}]
set pinch [expr {100 * 200e-6 / hypot(200e-6, $ix_peak)}]
set vc2_swing [expr {1e3 * (1.0 / 6) * $ix_peak / ($omega * 5e-12)}]

test loop-ideal {the loop deck on the ideal stand-in gives the hand figures of the linear loop} -body {
    set base [ideal_base {}]
    puts "  ngspice on tests/cases/vdta_loop.sp with tests/cases/vdta_ideal.spice, tt, 27 C, 1.8 V"
    set figures [deck::figures [deck::run $loop_deck tt 27 1.8 $base [file join $base run]]]
    set result {}
    foreach end {low high} {
        foreach {name expected share} [list \
            vz_peak_${end}_v $vz_peak 0.02 \
            vin_peak_${end}_v $vin_peak 0.02 \
            pinch_${end}_pct $pinch 0.02 \
            vc2_dev_${end}_mv $vc2_swing 0.03 \
            supply_${end}_ma 0.5 0.01] {
            set value [figure $figures $name]
            puts [format "  %-20s %-14s hand %.4g" $name $value $expected]
            if {![near $value $expected $share]} {
                lappend result "$name = $value, hand $expected"
            }
        }
        # the settled linear loop has no drift; the servo leaves tens of nA
        foreach {name bound} [list vc2_change_${end}_mv 0.5 copyb_mean_${end}_na 100] {
            set value [figure $figures $name]
            puts [format "  %-20s %-14s hand 0, allowed %g" $name $value $bound]
            if {![string is double -strict $value] || abs($value) > $bound} {
                lappend result "$name = $value, hand 0"
            }
        }
        lappend result [deck::latched $figures $end 1.8]
    }
    set result
} -result {{} {}}

test loop-ideal-latch {a rest residue beyond the servo's clamp latches the ideal loop, the drift figures agree in sense and size, and the servo stops at its clamp} -body {
    set base [ideal_base {residue=0 residue=60u}]
    puts "  ngspice on the ideal stand-in with 60 uA into Z, against a clamp of 50 uA"
    set figures [deck::figures [deck::run $loop_deck tt 27 1.8 $base [file join $base run]]]
    set result {}
    foreach end {low high} {
        set change [figure $figures vc2_change_${end}_mv]
        set mean [figure $figures copyb_mean_${end}_na]
        # a mean copy B current I moves V_C2 by I T/C2 in a period
        set expected [expr {[string is double -strict $mean] ? $mean * 1e-9 * 100e-9 / 5e-12 * 1e3 : "missing"}]
        set servo [figure $figures servo_${end}_ua]
        puts "  $end: vc2_change = $change mV, copyb_mean = $mean nA, I T/C2 = $expected mV, servo = $servo uA"
        # the held correction opposes the residue and stops at the clamp
        lappend result [expr {[llength [deck::latched $figures $end 1.8]] > 0}] [near $change $expected 0.4] \
            [near $servo -50 0.01]
    }
    set result
} -result {1 1 1 1 1 1}

# The transistor VDTA in the loop, five periods at both V_BS ends

foreach {corner temp vdd} {tt 27 1.8 ff 125 1.98} {
    test loop-vdta-$corner "the schematic VDTA holds the loop at $corner, $temp C, $vdd V at both V_BS ends" -body {
        puts "  tclsh tests/deck.tcl tests/cases/vdta_loop.sp $corner $temp $vdd"
        set figures [deck::figures [deck::run $loop_deck $corner $temp $vdd "" [file join [scratch] run]]]
        dict for {name value} $figures {
            puts "  $name = $value"
        }
        set result {}
        foreach end {low high} {
            lappend result $end [deck::latched $figures $end $vdd]
        }
        set result
    } -result {low {} high {}}
}

test loop-first-vdta {the first VDTA, whose outputs were not odd, latches in the loop at tt at both V_BS ends} -body {
    puts "  tclsh tests/deck.tcl tests/cases/vdta_loop.sp tt 27 1.8 tests/cases/first_vdta"
    set figures [deck::figures [deck::run $loop_deck tt 27 1.8 [file join $cases first_vdta] [file join [scratch] run]]]
    set result {}
    foreach end {low high} {
        set reasons [deck::latched $figures $end 1.8]
        puts "  $end: $reasons"
        lappend result [expr {[llength $reasons] > 0}]
    }
    set result
} -result {1 1}

remove_scratch
cleanupTests
