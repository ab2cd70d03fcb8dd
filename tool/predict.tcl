# Eq. 11 prediction and the Eq. 12 criterion from the fit

source [file join [file dirname [file normalize [info script]]] number.tcl]
source [file join [file dirname [file normalize [info script]]] spec.tcl]
source [file join [file dirname [file normalize [info script]]] fit.tcl]

namespace eval predict {
    variable columns {
        corner mode vbs_end f_mhz c1_pf c2_pf im_ua m_eff k_eff gmf_vbf0_ms gms_ms
        cminv_origin_per_pf cminv_min_per_pf cminv_max_per_pf
        fp_mhz l_origin_nh cminv_l_origin_per_pf pole_share
        vc2_min_v vc2_max_v vc2_mean_v vc2_in_fit vz_peak_v span_s_v vz_in_span
        vin_peak_v tuning_ratio pinch_bound_pct eq12_v eq12_pct turn_v turn_pct
        switching f_switch_mhz
    }
    variable words {corner mode vbs_end vc2_in_fit vz_in_span switching}
    variable pi 3.14159265358979323846

    # frequency search for the change of switching: doublings, then halvings
    # of the bracket in log frequency
    variable doublings 40
    variable halvings 12
}

# Stimulus and scaling from the design inputs, in SI units
proc predict::stimulus {design} {
    dict create \
        im [expr {[dict get $design stimulus amplitude_ua] * 1e-6}] \
        f [expr {[dict get $design stimulus frequency_mhz] * 1e6}] \
        c1 [expr {[dict get $design stimulus c1_pf] * 1e-12}] \
        c2 [expr {[dict get $design stimulus c2_pf] * 1e-12}] \
        m [dict get $design mirror m] \
        k [dict get $design mirror k]
}

# The share of peak |v_in| that bounds hard switching, from the
# specification's switching row
proc predict::hard_limit {limits_path} {
    set row [spec::row [spec::read $limits_path] hard_switching_1mhz]
    if {![dict exists $row max]} {
        error "$limits_path: row hard_switching_1mhz has no max"
    }
    number::real [dict get $row max] "$limits_path: max of hard_switching_1mhz"
}

# Hard switching when the turn-point |v| is at most the limit, in % of the
# peak |v_in|
proc predict::switching {turn_pct limit} {
    if {$turn_pct <= $limit} {
        return hard
    }
    return soft
}

# Check that the fit holds each corner of the limits once, at the process,
# supply and temperature that the limits give it, and no other corner.
# rows are the fit's rows, corners those of fit::corners; the paths only
# name the files in the messages. Returns the number of corners.
proc predict::check_corners {rows corners fit_path limits_path} {
    set names {}
    foreach row $rows {
        set name [dict get $row corner]
        if {$name in $names} {
            error "$fit_path holds corner $name twice"
        }
        lappend names $name
    }
    set wanted {}
    foreach corner $corners {
        set name [dict get $corner name]
        lappend wanted $name
        set index [lsearch -exact $names $name]
        if {$index < 0} {
            error "$fit_path holds no row for corner $name, which $limits_path names; run the fit step again"
        }
        set row [lindex $rows $index]
        if {[dict get $row process] ne [dict get $corner process]
                || [dict get $row vdd] != [dict get $corner vdd]
                || [dict get $row temp] != [dict get $corner temp]} {
            error [format "%s: corner %s was fitted at %s, %g V, %g C, but %s puts it at %s, %g V, %g C; run the fit step again" \
                $fit_path $name [dict get $row process] [dict get $row vdd] [dict get $row temp] \
                $limits_path [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]]
        }
    }
    foreach name $names {
        if {$name ni $wanted} {
            error "$fit_path holds corner $name, which $limits_path does not name"
        }
    }
    llength $names
}

