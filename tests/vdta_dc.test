# vdta_dc measurement tests
#
# Most cases write the data files of one bench run from known transfer
# curves and read the figures back; the rest run the bench deck on the ideal
# stand-in and on the schematic VDTA.

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root benches vdta_dc.tcl]
source [file join $root tool spec.tcl]

set script [file join $root benches vdta_dc.tcl]
set bench_deck [file join $root benches vdta_dc.sp]
set design [spec::design [file join $root spec memcap.toml]]
set stimulus [vdta_dc::stimulus [file join $root spec memcap.toml]]
set rows [spec::read [file join $root signoff memcap.toml]]

# Stimulus quantities of the hand figures
set pi [expr {acos(-1)}]
set m [dict get $stimulus m]
set k [dict get $stimulus k]
set i_m [dict get $stimulus i_m]
set omega [dict get $stimulus omega]
set c2 [dict get $stimulus c2]
set vzpeak [expr {$i_m / ($omega * $m * [dict get $stimulus c1])}]

# Transfer curves of a synthetic run. Each is an expression in $v (V) that
# gives the current the output sources (A); g_low and g_high are the real
# admittances of Z (S). The first cell's curves at the V_C2 swing of each
# end default to its curves at rest.
set gmf 1e-3
set gms 1e-3
proc linear_model {} {
    dict create \
        rest_zc {-$::gmf * $v} rest_z {$::gmf * $v / $::m} \
        low_xp {$::gms * $v} low_xa {-$::gms * $v / $::m} low_xb {-$::k * $::gms * $v} \
        high_xp {$::gms * $v / 2} high_xa {-$::gms * $v / 2 / $::m} high_xb {-$::k * $::gms * $v / 2} \
        g_low 10e-6 g_high 5e-6
}

# A current of a curve at voltage v and ramp time t (the ramp is rising for
# t up to 0.5 and from 1.5 on)
proc curve {formula v {t 0}} {
    expr $formula
}

# Write one ramp file as wrdata does: time and value of the swept voltage
# and of each current. The ramp runs 0 V, +hi, -hi, 0 V, sampled at times
# that put the rising and the falling samples at different voltages.
proc write_ramp {path hi formulas {extra ""}} {
    set fh [open $path w]
    set steps 721
    set times {}
    for {set n 0} {$n <= $steps} {incr n} {
        lappend times [expr {2.0 * $n / $steps}]
    }
    # the turning points, where the transient run puts a breakpoint
    foreach t [lsort -real -unique [concat $times 0.5 1.5]] {
        if {$t <= 0.5} {
            set v [expr {2 * $hi * $t}]
        } elseif {$t <= 1.5} {
            set v [expr {$hi - 2 * $hi * ($t - 0.5)}]
        } else {
            set v [expr {-$hi + 2 * $hi * ($t - 1.5)}]
        }
        set line [format " %.10e  %.10e " $t $v]
        foreach formula $formulas {
            append line [format " %.10e  %.10e " $t [curve $formula $v $t]]
        }
        if {$extra ne ""} {
            append line [format " %.10e  %.10e " $t $extra]
        }
        puts $fh $line
    }
    close $fh
}

# The V_C2 swing that copy B of one end makes, by hand
proc swing {model end} {
    set xb [dict get $model ${end}_xb]
    expr {max(abs([curve $xb $::vzpeak]), abs([curve $xb -$::vzpeak])) / ($::omega * $::c2)}
}

# Write a whole run into a new folder; the sweeps reach +-hi
proc write_run {model {hi 0.9}} {
    set dir [scratch]
    set rest [list [dict get $model rest_zc] [dict get $model rest_z]]
    write_ramp [file join $dir p_rest.dat] $hi $rest 0.0
    foreach end {low high} {
        write_ramp [file join $dir z_$end.dat] $hi \
            [list [dict get $model ${end}_xp] [dict get $model ${end}_xa] [dict get $model ${end}_xb]]
        set first $rest
        if {[dict exists $model ${end}_zc]} {
            set first [list [dict get $model ${end}_zc] [dict get $model ${end}_z]]
        }
        write_ramp [file join $dir p_$end.dat] $hi $first [swing $model $end]
        write_text [file join $dir ac_$end.dat] \
            [format " %.10e  %.10e  %.10e  %.10e \n" [expr {$::omega / (2 * $::pi)}] \
                 [dict get $model g_$end] [expr {$::omega / (2 * $::pi)}] 3.14e-4]
    }
    return $dir
}

