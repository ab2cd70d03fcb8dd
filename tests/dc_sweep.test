# DC sweep deck tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set sweep_deck [file join $cases vdta_dc_sweep.sp]

# Hand figures of the stand-in: g = 1 mS, m = 3, k = 1/6, copy A and B at
# 1.02 of their share, and 2 mA/V^2 of even current on x+
set g 1e-3
set m 3.0
set even 2e-3
set vzpeak [expr {200e-6 / (2 * acos(-1) * 10e6 * $m * 5e-12)}]
set xp_hi [expr {$g * $vzpeak + $even * $vzpeak ** 2}]
set xp_lo [expr {-$g * $vzpeak + $even * $vzpeak ** 2}]

# extremes of the formulas over the deck's sweep points, 5 mV apart
proc extreme {formula low high which} {
    set best ""
    for {set i -180} {$i <= 180} {incr i} {
        set v [expr {$i * 0.005}]
        if {$v < $low - 1e-9 || $v > $high + 1e-9} {
            continue
        }
        set value [expr $formula]
        if {$best eq "" || ($which eq "max" ? $value > $best : $value < $best)} {
            set best $value
        }
    }
    return $best
}
set residue_formula {abs($::even * $v ** 2 / $::m - 0.02 * $::g * $v / $::m)}
set residue [extreme $residue_formula -$vzpeak $vzpeak max]
set hand [dict create \
    r0_low_ua 0 \
    residue_low_ua [expr {1e6 * $residue}] \
    residue_low_pct [expr {100 * $residue / (max(abs($xp_hi), abs($xp_lo)) / $m)}] \
    residue_wide_low_ua [expr {1e6 * [extreme $residue_formula -0.4 0.4 max]}] \
    track_a_low_pct 2.0 \
    track_b_low_pct 2.0 \
    track_a_10mhz_low_pct 2.0 \
    xp_source_low_ua [expr {1e6 * [extreme {$::g * $v + $::even * $v ** 2} -0.9 0.9 max]}] \
    xp_sink_low_ua [expr {1e6 * [extreme {$::g * $v + $::even * $v ** 2} -0.9 0.9 min]}] \
    track_z_pct 0 \
    zc_source_ua 900 \
    zc_sink_ua -900]

test dc-sweep-ideal {the sweep deck on the ideal stand-in gives the hand figures} -body {
    set base [ideal_base {track=1 track=1.02 even=0 even=2m}]
    puts "  ngspice on tests/cases/vdta_dc_sweep.sp with tests/cases/vdta_ideal.spice (track 1.02, even 2 mA/V^2)"
    set figures [deck::figures [deck::run $sweep_deck tt 27 1.8 $base [file join $base run]]]
    set result {}
    dict for {name expected} $hand {
        set value [figure $figures $name]
        puts [format "  %-22s %-14s hand %.5g" $name $value $expected]
        # the sweep step of 5 mV sets how closely the residue's peak is found
        if {![string is double -strict $value] || abs($value - $expected) > 0.01 * abs($expected) + 0.05} {
            lappend result "$name = $value, hand $expected"
        }
    }
    set result
} -result {}

test z-admittance-ideal {the Z admittance deck on the ideal stand-in gives the hand figure} -body {
    set base [ideal_base {track=1 track=1.02}]
    puts "  ngspice on tests/cases/vdta_z_admittance.sp with the stand-in at track 1.02"
    set figures [deck::figures [deck::run [file join $cases vdta_z_admittance.sp] tt 27 1.8 $base [file join $base run]]]
    # copy A sinks 2 % more than z sources, so Z takes 0.02 g/m
    set expected [expr {1e6 * 0.02 * $g / $m}]
    set result {}
    foreach name {g_z_low_us g_z_high_us} {
        set value [figure $figures $name]
        puts "  $name = $value, hand $expected"
        lappend result [near $value $expected 0.01]
    }
    set result
} -result {1 1}

test dc-sweep-missing-netlist {the runner stops on a base folder without a VDTA netlist} -body {
    set base [scratch]
    puts "  deck::run on an empty base folder"
    list [catch {deck::run $sweep_deck tt 27 1.8 $base [file join $base run]} message] \
        [string match "*has no netlist/vdta.spice*" $message]
} -result {1 1}

test dc-sweep-bad-corner {the runner stops on a corner that is not the kit's} -body {
    puts "  deck::run at corner nokit"
    list [catch {deck::run $sweep_deck nokit 27 1.8} message] [string match "*corner 'nokit'*" $message]
} -result {1 1}

# Each case: temperature, supply, what the message must hold
foreach {name temp vdd message} {
    overflow-temperature  1e400    1.8    {temperature must be a finite decimal number, not '1e400'}
    hex-supply            27       0x2    {supply must be a finite decimal number, not '0x2'}
    word-temperature      warm     1.8    {temperature must be a finite decimal number, not 'warm'}
    past-hot              200.01   1.8    {temperature 200.01 is outside -100 to 200}
    past-cold             -100.01  1.8    {temperature -100.01 is outside -100 to 200}
    past-high-supply      27       3.601  {supply 3.601 is outside 0.1 to 3.6}
    past-low-supply       27       0.0999 {supply 0.0999 is outside 0.1 to 3.6}
} {
    test deck-point-$name "the runner stops at $temp C and $vdd V before ngspice starts" -body {
        set folder [file join [scratch] run]
        puts "  deck::run at tt, $temp C, $vdd V"
        list [catch {deck::run $sweep_deck tt $temp $vdd "" $folder} result] $result [file exists $folder]
    } -result [list 1 $message 0]
}

test deck-point-ends {a temperature or supply at the ends of its range is taken} -body {
    puts "  deck::point at -100 and 200 C, 0.1 and 3.6 V, and 027 C read as decimal"
    list [deck::point tt -100 0.1] [deck::point ff 200 3.6] [deck::point ss 027 1.8]
} -result {{} {} {}}

test deck-progress {the runner prints a line as ngspice starts, naming the deck and the point} -body {
    set base [ideal_base {}]
    puts "  tclsh tests/deck.tcl tests/cases/vdta_z_admittance.sp tt 27 1.8 on the ideal stand-in"
    lassign [run [info nameofexecutable] [file join $root tests deck.tcl] \
        [file join $cases vdta_z_admittance.sp] tt 27 1.8 $base] code output
    show $output
    list $code [string match "ngspice: vdta_z_admittance.sp at tt, 27 C, 1.8 V on [file tail $base]" \
        [lindex [split $output \n] 0]]
} -result {0 1}

test dc-sweep-ngspice-error {the runner stops when ngspice stops on the deck} -body {
    set base [ideal_base {".subckt vdta P N" ".subckt other P N"}]
    puts "  deck::run with the stand-in renamed, so that vdta is undefined"
    list [catch {deck::run $sweep_deck tt 27 1.8 $base [file join $base run]} message] \
        [string match "*ngspice*" $message]
} -result {1 1}

remove_scratch
cleanupTests
