# Tests of the Eq. 4 fit

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tool fit.tcl]

set tool [file join $root bin mobcap-sizer]
set fit_path [file join $root design memcap fit.csv]
set limits_path [file join $root signoff memcap.limits.toml]
set design [spec::design [file join $root spec memcap.toml]]
set settings [dict get $design fit]
dict set settings stimulus_mhz [dict get $design stimulus frequency_mhz]

# A limits file holding the given corner tables
proc limits_with {corners} {
    set path [file join [scratch] limits.toml]
    write_text $path "kind = \"analog\"\n$corners"
    return $path
}

# ngspice output of the fit deck for the settings, from gains of round
# numbers: g_mF = 2.5 mS/V (0.9 - V_BF - 0.5) about V_BF0 = 0.1 V,
# g_mS = 2 mS/V (0.9 - V_BS - 0.5) over V_BS from 0 to 0.3 V
proc synthetic_output {settings} {
    set lines {"bias 0.1 0 0.3"}
    foreach shift [fit::shifts $settings] {
        set g [expr {2.5e-3 * (0.9 - 0.1 - $shift - 0.5)}]
        lappend lines "fpoint $shift $g [expr {$g / 3}]"
    }
    foreach share [fit::shares $settings] {
        set g [expr {2e-3 * (0.9 - 0.3 * $share - 0.5)}]
        lappend lines "spoint $share $g [expr {$g / 3}] [expr {$g / 6}]"
    }
    foreach end {0 1} {
        foreach level [fit::levels $settings] {
            lappend lines "zpoint $end $level [expr {1e-3 * (1 - $level ** 2)}]"
        }
    }
    # 1/g_mF = 1,250 ohm with a pole at 500 MHz at 10 MHz: X = 25 ohm
    lappend lines "ppoint 1250 25"
    lappend lines done
    join $lines \n
}

# Least squares on synthetic lines

test fit-line-known {a line with a known slope and intercept is read back within 1 %} -body {
    set xs {-0.2 -0.1 0.0 0.1 0.2 0.3}
    set ys {}
    set sign 1
    foreach x $xs {
        lappend ys [expr {0.8 - 2.6 * $x + $sign * 1e-4}]
        set sign [expr {-$sign}]
    }
    lassign [fit::line $xs $ys] slope intercept rms
    list [near $slope -2.6 0.01] [near $intercept 0.8 0.01] [expr {$rms < 2e-4}]
} -result {1 1 1}

test fit-eq4-known {Eq. 4 of a PMOS tail gives K and |V_Tp| back within 1 %} -body {
    set xs {0.0 0.05 0.1 0.15 0.2}
    set ys [lmap x $xs {expr {2.64e-3 * (0.9 - $x - 0.497)}}]
    lassign [fit::eq4 $xs $ys 0.9 g_mF] k vtp rms
    list [near $k 2.64e-3 0.01] [near $vtp 0.497 0.01] [expr {$rms < 1e-9}]
} -result {1 1 1}

test fit-eq4-rising {a g_m that rises with its gate voltage is not a PMOS tail} -body {
    fit::eq4 {0.0 0.1 0.2} {1e-3 1.1e-3 1.2e-3} 0.9 g_mF
} -returnCodes error -match glob -result {g_mF does not fall as its gate voltage rises*}

test fit-line-few {two points are too few for a residual} -body {
    fit::line {0 1} {1 2}
} -returnCodes error -result {2 points are too few for a line with a residual}

test fit-line-one-x {points at one x give no slope} -body {
    fit::line {0.1 0.1 0.1} {1 2 3}
} -returnCodes error -result {the points share one x value}

# The second cell's input range picks the narrower side, either way round

test fit-span-left {a narrower negative side sets the range} -body {
    # g_mS falls 20 % at -0.1 V and 5 % at +0.1 V: 10 % is passed at -0.05 V
    format %.6g [fit::span {-0.1 0.0 0.1} {0.8 1.0 0.95} 0.1]
} -result 0.05

test fit-span-right {a narrower positive side sets the range} -body {
    format %.6g [fit::span {-0.1 0.0 0.1} {0.95 1.0 1.2} 0.1]
} -result 0.05

test fit-span-whole {a range that holds to the sweep's end is the sweep's end} -body {
    fit::span {-0.2 -0.1 0.0 0.1 0.2} {0.99 1.0 1.0 1.0 0.98} 0.1
} -result 0.2

test fit-span-just-past {a side just past 10 % ends the range; one just inside does not} -body {
    list [format %.4f [fit::span {-0.1 0.0 0.1} {0.899 1.0 1.0} 0.1]] [fit::span {-0.1 0.0 0.1} {0.901 1.0 1.0} 0.1]
} -result {0.0990 0.1}

