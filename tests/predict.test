# Tests of the Eq. 11 prediction and the Eq. 12 criterion

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tool fit.tcl]
source [file join $root tool predict.tcl]

set tool [file join $root bin mobcap-sizer]
set fit_path [file join $root design memcap fit.csv]
set design [spec::design [file join $root spec memcap.toml]]
set stimulus [predict::stimulus $design]
set settings [dict get $design predict]

# A fit row of round numbers: g_mF = 2.5 mS/V (0.9 - V_BF - 0.5), V_BF0 = 0.1 V
proc row {args} {
    dict merge [dict create corner tt process tt vdd 1.8 temp 27 \
        vbf0_v 0.1 vbf_low_v -0.05 vbf_high_v 0.25 vbs_low_v 0.0 vbs_high_v 0.3 \
        kf_ms_per_v 2.5 vtpf_v 0.5 gmf_rms_pct 1 ks_ms_per_v 2.0 vtps_v 0.5 gms_rms_pct 1 \
        gmf0_ms 0.75 gms_low_ms 0.8 gms_high_ms 0.25 \
        beta_f 1.0 beta_s_low 1.0 beta_s_high 1.0 beta_b_low 1.0 beta_b_high 1.0 \
        span_s_low_v 0.3 span_s_high_v 0.1 rport_ohm 1333.33 fp_mhz 500] $args
}

# A copy of the committed fit with one text replaced, in a new folder
proc bad_fit {old new} {
    edited_copy design/memcap/fit.csv $old $new
}

# Run predict on a fit file into a new folder holding a marked predict.csv
proc predict_into {fit args} {
    set out [scratch]
    file mkdir [file join $out design memcap]
    write_text [file join $out design memcap predict.csv] "marker\n"
    set result [run tclsh $::tool predict --fit $fit --out $out {*}$args]
    lappend result [read_text [file join $out design memcap predict.csv]]
}

# Eq. 12 verdict on either side of the specification's 10 %

test predict-eq12-limit {the switching row's limit is read from the locked limits} -body {
    predict::hard_limit [file join $root signoff memcap.limits.toml]
} -result 10.0

test predict-eq12-hard-below {9.9 % of the peak is hard switching} -body {
    predict::switching 9.9 10.0
} -result hard

test predict-eq12-soft-above {10.1 % of the peak is soft switching} -body {
    predict::switching 10.1 10.0
} -result soft

test predict-eq12-hard-at-limit {exactly the limit is still hard switching} -body {
    predict::switching 10.0 10.0
} -result hard

test predict-eq12-missing-row {a limits file without the switching row fails} -body {
    set path [file join [scratch] limits.toml]
    write_text $path "kind = \"analog\"\n\[\[spec\]\]\nname = \"pinch\"\nmax = 2\n"
    predict::hard_limit $path
} -returnCodes error -result {no spec row named hard_switching_1mhz}

# Hand figures of the round fit row

test predict-hand-origin {C_M^-1 at the origin and Eq. 12 against a hand calculation} -body {
    set result [predict::run [row] $stimulus $settings direct low]
    # g_mF(V_BF0) = 2.5 mS/V * 0.3 V = 0.75 mS; C_M^-1 = 0.8 mS / (3 * 5 pF * 0.75 mS)
    set cminv [expr {0.8 / (3 * 5 * 0.75)}]
    # v(t1) = g_mS I_m / (m omega C1 g_mF(V_BF0))
    set eq12 [expr {0.8e-3 * 200e-6 / (3 * 2 * 3.14159265358979 * 10e6 * 5e-12 * 0.75e-3)}]
    list [near [dict get $result cminv_origin_per_pf] $cminv 1e-9] \
        [near [dict get $result gmf_vbf0_ms] 0.75 1e-9] \
        [near [dict get $result eq12_v] $eq12 1e-9]
} -result {1 1 1}

