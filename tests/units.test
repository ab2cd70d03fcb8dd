# Tests of the unit-finger characterisation

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tool units.tcl]

set spec [file join $root spec memcap.toml]
set unit_settings [units::settings $spec]

# A copy of the design inputs with one text replaced
proc spec_with {old new} {
    set text [read_text $::spec]
    if {[string first $old $text] < 0} {
        error "'$old' is not in $::spec"
    }
    set path [file join [scratch] memcap.toml]
    write_text $path [string map [list $old $new] $text]
    return $path
}

# A data file of ngspice's wrdata layout: scale and one value per column
proc data_file {lines} {
    set path [file join [scratch] sweep.dat]
    write_text $path "[join $lines \n]\n"
    return $path
}

# data files

test units-data-reads {a data file is read back as its scale and its columns} -body {
    units::data [data_file {" 0.0 1e-6 2" " 0.1 2e-6 3" " 0.2 4e-6 5"}] 2
} -result {{0.0 0.1 0.2} {{1e-6 2e-6 4e-6} {2 3 5}}}

test units-data-missing {a missing data file fails} -body {
    units::data [file join [scratch] none.dat] 2
} -returnCodes error -match glob -result "no data file *none.dat"

test units-data-short-line {a line with a field fewer fails} -body {
    units::data [data_file {"0.0 1e-6 2" "0.1 2e-6" "0.2 4e-6 5"}] 2
} -returnCodes error -match glob -result "*line 2 holds 2 fields, not 3"

test units-data-nan {a field of nan fails} -body {
    units::data [data_file {"0.0 1e-6 2" "0.1 nan 3" "0.2 4e-6 5"}] 2
} -returnCodes error -match glob -result "*line 2 holds a field that is not a finite decimal number"

test units-data-not-rising {a sweep that steps back fails} -body {
    units::data [data_file {"0.0 1e-6 2" "0.2 2e-6 3" "0.1 4e-6 5"}] 2
} -returnCodes error -match glob -result "*line 3: the sweep does not rise"

test units-data-too-few {a sweep of two points fails} -body {
    units::data [data_file {"0.0 1e-6 2" "0.1 2e-6 3"}] 2
} -returnCodes error -match glob -result "*holds 2 points, fewer than 3"

# single fingers on a synthetic exponential sweep
#
# I_D = I_s exp(V_GS / (n U_T)) with n U_T = 40 mV gives g_m/I_D = 25 /V at
# every density and V_GS = 40 mV ln(density w / I_s) by hand.

proc exponential_sweep {} {
    set vgs {}
    set values [lrepeat 7 {}]
    for {set index 0} {$index <= 200} {incr index} {
        set v [expr {$index * 0.005}]
        set id [expr {1e-12 * exp($v / 0.04)}]
        lappend vgs $v
        foreach column {0 1 2 3 4 5 6} value [list $id [expr {$id / 0.04}] 0.3 0.05 [expr {$id * 0.1}] [expr {$id / 0.04 * 0.2}] 2e-15] {
            lset values $column [concat [lindex $values $column] $value]
        }
    }
    list $vgs $values
}