# Figures of one end of a synthetic run, measured in this process
proc measure {model end {hi 0.9}} {
    set figures [vdta_dc::figures [write_run $model $hi] $end $::stimulus]
    return $figures
}

# Whether a row of signoff/memcap.toml passes a figure
proc passes {row value} {
    spec::meets [spec::row $::rows $row] $value
}

proc check {name value expected share} {
    puts [format "  %-16s %-12.6g hand %.6g" $name $value $expected]
    near $value $expected $share
}

# Span of sat tanh(g v/sat): sech^2 falls to 0.9 at acosh(1/sqrt(0.9))
set tanh_span [expr {log(1 / sqrt(0.9) + sqrt(1 / 0.9 - 1))}]

test vdta-dc-linear {linear curves with a known mismatch and rest currents give the hand figures} -body {
    # copy A at 1.01 of x+/m, z at 0.995 of zc/m, rest currents of 0.4 uA on
    # x+ and 0.3 uA on z
    set model [linear_model]
    dict set model low_xa {-1.01 * $::gms * $v / $::m}
    dict set model low_xp {$::gms * $v + 0.4e-6}
    dict set model rest_z {0.995 * $::gmf * $v / $::m + 0.3e-6}
    set f [measure $model low]
    set xp_peak [expr {$gms * $vzpeak}]
    set in_peak [expr {hypot($i_m, $xp_peak)}]
    set vc2 [expr {$k * $gms * $vzpeak / ($omega * $c2)}]
    set result {}
    foreach {name expected} [list \
            z_residue_pct [expr {$xp_peak / ($xp_peak + 0.4e-6)}] \
            z_track_pct [expr {$xp_peak / ($xp_peak + 0.4e-6)}] \
            z_offset_ua [expr {0.4 / $m + 0.3}] r0_ua [expr {0.4 / $m}] rz0_ua 0.3 \
            zc_reach_ua 900 xp_reach_ua [expr {1e6 * ($gms * 0.9 - 0.4e-6)}] \
            lin_span_f_v 0.9 lin_span_s_v 0.9 g_z_us 10 \
            xp_peak_ua [expr {1e6 * ($xp_peak + 0.4e-6)}] \
            vz_peak_v $vzpeak vc2_swing_v $vc2 gmf_min_ms 1 gms_ms 1 \
            in_peak_ua [expr {1e6 * hypot($i_m, $xp_peak + 0.4e-6)}] \
            vin_peak_v [expr {hypot($i_m, $xp_peak + 0.4e-6) / $gmf}] \
            reach_margin_f [expr {(0.995 * $gmf * 0.9 - $m * 0.3e-6) / hypot($i_m, $xp_peak + 0.4e-6)}] \
            reach_margin_s [expr {min($gms * 0.9 + 0.4e-6, $gms * 0.9 - 0.4e-6) / ($xp_peak + 0.4e-6)}] \
            lin_margin_f [expr {0.9 * $gmf / hypot($i_m, $xp_peak + 0.4e-6)}] \
            capacity_f_ua [expr {1e6 * 1e-3 * 0.9}]] {
        if {![check $name [dict get $f $name] $expected 0.002]} {
            lappend result $name
        }
    }
    set result
} -result {}