test predict-hand-swing {v_z, the V_C2 swing and the pinch bound against a hand calculation} -body {
    set result [predict::run [row] $stimulus $settings direct low]
    set omega [expr {2 * 3.14159265358979 * 10e6}]
    set vz [expr {200e-6 / ($omega * 3 * 5e-12)}]
    # V_C2 swings k g_mS v_z,peak / (omega C2) either side of V_BF0
    set swing [expr {0.166667 * 0.8e-3 * $vz / ($omega * 5e-12)}]
    set ix [expr {0.8e-3 * $vz}]
    list [near [dict get $result vz_peak_v] $vz 1e-4] \
        [near [expr {[dict get $result vc2_max_v] - 0.1}] $swing 1e-3] \
        [near [expr {0.1 - [dict get $result vc2_min_v]}] $swing 1e-3] \
        [near [dict get $result pinch_bound_pct] [expr {100 * 200e-6 / sqrt(200e-6 ** 2 + $ix ** 2)}] 1e-4]
} -result {1 1 1 1}

test predict-vc2-mean {released at a peak of q, V_C2 is centred on V_BF0 within 1 mV} -body {
    set rows [fit::load $fit_path]
    set worst 0.0
    foreach fitted $rows {
        foreach end {low high} {
            set result [predict::run $fitted $stimulus $settings direct $end]
            set worst [expr {max($worst, abs([dict get $result vc2_mean_v] - [dict get $fitted vbf0_v]))}]
        }
    }
    expr {$worst < 1e-3}
} -result 1

test predict-effective-m {the tracking of z scales C_M^-1 by beta_f and copy B's scales the V_C2 swing} -body {
    set plain [predict::run [row] $stimulus $settings direct low]
    set scaled [predict::run [row beta_f 0.8 beta_b_low 0.5] $stimulus $settings direct low]
    set plain_swing [expr {[dict get $plain vc2_max_v] - [dict get $plain vc2_min_v]}]
    set scaled_swing [expr {[dict get $scaled vc2_max_v] - [dict get $scaled vc2_min_v]}]
    list [near [dict get $scaled cminv_origin_per_pf] [expr {0.8 * [dict get $plain cminv_origin_per_pf]}] 1e-9] \
        [near [dict get $scaled m_eff] 3.75 1e-9] \
        [near $scaled_swing [expr {0.5 * 0.8 * $plain_swing}] 1e-3]
} -result {1 1 1}

test predict-modes {inverting mode turns the sign of C_M^-1 and swaps its least and greatest} -body {
    set direct [predict::run [row] $stimulus $settings direct low]
    set inverting [predict::run [row] $stimulus $settings inverting low]
    list [expr {[dict get $direct cminv_min_per_pf] < [dict get $direct cminv_max_per_pf]}] \
        [near [dict get $inverting cminv_min_per_pf] [expr {-[dict get $direct cminv_max_per_pf]}] 1e-9] \
        [near [dict get $inverting cminv_max_per_pf] [expr {-[dict get $direct cminv_min_per_pf]}] 1e-9] \
        [near [dict get $inverting turn_pct] [dict get $direct turn_pct] 1e-9]
} -result {1 1 1 1}

# Picks of the least, greatest and peak, in both orders

test predict-range-orders {the range picks the least and greatest in either order} -body {
    list [predict::range {0.3 -0.2 0.1}] [predict::range {0.1 -0.2 0.3}]
} -result {{-0.2 0.3} {-0.2 0.3}}

test predict-peak-orders {the peak picks the greatest magnitude in either order} -body {
    list [predict::peak {0.2 -0.5 0.4}] [predict::peak {-0.4 0.5 0.2}] [predict::peak {0.5 -0.4}] [predict::peak {-0.4 0.5}]
} -result {0.5 0.5 0.5 0.5}

test predict-peak-empty {an empty list has no peak} -body {
    predict::peak {}
} -returnCodes error -result {no values to take a peak of}