# The waveforms of one corner, mode and V_BS end over the periods after
# release, reduced to the figures of the last period
#
# q is integrated from the start of the input cosine and sigma from the
# release at the first peak of q, both by the trapezoid rule, so that sigma
# is zero-mean as in the loop bench. v_z = q/(m_eff C1), V_C2 = V_BF0 -
# k_eff g_mS sigma/(m_eff C1 C2), g_mF by Eq. 4 at V_C2, and C_M^-1 =
# g_mS/(m_eff C1 g_mF), with the sign of the mode.
proc predict::run {row stimulus settings mode end} {
    variable pi
    set steps [dict get $settings steps_per_period]
    set periods [dict get $settings periods]
    if {$steps < 8 || $steps % 4} {
        error "steps_per_period must be a multiple of 4 and at least 8, not $steps"
    }
    set name [dict get $row corner]
    set rail [expr {[dict get $row vdd] / 2.0}]
    set vbf0 [dict get $row vbf0_v]
    set kf [expr {[dict get $row kf_ms_per_v] * 1e-3}]
    set vtpf [dict get $row vtpf_v]
    set gms [expr {[dict get $row gms_${end}_ms] * 1e-3}]
    set m [dict get $stimulus m]
    set meff [expr {$m / [dict get $row beta_f]}]
    set keff [expr {[dict get $stimulus k] * [dict get $row beta_b_$end]}]
    set im [dict get $stimulus im]
    set f [dict get $stimulus f]
    set c1 [dict get $stimulus c1]
    set c2 [dict get $stimulus c2]
    set sign [dict get {direct 1.0 inverting -1.0} $mode]
    foreach {key value} [list kf $kf gms $gms meff $meff keff $keff] {
        if {$value <= 0} {
            error "corner $name: $key is $value, not above 0"
        }
    }
    set gmf0 [expr {$kf * ($rail - $vbf0 - $vtpf)}]
    if {$gmf0 <= 0} {
        error "corner $name: the fitted g_mF at V_BF0 is [format %.4g $gmf0] S, not above 0"
    }
    set omega [expr {2 * $pi * $f}]
    set dt [expr {1.0 / ($f * $steps)}]
    set cq [expr {1.0 / ($meff * $c1)}]
    set csigma [expr {$keff * $gms / ($meff * $c1 * $c2)}]

    # charge from the start of the cosine to its first peak
    set q 0.0
    set current $im
    set quarter [expr {$steps / 4}]
    for {set j 1} {$j <= $quarter} {incr j} {
        set next [expr {$im * cos($omega * $j * $dt)}]
        set q [expr {$q + 0.5 * $dt * ($current + $next)}]
        set current $next
    }

    # periods after release; the last one is kept
    set sigma 0.0
    set first [expr {($periods - 1) * $steps}]
    set last [expr {$periods * $steps}]
    set vc2s {}
    set cminvs {}
    set vins {}
    set vzs {}
    set turns {}
    for {set j 0} {$j <= $last} {incr j} {
        if {$j > 0} {
            set next [expr {$im * cos($omega * ($j + $quarter) * $dt)}]
            set qnext [expr {$q + 0.5 * $dt * ($current + $next)}]
            set sigma [expr {$sigma + 0.5 * $dt * ($q + $qnext)}]
            set q $qnext
            set before $current
            set current $next
        }
        set vc2 [expr {$vbf0 - $csigma * $sigma}]
        set gmf [expr {$kf * ($rail - $vc2 - $vtpf)}]
        if {$gmf <= 0} {
            error [format "corner %s, %s V_BS end: g_mF reaches 0 at V_C2 = %.4g V, %.3g periods after release (the fit covers %.4g to %.4g V)" \
                $name $end $vc2 [expr {double($j) / $steps}] [dict get $row vbf_low_v] [dict get $row vbf_high_v]]
        }
        set cminv [expr {$sign * $gms * $cq / $gmf}]
        set vin [expr {$current / $gmf + $cminv * $q}]
        if {$j < $first} {
            continue
        }
        lappend cminvs $cminv
        lappend vins $vin
        lappend vzs [expr {$q * $cq}]
        if {$j < $last} {
            lappend vc2s $vc2
        }

        # turn points of q, where the input current changes sign
        if {$j > $first && (($before > 0 && $current <= 0) || ($before < 0 && $current >= 0))} {
            set share [expr {$before / ($before - $current)}]
            lappend turns [expr {$previous + $share * ($vin - $previous)}]
        }
        set previous $vin
    }
    if {![llength $turns]} {
        error "corner $name: no turn point of q in the last period"
    }
    set vin_peak [peak $vins]
    set vz_peak [peak $vzs]
    set turn_v [peak $turns]
    lassign [range $vc2s] vc2_min vc2_max
    lassign [range $cminvs] cminv_min cminv_max
    set vc2_mean [expr {[tcl::mathop::+ {*}$vc2s] / [llength $vc2s]}]
    set ix_peak [expr {$gms * $vz_peak}]
    set eq12_v [expr {$gms * $im / ($m * $omega * $c1 * $gmf0)}]
    dict create \
        corner $name mode $mode vbs_end $end \
        f_mhz [expr {$f / 1e6}] c1_pf [expr {$c1 * 1e12}] c2_pf [expr {$c2 * 1e12}] \
        im_ua [expr {$im * 1e6}] m_eff $meff k_eff $keff \
        gmf_vbf0_ms [expr {$gmf0 * 1e3}] gms_ms [expr {$gms * 1e3}] \
        cminv_origin_per_pf [expr {$sign * $gms * $cq / $gmf0 * 1e-12}] \
        fp_mhz [dict get $row fp_mhz] \
        l_origin_nh [expr {1e9 / (2 * $pi * [dict get $row fp_mhz] * 1e6 * $gmf0)}] \
        cminv_l_origin_per_pf [expr {($sign * $gms * $cq / $gmf0 - $omega ** 2 / (2 * $pi * [dict get $row fp_mhz] * 1e6 * $gmf0)) * 1e-12}] \
        pole_share [expr {$f / ([dict get $row fp_mhz] * 1e6) * $im / $ix_peak}] \
        cminv_min_per_pf [expr {$cminv_min * 1e-12}] \
        cminv_max_per_pf [expr {$cminv_max * 1e-12}] \
        vc2_min_v $vc2_min vc2_max_v $vc2_max \
        vc2_mean_v $vc2_mean \
        vc2_in_fit [expr {$vc2_min >= [dict get $row vbf_low_v] && $vc2_max <= [dict get $row vbf_high_v] ? "yes" : "no"}] \
        vz_peak_v $vz_peak span_s_v [dict get $row span_s_${end}_v] \
        vz_in_span [expr {$vz_peak <= [dict get $row span_s_${end}_v] ? "yes" : "no"}] \
        vin_peak_v $vin_peak \
        tuning_ratio [tuning $row] \
        pinch_bound_pct [expr {100.0 * $im / sqrt($im ** 2 + $ix_peak ** 2)}] \
        eq12_v $eq12_v eq12_pct [expr {100.0 * $eq12_v / $vin_peak}] \
        turn_v $turn_v turn_pct [expr {100.0 * $turn_v / $vin_peak}]
}

