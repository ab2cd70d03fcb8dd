# AG cell model from the unit table

source [file join [file dirname [file normalize [info script]]] units.tcl]

namespace eval cell {
    # curves of the unit table, by corner, class and length
    variable curves
    array set curves {}
    # the grids of drain and body voltage of every curve
    variable grid

    # input sweep of a transfer, in V either side of 0 V
    variable sweep 0.3
    variable step 0.01
    # share of g_m at the origin that bounds a span, as the loop rows take it
    variable span_share 0.1
    # X is solved to this, in V
    variable x_tolerance 1e-6

    # floor of a finger's current, in uA/um, so that a device at V_DS = 0
    # still has a gate voltage for the diodes it feeds
    variable least_density 1e-6

    # bisection steps of the follower sources, 2 V / 2^16 = 31 uV
    variable follower_steps 16

    # bisection steps of the replica's VW at rest, 2 V / 2^16 = 31 uV
    variable vw_steps 16
}

# Load units.csv into the curves: for every corner, class, length, body and
# drain voltage, the gate voltage, g_m/I_D, V_DSAT, g_ds/I_D and C_gg per um
# against the log of the density
proc cell::load {path} {
    variable curves
    variable grid
    array unset curves
    set grid [dict create]
    set rows [units::load $path $units::columns {corner class}]
    foreach row $rows {
        dict with row {}
        if {$density_ua_per_um <= 0 || $gm_id_per_v <= 0} {
            error "$path: $corner $class l=$l_um holds a density or g_m/I_D not above 0"
        }
        set key [list $corner $class [format %g $l_um] [format %g $vsb_v] [format %g $vds_v]]
        lappend curves($key) [list [expr {log($density_ua_per_um)}] $vgs_v $gm_id_per_v $vdsat_v \
            $gds_id_per_v $cgg_ff_per_um]
        dict set grid [lrange $key 0 2] vsb [format %g $vsb_v] 1
        dict set grid [lrange $key 0 2] vds [format %g $vds_v] 1
    }
    foreach key [array names curves] {
        set points [lsort -real -index 0 $curves($key)]
        if {[llength $points] < 2} {
            error "$path: [join $key { }] holds fewer than two densities"
        }
        set previous ""
        foreach point $points {
            if {$previous ne "" && [lindex $point 1] <= $previous} {
                error "$path: [join $key { }] has a gate voltage that does not rise with density"
            }
            set previous [lindex $point 1]
        }
        set curves($key) $points
    }
    dict for {device axes} $grid {
        foreach axis {vsb vds} {
            dict set grid $device $axis [lsort -real [dict keys [dict get $axes $axis]]]
        }
        foreach vsb [dict get $grid $device vsb] {
            foreach vds [dict get $grid $device vds] {
                if {![info exists curves([concat $device $vsb $vds])]} {
                    error "$path: [join $device { }] has no rows at V_SB $vsb V and V_DS $vds V"
                }
            }
        }
    }
    return [dict keys $grid]
}

# Weights of the grid nodes at a value: a cubic Hermite curve between the
# nodes with Catmull-Rom slopes, so that slopes stay smooth across a node,
# and a line with the end slope beyond the ends
proc cell::weights {values x} {
    set count [llength $values]
    set weights [lrepeat $count 0.0]
    if {$count == 1} {
        return [list 1.0]
    }
    # slope weights of each node, as a dict of node index and weight
    set slopes {}
    for {set i 0} {$i < $count} {incr i} {
        set lo [expr {max($i - 1, 0)}]
        set hi [expr {min($i + 1, $count - 1)}]
        set span [expr {double([lindex $values $hi] - [lindex $values $lo])}]
        lappend slopes [dict create $hi [expr {1.0 / $span}] $lo [expr {-1.0 / $span}]]
    }
    if {$x <= [lindex $values 0] || $x >= [lindex $values end]} {
        set i [expr {$x <= [lindex $values 0] ? 0 : $count - 1}]
        set reach [expr {$x - [lindex $values $i]}]
        lset weights $i 1.0
        dict for {node weight} [lindex $slopes $i] {
            lset weights $node [expr {[lindex $weights $node] + $reach * $weight}]
        }
        return $weights
    }
    set i 0
    while {$x > [lindex $values [expr {$i + 1}]]} {
        incr i
    }
    set x1 [lindex $values $i]
    set h [expr {double([lindex $values [expr {$i + 1}]] - $x1)}]
    set t [expr {($x - $x1) / $h}]
    set t2 [expr {$t * $t}]
    set t3 [expr {$t2 * $t}]
    set h00 [expr {2*$t3 - 3*$t2 + 1}]
    set h10 [expr {($t3 - 2*$t2 + $t) * $h}]
    set h01 [expr {-2*$t3 + 3*$t2}]
    set h11 [expr {($t3 - $t2) * $h}]
    lset weights $i $h00
    lset weights [expr {$i + 1}] $h01
    foreach node [list $i [expr {$i + 1}]] factor [list $h10 $h11] {
        dict for {other weight} [lindex $slopes $node] {
            lset weights $other [expr {[lindex $weights $other] + $factor * $weight}]
        }
    }
    return $weights
}