test predict-tuning-orders {the tuning ratio is low over high, whichever is larger} -body {
    list [predict::tuning [row gms_low_ms 0.8 gms_high_ms 0.2]] [predict::tuning [row gms_low_ms 0.2 gms_high_ms 0.8]]
} -result {4.0 0.25}

test predict-tuning-zero {a g_mS of 0 at the high end fails} -body {
    predict::tuning [row gms_high_ms 0.0]
} -returnCodes error -match glob -result {*not above 0}

# Points outside the fit and the second cell's range are reported

test predict-leaves-fit {a V_C2 swing past the fitted V_BF range is reported} -body {
    set result [predict::run [row vbf_low_v 0.09 vbf_high_v 0.11] $stimulus $settings direct low]
    dict set result switching soft
    dict set result f_switch_mhz 90
    list [dict get $result vc2_in_fit] [string match "*V_C2 swings*outside the fitted V_BF range*" [predict::summary [list $result]]]
} -result {no 1}

test predict-inside-fit {a V_C2 swing inside the fitted range is not reported} -body {
    set result [predict::run [row] $stimulus $settings direct low]
    dict get $result vc2_in_fit
} -result yes

test predict-fit-edge {a V_C2 swing just past either end of the fitted range is reported, one just inside is not} -body {
    set result [predict::run [row] $stimulus $settings direct low]
    set low [dict get $result vc2_min_v]
    set high [dict get $result vc2_max_v]
    set verdicts {}
    foreach {lower upper} [list [expr {$low + 1e-6}] 0.5 [expr {$low - 1e-6}] 0.5 -0.5 [expr {$high - 1e-6}] -0.5 [expr {$high + 1e-6}]] {
        lappend verdicts [dict get [predict::run [row vbf_low_v $lower vbf_high_v $upper] $stimulus $settings direct low] vc2_in_fit]
    }
    set verdicts
} -result {no yes no yes}

test predict-span-edge {a v_z peak just past the input range is reported, one just inside is not} -body {
    set peak [dict get [predict::run [row] $stimulus $settings direct low] vz_peak_v]
    list [dict get [predict::run [row span_s_low_v [expr {$peak - 1e-6}]] $stimulus $settings direct low] vz_in_span] \
        [dict get [predict::run [row span_s_low_v [expr {$peak + 1e-6}]] $stimulus $settings direct low] vz_in_span]
} -result {no yes}

test predict-steps {a step count that is not a multiple of 4 fails} -body {
    predict::run [row] $stimulus {steps_per_period 402 periods 5} direct low
} -returnCodes error -result {steps_per_period must be a multiple of 4 and at least 8, not 402}

test predict-leaves-span {a v_z peak past the second cell's input range is reported} -body {
    set result [predict::run [row span_s_low_v 0.05] $stimulus $settings direct low]
    dict get $result vz_in_span
} -result no

test predict-gmf-zero {a V_C2 swing that takes g_mF to 0 fails with the point named} -body {
    predict::run [row kf_ms_per_v 2.5 vtpf_v 0.75] $stimulus $settings direct low
} -returnCodes error -match glob -result {corner tt, low V_BS end: g_mF reaches 0 at V_C2 = *}

# The frequency of the change between hard and soft switching

test predict-switch-frequency {just above the change the verdict is hard, just below it soft} -body {
    set fitted [row]
    set change [predict::change $fitted $stimulus $settings low 10.0]
    set verdicts {}
    foreach factor {1.01 0.99} {
        set point $stimulus
        dict set point f [expr {$change * $factor}]
        lappend verdicts [predict::switching [dict get [predict::run $fitted $point $settings direct low] turn_pct] 10.0]
    }
    set verdicts
} -result {hard soft}