# The prediction of C_M^-1 and of the first cell's series inductance at one
# value of sigma (the integral of q since release, in C s) at one V_BS end
# of a fit row, in direct mode: V_C2 by the copy B integration of Eq. 11,
# g_mF by Eq. 4 at that V_C2, C_M^-1 = g_mS/(m C1 g_mF) and
# L = 1/(2 pi f_p g_mF). Returns {cminv L gmf vc2} in SI units.
proc predict::inverse {row stimulus end sigma} {
    variable pi
    set rail [expr {[dict get $row vdd] / 2.0}]
    set kf [expr {[dict get $row kf_ms_per_v] * 1e-3}]
    set gms [expr {[dict get $row gms_${end}_ms] * 1e-3}]
    set meff [expr {[dict get $stimulus m] / [dict get $row beta_f]}]
    set keff [expr {[dict get $stimulus k] * [dict get $row beta_b_$end]}]
    set c1 [dict get $stimulus c1]
    set vc2 [expr {[dict get $row vbf0_v] - $keff * $gms / ($meff * $c1 * [dict get $stimulus c2]) * $sigma}]
    set gmf [expr {$kf * ($rail - $vc2 - [dict get $row vtpf_v])}]
    if {$gmf <= 0} {
        error [format "corner %s, %s V_BS end: g_mF reaches 0 at V_C2 = %.4g V" [dict get $row corner] $end $vc2]
    }
    list [expr {$gms / ($meff * $c1 * $gmf)}] \
        [expr {1.0 / (2 * $pi * [dict get $row fp_mhz] * 1e6 * $gmf)}] $gmf $vc2
}

# Least and greatest of a list
proc predict::range {values} {
    if {![llength $values]} {
        error "no values to take a range of"
    }
    list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}