test vdta-dc-saturation {tanh curves give the hand spans and residue} -body {
    # x+ saturates at 400 uA and copy A tracks its small-signal value at
    # 1.02; zc and z saturate at 300 uA and 100 uA
    set model [linear_model]
    dict set model low_xp {4e-4 * tanh($::gms * $v / 4e-4)}
    dict set model low_xa {-1.02 * $::gms * $v / $::m}
    dict set model rest_zc {-3e-4 * tanh($::gmf * $v / 3e-4)}
    dict set model rest_z {1e-4 * tanh($::gmf * $v / 1e-4) / $::m}
    set f [measure $model low]
    set xp [expr {4e-4 * tanh($gms * $vzpeak / 4e-4)}]
    set residue [expr {100 * abs($xp / $m - 1.02 * $gms * $vzpeak / $m) / ($xp / $m)}]
    list [check z_residue_pct [dict get $f z_residue_pct] $residue 0.005] \
        [check lin_span_s_v [dict get $f lin_span_s_v] [expr {$tanh_span * 4e-4 / $gms}] 0.005] \
        [check lin_span_f_v [dict get $f lin_span_f_v] [expr {$tanh_span * 1e-4 / $gmf}] 0.005]
} -result {1 1 1}

# A case just past each row's limit, and one just inside it
set limit_cases {
    loop_z_residue {low_xa {-1.0202 * $::gms * $v / $::m}} {low_xa {-1.0198 * $::gms * $v / $::m}}
    loop_z_track {rest_z {1.0202 * $::gmf * $v / $::m}} {rest_z {1.0198 * $::gmf * $v / $::m}}
    loop_z_offset {low_xa {-$::gms * $v / $::m + 25.1e-6}} {low_xa {-$::gms * $v / $::m + 24.9e-6}}
    loop_z_offset {low_xa {-$::gms * $v / $::m - 25.1e-6}} {low_xa {-$::gms * $v / $::m - 24.9e-6}}
    loop_z_conductance {g_low 15.71e-6} {g_low 15.69e-6}
    loop_z_conductance {g_low -0.01e-6} {g_low 0.01e-6}
}
# A current g v that saturates smoothly at clip, and one that saturates at
# source on the positive side and at sink on the negative side
proc soft_clip {g clip} {
    format {%s * tanh(%s * $v / %s)} $clip $g $clip
}
proc soft_clip2 {g source sink} {
    format {$v > 0 ? %s : %s} [soft_clip $g $source] [soft_clip $g $sink]
}
# The c between lo and hi at which a rising expression in $c meets a target
proc solve {formula target lo hi} {
    for {set n 0} {$n < 100} {incr n} {
        set c [expr {($lo + $hi) / 2}]
        if {[expr $formula] < $target} {
            set lo $c
        } else {
            set hi $c
        }
    }
    return $c
}
# Reach of a soft clip over the sweep to 0.9 V
proc clip_reach {g clip} {
    expr {$clip * tanh($g * 0.9 / $clip)}
}

# reach: zc saturating at 1.2 times the loop's peak current, less or more
# 1 %, with the sweep's end taken into account
set in_peak [expr {hypot($i_m, $gms * $vzpeak)}]
set xp_peak [expr {$gms * $vzpeak}]
foreach {share} {0.99 1.01} {
    # zc's reach and x+'s reach over its own peak at v_z,peak rise with the
    # saturation current
    set clip_f [solve {$c * tanh($::gmf * 0.9 / $c)} [expr {1.2 * $share * $in_peak}] 1e-5 1e-2]
    set clip_s [solve {tanh($::gms * 0.9 / $c) / tanh($::gms * $::vzpeak / $c)} [expr {1.2 * $share}] 1e-5 1e-2]
    lappend reach_f rest_zc "-[soft_clip \$::gmf $clip_f]"
    lappend reach_s low_xp [soft_clip \$::gms $clip_s]
    # first cell span over v_in,peak = in_peak/g_mF, less or more 1 %
    set sat_f [expr {$share * $in_peak / $tanh_span}]
    lappend span_f rest_zc "-$sat_f * tanh(\$::gmf * \$v / $sat_f)" \
        rest_z "$sat_f * tanh(\$::gmf * \$v / $sat_f) / \$::m"
    # second cell span over v_z,peak, rounded up in the row
    set sat_s [expr {$share * 0.2123 * $gms / $tanh_span}]
    lappend span_s low_xp "$sat_s * tanh(\$::gms * \$v / $sat_s)"
}
lappend limit_cases loop_in_reach_f [lrange $reach_f 0 1] [lrange $reach_f 2 3] \
    loop_in_reach_s [lrange $reach_s 0 1] [lrange $reach_s 2 3] \
    loop_span_f [lrange $span_f 0 3] [lrange $span_f 4 7] \
    loop_span_s [lrange $span_s 0 1] [lrange $span_s 2 3]