test predict-switch-both-ways {the search finds one change from a soft and from a hard start} -body {
    set fitted [row]
    set from_soft [predict::change $fitted $stimulus $settings low 10.0]
    set hard $stimulus
    dict set hard f 300e6
    set from_hard [predict::change $fitted $hard $settings low 10.0]
    puts "  change from 10 MHz: [format %.5g [expr {$from_soft / 1e6}]] MHz, from 300 MHz: [format %.5g [expr {$from_hard / 1e6}]] MHz"
    near $from_hard $from_soft 0.002
} -result 1

# The command on missing, empty, garbled and non-numeric fits

test predict-fit-missing {a missing fit fails and leaves predict.csv as it was} -body {
    lassign [predict_into [file join [scratch] fit.csv]] code output text
    list $code [string match "*fit file * is missing*" $output] $text
} -result [list 1 1 "marker\n"]

test predict-fit-empty {an empty fit fails} -body {
    set path [file join [scratch] fit.csv]
    write_text $path ""
    lassign [predict_into $path] code output text
    list $code [string match "*is empty*" $output] $text
} -result [list 1 1 "marker\n"]

test predict-fit-garbled-header {a fit whose header is not fit.csv's fails} -body {
    lassign [predict_into [bad_fit "corner,process,vdd" "corner,vdd,process"]] code output text
    list $code [string match "*line 2 is not the header*" $output] $text
} -result [list 1 1 "marker\n"]

test predict-fit-no-generator {a fit that does not name its generator fails} -body {
    lassign [predict_into [bad_fit "# Generated by bin/mobcap-sizer fit" "# Written"]] code output text
    list $code [string match "*does not name bin/mobcap-sizer fit*" $output] $text
} -result [list 1 1 "marker\n"]

test predict-fit-non-numeric {a field that is not a number fails} -body {
    lassign [predict_into [bad_fit "tt,tt,1.8,27," "tt,tt,1.8,warm,"]] code output text
    list $code [string match "*temp must be a finite decimal number, not 'warm'*" $output] $text
} -result [list 1 1 "marker\n"]

test predict-fit-short-row {a row with a field missing fails} -body {
    lassign [predict_into [bad_fit "tt,tt,1.8,27," "tt,tt,1.8,"]] code output text
    list $code [string match "*line 3 holds * fields, not *" $output] $text
} -result [list 1 1 "marker\n"]

# The fit's corners against the limits' corners

# The committed fit with the row of one corner removed, or with a line added
proc fit_without {name} {
    set lines [split [string trimright [read_text $::fit_path] \n] \n]
    set path [file join [scratch] fit.csv]
    write_text $path [join [lsearch -all -inline -not -glob $lines "$name,*"] \n]\n
    return $path
}
proc fit_with_line {line} {
    set path [file join [scratch] fit.csv]
    write_text $path "[read_text $::fit_path]$line\n"
    return $path
}
proc fit_line {name} {
    lsearch -inline -glob [split [read_text $::fit_path] \n] "$name,*"
}

test predict-fit-corner-missing {a fit without the ss rows fails, naming ss and the fit, and leaves predict.csv as it was} -body {
    set path [fit_without ss]
    lassign [predict_into $path] code output text
    list $code [string match "*$path holds no row for corner ss, which signoff/memcap.limits.toml names*" $output] $text
} -result [list 1 1 "marker\n"]

test predict-fit-corner-twice {a fit with the tt row twice fails and leaves predict.csv as it was} -body {
    set path [fit_with_line [fit_line tt]]
    lassign [predict_into $path] code output text
    list $code [string match "*corner tt is given twice*" $output] $text
} -result [list 1 1 "marker\n"]

test predict-fit-corner-unknown {a fit with a corner that the limits do not name fails and leaves predict.csv as it was} -body {
    set path [fit_with_line [regsub {^tt,} [fit_line tt] {warm,}]]
    lassign [predict_into $path] code output text
    list $code [string match "*$path holds corner warm, which signoff/memcap.limits.toml does not name*" $output] $text
} -result [list 1 1 "marker\n"]