test fit-span-no-origin {levels without 0 V fail} -body {
    fit::span {-0.1 0.1} {1.0 1.0} 0.1
} -returnCodes error -result {the v_z levels do not hold 0 V}

# Tracking and the sense of the copies

test fit-tracking {the tracking is the scaled output over its share of the full one} -body {
    format %.4f [fit::tracking 0.8e-4 1e-3 [expr {1.0 / 12}] "copy B" tt]
} -result 0.9600

test fit-tracking-sense {a copy of the wrong sense fails} -body {
    fit::tracking -0.8e-4 1e-3 0.25 "copy A against x+/m" tt
} -returnCodes error -match glob -result {*the copy has the wrong sense}

# Parsing the points of a run

test fit-parse-good {every point of the synthetic run is read} -body {
    set points [fit::parse [synthetic_output $settings] $settings tt]
    list [dict get $points bias] [llength [dict get $points f]] [llength [dict get $points s]] \
        [llength [dict get $points z0]] [llength [dict get $points z1]]
} -result [list {0.1 0.0 0.3} [dict get $settings vbf_points] [dict get $settings vbs_points] \
    [expr {2 * [dict get $settings vz_steps] + 1}] [expr {2 * [dict get $settings vz_steps] + 1}]]

test fit-port-pole {the first cell's pole is f R/X of the port's impedance: 1,250 + j25 ohm at 10 MHz is 500 MHz} -body {
    set points [fit::parse [synthetic_output $settings] $settings tt]
    set row [fit::constants {name tt process tt vdd 1.8 temp 27} $points $settings $design]
    list [near [dict get $row fp_mhz] 500 1e-9] [near [dict get $row rport_ohm] 1250 1e-9]
} -result {1 1}

test fit-port-capacitive {a port whose reactance is not inductive gives no pole and fails} -body {
    set output [string map {"ppoint 1250 25" "ppoint 1250 -3"} [synthetic_output $settings]]
    fit::constants {name tt process tt vdd 1.8 temp 27} [fit::parse $output $settings tt] $settings $design
} -returnCodes error -match glob -result {corner tt: the input port reads 1250 + j-3 ohm at 10 MHz*}

test fit-port-missing {a run without the port point fails} -body {
    set output [string map {"ppoint 1250 25\n" ""} [synthetic_output $settings]]
    fit::parse $output $settings tt
} -returnCodes error -match glob -result {tt: * points came back, * were asked for}

test fit-parse-constants {the constants of the synthetic run come back} -body {
    set points [fit::parse [synthetic_output $settings] $settings tt]
    set row [fit::constants {name tt process tt vdd 1.8 temp 27} $points $settings $design]
    list [near [dict get $row kf_ms_per_v] 2.5 0.01] [near [dict get $row vtpf_v] 0.5 0.01] \
        [near [dict get $row ks_ms_per_v] 2.0 0.01] [near [dict get $row vtps_v] 0.5 0.01] \
        [near [dict get $row gmf0_ms] 0.75 1e-6] [near [dict get $row gms_low_ms] 0.8 1e-6] \
        [near [dict get $row gms_high_ms] 0.2 1e-6] [near [dict get $row beta_f] 1.0 1e-4] \
        [near [dict get $row beta_b_low] [expr {1 / 6.0 / [dict get $design mirror k]}] 1e-4] \
        [near [dict get $row span_s_low_v] [expr {sqrt(0.1)}] 0.02]
} -result {1 1 1 1 1 1 1 1 1 1}

test fit-parse-missing-point {a point that did not come back fails} -body {
    set output [synthetic_output $settings]
    regsub -line {^spoint 0 .*$} $output {} output
    fit::parse $output $settings tt
} -returnCodes error -match glob -result {tt: * points came back, * were asked for}

test fit-parse-garbled {a value that is not a number fails} -body {
    set output [string map {"bias 0.1 0 0.3" "bias 0.1 nan 0.3"} [synthetic_output $settings]]
    fit::parse $output $settings tt
} -returnCodes error -match glob -result {*must be a finite decimal number, not 'nan'}

test fit-parse-cut {a run that stops before its end fails} -body {
    set output [synthetic_output $settings]
    fit::parse [string range $output 0 [string last done $output]-1] $settings tt
} -returnCodes error -result {tt: the run stopped before its end}

test fit-parse-order {points out of order fail} -body {
    set lines [split [synthetic_output $settings] \n]
    set swapped [lreplace $lines 1 2 [lindex $lines 2] [lindex $lines 1]]
    fit::parse [join $swapped \n] $settings tt
} -returnCodes error -match glob -result {tt: expected the point 'fpoint *', got 'fpoint *'}

# Corners from the locked limits

