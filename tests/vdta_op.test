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

# Text of a file of every vector of one operating point: a few node
# voltages and, for each cell instance, a PMOS diode probe at -5 uA with a
# copy 1 % above it and an NMOS diode probe at 4 uA with a copy 0.5 % below.
# errors holds {instance reference device} to the error in % of further
# copies, which replace a plain copy of the same name.
proc copies_text {{errors {}}} {
    set lines [list "v(xdut.xf) = -4.2e-02" "cnf_d = 1.85e-01" "vdd#branch = -5.4e-04"]
    set probes [dict create]
    foreach cell $::vdta_op::copy_cells {
        dict set probes [list $cell dp dp] -5e-6
        dict set probes [list $cell dp pz] [expr {-5e-6 * 1.01}]
        dict set probes [list $cell dn dn] 4e-6
        dict set probes [list $cell dn nz] [expr {4e-6 * 0.995}]
    }
    dict for {key error} $errors {
        lassign $key cell reference
        dict set probes $key [expr {[dict get $probes [list $cell $reference $reference]] * (1 + $error / 100.0)}]
    }
    dict for {key current} $probes {
        lappend lines [format "vcp_%s#branch = %.10e" [join $key _] $current]
    }
    return "[join $lines \n]\n"
}

# Write the files of a run, with texts to replace in the figure files and
# copy errors for each copy file
proc write_run {figures {replacements {}} {low {}} {high {}}} {
    set dir [scratch]
    write_text [file join $dir copies_low.txt] [copies_text $low]
    write_text [file join $dir copies_high.txt] [copies_text $high]
    dict for {file names} $::vdta_op::names {
        set lines {}
        foreach name $names {
            lappend lines [format "%s = %.6e" $name [dict get $figures $name]]
        }
        write_text [file join $dir $file] [string map $replacements "[join $lines \n]\n"]
    }
    return $dir
}