test predict-fit-corner-moved {a fit whose tt row is at another supply than the limits' tt fails} -body {
    lassign [predict_into [bad_fit "\ntt,tt,1.8,27," "\ntt,tt,1.62,27,"]] code output text
    list $code [string match "*corner tt was fitted at tt, 1.62 V, 27 C, but * puts it at tt, 1.8 V, 27 C*" $output] $text
} -result [list 1 1 "marker\n"]

test predict-fit-corner-limits-short {limits without the fit's ss corner fail the full fit} -body {
    set limits [edited_copy signoff/memcap.limits.toml {name = "ss"} {name = "sss"}]
    lassign [predict_into $fit_path --limits $limits] code output text
    list $code [string match "*holds no row for corner sss*" $output] $text
} -result [list 1 1 "marker\n"]

test predict-check-corners-orders {the check finds a missing corner whichever order the rows and corners come in} -body {
    set corners [list [dict create name tt process tt vdd 1.8 temp 27.0] [dict create name ss process ss vdd 1.62 temp 125.0]]
    set rows [list [row] [row corner ss process ss vdd 1.62 temp 125]]
    list [predict::check_corners $rows $corners F L] \
        [predict::check_corners [lreverse $rows] [lreverse $corners] F L] \
        [catch {predict::check_corners [lrange $rows 0 0] $corners F L} m1] $m1 \
        [catch {predict::check_corners [lrange $rows 1 1] [lreverse $corners] F L} m2] $m2 \
        [catch {predict::check_corners [list [row] [row]] [lrange $corners 0 0] F L} m3] $m3
} -result {2 2 1 {F holds no row for corner ss, which L names; run the fit step again} 1 {F holds no row for corner tt, which L names; run the fit step again} 1 {F holds corner tt twice}}

test predict-check-corners-temp {a row one degree off the limits' temperature fails} -body {
    predict::check_corners [list [row temp 28]] [list [dict create name tt process tt vdd 1.8 temp 27.0]] F L
} -returnCodes error -result {F: corner tt was fitted at tt, 1.8 V, 28 C, but L puts it at tt, 1.8 V, 27 C; run the fit step again}

test predict-spec-missing {a missing design-input file fails} -body {
    lassign [predict_into $fit_path --spec [file join [scratch] memcap.toml]] code output text
    list $code [string match "*is missing*" $output] $text
} -result [list 1 1 "marker\n"]

test predict-spec-garbled {a garbled design-input file fails} -body {
    lassign [predict_into $fit_path --spec [file join $cases garbled.toml]] code output text
    list $code $text
} -result [list 1 "marker\n"]

test predict-frequency-query {--frequency prints the point and writes nothing} -body {
    lassign [predict_into $fit_path --frequency 100] code output text
    list $code [regexp -line {^tt\s+direct\s+low\s.*hard} $output] $text
} -result [list 0 1 "marker\n"]

test predict-frequency-bad {a frequency that is not a positive number fails} -body {
    lassign [predict_into $fit_path --frequency -5] code output text
    list $code [string match "*--frequency must be above 0*" $output]
} -result {1 1}

test predict-writes {the prediction of the committed fit equals the committed predict.csv below its first line} -body {
    lassign [predict_into $fit_path] code output text
    set committed [read_text [file join $root design memcap predict.csv]]
    list $code [string match "# Generated by bin/mobcap-sizer predict from $fit_path,*" $text] \
        [expr {[lrange [split $text \n] 1 end] eq [lrange [split $committed \n] 1 end]}]
} -result {0 1 1}

# Cross-check against a transient of an ideal Eq. 3 VDTA with the tt constants