set number 0
foreach {row past inside} $limit_cases {
    incr number
    test vdta-dc-limit-$row-$number "a case just past the $row row fails it and one just inside passes" -body {
        set figure [lindex [split [dict get [spec::row $rows $row] figure] .] 1]
        set result {}
        foreach changes [list $past $inside] {
            set model [dict merge [linear_model] $changes]
            set value [dict get [measure $model low] $figure]
            set verdict [passes $row $value]
            puts [format "  %s = %.6g: %s" $figure $value [expr {$verdict ? "passes" : "fails"}]]
            lappend result $verdict
        }
        set result
    } -result {0 1}
}

# The worst of unequal values, in both orders
proc worst_pair {first second figure} {
    set result {}
    foreach changes [list $first $second] {
        set value [dict get [measure [dict merge [linear_model] $changes] low] $figure]
        puts [format "  %s = %.6g" $figure $value]
        lappend result $value
    }
    return $result
}

proc agree {values expected share} {
    set result {}
    foreach value $values want $expected {
        lappend result [near $value $want $share]
    }
    return $result
}

test vdta-dc-worst-reach {the reach is the smaller of sourced and sunk current, either way round} -body {
    set reach [expr {1e6 * [clip_reach $gms 3e-4]}]
    agree [worst_pair [list low_xp [soft_clip2 {$::gms} 3e-4 5e-4]] \
               [list low_xp [soft_clip2 {$::gms} 5e-4 3e-4]] xp_reach_ua] [list $reach $reach] 1e-4
} -result {1 1}

test vdta-dc-worst-span-side {the span is the narrower side, either way round} -body {
    set narrow [expr {$tanh_span * 2e-4 / $gms}]
    agree [worst_pair {low_xp {$v > 0 ? 2e-4 * tanh($::gms * $v / 2e-4) : 4e-4 * tanh($::gms * $v / 4e-4)}} \
               {low_xp {$v < 0 ? 2e-4 * tanh($::gms * $v / 2e-4) : 4e-4 * tanh($::gms * $v / 4e-4)}} \
               lin_span_s_v] [list $narrow $narrow] 0.005
} -result {1 1}

test vdta-dc-worst-span-output {the second cell's span is its narrowest output, either way round} -body {
    # x+ saturating at 200 uA with copy A linear, then copy A saturating at
    # 100 uA/m with x+ linear
    set narrow [expr {$tanh_span * 2e-4 / $gms}]
    agree [worst_pair {low_xp {2e-4 * tanh($::gms * $v / 2e-4)}} \
               {low_xa {-1e-4 * tanh($::gms * $v / 1e-4) / $::m}} lin_span_s_v] \
        [list $narrow [expr {$narrow / 2}]] 0.005
} -result {1 1}

test vdta-dc-worst-residue-side {the residue is the larger side, either way round} -body {
    # an even term of 20 uA/V^2 on copy A, with a 1 % gain error that adds
    # on one side and takes away on the other
    set even [expr {2e-5 * $vzpeak ** 2}]
    set odd [expr {0.01 * $gms * $vzpeak / $m}]
    set share [expr {100 * ($even + $odd) / ($gms * $vzpeak / $m)}]
    agree [worst_pair {low_xa {-1.01 * $::gms * $v / $::m + 2e-5 * $v * $v}} \
               {low_xa {-0.99 * $::gms * $v / $::m + 2e-5 * $v * $v}} z_residue_pct] \
        [list $share $share] 0.01
} -result {1 1}

