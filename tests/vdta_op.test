# vdta_op measurement tests
#
# Most cases write the two figure files of one bench run and read the
# figures back; the last runs the bench deck on the schematic VDTA and
# checks its probes against the VDTA's own devices.

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root benches vdta_op.tcl]
source [file join $root tool netlist.tcl]
source [file join $root tool spec.tcl]

set script [file join $root benches vdta_op.tcl]
set rows [spec::read [file join $root signoff memcap.toml]]

# Figures of a plausible run, every one distinct
proc plain_run {} {
    set figures [dict create]
    set value 10
    dict for {file names} $::vdta_op::names {
        foreach name $names {
            dict set figures $name [incr value]
        }
    }
    dict set figures idd_low_ua 400
    dict set figures idd_high_ua 250
    return $figures
}

# Write the two files of a run, with texts to replace in them
proc write_run {figures {replacements {}}} {
    set dir [scratch]
    dict for {file names} $::vdta_op::names {
        set lines {}
        foreach name $names {
            lappend lines [format "%s = %.6e" $name [dict get $figures $name]]
        }
        write_text [file join $dir $file] [string map $replacements "[join $lines \n]\n"]
    }
    return $dir
}

proc measure {changes {replacements {}}} {
    vdta_op::figures [write_run [dict merge [plain_run] $changes] $replacements]
}

proc passes {row value} {
    spec::meets [spec::row $::rows $row] $value
}

# Rows

test vdta-op-rows-derived {the zc and x+ rest rows are 0.88 and 1.14 times the design values of the design inputs and sizes} -body {
    set design [spec::design [file join $root spec memcap.toml]]
    set sizes [netlist::sizes [file join $root design memcap sizes.tcl]]
    set values [netlist::rest_design $design $sizes]
    set result {}
    foreach {row name} {rest_zc zc rest_xp_low xp_low rest_xp_high xp_high} {
        set spec [spec::row $rows $row]
        set value [dict get $values $name]
        puts [format "  %s: design %.4g uA, row %s to %s" $row $value [dict get $spec min] [dict get $spec max]]
        lappend result [expr {abs([dict get $spec min] - 0.88 * $value) < 1e-6 \
                                  && abs([dict get $spec max] - 1.14 * $value) < 1e-6}]
    }
    lappend result [dict get [spec::row $rows rest_current] max] [dict get [spec::row $rows core_headroom] min]
} -result {1 1 1 450 0}

test vdta-op-design-hand {the design rest current of zc follows the replica's finger counts by hand} -body {
    # f: diode 4, sense 1, target 3, feed 2, bias_n 2, 1.75 uA a tail finger:
    # a replica diode of 2 * 3 * 1.75 = 10.5 uA, 21 uA a side, and zc copies
    # 6/4 of both sides
    set design [spec::design [file join $root spec memcap.toml]]
    set sizes [netlist::sizes [file join $root design memcap sizes.tcl]]
    set zc [dict get [netlist::rest_design $design $sizes] zc]
    list [dict get $sizes replica f] [dict get $sizes mirror f diode] [format %.6g $zc]
} -result {{feed 2 target 3 sense 1} 4 63}

# A case just past each row's limit, and one just inside it
set limit_cases {
    rest_current {idd_low_ua 450.1} {idd_low_ua 449.9}
    rest_current {idd_high_ua 450.1} {idd_high_ua 449.9}
    core_headroom {headroom_ps_high_mv -0.1} {headroom_ps_high_mv 0.1}
    core_headroom {headroom_nf_mv -0.1} {headroom_nf_mv 0.1}
    rest_zc {zc_rest_ua 55.43} {zc_rest_ua 55.45}
    rest_zc {zc_rest_ua 71.83} {zc_rest_ua 71.81}
    rest_xp_low {xp_rest_low_ua 63.35} {xp_rest_low_ua 63.37}
    rest_xp_low {xp_rest_low_ua 82.09} {xp_rest_low_ua 82.07}
    rest_xp_high {xp_rest_high_ua 10.55} {xp_rest_high_ua 10.57}
    rest_xp_high {xp_rest_high_ua 13.69} {xp_rest_high_ua 13.67}
}
set number 0
foreach {row past inside} $limit_cases {
    incr number
    test vdta-op-limit-$row-$number "a case just past the $row row fails it and one just inside passes" -body {
        set figure [lindex [split [dict get [spec::row $rows $row] figure] .] 1]
        set result {}
        foreach changes [list $past $inside] {
            set value [dict get [measure $changes] $figure]
            set verdict [passes $row $value]
            puts [format "  %s = %.6g: %s" $figure $value [expr {$verdict ? "passes" : "fails"}]]
            lappend result $verdict
        }
        set result
    } -result {0 1}
}