test fit-corners-locked {the five corners come from the locked limits} -body {
    lmap corner [fit::corners $limits_path] {dict values $corner}
} -result {{tt tt 1.8 27.0} {ss ss 1.62 125.0} {ff ff 1.98 -40.0} {sf sf 1.8 27.0} {fs fs 1.8 27.0}}

test fit-corners-nokit {a process that is not in the kit's library fails} -body {
    fit::corners [limits_with "\[\[corner\]\]\nname = \"tt\"\nprocess = \"nokit\"\nvdd = 1.8\ntemp = 27\n"]
} -returnCodes error -match glob -result {*names process 'nokit', which is not one of *}

test fit-corners-twice {a corner given twice fails} -body {
    set table "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27\n"
    fit::corners [limits_with "$table$table"]
} -returnCodes error -match glob -result {*corner tt is given twice}

test fit-corners-no-vdd {a corner without a supply fails} -body {
    fit::corners [limits_with "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 27\n"]
} -returnCodes error -match glob -result {*a corner has no vdd}

test fit-corners-none {limits without corners fail} -body {
    fit::corners [limits_with ""]
} -returnCodes error -match glob -result {*has no \[\[corner\]\] tables}

# Reading fit.csv back

test fit-load-committed {the committed fit holds the five corners} -body {
    lmap row [fit::load $fit_path] {dict get $row corner}
} -result {tt ss ff sf fs}

test fit-load-missing {a missing fit fails} -body {
    fit::load [file join [scratch] fit.csv]
} -returnCodes error -match glob -result {fit file * is missing}

test fit-load-twice {a corner given twice fails} -body {
    set text [read_text $fit_path]
    set path [file join [scratch] fit.csv]
    write_text $path "$text[lindex [split $text \n] 2]\n"
    fit::load $path
} -returnCodes error -match glob -result {*corner tt is given twice}

test fit-load-no-rows {a fit with a header and no corner fails} -body {
    set path [file join [scratch] fit.csv]
    write_text $path [join [lrange [split [read_text $fit_path] \n] 0 1] \n]\n
    fit::load $path
} -returnCodes error -match glob -result {fit file * holds no corner}

# Design inputs of the fit

test fit-spec-words {a point count in words fails} -body {
    spec::design [bad_design "vbf_points = 7" "vbf_points = \"seven\""]
} -returnCodes error -match glob -result {*fit.vbf_points must be a number, not a string}

test fit-spec-fraction {a point count that is not whole fails} -body {
    spec::design [bad_design "vbf_points = 7" "vbf_points = 7.5"]
} -returnCodes error -match glob -result {*fit.vbf_points must be a whole number, not 7.5}

test fit-spec-no-table {design inputs without the fit table fail} -body {
    spec::design [bad_design "\[fit\]" "\[fitting\]"]
} -returnCodes error -match glob -result {*has no table \[fit\]}

test fit-cli-spec-missing {a missing design-input file fails and writes nothing} -body {
    set out [scratch]
    lassign [run tclsh $tool fit --spec [file join $out memcap.toml] --out $out] code output
    list $code [string match "*is missing*" $output] [file exists [file join $out design memcap fit.csv]]
} -result {1 1 0}

test fit-spec-empty {an empty design-input file fails} -body {
    set path [file join [scratch] memcap.toml]
    write_text $path ""
    spec::design $path
} -returnCodes error -match glob -result {*has no table \[stimulus\]}

# The command