# Cubic Hermite interpolation between two nodes
proc cell::hermite {x x1 y1 d1 x2 y2 d2} {
    set h [expr {$x2 - $x1}]
    set t [expr {($x - $x1) / $h}]
    set t2 [expr {$t * $t}]
    set t3 [expr {$t2 * $t}]
    expr {(2*$t3 - 3*$t2 + 1) * $y1 + ($t3 - 2*$t2 + $t) * $h * $d1 \
          + (-2*$t3 + 3*$t2) * $y2 + ($t3 - $t2) * $h * $d2}
}

# Device key of a corner, class and length, checked against the table
proc cell::device {corner class l} {
    variable grid
    set key [list $corner $class [format %g $l]]
    if {![dict exists $grid $key]} {
        error "the unit table has no $class of l = $l um at corner $corner"
    }
    return $key
}

# Log of the density, in uA/um, at a gate voltage on one curve; beyond the
# ends the curve goes on with its end slope
proc cell::log_density_on {points vgs} {
    set first [lindex $points 0]
    if {$vgs <= [lindex $first 1]} {
        return [expr {[lindex $first 0] + [lindex $first 2] * ($vgs - [lindex $first 1])}]
    }
    set last [lindex $points end]
    if {$vgs >= [lindex $last 1]} {
        return [expr {[lindex $last 0] + [lindex $last 2] * ($vgs - [lindex $last 1])}]
    }
    set previous $first
    foreach point [lrange $points 1 end] {
        if {$vgs <= [lindex $point 1]} {
            lassign $previous y1 x1 d1
            lassign $point y2 x2 d2
            return [hermite $vgs $x1 $y1 $d1 $x2 $y2 $d2]
        }
        set previous $point
    }
}

# Gate voltage at a log density on one curve
proc cell::vgs_on {points logd} {
    set first [lindex $points 0]
    if {$logd <= [lindex $first 0]} {
        return [expr {[lindex $first 1] + ($logd - [lindex $first 0]) / [lindex $first 2]}]
    }
    set last [lindex $points end]
    if {$logd >= [lindex $last 0]} {
        return [expr {[lindex $last 1] + ($logd - [lindex $last 0]) / [lindex $last 2]}]
    }
    set previous $first
    foreach point [lrange $points 1 end] {
        if {$logd <= [lindex $point 0]} {
            lassign $previous x1 y1 g1
            lassign $point x2 y2 g2
            return [hermite $logd $x1 $y1 [expr {1.0 / $g1}] $x2 $y2 [expr {1.0 / $g2}]]
        }
        set previous $point
    }
}

# A quantity of one curve at a log density, linear between densities:
# index 2 g_m/I_D, 3 V_DSAT, 4 g_ds/I_D, 5 C_gg per um
proc cell::quantity_on {points logd index} {
    set xs [lmap point $points {lindex $point 0}]
    set ys [lmap point $points {lindex $point $index}]
    units::interpolate $xs $ys $logd
}

# Blend over the body and drain grid of a device of a value that command
# gives for each curve
proc cell::blend {key vds vsb command} {
    variable curves
    variable grid
    set bodies [dict get $grid $key vsb]
    set drains [dict get $grid $key vds]
    set total 0.0
    set drain_weights [weights $drains $vds]
    foreach b $bodies bw [weights $bodies $vsb] {
        if {$bw == 0} {
            continue
        }
        foreach d $drains dw $drain_weights {
            if {$dw != 0} {
                set total [expr {$total + $bw * $dw * [{*}$command $curves([concat $key $b $d])]}]
            }
        }
    }
    return $total
}