# Greatest magnitude of a list
proc predict::peak {values} {
    if {![llength $values]} {
        error "no values to take a peak of"
    }
    tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]
}

# g_mS at the low V_BS end over g_mS at the high end
proc predict::tuning {row} {
    set high [dict get $row gms_high_ms]
    if {$high <= 0} {
        error "corner [dict get $row corner]: g_mS at the high V_BS end is $high mS, not above 0"
    }
    expr {[dict get $row gms_low_ms] / $high}
}

# The frequency at which a corner passes between hard and soft switching
#
# The turn-point share falls as the frequency rises, so the search doubles
# (or halves) the frequency from the stimulus until the verdict changes, then
# halves the bracket in log frequency a fixed number of times.
proc predict::change {row stimulus settings end limit} {
    variable doublings
    variable halvings
    set f0 [dict get $stimulus f]
    set start [switching [dict get [run $row $stimulus $settings direct $end] turn_pct] $limit]
    set factor [expr {$start eq "soft" ? 2.0 : 0.5}]
    set inside $f0
    set outside ""
    for {set count 0} {$count < $doublings} {incr count} {
        set f [expr {$inside * $factor}]
        dict set stimulus f $f
        if {[switching [dict get [run $row $stimulus $settings direct $end] turn_pct] $limit] ne $start} {
            set outside $f
            break
        }
        set inside $f
    }
    if {$outside eq ""} {
        error "corner [dict get $row corner], $end V_BS end: the switching stays $start from [format %.4g [expr {$f0 / 1e6}]] to [format %.4g [expr {$inside / 1e6}]] MHz"
    }
    for {set count 0} {$count < $halvings} {incr count} {
        set f [expr {sqrt($inside * $outside)}]
        dict set stimulus f $f
        if {[switching [dict get [run $row $stimulus $settings direct $end] turn_pct] $limit] eq $start} {
            set inside $f
        } else {
            set outside $f
        }
    }
    expr {sqrt($inside * $outside)}
}

# Every corner in both modes at both V_BS ends, as the results and the
# messages of the points that could not be predicted
proc predict::table {rows stimulus settings limit} {
    set results {}
    set failures {}
    foreach row $rows {
        foreach end {low high} {
            if {[catch {
                set change [change $row $stimulus $settings $end $limit]
                set pair {}
                foreach mode {direct inverting} {
                    set result [run $row $stimulus $settings $mode $end]
                    dict set result switching [switching [dict get $result turn_pct] $limit]
                    dict set result f_switch_mhz [expr {$change / 1e6}]
                    lappend pair $result
                }
            } message]} {
                lappend failures $message
                continue
            }
            lappend results {*}$pair
        }
    }
    list $results $failures
}

# Text of predict.csv, with a first line naming its generator
proc predict::text {results origin} {
    variable columns
    variable words
    fit::table predict $origin $columns $words $results
}

# A short table for the terminal, and every point outside the fit or the
# second cell's input range named
proc predict::summary {results} {
    set lines [list [format "%-6s %-9s %-4s %9s %9s %9s %7s %7s %7s %7s %-4s %9s" \
        corner mode end "1/CM0 /pF" "CM0 pF" "vin pk V" "turn %" "eq12 %" "pinch %" tuning switch "hard MHz"]]
    set warnings {}
    foreach result $results {
        dict with result {
            lappend lines [format "%-6s %-9s %-4s %9.4g %9.4g %9.4g %7.2f %7.2f %7.2f %7.3f %-4s %9.4g" \
                $corner $mode $vbs_end $cminv_origin_per_pf [expr {1.0 / $cminv_origin_per_pf}] \
                $vin_peak_v $turn_pct $eq12_pct $pinch_bound_pct $tuning_ratio $switching $f_switch_mhz]
            if {$vc2_in_fit ne "yes"} {
                lappend warnings [format "%s %s %s: V_C2 swings %.4g to %.4g V, outside the fitted V_BF range" \
                    $corner $mode $vbs_end $vc2_min_v $vc2_max_v]
            }
            if {$vz_in_span ne "yes"} {
                lappend warnings [format "%s %s %s: v_z peaks at %.4g V, outside the second cell's input range of %.4g V" \
                    $corner $mode $vbs_end $vz_peak_v $span_s_v]
            }
        }
    }
    join [concat $lines $warnings] \n
}