test vdta-dc-worst-swing-gmf {g_mF is the lower of rest and swing, and the first cell's worst of both is taken, either way round} -body {
    # at the swing g_mF is 0.8 mS, or at rest with the swing at 1 mS
    set low {low_zc {-0.8e-3 * $v} low_z {0.8e-3 * $v / $::m}}
    set rest {rest_zc {-0.8e-3 * $v} rest_z {0.8e-3 * $v / $::m} low_zc {-1e-3 * $v} low_z {1e-3 * $v / $::m}}
    set gains [worst_pair $low $rest gmf_min_ms]
    set reaches [worst_pair $low $rest zc_reach_ua]
    list {*}[agree $gains {0.8 0.8} 0.001] {*}[agree $reaches {720 720} 0.001]
} -result {1 1 1 1}

test vdta-dc-worst-span-sweep {the first cell's span is the narrower of rest and swing, either way round} -body {
    set narrow [expr {$tanh_span * 2e-4 / $gmf}]
    set sat {-2e-4 * tanh($::gmf * $v / 2e-4)}
    agree [worst_pair [list rest_zc $sat low_zc {-$::gmf * $v} low_z {$::gmf * $v / $::m}] \
               [list low_zc $sat low_z {$::gmf * $v / $::m}] lin_span_f_v] [list $narrow $narrow] 0.005
} -result {1 1}

test vdta-dc-worst-track {the tracking figure is the worse pair, either way round} -body {
    agree [worst_pair {low_xa {-1.015 * $::gms * $v / $::m} rest_z {1.005 * $::gmf * $v / $::m}} \
               {low_xa {-1.005 * $::gms * $v / $::m} rest_z {1.015 * $::gmf * $v / $::m}} z_track_pct] \
        {1.5 1.5} 0.002
} -result {1 1}

test vdta-dc-worst-reach-pair {the first cell's reach margin is the worse of zc and z, either way round} -body {
    # zc saturating at 400 uA with z at 200/m, or z at 400/m with zc at 200
    set margin [expr {[clip_reach $gmf 2e-4] / $in_peak}]
    set wide [soft_clip {$::gmf} 4e-4]
    set narrow [soft_clip {$::gmf} 2e-4]
    agree [worst_pair [list rest_zc "-($wide)" rest_z "($narrow) / \$::m"] \
               [list rest_zc "-($narrow)" rest_z "($wide) / \$::m"] \
               reach_margin_f] [list $margin $margin] 0.001
} -result {1 1}

test vdta-dc-ends {the figures of both V_BS ends are printed, low end first} -body {
    set dir [write_run [linear_model]]
    lassign [run [info nameofexecutable] $script $dir] code output
    set pairs [figures $output]
    set values {}
    foreach {name value} $pairs {
        if {$name eq "xp_peak_ua"} {
            lappend values [format %.4g $value]
        }
    }
    list $code [llength $pairs] $values
} -result [list 0 88 [list [format %.4g [expr {1e6 * $gms * $vzpeak}]] [format %.4g [expr {1e6 * $gms * $vzpeak / 2}]]]]

# Missing and garbled input must fail, and print no figure

# Keep the lines of a ramp file up to its first turning point
proc keep_rising {path} {
    set kept {}
    foreach line [split [string trimright [read_text $path] \n] \n] {
        if {[lindex $line 0] <= 0.5} {
            lappend kept $line
        }
    }
    write_text $path "[join $kept \n]\n"
}