test fit-cli-netlist-needs-out {a netlist of its own without --out fails before any run} -body {
    run tclsh $tool fit --netlist build/extracted/vdta.spice
} -result {1 {mobcap-sizer: give --out with --netlist, so that the committed fit stays the schematic's}}

test fit-cli-jobs {a count of jobs that is not a whole number fails} -body {
    lassign [run tclsh $tool fit --jobs two --out [scratch]] code output
    list $code $output
} -result {1 {mobcap-sizer: --jobs must be a whole number, not 'two'}}

test fit-cli-jobs-zero {a job count of 0 fails before any run and writes nothing} -body {
    set out [scratch]
    lassign [run tclsh $tool fit --jobs 0 --out $out] code output
    list $code $output [glob -nocomplain -directory $out *]
} -result {1 {mobcap-sizer: --jobs must be 1 or more, not 0} {}}

test fit-cli-jobs-empty {an empty job count fails as a missing value} -body {
    lassign [run tclsh $tool fit --jobs "" --out [scratch]] code output
    list $code [lindex [split $output \n] 0]
} -result {2 {mobcap-sizer: option --jobs needs a value, not an empty word}}

test fit-cli-jobs-one {a job count of 1 runs, and its tt row equals the committed fit's} -body {
    set out [scratch]
    set limits [limits_with "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27\n"]
    puts "  bin/mobcap-sizer fit --jobs 1 at the tt corner alone"
    lassign [run tclsh $tool fit --netlist [file join $root netlist vdta.spice] \
        --bias [file join $root design memcap bias.spice] --limits $limits --jobs 1 --out $out] code output
    set written [split [read_text [file join $out design memcap fit.csv]] \n]
    set committed [split [read_text $fit_path] \n]
    list $code [string match "*at 1 corner, 1 at a time*" $output] [lindex $written 2] \
        [expr {[lindex $written 2] eq [lsearch -inline -glob $committed "tt,*"]}]
} -match glob -result {0 1 tt,* 1}

test fit-cli-bad-spec {a garbled design-input file fails and writes nothing} -body {
    set out [scratch]
    lassign [run tclsh $tool fit --spec [file join $cases garbled.toml] --out $out] code output
    list $code [file exists [file join $out design memcap fit.csv]]
} -result {1 0}

test fit-cli-failed-run {a netlist that ngspice cannot read fails every corner and leaves the fit as it was} -body {
    set out [scratch]
    file mkdir [file join $out design memcap]
    write_text [file join $out design memcap fit.csv] "marker\n"
    set netlist [file join $out broken.spice]
    write_text $netlist "* not a VDTA\n.subckt other a b\nr1 a b 1k\n.ends\n"
    lassign [run tclsh $tool fit --netlist $netlist --bias [file join $root design memcap bias.spice] --out $out --jobs 2] code output
    list $code [string match "*ngspice*at corner*" $output] [read_text [file join $out design memcap fit.csv]]
} -result [list 1 1 "marker\n"]

test fit-cli-no-ngspice {without ngspice on PATH the fit fails and leaves the fit as it was} -body {
    set out [scratch]
    file mkdir [file join $out design memcap] [file join $out path]
    write_text [file join $out design memcap fit.csv] "marker\n"
    # python3 may be a shim, so the interpreter it runs is linked
    file link -symbolic [file join $out path python3] [exec python3 -c {import sys; print(sys.executable)}]
    foreach program {which nproc} {
        file link -symbolic [file join $out path $program] [lindex [auto_execok $program] 0]
    }
    lassign [run env PATH=[file join $out path] [info nameofexecutable] $tool fit \
        --netlist [file join $root netlist vdta.spice] --out $out --jobs 2] code output
    list $code [lindex [split $output \n] end] [read_text [file join $out design memcap fit.csv]]
} -result [list 1 "mobcap-sizer: ngspice is not on PATH" "marker\n"]

# Cross-check: the fitted g_mF at V_BF0 at tt against gm_ac's g_mF

test fit-gm-ac {g_mF at V_BF0 at tt agrees with the gm_ac testbench within 1 % measured and 3 % fitted} -body {
    set row [lindex [lmap r [fit::load $fit_path] {if {[dict get $r corner] ne "tt"} continue; set r}] 0]
    set folder [file join [scratch] gm_ac]
    deck::run [file join $root benches gm_ac.sp] tt 27 1.8 $root $folder
    lassign [run tclsh [file join $root benches gm_ac.tcl] $folder] code output
    set gm_ac [dict get [figures $output] gmf_ms]
    set line [expr {[dict get $row kf_ms_per_v] * ([dict get $row vdd] / 2 - [dict get $row vbf0_v] - [dict get $row vtpf_v])}]
    puts "  g_mF at V_BF0, tt: gm_ac $gm_ac mS, fit measured [dict get $row gmf0_ms] mS, fitted line [format %.6g $line] mS"
    list $code [near [dict get $row gmf0_ms] $gm_ac 0.01] [near $line $gm_ac 0.03]
} -result {0 1 1}

# The tool guide's picture

test fit-picture-bytes {the picture drawn from the committed fit equals the committed one} -body {
    set path [file join [scratch] fit.svg]
    puts "  doc/fit_plot.tcl on the committed fit"
    lassign [run tclsh [file join $root doc fit_plot.tcl] $fit_path [file join $root design memcap fit_points.csv] $path] code output
    list $code [expr {[read_text $path] eq [read_text [file join $root doc fit.svg]]}]
} -result {0 1}

test fit-picture-bad-points {a garbled points file draws nothing} -body {
    set points [edited_copy design/memcap/fit_points.csv "corner,gm,bias_v,g_ms" "corner,bias_v"]
    set path [file join [scratch] fit.svg]
    lassign [run tclsh [file join $root doc fit_plot.tcl] $fit_path $points $path] code output
    list $code [string match "*line 2 is not the header of fit_points.csv" $output] [file exists $path]
} -result {1 1 0}

remove_scratch
cleanupTests