# Current of one finger in A at a gate, drain and body voltage
#
# The drain grid is blended on the current itself, with a node of no current
# at V_DS = 0: in triode the current falls to 0 with V_DS, which a curve on
# the log of the current cannot reach.
proc cell::current {key w vgs vds vsb} {
    variable curves
    variable grid
    set bodies [dict get $grid $key vsb]
    set drains [dict get $grid $key vds]
    set body_weights [weights $bodies $vsb]
    set density 0.0
    foreach d $drains weight [lrange [weights [concat 0.0 $drains] $vds] 1 end] {
        if {$weight == 0} {
            continue
        }
        set logd 0.0
        foreach b $bodies bw $body_weights {
            if {$bw != 0} {
                set logd [expr {$logd + $bw * [log_density_on $curves([concat $key $b $d]) $vgs]}]
            }
        }
        set density [expr {$density + $weight * exp($logd)}]
    }
    expr {max($density, $cell::least_density) * 1e-6 * $w}
}

# Gate voltage of one finger carrying a current
proc cell::vgs {key w current vds vsb} {
    if {$current <= 0} {
        error "a finger of [join $key { }] asked for [format %.3g $current] A, not above 0"
    }
    set logd [expr {log($current * 1e6 / $w)}]
    blend $key $vds $vsb [list apply {{logd points} {cell::vgs_on $points $logd}} $logd]
}

# Gate voltage of a diode-connected finger carrying a current
#
# Found by bisection on the finger's current, which rises with the gate
# voltage and the drain voltage together; at low density the diode sits in
# the triode grid, where a fixed-point pass on V_GS swings from side to side.
proc cell::diode {key w current vsb} {
    variable follower_steps
    if {$current <= 0} {
        error "a finger of [join $key { }] asked for [format %.3g $current] A, not above 0"
    }
    set low 0.0
    set high 2.0
    for {set step 0} {$step < $follower_steps} {incr step} {
        set v [expr {($low + $high) / 2}]
        if {[current $key $w $v $v $vsb] < $current} {
            set low $v
        } else {
            set high $v
        }
    }
    expr {($low + $high) / 2}
}

# A quantity of one finger at a current: gm_id, vdsat, gds_id or cgg
proc cell::quantity {key w current vds vsb name} {
    set index [dict get {gm_id 2 vdsat 3 gds_id 4 cgg 5} $name]
    set logd [expr {log($current * 1e6 / $w)}]
    blend $key $vds $vsb [list apply {{logd index points} {cell::quantity_on $points $logd $index}} $logd $index]
}

# Bias of one AG cell at rest: the devices, the reference currents and the
# voltages that do not move with the input, as a dict
#
# corner and rail name the unit curves and the half supply. finger is the
# current of a bias_p finger on its own diode (the tail reference), shift
# the rise of the tail gate above that diode, mirror_ua the current of a
# bias_p finger of the mirrors' own bias.
proc cell::bias {sizes name corner rail finger shift mirror_ua} {
    set state [dict create sizes $sizes name $name corner $corner rail $rail]
    foreach class [dict keys [dict get $sizes class]] {
        set info [dict get $sizes class $class]
        dict set state key $class [device $corner $class [dict get $info l]]
        dict set state w $class [dict get $info w]
    }
    dict set state half [dict get $sizes half $name]
    dict set state mirror [dict get $sizes mirror $name]
    dict set state replica [dict get $sizes replica $name]
    dict with state {}

    # tail gate: the reference diode, raised by the shift
    set vsg_tail [expr {[diode [dict get $key bias_p] [dict get $w bias_p] [expr {$finger * 1e-6}] 0] - $shift}]
    dict set state vsg_tail $vsg_tail

    # follower sink gate from the replica's feed into its diode
    set vbn_gs 0.5
    for {set pass 0} {$pass < 4} {incr pass} {
        set feed [expr {[dict get $replica feed] * [current [dict get $key bias_p] [dict get $w bias_p] $vsg_tail [expr {2 * $rail - $vbn_gs}] 0]}]
        set vbn_gs [diode [dict get $key sink_n] [expr {[dict get $half bias_n] * [dict get $w sink_n]}] $feed 0]
    }
    dict set state vgs_sink $vbn_gs
    dict set state sink_finger [expr {$feed / [dict get $half bias_n]}]

    # core current of one side of one half, held by the replica
    dict set state core_half [expr {[dict get $mirror diode] / 2.0 / [dict get $replica sense] \
        * [dict get $replica target] * $feed / [dict get $half bias_n]}]

    # FVF node E: the reference diode's gate less the follower's V_GS
    set vc_current [expr {[dict get $half vc] * $mirror_ua * 1e-6}]
    set vc [expr {-$rail + [diode [dict get $key ref_n] [expr {[dict get $half refdiode] * [dict get $w ref_n]}] $vc_current 0]}]
    set fvf_current [expr {[dict get $mirror fvf] * $mirror_ua * 1e-6}]
    set e [expr {$vc - 0.3}]
    for {set pass 0} {$pass < 4} {incr pass} {
        set e [expr {$vc - [vgs [dict get $key mirror_n] [expr {[dict get $mirror follower] * [dict get $w mirror_n]}] \
            $fvf_current 0.4 [expr {$e + $rail}]]}]
    }
    dict set state vc $vc
    dict set state e $e
    dict set state fvf_current $fvf_current
    return $state
}

