# Tests of the size step

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tool size.tcl]

set tool [file join $root bin mobcap-sizer]
set spec_tt [file join $cases spec_size_tt.toml]
set limits_tt [file join $cases limits_tt.toml]
set design [spec::design [file join $root spec memcap.toml]]
set settings [size::settings [file join $root spec memcap.toml]]
set loop [size::loop $design $settings]
set points {{name tt} {name ss} {name ff_hot}}

# Figures of one point that meet every committed target by a wide margin
proc good {args} {
    dict merge [dict create gmf0_ms 2 gmf_min_ms 2 gms_low_ms 1 gms_high_ms 0.1 \
        span_f_v 0.3 span_s_low_v 0.3 span_s_high_v 0.3 range_f_v 0.5 range_s_v 0.5 \
        capacity_f_ua 500 capacity_s_ua 500 x_f_v 0 x_s_v 0 headroom_rest_mv 300 headroom_mv 300 \
        rest_zc_ua 10 rest_xp_ua 10 rest_vdta_ua 100 pole_mhz 500] $args
}

# Names of the targets missed
proc missed {results} {
    lmap miss [size::judge $results $::points $::settings $::loop] {lindex $miss 0}
}

# Run the size step into a folder holding a marked file; returns the exit
# code, the output and whether the marked file is still the only file
proc size_into {args} {
    set out [scratch]
    write_text [file join $out marker] "marker\n"
    lassign [run tclsh $::tool size --out $out {*}$args] code output
    list $code $output [expr {[glob -tails -directory $out *] eq "marker" && [read_text [file join $out marker]] eq "marker\n"}]
}

# A copy of a file with one text replaced
proc edited {path old new} {
    set text [read_text $path]
    if {[string first $old $text] < 0} {
        error "'$old' is not in $path"
    }
    set copy [file join [scratch] [file tail $path]]
    write_text $copy [string map [list $old $new] $text]
    return $copy
}

# worst point, unequal values in both orders

test size-worst-min-orders {the least value is the worst of a min target in either order} -body {
    list [size::worst {tt 0.7 ss 0.5} min] [size::worst {ss 0.5 tt 0.7} min]
} -result {{0.5 ss} {0.5 ss}}

test size-worst-max-orders {the greatest value is the worst of a max target in either order} -body {
    list [size::worst {ff_hot 700 fs_hot 650} max] [size::worst {fs_hot 650 ff_hot 700} max]
} -result {{700 ff_hot} {700 ff_hot}}

test size-worst-garbled {a figure that is not a number fails} -body {
    size::worst {tt 0.7 ss abc} min
} -returnCodes error -result {figure 'abc' at ss is not a number}

test size-worst-empty {no values fail} -body {
    size::worst {} min
} -returnCodes error -result {no values to judge}

# targets just past their limits

test size-judge-clean {figures past every target by a margin miss nothing} -body {
    missed [dict create tt [good] ss [good] ff_hot [good]]
} -result {}

test size-judge-min-just-below {capacity_f_ua 0.1 % under its least is a miss at that point} -body {
    set limit [dict get $settings capacity_f_ua]
    size::judge [dict create tt [good] ss [good capacity_f_ua [expr {$limit * 0.999}]] ff_hot [good]] \
        $points $settings $loop
} -match glob -result {{capacity_f_ua min 224 223.7* ss}}

test size-judge-min-at-limit {capacity_f_ua at its least meets it} -body {
    missed [dict create tt [good] ss [good capacity_f_ua [dict get $settings capacity_f_ua]] ff_hot [good]]
} -result {}

test size-judge-max-just-above {the VDTA's rest current 0.1 % over its most at the hot point is a miss} -body {
    set limit [dict get $settings rest_vdta_ua]
    missed [dict create tt [good] ss [good] ff_hot [good rest_vdta_ua [expr {$limit * 1.001}]]]
} -result {rest_vdta_ua}

test size-judge-hot-only {a rest current over its most at a corner that is not hot is not judged} -body {
    missed [dict create tt [good rest_vdta_ua 5000] ss [good] ff_hot [good]]
} -result {}

test size-judge-pole-at-ss {the mirror pole is judged at ss only} -body {
    list [missed [dict create tt [good pole_mhz 1] ss [good] ff_hot [good]]] \
        [missed [dict create tt [good] ss [good pole_mhz 99] ff_hot [good]]]
} -result {{} pole_mhz}

# span_S against v_z,peak at the chosen m (design review finding 35)

test size-span-s-low-below {span_S at the low-V_BS end just under v_z,peak fails} -body {
    set vz [dict get $loop vz_peak]
    missed [dict create tt [good span_s_low_v [expr {$vz - 0.001}]] ss [good] ff_hot [good]]
} -result {span_s_low_v}

test size-span-s-high-below {span_S at the high-V_BS end just under v_z,peak fails} -body {
    set vz [dict get $loop vz_peak]
    missed [dict create tt [good] ss [good span_s_high_v [expr {$vz - 0.001}]] ff_hot [good]]
} -result {span_s_high_v}