set garbled_cases {
    missing-file {file delete [file join $dir z_high.dat]} {no data file}
    not-a-number {replace_line [file join $dir z_low.dat] 5 " 1e-2 0.1 1e-2 abc 1e-2 0 1e-2 0 "} {not a number}
    nan {replace_line [file join $dir p_rest.dat] 5 " 1e-2 0.1 1e-2 nan 1e-2 0 1e-2 0 "} {not a number}
    overflow {replace_line [file join $dir z_low.dat] 5 " 1e-2 0.1 1e-2 1e400 1e-2 0 1e-2 0 "} {z_low.dat line 6: '1e400' is not a number}
    overflow-scale {replace_line [file join $dir p_high.dat] 5 " 1e400 0.1 1e400 0 1e400 0 1e400 0 "} {p_high.dat line 6: '1e400' is not a number}
    hex {replace_line [file join $dir z_high.dat] 5 " 1e-2 0x1 1e-2 0 1e-2 0 1e-2 0 "} {z_high.dat line 6: '0x1' is not a number}
    columns {replace_line [file join $dir p_low.dat] 5 " 1e-2 0.1 1e-2 0 "} {number of vectors changes}
    time-back {replace_line [file join $dir z_low.dat] 5 " 0 0.1 0 0 0 0 0 0 "} {does not increase}
    scales-disagree {replace_line [file join $dir z_low.dat] 5 " 1.1e-2 0.1 1.2e-2 0 1.1e-2 0 1.1e-2 0 "} {disagree}
    empty {write_text [file join $dir p_high.dat] ""} {holds 0 vectors}
    few-points {write_text [file join $dir z_high.dat] [join [lrange [split [read_text [file join $dir z_high.dat]] \n] 0 4] \n]} {fewer than 11}
    one-way {keep_rising [file join $dir z_low.dat]} {falling pass holds 0 points}
    hysteresis {write_ramp [file join $dir z_low.dat] 0.9 {{1e-3 * $v + ($t > 0.5 && $t <= 1.5 ? 1e-6 : 0)} {-1e-3 * $v / 3} {0}}} {rising and the falling}
    short-sweep {set model [linear_model]; foreach f {rest low high} shift [list 0.0 [swing $model low] [swing $model high]] {write_ramp [file join $dir p_$f.dat] 0.2 [list [dict get $model rest_zc] [dict get $model rest_z]] $shift}} {does not reach}
    ac-frequency {write_text [file join $dir ac_low.dat] " 1e6 1e-5 1e6 0 \n"} {not at the stimulus frequency}
    ac-two-lines {write_text [file join $dir ac_low.dat] " 1e7 1e-5 1e7 0 \n 2e7 1e-5 2e7 0 \n"} {not one}
    wrong-shift {set model [linear_model]; write_ramp [file join $dir p_low.dat] 0.9 [list [dict get $model rest_zc] [dict get $model rest_z]] 0.5} {V_C2 swing}
    rest-shifted {set model [linear_model]; write_ramp [file join $dir p_rest.dat] 0.9 [list [dict get $model rest_zc] [dict get $model rest_z]] 0.01} {not at V_BF0}
    no-gain {set model [linear_model]; write_ramp [file join $dir p_rest.dat] 0.9 {0 0} 0.0} {no slope}
    dead-x {write_ramp [file join $dir z_high.dat] 0.9 {0 0 0}} {no current}
}

foreach {name damage message} $garbled_cases {
    test vdta-dc-garbled-$name "a run folder with $name fails and prints no figure" -body {
        set dir [write_run [linear_model]]
        eval $damage
        lassign [run [info nameofexecutable] $script $dir] code output
        puts "  [string range $output 0 200]"
        list $code [llength [figures $output]] [string match "*$message*" $output]
    } -result {1 0 1}
}