# Source voltages of the followers of one side at an input voltage, as
# {AP BP tail_current sink_current}, each current that of one half
#
# Each source node is found by bisection between the input and its rail.
# A higher AP leaves the tail less drain voltage and the follower less
# current, so the follower's V_SG falls while AP rises, and the balance
# is crossed once; BP mirrors it with the sink. A plain fixed-point pass
# does not settle once a tail or sink is in triode.
proc cell::followers {state v} {
    variable follower_steps
    dict with state {}
    set fp_key [dict get $key follow_p]
    set fn_key [dict get $key follow_n]
    set fp_w [expr {[dict get $half follow_p] * [dict get $w follow_p]}]
    set fn_w [expr {[dict get $half follow_n] * [dict get $w follow_n]}]

    # AP between the input and the upper rail
    set low $v
    set high $rail
    for {set step 0} {$step < $follower_steps} {incr step} {
        set ap [expr {($low + $high) / 2}]
        set tail [expr {[dict get $half tail] * [current [dict get $key bias_p] [dict get $w bias_p] $vsg_tail \
            [expr {$rail - $ap}] 0]}]
        if {$v + [vgs $fp_key $fp_w $tail [expr {$ap + $rail}] [expr {$rail - $ap}]] > $ap} {
            set low $ap
        } else {
            set high $ap
        }
    }
    set ap [expr {($low + $high) / 2}]
    set tail [expr {[dict get $half tail] * [current [dict get $key bias_p] [dict get $w bias_p] $vsg_tail \
        [expr {$rail - $ap}] 0]}]

    # BP between the lower rail and the input
    set low -$rail
    set high $v
    for {set step 0} {$step < $follower_steps} {incr step} {
        set bp [expr {($low + $high) / 2}]
        set sink [expr {[dict get $half bias_n] * [current [dict get $key sink_n] [dict get $w sink_n] $vgs_sink \
            [expr {$bp + $rail}] 0]}]
        if {$v - [vgs $fn_key $fn_w $sink [expr {$rail - $bp}] [expr {$bp + $rail}]] < $bp} {
            set high $bp
        } else {
            set low $bp
        }
    }
    set bp [expr {($low + $high) / 2}]
    set sink [expr {[dict get $half bias_n] * [current [dict get $key sink_n] [dict get $w sink_n] $vgs_sink \
        [expr {$bp + $rail}] 0]}]
    list $ap $bp $tail $sink
}

