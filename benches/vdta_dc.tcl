# vdta_dc: loop figures of the VDTA from the data of benches/vdta_dc.sp
#
# The deck writes, in its run folder, each vector against time:
#   p_rest.dat              P ramp at V_BF0: v(P), zc, z and the V_BF shift (0)
#   z_low.dat, z_high.dat   Z ramp at each V_BS end: v(Z), x+, copy A, copy B
#   p_low.dat, p_high.dat   P ramp at V_BF0 plus the V_C2 swing of that end
# and, against frequency:
#   ac_low.dat, ac_high.dat real and imaginary admittance of Z at the
#                           stimulus frequency
# Every current is the one the VDTA sources at its pin, in A, with every
# other output held at 0 V. The figures follow mobcap-sizer architecture,
# sections Physical bounds and Budgets.

source [file join [file dirname [file normalize [info script]]] post.tcl]

namespace eval vdta_dc {
    variable here [file dirname [file normalize [info script]]]
    # the share of the origin's g_m that bounds the linear span
    variable span_share 0.1
    # how far the deck's V_BF shift may sit from the swing found here, in V
    variable shift_tolerance 1e-3
    # fewest points a sweep may hold
    variable least_points 11
    # grid of the transfer curves, in V
    variable step 0.005
    # largest difference between the rising and the falling pass, in A
    variable ramp_tolerance 50e-9
}

# Columns of one wrdata file with count vectors and at least least points,
# as {scale {values ...}}
proc vdta_dc::load {path count least} {
    lassign [post::columns $path] scale columns
    if {[llength $columns] != $count} {
        error "$path holds [llength $columns] vectors, not $count"
    }
    if {[llength $scale] < $least} {
        error "$path holds [llength $scale] points, fewer than $least"
    }
    return [list $scale $columns]
}

# Transfer curves of one ramp file on a grid of the sweep step
#
# The file holds the swept voltage and then the currents, each against time.
# The ramp passes every voltage rising and falling. Each pass is sorted by
# voltage and interpolated onto the grid, the two must agree within the
# ramp tolerance for every current, and their mean is returned with the grid
# as {grid {current ...}}. A ramp that is not quasi-static, or a transfer
# that is not single-valued, fails here.
proc vdta_dc::ramp {path count} {
    variable least_points
    variable step
    variable ramp_tolerance
    lassign [load $path [expr {$count + 1}] $least_points] times columns
    set currents [lrange $columns 1 end]
    set vs [lindex $columns 0]

    # the points of the rising and of the falling passes
    set passes {rising {} falling {}}
    set last [expr {[llength $vs] - 1}]
    for {set i 0} {$i < $last} {incr i} {
        set v1 [lindex $vs $i]
        set v2 [lindex $vs [expr {$i + 1}]]
        if {$v2 == $v1} {
            continue
        }
        set pass [expr {$v2 > $v1 ? "rising" : "falling"}]
        foreach j [list $i [expr {$i + 1}]] {
            set row [list [lindex $vs $j]]
            foreach current $currents {
                lappend row [lindex $current $j]
            }
            dict lappend passes $pass $row
        }
    }

    # each pass as a curve of strictly rising voltage
    set curves {}
    dict for {pass rows} $passes {
        set xs {}
        set ys [lrepeat $count {}]
        foreach row [lsort -real -index 0 $rows] {
            set x [lindex $row 0]
            if {[llength $xs] && $x <= [lindex $xs end]} {
                continue
            }
            lappend xs $x
            for {set c 0} {$c < $count} {incr c} {
                lset ys $c [concat [lindex $ys $c] [lindex $row [expr {$c + 1}]]]
            }
        }
        if {[llength $xs] < $least_points} {
            error "$path: the $pass pass holds [llength $xs] points, fewer than $least_points"
        }
        dict set curves $pass [list $xs $ys]
    }

    # the grid both passes cover
    lassign [dict get $curves rising] rx
    lassign [dict get $curves falling] fx
    set lo [expr {max([lindex $rx 0], [lindex $fx 0])}]
    set hi [expr {min([lindex $rx end], [lindex $fx end])}]
    set first [expr {int(ceil($lo / $step - 1e-9))}]
    set final [expr {int(floor($hi / $step + 1e-9))}]
    set grid {}
    for {set n $first} {$n <= $final} {incr n} {
        lappend grid [expr {$n * $step}]
    }
    if {[llength $grid] < $least_points} {
        error "$path: the passes share [llength $grid] grid points, fewer than $least_points"
    }

    # the two passes on the grid, compared and averaged
    set means {}
    for {set c 0} {$c < $count} {incr c} {
        set mean {}
        foreach v $grid {
            set up [at $rx [lindex [dict get $curves rising] 1 $c] $v]
            set down [at $fx [lindex [dict get $curves falling] 1 $c] $v]
            if {abs($up - $down) > $ramp_tolerance} {
                error [format "%s: current %d differs by %.3g uA between the rising and the falling pass at %.3f V" \
                    $path [expr {$c + 1}] [expr {1e6 * abs($up - $down)}] $v]
            }
            lappend mean [expr {($up + $down) / 2}]
        }
        lappend means $mean
    }
    return [list $grid $means]
}