test vdta-dc-swing-past-rail {an input swing past the sweep fails, and the message gives the reach and span measured at each end} -body {
    # g_mF of 0.1 mS puts v_in,peak past the 0.9 V sweep at both ends; zc
    # reaches 0.1 mS times 0.9 V, x+ 1 mS times 0.9 V
    set model [linear_model]
    dict set model rest_zc {-1e-4 * $v}
    dict set model rest_z {1e-4 * $v / $::m}
    set dir [write_run $model]
    lassign [run [info nameofexecutable] $script $dir] code output
    puts "  [string range $output 0 400]"
    set in_peak [expr {hypot($i_m, $gms * $vzpeak)}]
    set result [list $code [llength [figures $output]] [string match "*does not reach*" $output]]
    foreach end {low high} {
        set found [regexp "measured at the $end V_BS end before the miss: zc_reach_ua (\\S+), xp_reach_ua (\\S+), reach_margin_f (\\S+),.*vin_peak_v (\\S+)" \
                       $output -> zc xp margin vin]
        if {!$found} {
            lappend result "no line for the $end end"
            continue
        }
        set xp_hand [expr {$end eq "low" ? 900 : 450}]
        lappend result [near $zc 90 0.001] [near $xp $xp_hand 0.001] \
            [near $margin [expr {90e-6 / hypot($i_m, $gms * $vzpeak * ($end eq "low" ? 1 : 0.5))}] 0.001] \
            [expr {[string trimright $vin ,] > 0.9}]
    }
    set result
} -result {1 0 1 1 1 1 1 1 1 1 1}

test vdta-dc-command-line {a call without a folder, or with too many words, exits 2} -body {
    set result {}
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    lappend result [lindex [run [info nameofexecutable] $script] 0]
    array set ::env $saved
    lappend result [lindex [run [info nameofexecutable] $script a b c] 0]
} -result {2 2}

test vdta-dc-signoff-dir {the run folder comes from SIGNOFF_DIR when no folder is given} -body {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [write_run [linear_model]]
    lassign [run [info nameofexecutable] $script] code output
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    list $code [llength [figures $output]]
} -result {0 88}

test vdta-dc-garbled-spec {a missing design-inputs file fails} -body {
    set dir [write_run [linear_model]]
    lassign [run [info nameofexecutable] $script $dir [file join $dir nothing.toml]] code output
    list $code [llength [figures $output]]
} -result {1 0}

test vdta-dc-ramp-tolerance {passes that differ by just over the ramp tolerance fail, and just under pass} -body {
    # the falling pass carries a constant step on x+
    set result {}
    foreach step {51e-9 49e-9} {
        set dir [write_run [linear_model]]
        write_ramp [file join $dir z_low.dat] 0.9 \
            [list "\$::gms * \$v + (\$t > 0.5 && \$t <= 1.5 ? $step : 0)" {-$::gms * $v / $::m} {-$::k * $::gms * $v}]
        lassign [run [info nameofexecutable] $script $dir] code output
        puts "  step $step A: exit $code"
        lappend result $code
    }
    set result
} -result {1 0}

# Rows tied to the design inputs
test vdta-dc-rows-derived {the loop rows that follow from the design inputs hold their numbers} -body {
    set c1 [dict get $stimulus c1]
    set clamp [dict get $design servo clamp_ua]
    set result {}
    set row [spec::row $rows loop_span_s]
    lappend result [expr {[dict get $row min] >= $vzpeak && [dict get $row min] <= 1.001 * $vzpeak}]
    set row [spec::row $rows loop_z_conductance]
    set budget [expr {1e6 * 0.05 * $omega * $c1}]
    lappend result [expr {[dict get $row max] <= $budget && [dict get $row max] >= 0.995 * $budget}] \
        [dict get $row min]
    set row [spec::row $rows loop_z_offset]
    lappend result [expr {[dict get $row max] == $clamp / 2.0 && [dict get $row min] == -$clamp / 2.0}]
    foreach name {loop_z_residue loop_z_track} {
        lappend result [dict get [spec::row $rows $name] max]
    }
    foreach name {loop_in_reach_f loop_in_reach_s loop_span_f} {
        lappend result [dict get [spec::row $rows $name] min]
    }
    set result
} -result {1 1 0 1 2 2 1.2 1.2 1}