test size-span-s-above {span_S just over v_z,peak at both ends passes} -body {
    set vz [dict get $loop vz_peak]
    missed [dict create tt [good span_s_low_v [expr {$vz + 0.001}] span_s_high_v [expr {$vz + 0.001}]] \
        ss [good] ff_hot [good]]
} -result {}

test size-vz-peak {v_z,peak is I_m/(omega m C1), 0.212 V at 200 uA, 10 MHz, 5 pF and m = 3} -body {
    format %.4f [dict get $loop vz_peak]
} -result 0.2122

# missing, garbled and non-finite targets and unit tables

test size-settings-missing {a missing target fails and names it} -body {
    lassign [size_into --sizes design/memcap/sizes.tcl --spec [edited [file join $root spec memcap.toml] "gmf0_ms = 1.0\n" ""]] code output kept
    list $code [string match "*size.gmf0_ms is missing*" $output] $kept
} -result {1 1 1}

test size-settings-nan {a target of nan fails} -body {
    lassign [size_into --spec [edited [file join $root spec memcap.toml] "gmf0_ms = 1.0" "gmf0_ms = nan"]] code output kept
    list $code [string match "*size.gmf0_ms must be a finite number*" $output] $kept
} -result {1 1 1}

test size-settings-word {a target given as a word fails} -body {
    lassign [size_into --spec [edited [file join $root spec memcap.toml] "pole_mhz = 100" "pole_mhz = \"fast\""]] code output kept
    list $code [string match "*size.pole_mhz must be a number*" $output] $kept
} -result {1 1 1}

test size-settings-fingers {a search list with 0 fingers fails} -body {
    lassign [size_into --spec [edited [file join $root spec memcap.toml] "tail_fingers = \[1, 2, 3\]" "tail_fingers = \[0, 2\]"]] code output kept
    list $code [string match "*size.tail_fingers holds '0'*" $output] $kept
} -result {1 1 1}

test size-settings-unknown {an unknown key in the size table fails} -body {
    lassign [size_into --spec [edited [file join $root spec memcap.toml] "pole_mhz = 100" "pole_mhz = 100\ncolour = 3"]] code output kept
    list $code [string match "*unknown key size.colour*" $output] $kept
} -result {1 1 1}

test size-units-missing {a missing unit table fails} -body {
    lassign [size_into --units build/no/units.csv] code output kept
    list $code [string match "*unit table * is missing*" $output] $kept
} -result {1 1 1}

test size-units-garbled {a unit table with a field that is not a number fails} -body {
    set folder [file join [scratch] design memcap]
    file mkdir $folder
    file copy [file join $root design memcap unit_points.csv] $folder
    set text [read_text [file join $root design memcap units.csv]]
    write_text [file join $folder units.csv] [regsub {\ntt,core_n,0.15,0,0.05,0.1,[^,]*,} $text "\ntt,core_n,0.15,0,0.05,0.1,nan,"]
    lassign [size_into --units [file join $folder units.csv]] code output kept
    list $code [string match "*vgs_v must be a finite decimal number, not 'nan'*" $output] $kept
} -result {1 1 1}

test size-units-short {a unit table cut short fails} -body {
    set folder [file join [scratch] design memcap]
    file mkdir $folder
    file copy [file join $root design memcap unit_points.csv] $folder
    write_text [file join $folder units.csv] [string range [read_text [file join $root design memcap units.csv]] 0 400]
    lassign [size_into --units [file join $folder units.csv]] code output kept
    list $code [regexp {holds \d+ fields|has no rows|no ss|holds fewer} $output] $kept
} -result {1 1 1}

test size-units-point-moved {a unit table characterised at another supply fails} -body {
    set folder [file join [scratch] design memcap]
    file mkdir $folder
    file copy [file join $root design memcap units.csv] $folder
    write_text [file join $folder unit_points.csv] [string map {tt,tt,1.8,27 tt,tt,1.62,27} \
        [read_text [file join $root design memcap unit_points.csv]]]
    lassign [size_into --units [file join $folder units.csv]] code output kept
    list $code [string match "*point tt was characterised at tt, 1.62 V, 27 C*" $output] $kept
} -result {1 1 1}

test size-mirror-ratio {an m that the base's mirrors do not give fails} -body {
    lassign [size_into --spec [edited $spec_tt "\nm = 3\nk" "\nm = 4\nk"] --limits $limits_tt] code output kept
    list $code [string match "*size.m = 4, but the mirrors of the base sizes give 3*" $output] $kept
} -result {1 1 1}

# core lengths of the search

test size-candidates-lengths {with two lengths of each core class, the four length pairs of the cheapest counts come first, in the order listed} -body {
    set two [dict merge $settings {tail_fingers 1 follow_n_fingers 1 sink_fingers 1 core_n_fingers {1 2} core_p_fingers 2 \
        core_n_l_um {0.15 0.3} core_p_l_um {0.35 0.7}}]
    lmap choice [lrange [size::candidates $two {}] 0 4] {list [dict get $choice core_n] [dict get $choice core_n_l] [dict get $choice core_p_l]}
} -result {{1 0.15 0.35} {1 0.15 0.7} {1 0.3 0.35} {1 0.3 0.7} {2 0.15 0.35}}

