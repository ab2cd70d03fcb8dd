# tuning: C_M at the origin at both V_BS ends from the data of benches/tuning.sp
#
# The deck writes tuning_low.dat and tuning_high.dat in its run folder, each
# the real and the imaginary part of the input impedance at the stimulus
# frequency, with RESET asserted. The input impedance is
# R + j(omega L - 1/(omega C_M)); L = 1/(2 pi f_p g_mF) of the first cell's
# pole, from the committed fit of the corner at V_BF0, is removed before
# C_M is read (mobcap-sizer architecture, section Sign-off). By hand:
#   tclsh benches/tuning.tcl FOLDER CORNER
# and under signoff the corner comes from SIGNOFF_CORNER.

set here [file dirname [file normalize [info script]]]
source [file join $here post.tcl]
source [file join [file dirname $here] tool predict.tcl]

namespace eval tuning {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable fit_path design/memcap/fit.csv
    variable spec_path spec/memcap.toml
}

# Resistance and reactance of one data file, in ohm
proc tuning::impedance {path} {
    lassign [post::columns $path] scale columns
    if {[llength $scale] != 1 || [llength $columns] != 2} {
        error "$path holds [llength $scale] frequencies and [llength $columns] vectors, not one and two"
    }
    list [lindex $columns 0 0] [lindex $columns 1 0]
}

# C_M in pF from a reactance, the stimulus frequency and the inductance
proc tuning::cm_pf {reactance f inductance} {
    set omega [expr {2 * $predict::pi * $f}]
    set capacitive [expr {$omega * $inductance - $reactance}]
    if {$capacitive <= 0} {
        error [format "the reactance %.4g ohm less omega L (%.4g ohm) is not capacitive" $reactance [expr {$omega * $inductance}]]
    }
    expr {1e12 / ($omega * $capacitive)}
}

# The series inductance of the first cell at V_BF0 of a fit row, in H
proc tuning::inductance {row} {
    set gmf [expr {[dict get $row kf_ms_per_v] * 1e-3 * ([dict get $row vdd] / 2.0 - [dict get $row vbf0_v] - [dict get $row vtpf_v])}]
    if {$gmf <= 0} {
        error "corner [dict get $row corner]: the fitted g_mF at V_BF0 is not above 0"
    }
    expr {1.0 / (2 * $predict::pi * [dict get $row fp_mhz] * 1e6 * $gmf)}
}

# Figures of a run folder for a fit row and a stimulus frequency
proc tuning::figures {dir row f} {
    set inductance [inductance $row]
    set result [dict create l_nh [expr {$inductance * 1e9}]]
    foreach end {low high} {
        lassign [impedance [file join $dir tuning_$end.dat]] resistance reactance
        dict set result cm_${end}_pf [cm_pf $reactance $f $inductance]
        dict set result r_${end}_ohm $resistance
    }
    dict set result cm_ratio [expr {[dict get $result cm_high_pf] / [dict get $result cm_low_pf]}]
    return $result
}

# The committed fit's row of a corner; an empty corner is SIGNOFF_CORNER's
proc tuning::fit_row {corner} {
    variable root
    variable fit_path
    if {$corner eq ""} {
        if {![info exists ::env(SIGNOFF_CORNER)]} {
            error "give the corner or set SIGNOFF_CORNER"
        }
        set corner $::env(SIGNOFF_CORNER)
    }
    fit::corner_row [file join $root $fit_path] $fit_path $corner
}

proc tuning::report {dir {corner ""}} {
    variable root
    variable spec_path
    set row [fit_row $corner]
    set f [dict get [predict::stimulus [spec::design [file join $root $spec_path]]] f]
    set figures [figures $dir $row $f]
    foreach name {cm_low_pf cm_high_pf r_low_ohm r_high_ohm l_nh cm_ratio} {
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    post::main tuning {tclsh benches/tuning.tcl [DIR [CORNER]]} 1 tuning::report $argv
}