proc measure {changes {replacements {}} {low {}} {high {}}} {
    vdta_op::figures [write_run [dict merge [plain_run] $changes] $replacements $low $high]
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
set copy_case 0
foreach {past inside} {5.01 4.99 -5.01 -4.99} {
    incr copy_case
    test vdta-op-limit-copy_error-$copy_case "a copy error just past the copy_error row fails it and one just inside passes, sign $past" -body {
        set result {}
        foreach error [list $past $inside] {
            set value [dict get [measure {} {} [list {xmsn dp ufeed} $error]] copy_error_pct]
            set verdict [passes copy_error $value]
            puts [format "  copy error %.4g %%: %s" $value [expr {$verdict ? "passes" : "fails"}]]
            lappend result $verdict
        }
        set result
    } -result {0 1}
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

test vdta-op-copy-largest {the copy error is the largest by size over both files and every copy, in both orders} -body {
    set result {}
    foreach {low high} {
        {{xmfp dp ufeed} 3.0} {{xmsn dn wfeed} -4.0}
        {{xmfp dp ufeed} -4.0} {{xmsn dn wfeed} 3.0}
        {{xrf dp sense} 4.0 {xmfn dn wfeed} 2.0} {}
        {{xrf dp sense} 2.0 {xmfn dn wfeed} 4.0} {}
    } {
        lappend result [format %.4g [dict get [measure {} {} $low $high] copy_error_pct]]
    }
    set result
} -result {4 4 4 4}

test vdta-op-copy-hand {a copy probe at 2.12 uA against its diode's 2.00 uA is a 6 % error} -body {
    set path [file join [scratch] one.txt]
    write_text $path "[copies_text]vcp_xmsp_udiode_udiode#branch = 2.0e-06\nvcp_xmsp_udiode_uxp#branch = 2.12e-06\n"
    format %.6g [dict get [vdta_op::copies $path] {xmsp udiode uxp}]
} -result 6

# Defective data gives no figure

proc post_run {dir} {
    lassign [run [info nameofexecutable] $::script $dir] code output
    show $output
    list $code [regexp -line {^(rest_ua|core_headroom_mv) =} $output]
}

test vdta-op-post-plain {the script prints the three figures of a plain run} -body {
    lassign [run [info nameofexecutable] $script [write_run [plain_run]]] code output
    show $output
    list $code [regexp -all -line {^(rest_ua|core_headroom_mv|copy_error_pct) = \S+$} $output]
} -result {0 3}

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

set copy_defects {
    missing-copies {file delete [file join $dir copies_high.txt]}
    no-diode {write_text [file join $dir copies_low.txt] [regsub -line {^vcp_xmsp_dp_dp#branch = .*\n} [read_text [file join $dir copies_low.txt]] ""]}
    dead-diode {write_text [file join $dir copies_low.txt] [regsub -line {^(vcp_xrs_dn_dn#branch = ).*$} [read_text [file join $dir copies_low.txt]] {\10}]}
    wrong-sense {write_text [file join $dir copies_high.txt] [regsub -line {^(vcp_xmfn_dp_pz#branch = )-} [read_text [file join $dir copies_high.txt]] {\1}]}
    garbled-value {write_text [file join $dir copies_low.txt] [regsub -line {^(vcp_xmfp_dn_nz#branch = ).*$} [read_text [file join $dir copies_low.txt]] {\1abc}]}
    garbled-line {write_text [file join $dir copies_high.txt] "[read_text [file join $dir copies_high.txt]]Error: no such vector\n"}
    cell-missing {write_text [file join $dir copies_low.txt] [regsub -all -line {^vcp_xrf_.*\n} [read_text [file join $dir copies_low.txt]] ""]}
}
foreach {name damage} $copy_defects {
    test vdta-op-copies-$name "a copy file with $name fails with no figure" -body {
        set dir [write_run [plain_run]]
        eval $damage
        post_run $dir
    } -result {1 0}
}

test vdta-op-empty {an empty run folder fails with no figure} -body {
    post_run [scratch]
} -result {1 0}

# Probes against the schematic's own devices

test vdta-op-probes-hand {the zc rest current, the first cell's NMOS headroom and one copy error of the probes equal the device currents and node voltages of the same .op} -body {
    # the VDTA's own fingers of zc and its core NMOS, read by name, which the
    # schematic allows
    set extra {
let zc_hand_ua = full_f * (@m.xdut.xmfn.xopzc_1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xmfp.xpwzc_1.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let ufeed_hand_pct = 100 * (@m.xdut.xmfp.xufeed.msky130_fd_pr__pfet_01v8_lvt[id] / @m.xdut.xmfp.xdp_1.msky130_fd_pr__pfet_01v8_lvt[id] - 1)
let vds_hand_mv = (v(xdut.dpf) - v(xdut.xf)) * 1e3
let vdsat_hand_mv = @m.xdut.xf1.xcnp_1.msky130_fd_pr__nfet_01v8_lvt[vdsat] * 1e3
print zc_hand_ua vds_hand_mv vdsat_hand_mv ufeed_hand_pct
}
    set deck [edited_copy benches/vdta_op.sp "\nalter ireps" "$extra\nalter ireps"]
    set folder [file join [scratch] run]
    set output [deck::run $deck tt 27 1.8 "" $folder]
    set f [figures $output]
    set ufeed [dict get [vdta_op::copies [file join $folder copies_low.txt]] {xmfp dp ufeed}]
    puts [format "  UFEED of mirror_fp %.4f %% from the probes, %.4f %% by device" $ufeed [dict get $f ufeed_hand_pct]]
    set hand_mv [expr {[dict get $f vds_hand_mv] - [dict get $f vdsat_hand_mv] - 50}]
    puts [format "  zc rest %.4f uA, by device %.4f uA" [dict get $f zc_rest_ua] [dict get $f zc_hand_ua]]
    puts [format "  NMOS headroom %.3f mV, by node voltages and V_DSAT %.3f mV" [dict get $f headroom_nf_mv] $hand_mv]
    list [near [dict get $f zc_rest_ua] [expr {abs([dict get $f zc_hand_ua])}] 0.001] \
        [expr {abs([dict get $f headroom_nf_mv] - $hand_mv) < 0.5}] \
        [expr {abs($ufeed - [dict get $f ufeed_hand_pct]) < 0.01}]
} -result {1 1 1}

remove_scratch
cleanupTests