test size-apply-length {a core length of a candidate sets the class that both cells use, and a count sets only its cell} -body {
    set sizes [netlist::sizes [file join $root design memcap sizes.tcl]]
    set applied [size::apply $sizes f {core_n 1 core_n_l 0.3}]
    list [dict get $applied class core_n l] [dict get $applied half f core_n] [dict get $applied half s core_n]
} -result {0.3 1 2}

test size-length-not-characterised {a core length that the unit table does not hold fails and names it} -body {
    lassign [size_into --spec [edited $spec_tt "core_n_l_um = \[0.15\]" "core_n_l_um = \[0.15, 0.5\]"] --limits $limits_tt] code output kept
    list $code [string match "*size.core_n_l_um holds 0.5, but the unit table has no core_n of l = 0.5 um at point tt*" $output] $kept
} -result {1 1 1}

test size-length-zero {a core length of 0 fails} -body {
    lassign [size_into --spec [edited [file join $root spec memcap.toml] "core_p_l_um = \[0.35, 0.7\]" "core_p_l_um = \[0, 0.7\]"]] code output kept
    list $code [string match "*size.core_p_l_um holds '0', not a length*" $output] $kept
} -result {1 1 1}

# the search at tt: a target just past what the units allow, and a reachable set

test size-target-past {a g_mF target just past the best figure fails, naming the target and the best figure} -body {
    lassign [run tclsh $tool size --sizes design/memcap/sizes.tcl --spec $spec_tt --limits $limits_tt] code output
    regexp -line {^gmf0_ms\s+(\S+)} $output -> best
    set spec [edited $spec_tt "gmf0_ms = 0.5" "gmf0_ms = [format %.4f [expr {$best * 1.01}]]"]
    lassign [size_into --spec $spec --limits $limits_tt] code output kept
    show $output
    set value ""
    regexp {gmf0_ms is (\S+) at tt, below the target's least} $output -> value
    list $code [expr {[string is double -strict $value] && abs($value - $best) <= 0.0005}] $kept
} -result {1 1 1}

test size-search-writes {reachable targets give a sizes file that the write step reads, and its fit at tt gives g_mF and g_mS back within 10 %} -body {
    set out [scratch]
    lassign [run tclsh $tool size --spec $spec_tt --limits $limits_tt --out $out] code output
    show $output
    if {$code} {
        error "size failed"
    }
    set lines [split [read_text [file join $out sizes.tcl]] \n]
    regexp -line {^gmf0_ms\s+(\S+)} $output -> gmf
    regexp -line {^gms_low_ms\s+(\S+)} $output -> gms
    lassign [run tclsh $tool write --sizes [file join $out sizes.tcl] --spec $spec_tt --out $out] code written
    show $written
    lassign [run tclsh $tool fit --netlist [file join $out netlist vdta.spice] --bias [file join $out design memcap bias.spice] \
        --spec $spec_tt --limits $limits_tt --jobs 1 --out $out] code fitted
    show $fitted
    set row [lindex [fit::load [file join $out design memcap fit.csv]] 0]
    puts "  predicted g_mF $gmf mS, g_mS $gms mS; fitted [dict get $row gmf0_ms] mS, [dict get $row gms_low_ms] mS"
    list [string match "# Generated by bin/mobcap-sizer size from *" [lindex $lines 0]] \
        [near $gmf [dict get $row gmf0_ms] 0.1] [near $gms [dict get $row gms_low_ms] 0.1]
} -result {1 1 1}

# evaluate mode against the fit, vdta_dc and an operating point of the
# schematic, within 15 %

set agreement {}
set fh [open [file join $cases size_agreement.csv]]
foreach line [split [read $fh] \n] {
    if {$line eq "" || [string match #* $line] || [string match sizes,* $line]} {
        continue
    }
    lassign [split $line ,] sizes_path corner figure measured
    dict set agreement $sizes_path $corner $figure $measured
}
close $fh
set unit_settings [units::settings [file join $root spec memcap.toml]]
set all_points [units::points [file join $root signoff memcap.limits.toml] $unit_settings]
cell::load [file join $root design memcap units.csv]
dict for {sizes_path corners} $agreement {
    set sizes [netlist::sizes [file join $root $sizes_path]]
    dict for {corner figures} $corners {
        set point [lsearch -inline -index 1 $all_points $corner]
        set predicted [size::point $sizes $point $loop [dict get $design bias]]
        dict for {figure measured} $figures {
            set label [string map {design/memcap/sizes.tcl landed tests/cases/sizes_core_n1.tcl core_n1} $sizes_path]
            test size-agree-$label-$corner-$figure "evaluate mode: $figure of $sizes_path at $corner within 15 % of the measured $measured" -body {
                set value [dict get $predicted $figure]
                if {$measured == 0} {
                    puts [format "  predicted %.4g, measured 0" $value]
                } else {
                    puts [format "  predicted %.4g, measured %.4g, %+.1f %%" $value $measured [expr {100 * ($value / $measured - 1)}]]
                }
                near $value $measured 0.15
            } -result 1
        }
    }
}

remove_scratch
cleanupTests