test units-finger-rows-hand {rows of an exponential finger give g_m/I_D 25 /V and V_GS by hand at each density} -body {
    lassign [exponential_sweep] vgs values
    set finger {label u1 class core_n model nfet w 1.0 l 0.15}
    set rows [units::finger_rows $vgs $values $finger {0.1 1} "test"]
    set result {}
    foreach row $rows density {0.1 1} {
        set hand [expr {0.04 * log($density * 1e-6 / 1e-12)}]
        lappend result [near [dict get $row vgs_v] $hand 0.002] [near [dict get $row gm_id_per_v] 25 0.01] \
            [near [dict get $row vov_v] [expr {$hand - 0.3}] 0.01] [near [dict get $row gds_id_per_v] 0.1 0.01] \
            [near [dict get $row gmb_gm] 0.2 0.01] [near [dict get $row cgg_ff_per_um] 2 0.01]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test units-finger-rows-beyond {a density beyond the sweep is left out, not extrapolated} -body {
    lassign [exponential_sweep] vgs values
    set finger {label u1 class core_n model nfet w 1.0 l 0.15}
    # the sweep tops at 1e-12 exp(25) = 72 mA, 7.2e4 uA/um
    lmap row [units::finger_rows $vgs $values $finger {1 1e6} "test"] {dict get $row density_ua_per_um}
} -result {1}

test units-finger-rows-none {a sweep that reaches no density of the grid fails} -body {
    lassign [exponential_sweep] vgs values
    set finger {label u1 class core_n model nfet w 1.0 l 0.15}
    units::finger_rows $vgs $values $finger {1e6 1e7} "point tt, core_n"
} -returnCodes error -result "point tt, core_n: the gate sweep reaches no density of the grid"

test units-finger-rows-pfet {a pfet's negative currents and voltages read as magnitudes} -body {
    lassign [exponential_sweep] vgs values
    set negated [lmap column $values {lmap value $column {expr {-$value}}}]
    set finger {label u1 class core_p model pfet w 1.0 l 0.35}
    set rows [units::finger_rows [lmap v $vgs {expr {-$v}}] $negated $finger {1} "test"]
    # the sweep falls in V_GS here; the magnitudes rise and the row is found
    list [llength $rows] [near [dict get [lindex $rows 0] gm_id_per_v] 25 0.01]
} -result {1 1}

# complementary pairs
#
# Square-law devices of K = 100 uA/V^2 and V_T = 0.4 V at a total drive of
# 1.2 V rest at V_GS = 0.6 V with V_0 = 0.2 V and I_0 = K V_0^2 = 4 uA. The
# difference current is linear while both conduct (g_0 = 4 K V_0 = 80 uS)
# and, once one is off, rises as 2 K (V_0 + x); it is 10 % above g_0 at
# x = 1.2 V_0 = 0.24 V, so the capacity is 4.8 I_0 = 19.2 uA.

proc square {overdrive} {
    expr {$overdrive > 0 ? 1e-4 * $overdrive * $overdrive : 0.0}
}

proc square_pair {clamp_n clamp_p} {
    set va {}
    set ins {}
    set ips {}
    for {set index 0} {$index <= 480} {incr index} {
        set v [expr {$index * 0.0025}]
        lappend va $v
        lappend ins [expr {min([square [expr {$v - 0.4}]], $clamp_n)}]
        lappend ips [expr {-min([square [expr {1.2 - $v - 0.4}]], $clamp_p)}]
    }
    list $va $ins $ips
}

test units-pair-square-law {a square-law pair gives the hand figures: rest 0.6 V, I_0 4 uA, span 0.24 V, capacity 19.2 uA} -body {
    lassign [square_pair 1 1] va ins ips
    set figure [units::pair_point $va $ins $ips 1.2]
    list [near [dict get $figure vgs_n] 0.6 0.001] [near [dict get $figure vsg_p] 0.6 0.001] \
        [near [dict get $figure i0] 4e-6 0.01] [near [dict get $figure gm_id] 20 0.01] \
        [near [dict get $figure span] 0.24 0.02] [near [dict get $figure capacity] 19.2e-6 0.02]
} -result {1 1 1 1 1 1}

# A clamp of 9 uA on one device stops its share at x = 0.1 V, so that side
# is the narrower: the span is 0.1 V whichever side it is on.

test units-pair-narrow-right {the span is the narrower side when the nfet side is cut short} -body {
    lassign [square_pair 9e-6 1] va ins ips
    near [dict get [units::pair_point $va $ins $ips 1.2] span] 0.1 0.05
} -result 1

test units-pair-narrow-left {the span is the narrower side when the pfet side is cut short} -body {
    lassign [square_pair 1 9e-6] va ins ips
    near [dict get [units::pair_point $va $ins $ips 1.2] span] 0.1 0.05
} -result 1

test units-pair-no-balance {a pair whose currents never cross inside the sweep gives no figures} -body {
    lassign [square_pair 1 1] va ins ips
    units::pair_point $va $ins [lrepeat [llength $ips] -1e-3] 1.2
} -result {}

# pair rows on the density grid

test units-pair-rows-interpolate {a density between two drives is interpolated on a log scale; one outside is left out} -body {
    set figures [list \
        [dict create i0 1e-6 vgs_n 0.5 vsg_p 0.5 gm_id 20 span 0.1] \
        [dict create i0 4e-6 vgs_n 0.6 vsg_p 0.6 gm_id 10 span 0.2]]
    set rows [units::pair_rows {1.0 1.2} $figures {0.5 2 8} 1.0]
    set row [lindex $rows 0]
    # 2 uA/um lies half way between 1 and 4 on a log scale
    list [llength $rows] [dict get $row density_ua_per_um] [near [dict get $row vgs_n] 0.55 1e-6] \
        [near [dict get $row gm_id] 15 1e-6] [near [dict get $row capacity] [expr {15 * 2e-6 * 0.15}] 1e-6]
} -result {1 2 1 1 1}

# tables and their points

set points_table "# Generated by bin/mobcap-sizer units from a test; do not edit.
corner,process,vdd,temp
tt,tt,1.8,27
ss,ss,1.62,125
"

test units-table-round-trip {a table of the units step reads back, first line naming its generator} -body {
    set path [file join [scratch] points.csv]
    set rows {{corner tt process tt vdd 1.8 temp 27}}
    write_text $path [units::table "a test" {corner process vdd temp} {corner process} $rows]
    list [string match "# Generated by bin/mobcap-sizer units from a test*" [read_text $path]] \
        [units::load $path {corner process vdd temp} {corner process}]
} -result {1 {{corner tt process tt vdd 1.8 temp 27.0}}}

test units-load-missing {a missing unit table fails} -body {
    units::load [file join [scratch] none.csv] {corner process vdd temp} {corner process}
} -returnCodes error -match glob -result "unit table *none.csv is missing"

test units-load-no-generator {a unit table whose first line does not name its generator fails} -body {
    set path [file join [scratch] points.csv]
    write_text $path [string map {"bin/mobcap-sizer units" "hand"} $points_table]
    units::load $path {corner process vdd temp} {corner process}
} -returnCodes error -match glob -result "*line 1 does not name bin/mobcap-sizer units as its generator"

test units-load-nan {a unit table with a field of nan fails} -body {
    set path [file join [scratch] points.csv]
    write_text $path [string map {1.62 nan} $points_table]
    units::load $path {corner process vdd temp} {corner process}
} -returnCodes error -match glob -result "*line 4: vdd*"

test units-check-points-extra {a table with more points than asked for passes} -body {
    set path [file join [scratch] points.csv]
    write_text $path $points_table
    units::check_points $path {{name tt process tt vdd 1.8 temp 27}}
} -result {}

test units-check-points-missing {a point that the table does not hold fails} -body {
    set path [file join [scratch] points.csv]
    write_text $path $points_table
    units::check_points $path {{name ff process ff vdd 1.98 temp -40}}
} -returnCodes error -match glob -result "*holds no point ff; run the units step again"

test units-check-points-moved {a point characterised at another temperature fails} -body {
    set path [file join [scratch] points.csv]
    write_text $path $points_table
    units::check_points $path {{name ss process ss vdd 1.62 temp 100}}
} -returnCodes error -match glob -result "*point ss was characterised at ss, 1.62 V, 125 C, not at ss, 1.62 V, 100 C; run the units step again"

# settings

test units-settings-read {the committed [units] table reads} -body {
    list [dict get $unit_settings hot_processes] [dict get $unit_settings pair_vds_v] [units::drives $unit_settings]
} -result {{ff fs} 0.4 {0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1 1.05 1.1 1.15 1.2 1.25 1.3 1.35 1.4 1.45 1.5 1.55 1.6 1.65 1.7}}

test units-settings-missing-key {a [units] table without pair_vds_v fails} -body {
    units::settings [spec_with "pair_vds_v = 0.4" ""]
} -returnCodes error -match glob -result "*units.pair_vds_v is missing"

test units-settings-not-rising {drain voltages that do not rise fail} -body {
    units::settings [spec_with "vds_v = \[0.025, 0.05," "vds_v = \[0.05, 0.025,"]
} -returnCodes error -match glob -result "*units.vds_v must rise from one value to the next"

test units-settings-unknown-key {an unknown key of [units] fails} -body {
    units::settings [spec_with "pair_vds_v = 0.4" "pair_vds_v = 0.4\npair_vgs_v = 0.4"]
} -returnCodes error -match glob -result "*unknown key units.pair_vgs_v"

test units-settings-negative-density {a density of 0 fails} -body {
    units::settings [spec_with "density_ua_per_um = \[0.1," "density_ua_per_um = \[0,"]
} -returnCodes error -match glob -result "*units.density_ua_per_um holds 0, not above 0"

test units-settings-hot-kit {a hot point of an unknown process fails} -body {
    units::points [file join $root signoff memcap.limits.toml] \
        [units::settings [spec_with {hot_processes = ["ff", "fs"]} {hot_processes = ["nokit"]}]]
} -returnCodes error -match glob -result "hot process 'nokit' is not one of *"

# one row of the committed table against an operating point
#
# The core_n finger (2 um by 0.15 um in the landed sizes) at tt, V_SB 0,
# V_DS 0.3 V and 4 uA/um, biased at the table's V_GS in a deck of its own, must carry the table's density and
# show its g_m/I_D and V_DSAT.

test units-row-against-op {a committed row of units.csv agrees with an ngspice operating point at its V_GS} -body {
    set rows [units::load [file join $root design memcap units.csv] $units::columns {corner class}]
    set row {}
    foreach candidate $rows {
        if {[dict get $candidate corner] eq "tt" && [dict get $candidate class] eq "core_n" && [dict get $candidate l_um] == 0.15 \
                && [dict get $candidate vsb_v] == 0 && [dict get $candidate vds_v] == 0.3 && [dict get $candidate density_ua_per_um] == 4} {
            set row $candidate
        }
    }
    set folder [scratch]
    set deck [file join $folder op.spice]
    write_text $deck [join [list "* one core_n finger at the table's V_GS" ".lib [fit::library] tt" ".temp 27" \
        "vg g 0 [dict get $row vgs_v]" "vd d 0 0.3" \
        "xm d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15" \
        ".control" "op" "print @m.xm.msky130_fd_pr__nfet_01v8_lvt\[id\] @m.xm.msky130_fd_pr__nfet_01v8_lvt\[gm\] @m.xm.msky130_fd_pr__nfet_01v8_lvt\[vdsat\]" \
        ".endc" ".end"] \n]\n
    lassign [run ngspice -b $deck] code output
    regexp -line {\[id\] = (\S+)} $output -> id
    regexp -line {\[gm\] = (\S+)} $output -> gm
    regexp -line {\[vdsat\] = (\S+)} $output -> vdsat
    puts [format "  table: 4 uA/um, g_m/I_D %.4g, V_DSAT %.4g; op: %.4g uA/um, %.4g, %.4g" \
        [dict get $row gm_id_per_v] [dict get $row vdsat_v] [expr {$id * 1e6 / 2}] [expr {$gm / $id}] $vdsat]
    list [near [expr {$id * 1e6 / 2}] 4 0.01] [near [expr {$gm / $id}] [dict get $row gm_id_per_v] 0.02] \
        [near $vdsat [dict get $row vdsat_v] 0.02]
} -result {1 1 1}

remove_scratch
cleanupTests