test vdta-dc-rows-points {every loop row is a vdta_dc figure at every temperature and supply of the specification} -body {
    set result {}
    foreach row [dict get $rows spec] {
        if {![string match loop_* [dict get $row name]]} {
            continue
        }
        if {![string match vdta_dc.* [dict get $row figure]]
                || [dict get $row at temp] ne {-40 27 125}
                || [dict get $row at vdd] ne {1.62 1.8 1.98}
                || [dict exists $row corners]} {
            lappend result [dict get $row name]
        }
    }
    set result
} -result {}

# The bench deck on the ideal stand-in, with a known mismatch and a known
# saturation, against the hand figures
test vdta-dc-ideal-deck {the bench on the ideal stand-in gives the hand residue, spans and Z conductance} -body {
    set base [ideal_base {track=1 track=1.02 sats=1 sats=400u satf=1 satf=300u}]
    set folder [file join $base run]
    puts "  ngspice on benches/vdta_dc.sp with tests/cases/vdta_ideal.spice (track 1.02, x+ at 400 uA, zc at 300 uA)"
    deck::run $bench_deck tt 27 1.8 $base $folder
    lassign [run [info nameofexecutable] $script $folder] code output
    set f [figures $output]
    set xp [expr {4e-4 * tanh($gms * $vzpeak / 4e-4)}]
    set residue [expr {100 * abs($xp / $m - 1.02 * $gms * $vzpeak / $m) / ($xp / $m)}]
    # copy A sinks 2 % more than z sources, so Z takes 0.02 g_mS/m
    list $code \
        [check z_residue_pct [dict get $f z_residue_pct] $residue 0.005] \
        [check lin_span_s_v [dict get $f lin_span_s_v] [expr {$tanh_span * 4e-4 / $gms}] 0.005] \
        [check lin_span_f_v [dict get $f lin_span_f_v] [expr {$tanh_span * 3e-4 / $gmf}] 0.005] \
        [check g_z_us [dict get $f g_z_us] [expr {1e6 * 0.02 * $gms / $m}] 0.005] \
        [check vc2_swing_v [dict get $f vc2_swing_v] [expr {1.02 * $k * $gms * $vzpeak / ($omega * $c2)}] 0.005]
} -result {0 1 1 1 1 1}

# The ramp of the bench against .dc sweeps, and its Z admittance against the
# case deck that drives Z alone, on the schematic VDTA at tt
test vdta-dc-against-dc {the bench's ramp figures agree with .dc sweeps and the separate Z admittance deck at tt} -body {
    puts "  ngspice on benches/vdta_dc.sp, tests/cases/vdta_dc_sweep.sp and tests/cases/vdta_z_admittance.sp, tt, 27 C, 1.8 V"
    set folder [file join $root build decks vdta_dc-tt-27-1.8]
    deck::run $bench_deck tt 27 1.8 "" $folder
    lassign [run [info nameofexecutable] $script $folder] code output
    set bench [figures $output]
    set sweep [deck::figures [deck::run [file join $cases vdta_dc_sweep.sp] tt 27 1.8]]
    set admittance [deck::figures [deck::run [file join $cases vdta_z_admittance.sp] tt 27 1.8]]
    # the bench's figures of the low end come first
    set low [dict create]
    foreach {name value} $bench {
        if {![dict exists $low $name]} {
            dict set low $name $value
        }
    }
    set residue_ua [expr {[dict get $low z_residue_pct] * [dict get $low xp_peak_ua] / $m / 100}]
    list $code \
        [check r0_ua [dict get $low r0_ua] [dict get $sweep r0_low_ua] 0.05] \
        [check residue_ua $residue_ua [dict get $sweep residue_low_ua] 0.05] \
        [check rz0_ua [dict get $low rz0_ua] [dict get $sweep rz0_ua] 0.05] \
        [check xp_reach_ua [dict get $low xp_reach_ua] \
             [expr {min([dict get $sweep xp_source_low_ua], -[dict get $sweep xp_sink_low_ua])}] 0.005] \
        [check g_z_us [dict get $low g_z_us] [dict get $admittance g_z_low_us] 0.01]
} -result {0 1 1 1 1 1}

remove_scratch
cleanupTests