# The worst of unequal values, in both orders

test vdta-op-rest-larger {the rest current is the larger of the two V_BS ends, in both orders} -body {
    list [dict get [measure {idd_low_ua 420 idd_high_ua 380}] rest_ua] \
        [dict get [measure {idd_low_ua 380 idd_high_ua 420}] rest_ua]
} -result {420.0 420.0}

test vdta-op-headroom-least {the core headroom is the least of the six, wherever it stands} -body {
    set result {}
    foreach {first second} {headroom_nf_mv headroom_ps_high_mv headroom_ps_high_mv headroom_nf_mv
                            headroom_pf_mv headroom_ns_low_mv headroom_ns_low_mv headroom_pf_mv} {
        lappend result [dict get [measure [list $first -5 $second 3]] core_headroom_mv]
    }
    set result
} -result {-5.0 -5.0 -5.0 -5.0}

# Defective data gives no figure

proc post_run {dir} {
    lassign [run [info nameofexecutable] $::script $dir] code output
    show $output
    list $code [regexp -line {^(rest_ua|core_headroom_mv) =} $output]
}

test vdta-op-post-plain {the script prints both figures of a plain run} -body {
    lassign [run [info nameofexecutable] $script [write_run [plain_run]]] code output
    show $output
    list $code [regexp -all -line {^(rest_ua|core_headroom_mv) = \S+$} $output]
} -result {0 2}

test vdta-op-missing-file {a run without its high-end file fails with no figure} -body {
    set dir [write_run [plain_run]]
    file delete [file join $dir rest_high.txt]
    post_run $dir
} -result {1 0}

test vdta-op-missing-figure {a file without one of its figures fails with no figure} -body {
    set dir [write_run [plain_run]]
    set path [file join $dir rest_low.txt]
    write_text $path [regsub -line {^headroom_pf_mv = .*\n} [read_text $path] ""]
    post_run $dir
} -result {1 0}

test vdta-op-garbled-value {a figure that is not a number fails with no figure} -body {
    post_run [write_run [dict merge [plain_run] {zc_rest_ua 61}] {"6.100000e+01" "6.1e+0x"}]
} -result {1 0}

test vdta-op-garbled-line {a line that is not name = number fails with no figure} -body {
    post_run [write_run [plain_run] {"idd_high_ua = " "idd_high_ua "}]
} -result {1 0}

test vdta-op-unknown-figure {a figure the bench does not write fails with no figure} -body {
    post_run [write_run [plain_run] {"xb_rest_high_ua" "xc_rest_high_ua"}]
} -result {1 0}

test vdta-op-twice {a figure written twice fails with no figure} -body {
    set dir [write_run [plain_run]]
    set fh [open [file join $dir rest_low.txt] a]
    puts $fh "zc_rest_ua = 1.0e+01"
    close $fh
    post_run $dir
} -result {1 0}

test vdta-op-empty {an empty run folder fails with no figure} -body {
    post_run [scratch]
} -result {1 0}

# Probes against the schematic's own devices

test vdta-op-probes-hand {the zc rest current and the first cell's NMOS headroom of the probes equal the device currents and node voltages of the same .op} -body {
    # the VDTA's own fingers of zc and its core NMOS, read by name, which the
    # schematic allows
    set extra {
let zc_hand_ua = full_f * (@m.xdut.xmfn.xopzc_1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xmfp.xpwzc_1.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let vds_hand_mv = (v(xdut.dpf) - v(xdut.xf)) * 1e3
let vdsat_hand_mv = @m.xdut.xf1.xcnp_1.msky130_fd_pr__nfet_01v8_lvt[vdsat] * 1e3
print zc_hand_ua vds_hand_mv vdsat_hand_mv
}
    set deck [edited_copy benches/vdta_op.sp "\nalter ireps" "$extra\nalter ireps"]
    set output [deck::run $deck tt 27 1.8 "" [file join [scratch] run]]
    set f [figures $output]
    set hand_mv [expr {[dict get $f vds_hand_mv] - [dict get $f vdsat_hand_mv] - 50}]
    puts [format "  zc rest %.4f uA, by device %.4f uA" [dict get $f zc_rest_ua] [dict get $f zc_hand_ua]]
    puts [format "  NMOS headroom %.3f mV, by node voltages and V_DSAT %.3f mV" [dict get $f headroom_nf_mv] $hand_mv]
    list [near [dict get $f zc_rest_ua] [expr {abs([dict get $f zc_hand_ua])}] 0.001] \
        [expr {abs([dict get $f headroom_nf_mv] - $hand_mv) < 0.5}]
} -result {1 1}

remove_scratch
cleanupTests