# Value of a sampled curve at v, by linear interpolation; v must lie in it
proc vdta_dc::at {xs ys v} {
    if {$v < [lindex $xs 0] || $v > [lindex $xs end]} {
        error "the sweep from [lindex $xs 0] to [lindex $xs end] V does not reach $v V"
    }
    set last [expr {[llength $xs] - 1}]
    for {set i 1} {$i <= $last} {incr i} {
        if {[lindex $xs $i] >= $v} {
            break
        }
    }
    if {$i > $last} {
        set i $last
    }
    set x1 [lindex $xs [expr {$i - 1}]]
    set x2 [lindex $xs $i]
    set y1 [lindex $ys [expr {$i - 1}]]
    set y2 [lindex $ys $i]
    expr {$y1 + ($y2 - $y1) * ($v - $x1) / ($x2 - $x1)}
}

# Points of a curve over [lo, hi]: its samples inside and both ends
proc vdta_dc::within {xs ys lo hi} {
    set values [list [at $xs $ys $lo] [at $xs $ys $hi]]
    foreach x $xs y $ys {
        if {$x > $lo && $x < $hi} {
            lappend values $y
        }
    }
    return $values
}

# Largest |y(v) - y(0)| over -limit <= v <= limit
proc vdta_dc::deviation {xs ys limit} {
    set origin [at $xs $ys 0.0]
    set worst 0.0
    foreach y [within $xs $ys -$limit $limit] {
        set worst [expr {max($worst, abs($y - $origin))}]
    }
    return $worst
}

# Largest |y| over -limit <= v <= limit
proc vdta_dc::peak {xs ys limit} {
    set worst 0.0
    foreach y [within $xs $ys -$limit $limit] {
        set worst [expr {max($worst, abs($y))}]
    }
    return $worst
}

# Smaller of the largest sourced and the largest sunk current of a curve
proc vdta_dc::reach {ys} {
    set source [tcl::mathfunc::max {*}$ys]
    set sink [expr {-[tcl::mathfunc::min {*}$ys]}]
    expr {min($source, $sink)}
}

# Slope of a curve at each sample: central differences inside, one-sided
# at the two ends
proc vdta_dc::slope {xs ys} {
    set last [expr {[llength $xs] - 1}]
    set slopes {}
    for {set i 0} {$i <= $last} {incr i} {
        set a [expr {max($i - 1, 0)}]
        set b [expr {min($i + 1, $last)}]
        lappend slopes [expr {([lindex $ys $b] - [lindex $ys $a])
            / ([lindex $xs $b] - [lindex $xs $a])}]
    }
    return $slopes
}

# Magnitude of a curve's slope at the origin
proc vdta_dc::gain {xs ys} {
    expr {abs([at $xs [slope $xs $ys] 0.0])}
}

# Linear span: the narrower side of the span around 0 V over which the
# slope stays within the share of its value at the origin. The crossing is
# interpolated between samples. A side that never leaves the share within
# the sweep counts as the whole side of the sweep.
proc vdta_dc::span {xs ys} {
    variable span_share
    set gs [slope $xs $ys]
    set g0 [at $xs $gs 0.0]
    if {$g0 == 0} {
        error "the output has no slope at the origin"
    }
    set sides {}
    foreach direction {1 -1} {
        # samples of this side, from the origin outwards
        set points [list [list 0.0 0.0]]
        foreach x $xs g $gs {
            if {$direction * $x > 0} {
                lappend points [list [expr {abs($x)}] [expr {abs($g / $g0 - 1)}]]
            }
        }
        set points [lsort -real -index 0 $points]
        set side [lindex $points end 0]
        lassign [lindex $points 0] x1 e1
        foreach point [lrange $points 1 end] {
            lassign $point x2 e2
            if {$e2 > $span_share} {
                set side [expr {$x1 + ($x2 - $x1) * ($span_share - $e1) / ($e2 - $e1)}]
                break
            }
            lassign $point x1 e1
        }
        lappend sides $side
    }
    tcl::mathfunc::min {*}$sides
}