# Rest point of the core: X, the drain node D of each side, and the body
# voltage of the core pfets that the replica holds (VW - X), as a dict
# merged into the state
#
# The replica settles VW where SENSE, a copy of the core's diode at its own
# drain voltage, carries TARGET's current. For a trial VW, replica_round
# gives the core current of that copy and the VW at which the core pfet
# carries it; the rest point is where the two VWs meet. A higher trial VW
# leaves SENSE less drain voltage, so the core current rises, X falls and
# the pfet's body must fall: the difference falls with the trial VW, and
# the meeting point is found by bisection.
proc cell::rest {state} {
    variable vw_steps
    set rail [dict get $state rail]
    lassign [followers $state 0.0] ap bp
    set low -$rail
    set high [expr {$rail - 0.01}]
    set round [replica_round $state $ap $bp $low]
    if {[dict get $round vw] > $low} {
        for {set step 0} {$step < $vw_steps} {incr step} {
            set middle [expr {($low + $high) / 2}]
            set round [replica_round $state $ap $bp $middle]
            if {[dict get $round vw] > $middle} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set round [replica_round $state $ap $bp [expr {($low + $high) / 2}]]
    }
    dict merge $state [dict create ap0 $ap bp0 $bp x0 [dict get $round x] d0 [dict get $round d] \
        vw [dict get $round vw] core_half [dict get $round core_half] \
        wn [dict get $round wn] wp [dict get $round wp] wd [dict get $round wd]]
}

# One trial of the replica at a VW: the core current of one side of one
# half that SENSE copies against TARGET, X from the core nfet at that
# current, its drain node D, and the VW at which the core pfet carries the
# same current at its V_SG, as a dict
proc cell::replica_round {state ap bp vw} {
    variable follower_steps
    dict with state {}
    set wn [expr {[dict get $half core_n] * [dict get $w core_n]}]
    set wp [expr {[dict get $half core_p] * [dict get $w core_p]}]
    set wd [expr {[dict get $mirror diode] * [dict get $w mirror_p]}]
    set target_current [expr {[dict get $replica target] \
        * [current [dict get $key sink_n] [dict get $w sink_n] $vgs_sink [expr {$vw + $rail}] 0]}]
    for {set pass 0} {$pass < 2} {incr pass} {
        set vsg [diode [dict get $key mirror_p] [expr {$wd / 2}] $core_half 0]
        set gain [expr {max([copy_gain [dict get $key mirror_p] [dict get $w mirror_p] $vsg [expr {$rail - $vw}] $vsg], 1e-3)}]
        set core_half [expr {$target_current * [dict get $mirror diode] / 2.0 / [dict get $replica sense] / $gain}]
    }

    # X from the core nfet at the replica's current, with its drain on D; a
    # higher X leaves the nfet less drain and more body voltage, so it needs
    # more V_GS, and the balance is crossed once between the rail and AP
    set d [expr {$rail - [diode [dict get $key mirror_p] $wd [expr {2 * $core_half}] 0]}]
    set low -$rail
    set high $ap
    for {set step 0} {$step < $follower_steps} {incr step} {
        set x [expr {($low + $high) / 2}]
        if {$ap - [vgs [dict get $key core_n] $wn $core_half [expr {$d - $x}] [expr {$x + $rail}]] > $x} {
            set low $x
        } else {
            set high $x
        }
    }
    set x [expr {($low + $high) / 2}]

    # body of the core pfet that gives the same current at its V_SG
    set target [expr {$x - $bp}]
    set low -0.4
    set high 1.6
    for {set pass 0} {$pass < 30} {incr pass} {
        set middle [expr {($low + $high) / 2}]
        if {[vgs [dict get $key core_p] $wp $core_half [expr {$x - $e}] $middle] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    dict create core_half $core_half x $x d $d vw [expr {$x + ($low + $high) / 2}] wn $wn wp $wp wd $wd
}

# Currents of the core at an input voltage on side P, side N at 0 V
#
# X is solved by bisection for the balance of both sides' nfets and pfets,
# with each nfet's drain on its side's diode, which follows its current.
# Returns a dict of the side currents (per side, both halves), X and the
# follower nodes.
proc cell::core {state v} {
    dict with state {}
    lassign [followers $state $v] apP bpP
    set apN $ap0
    set bpN $bp0
    set dP $d0
    set dN $d0
    set kn [dict get $key core_n]
    set kp [dict get $key core_p]
    for {set outer 0} {$outer < 3} {incr outer} {
        set low [expr {min($bpP, $bpN)}]
        set high [expr {max($apP, $apN)}]
        while {$high - $low > $cell::x_tolerance} {
            set x [expr {($low + $high) / 2}]
            set inP [current $kn $wn [expr {$apP - $x}] [expr {$dP - $x}] [expr {$x + $rail}]]
            set inN [current $kn $wn [expr {$apN - $x}] [expr {$dN - $x}] [expr {$x + $rail}]]
            set ipP [current $kp $wp [expr {$x - $bpP}] [expr {$x - $e}] [expr {$vw - $x}]]
            set ipN [current $kp $wp [expr {$x - $bpN}] [expr {$x - $e}] [expr {$vw - $x}]]
            if {$inP + $inN > $ipP + $ipN} {
                set low $x
            } else {
                set high $x
            }
        }
        set dP [expr {$rail - [diode [dict get $key mirror_p] $wd [expr {2 * $inP}] 0]}]
        set dN [expr {$rail - [diode [dict get $key mirror_p] $wd [expr {2 * $inN}] 0]}]
    }
    dict create inP [expr {2 * $inP}] inN [expr {2 * $inN}] ipP [expr {2 * $ipP}] ipN [expr {2 * $ipN}] \
        x $x dP $dP dN $dN apP $apP bpP $bpP
}

# Gain of a copy against its diode: the current of a finger at the diode's
# gate voltage with its drain at vds over that at the diode's own drain
proc cell::copy_gain {key w vgs vds diode_vds} {
    expr {[current $key $w $vgs $vds 0] / [current $key $w $vgs $diode_vds 0]}
}

# Current that the full output (zc or x+) sources at 0 V for an input
# voltage, from the core currents: direct copies of side N's diodes and
# inverted copies of side P's, each with the gain of its drain voltage
proc cell::output {state currents} {
    dict with state {}
    dict with currents {}
    set kp [dict get $key mirror_p]
    set kn [dict get $key mirror_n]
    set wmp [dict get $w mirror_p]
    set wmn [dict get $w mirror_n]
    set ratio [expr {double([dict get $mirror full]) / [dict get $mirror diode]}]
    set invert [dict get $mirror invert]

    # side N direct: PMOS copy of D, NMOS copy of the FVF sensor
    set vsgD [expr {$rail - $dN}]
    set source [expr {$inN * [copy_gain $kp $wmp $vsgD $rail $vsgD]}]
    set sensor [expr {$ipN + $fvf_current - $fvf_current}]
    set vgsY [vgs $kn [expr {[dict get $mirror diode] * $wmn}] $sensor [expr {$e + $rail}] 0]
    set sink [expr {$sensor * [copy_gain $kn $wmn $vgsY $rail [expr {$e + $rail}]]}]

    # side P inverted: D into the NMOS diode U, the sensor into the PMOS diode W
    set vsgDP [expr {$rail - $dP}]
    set u [expr {$invert * $inP / [dict get $mirror diode]}]
    set vgsU [diode $kn [expr {$invert * $wmn}] $u 0]
    set u [expr {$u * [copy_gain $kp $wmp $vsgDP [expr {2 * $rail - $vgsU}] $vsgDP]}]
    set vgsU [diode $kn [expr {$invert * $wmn}] $u 0]
    set sinkP [expr {[dict get $mirror diode] / double($invert) * $u * [copy_gain $kn $wmn $vgsU $rail $vgsU]}]
    set sensorP $ipP
    set vgsYP [vgs $kn [expr {[dict get $mirror diode] * $wmn}] $sensorP [expr {$e + $rail}] 0]
    set wcur [expr {$invert * $sensorP / [dict get $mirror diode]}]
    set vsgW [diode $kp [expr {$invert * $wmp}] $wcur 0]
    set wcur [expr {$wcur * [copy_gain $kn $wmn $vgsYP [expr {2 * $rail - $vsgW}] [expr {$e + $rail}]]}]
    set vsgW [diode $kp [expr {$invert * $wmp}] $wcur 0]
    set sourceP [expr {[dict get $mirror diode] / double($invert) * $wcur * [copy_gain $kp $wmp $vsgW $rail $vsgW]}]

    list [expr {$ratio * ($source - $sink + $sourceP - $sinkP)}] [expr {$ratio * ($source + $sourceP)}]
}

# Transfer of the full output over the input sweep, as {vs outputs}
proc cell::transfer {state} {
    variable sweep
    variable step
    set vs {}
    set outs {}
    set count [expr {round($sweep / $step)}]
    for {set index -$count} {$index <= $count} {incr index} {
        set v [expr {$index * $step}]
        lappend vs $v
        lappend outs [lindex [output $state [core $state $v]] 0]
    }
    list $vs $outs
}

# g_m at the origin and the span: the narrower side about 0 V over which the
# slope stays within the share of its value there, as the vdta_dc bench
# takes it
proc cell::span {vs outs} {
    variable span_share
    set xs {}
    set gs {}
    for {set index 1} {$index < [llength $vs] - 1} {incr index} {
        lappend xs [lindex $vs $index]
        lappend gs [expr {-([lindex $outs [expr {$index + 1}]] - [lindex $outs [expr {$index - 1}]]) \
                          / ([lindex $vs [expr {$index + 1}]] - [lindex $vs [expr {$index - 1}]])}]
    }
    set g0 [units::interpolate $xs $gs 0.0]
    if {$g0 <= 0} {
        error "the output has no slope at the origin"
    }
    list $g0 [units::narrower_side $xs $gs 0.0 $g0 $span_share]
}