test predict-ideal-deck {C_M^-1 at the origin agrees with the ideal deck within 2 %} -body {
    set fitted [lindex [lsearch -inline -index 1 [lmap r [fit::load $fit_path] {list $r [dict get $r corner]}] tt] 0]
    set result [predict::run $fitted $stimulus $settings direct low]
    set folder [scratch]
    file copy [file join $cases eq3_loop.sp] [file join $folder run.sp]
    write_text [file join $folder constants.spice] [format \
        ".param kf=%.9g vtpf=%.9g rail=%.9g vbf0=%.9g gms=%.9g m=%.9g k=%.9g\n.param beta_f=%.9g beta_s=%.9g beta_b=%.9g im=%.9g freq=%.9g c1=%.9g c2=%.9g\n" \
        [expr {[dict get $fitted kf_ms_per_v] * 1e-3}] [dict get $fitted vtpf_v] [expr {[dict get $fitted vdd] / 2}] \
        [dict get $fitted vbf0_v] [expr {[dict get $fitted gms_low_ms] * 1e-3}] [dict get $stimulus m] [dict get $stimulus k] \
        [dict get $fitted beta_f] [dict get $fitted beta_s_low] [dict get $fitted beta_b_low] \
        [dict get $stimulus im] [dict get $stimulus f] [dict get $stimulus c1] [dict get $stimulus c2]]
    puts "  ngspice: eq3_loop.sp with the tt constants"
    set previous [pwd]
    cd $folder
    try {
        lassign [run ngspice -b run.sp] code output
    } finally {
        cd $previous
    }
    if {$code || ![regexp -line {^cminv (\S+) (\S+) (\S+)$} $output -> first second vc2]} {
        error "the ideal deck gave no C_M^-1: $output"
    }
    set predicted [expr {[dict get $result cminv_origin_per_pf] * 1e12}]
    puts "  C_M^-1 at the origin: predicted [format %.5g $predicted] /F, ideal deck [format %.5g $first] and [format %.5g $second] /F"
    list [near $first $predicted 0.02] [near $second $predicted 0.02]
} -result {1 1}

remove_scratch
set failures $::tcltest::numTests(Failed)
test predict-pole-origin {the series inductance and C_M^-1 less omega^2 L at the origin against a hand calculation} -body {
    # L = 1/(2 pi 500 MHz 0.75 mS) = 424.4 nH; omega^2 L at 10 MHz = 1.6755e9 /F
    set result [predict::run [row] $stimulus $settings direct low]
    set cminv [expr {[dict get $result cminv_origin_per_pf] * 1e12}]
    list [near [dict get $result l_origin_nh] 424.413 1e-4] \
        [near [dict get $result cminv_l_origin_per_pf] [expr {($cminv - 1.67552e9) * 1e-12}] 1e-4]
} -result {1 1}

test predict-inverse-origin {predict::inverse at sigma = 0 gives Eq. 11 and L at V_BF0} -body {
    lassign [predict::inverse [row] $stimulus low 0.0] cminv inductance gmf vc2
    set m [dict get $stimulus m]
    list [near $gmf 0.75e-3 1e-9] [near $vc2 0.1 1e-12] \
        [near $cminv [expr {0.8e-3 / ($m * [dict get $stimulus c1] * 0.75e-3)}] 1e-9] \
        [near $inductance 424.413e-9 1e-4]
} -result {1 1 1 1}

test predict-pole-share {(f/f_p)(I_m/I_x,peak) against a hand calculation} -body {
    # I_x,peak = g_mS v_z,peak with v_z,peak = I_m/(omega m C1)
    set result [predict::run [row] $stimulus $settings direct low]
    set omega [expr {2 * acos(-1) * [dict get $stimulus f]}]
    set vz [expr {[dict get $stimulus im] / ($omega * [dict get $stimulus m] * [dict get $stimulus c1])}]
    set share [expr {[dict get $stimulus f] / 500e6 * [dict get $stimulus im] / (0.8e-3 * $vz)}]
    near [dict get $result pole_share] $share 0.01
} -result 1

cleanupTests
exit [expr {$failures > 0}]