# Stimulus and scale factors from the design inputs, in SI units
proc vdta_dc::stimulus {spec_path} {
    variable here
    if {![namespace exists ::spec]} {
        source [file join [file dirname $here] tool spec.tcl]
    }
    set design [spec::design $spec_path]
    set s [dict get $design stimulus]
    set mirror [dict get $design mirror]
    dict create \
        i_m [expr {[dict get $s amplitude_ua] * 1e-6}] \
        omega [expr {2 * acos(-1) * [dict get $s frequency_mhz] * 1e6}] \
        c1 [expr {[dict get $s c1_pf] * 1e-12}] \
        c2 [expr {[dict get $s c2_pf] * 1e-12}] \
        m [expr {double([dict get $mirror m])}] \
        k [expr {double([dict get $mirror k])}]
}

# Figures of one V_BS end, as a list of names and values in printed order
proc vdta_dc::figures {dir end stimulus} {
    variable shift_tolerance
    dict with stimulus {}
    lassign [ramp [file join $dir p_rest.dat] 3] xs_rest rest
    lassign [ramp [file join $dir z_$end.dat] 3] xs_z zcols
    lassign [ramp [file join $dir p_$end.dat] 3] xs_swing swing_cols
    lassign [load [file join $dir ac_$end.dat] 2 1] freqs ac
    lassign $zcols xp xa xb

    # second cell over its swing: v_z,peak of the stimulus on m C1
    set vz_peak [expr {$i_m / ($omega * $m * $c1)}]
    set xp_peak [expr {max(abs([at $xs_z $xp $vz_peak]), abs([at $xs_z $xp -$vz_peak]))}]
    if {$xp_peak == 0} {
        error "x+ carries no current at v_z,peak"
    }
    set r {}
    foreach p $xp a $xa {
        lappend r [expr {$p / $m + $a}]
    }
    set r0 [at $xs_z $r 0.0]
    set residue_pct [expr {100 * [deviation $xs_z $r $vz_peak] / ($xp_peak / $m)}]

    # the V_C2 swing that copy B makes, and the shift the deck applied
    set xb_peak [expr {max(abs([at $xs_z $xb $vz_peak]), abs([at $xs_z $xb -$vz_peak]))}]
    set vc2_swing [expr {$xb_peak / ($omega * $c2)}]
    set rest_shift [tcl::mathfunc::max {*}[lmap v [lindex $rest 2] {expr {abs($v)}}]]
    if {$rest_shift > $shift_tolerance} {
        error "p_rest.dat was swept with V_BF shifted by $rest_shift V, not at V_BF0"
    }
    foreach applied [lindex $swing_cols 2] {
        if {abs($applied - $vc2_swing) > $shift_tolerance} {
            error "p_$end.dat was swept with V_BF shifted by $applied V, but copy B gives a V_C2 swing of $vc2_swing V"
        }
    }

    # first cell: the lowest g_mF over the V_C2 swing sets v_in,peak
    set sweeps [list [list $xs_rest {*}[lrange $rest 0 1]] \
        [list $xs_swing {*}[lrange $swing_cols 0 1]]]
    set gmf_rest [gain $xs_rest [lindex $rest 0]]
    set gmf_min [expr {min($gmf_rest, [gain $xs_swing [lindex $swing_cols 0]])}]
    if {$gmf_min == 0} {
        error "zc has no slope at the origin"
    }
    set in_peak [expr {hypot($i_m, $xp_peak)}]
    set vin_peak [expr {$in_peak / $gmf_min}]

    # rest current at Z: the second cell's pair and the first cell's pair,
    # once the input node has settled where zc and x+ cancel
    set rz_rest {}
    foreach c [lindex $rest 0] z [lindex $rest 1] {
        lappend rz_rest [expr {$c / $m + $z}]
    }
    set rz0 [at $xs_rest $rz_rest 0.0]

    # reach and span of every output: these need no input swing, so they are
    # kept for the message of a run whose swing lies past the sweep
    set zc_reach ""
    set reach_f ""
    set span_f ""
    foreach sweep $sweeps {
        lassign $sweep xs zc z
        set zc_reach [least $zc_reach [reach $zc]]
        set reach_f [least $reach_f [expr {[reach $zc] / $in_peak}] \
            [expr {[reach $z] / ($in_peak / $m)}]]
        set span_f [least $span_f [span $xs $zc] [span $xs $z]]
    }
    set reach_s [expr {min([reach $xp] / $xp_peak, [reach $xa] / ($xp_peak / $m))}]
    set span_s [least "" [span $xs_z $xp] [span $xs_z $xa] [span $xs_z $xb]]
    set measured [list \
        zc_reach_ua [expr {1e6 * $zc_reach}] \
        xp_reach_ua [expr {1e6 * [reach $xp]}] \
        reach_margin_f $reach_f \
        reach_margin_s $reach_s \
        lin_span_f_v $span_f \
        lin_span_s_v $span_s \
        in_peak_ua [expr {1e6 * $in_peak}] \
        vin_peak_v $vin_peak]

    # tracking of z against zc/m over the input swing, at both V_BF values;
    # copy A against x+/m is the residue share. A swing past the sweep fails
    # here, with the figures measured so far in the error code.
    set track_pct $residue_pct
    if {[catch {
        foreach sweep $sweeps {
            lassign $sweep xs zc z
            set rz {}
            foreach c $zc zz $z {
                lappend rz [expr {$c / $m + $zz}]
            }
            set scaled [expr {[peak $xs $zc $vin_peak] / $m}]
            if {$scaled == 0} {
                error "zc carries no current over the input swing"
            }
            set track_pct [expr {max($track_pct, 100 * [deviation $xs $rz $vin_peak] / $scaled)}]
        }
    } message]} {
        return -code error -errorcode [list VDTA_DC MEASURED $measured] $message
    }

    # Z admittance at the stimulus frequency
    if {[llength $freqs] != 1} {
        error "ac_$end.dat holds [llength $freqs] frequencies, not one"
    }
    set f [expr {$omega / (2 * acos(-1))}]
    if {abs([lindex $freqs 0] - $f) > 1e-6 * $f} {
        error "ac_$end.dat is at [lindex $freqs 0] Hz, not at the stimulus frequency $f Hz"
    }

    list \
        z_residue_pct $residue_pct \
        z_offset_ua [expr {1e6 * ($r0 + $rz0)}] \
        z_track_pct $track_pct \
        zc_reach_ua [expr {1e6 * $zc_reach}] \
        xp_reach_ua [expr {1e6 * [reach $xp]}] \
        lin_span_f_v $span_f \
        lin_span_s_v $span_s \
        g_z_us [expr {1e6 * [lindex $ac 0 0]}] \
        reach_margin_f $reach_f \
        reach_margin_s $reach_s \
        lin_margin_f [expr {$span_f / $vin_peak}] \
        capacity_f_ua [expr {1e6 * $gmf_min * $span_f}] \
        xp_peak_ua [expr {1e6 * $xp_peak}] \
        in_peak_ua [expr {1e6 * $in_peak}] \
        gmf_min_ms [expr {1e3 * $gmf_min}] \
        gmf_ms [expr {1e3 * $gmf_rest}] \
        gms_ms [expr {1e3 * [gain $xs_z $xp]}] \
        vz_peak_v $vz_peak \
        vin_peak_v $vin_peak \
        vc2_swing_v $vc2_swing \
        r0_ua [expr {1e6 * $r0}] \
        rz0_ua [expr {1e6 * $rz0}]
}

# The least of the values given, with "" standing for none yet
proc vdta_dc::least {current args} {
    foreach value $args {
        if {$current eq "" || $value < $current} {
            set current $value
        }
    }
    return $current
}

# Read every file before printing, so that a defect anywhere prints nothing.
# An end whose input swing lies past the sweep fails the run; the figures it
# could measure go into the message, one line for each such end, so that an
# open row can quote them.
proc vdta_dc::main {dir {spec_path ""}} {
    variable here
    if {$spec_path eq ""} {
        set spec_path [file join [file dirname $here] spec memcap.toml]
    }
    set stimulus [stimulus $spec_path]
    set lines {}
    set misses {}
    foreach end {low high} {
        if {[catch {figures $dir $end $stimulus} result options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "VDTA_DC" || [lindex $code 1] ne "MEASURED"} {
                return -options $options $result
            }
            set parts {}
            foreach {name value} [lindex $code 2] {
                lappend parts [format "%s %.5g" $name $value]
            }
            lappend misses "$end V_BS end: $result" \
                "measured at the $end V_BS end before the miss: [join $parts {, }]"
            continue
        }
        foreach {name value} $result {
            lappend lines [format "%s = %.5g" $name $value]
        }
    }
    if {[llength $misses]} {
        error [join $misses \n]
    }
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    post::main vdta_dc {tclsh benches/vdta_dc.tcl [DIR [SPEC]]} 1 vdta_dc::main $argv
}
