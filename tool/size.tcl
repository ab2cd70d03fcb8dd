# Size step: fingers and lengths from targets and the unit table

source [file join [file dirname [file normalize [info script]]] cell.tcl]

namespace eval size {
    # targets of the [size] table: key, bound (min or max), where it is
    # judged (corners, hot or ss), its unit and the cell it belongs to
    variable targets {
        gmf0_ms       {min corners mS f}
        gmf_min_ms    {min corners mS f}
        gms_low_ms    {min corners mS s}
        gms_high_ms   {max corners mS s}
        capacity_f_ua {min corners uA f}
        capacity_s_ua {min corners uA s}
        range_f_v     {min corners V f}
        range_s_v     {min corners V s}
        headroom_mv   {min corners mV f}
        rest_zc_ua    {max hot uA f}
        rest_xp_ua    {max hot uA s}
        rest_vdta_ua  {max hot uA f}
        pole_mhz      {min ss MHz f}
    }
    # design inputs of the [size] table besides the targets
    variable loop_keys {ix_peak_ua m k}
    # finger counts the search tries, by the sizes key they set
    variable search_keys {
        tail_fingers tail follow_n_fingers follow_n sink_fingers bias_n
        core_n_fingers core_n core_p_fingers core_p
    }
    # core lengths the search tries, in um, by the key of a candidate; the
    # key less its _l names the class whose length it sets
    variable length_keys {core_n_l_um core_n_l core_p_l_um core_p_l}
    # figures printed for each point, in order, with their format
    variable figures {
        gmf0_ms %.3f gmf_min_ms %.3f gms_low_ms %.3f gms_high_ms %.3f
        span_f_v %.3f span_s_low_v %.3f span_s_high_v %.3f
        range_f_v %.3f range_s_v %.3f capacity_f_ua %.1f capacity_s_ua %.1f
        x_f_v %.3f x_s_v %.3f headroom_rest_mv %.0f headroom_mv %.0f
        rest_zc_ua %.1f rest_xp_ua %.1f rest_vdta_ua %.1f pole_mhz %.0f
    }
    # the mirror pole is judged at this corner of the limits
    variable pole_corner ss
}

# Read the [size] table of the design inputs; every target and loop input
# must be a finite number above 0, and every search list a list of whole
# numbers from 1 to the most fingers
proc size::settings {path} {
    variable targets
    variable loop_keys
    variable search_keys
    variable length_keys
    lassign [spec::load $path] value entries
    if {![dict exists $entries size]} {
        error "$path has no table \[size\]"
    }
    set table [dict get $value size]
    set result [dict create]
    foreach key [concat [dict keys $targets] $loop_keys candidates] {
        if {![dict exists $entries [list size $key]]} {
            error "$path: size.$key is missing"
        }
        spec::positive $path [dict get $entries [list size $key]] size.$key 1e6
        dict set result $key [dict get $table $key]
    }
    if {![string is entier -strict [dict get $result candidates]]} {
        error "$path: size.candidates must be a whole number, not [dict get $result candidates]"
    }
    foreach {key class} $search_keys {
        dict set result $key [search_list $path $entries $key "finger counts" \
            {[string is entier -strict $item] && $item >= 1 && $item <= $netlist::most_fingers} \
            "a whole number of fingers from 1 to $netlist::most_fingers"]
    }
    foreach {key choice} $length_keys {
        dict set result $key [search_list $path $entries $key "lengths in um" \
            {$item > 0 && $item <= $netlist::longest} \
            "a length in um above 0 and at most $netlist::longest"]
    }
    foreach key [dict keys $table] {
        if {![dict exists $result $key]} {
            error "$path: unknown key size.$key"
        }
    }
    return $result
}

# One search list of the [size] table: a list of at least one number, each
# of which meets the test, written on item
proc size::search_list {path entries key what test rule} {
    if {![dict exists $entries [list size $key]]} {
        error "$path: size.$key is missing"
    }
    lassign [dict get $entries [list size $key]] type count
    if {$type ne "array" || $count < 1} {
        error "$path: size.$key must be a list of $what"
    }
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lassign [dict get $entries [list size $key $index]] type item
        if {$type ne "number" || ![expr $test]} {
            error "$path: size.$key holds '$item', not $rule"
        }
        lappend values $item
    }
    return $values
}

# The loop's needs from the stimulus and the [size] table: I_m, I_x,peak,
# v_z,peak and the peak current of zc, in SI units
proc size::loop {design settings} {
    set stimulus [dict get $design stimulus]
    set i_m [expr {[dict get $stimulus amplitude_ua] * 1e-6}]
    set omega [expr {2 * acos(-1) * [dict get $stimulus frequency_mhz] * 1e6}]
    set c1 [expr {[dict get $stimulus c1_pf] * 1e-12}]
    set ix [expr {[dict get $settings ix_peak_ua] * 1e-6}]
    dict create i_m $i_m ix $ix omega $omega \
        c2 [expr {[dict get $stimulus c2_pf] * 1e-12}] \
        m [dict get $settings m] k [dict get $settings k] \
        vz_peak [expr {$i_m / ($omega * [dict get $settings m] * $c1)}] \
        in_peak [expr {hypot($i_m, $ix)}]
}

# Input range of a cell: the narrower side about 0 V over which its tails
# and sinks keep their drain voltage at V_DSAT or more
proc size::range {state} {
    variable ::cell::sweep
    dict with state {}
    set tail_key [dict get $key bias_p]
    set sink_key [dict get $key sink_n]
    set sides {}
    foreach direction {1 -1} {
        set side $cell::sweep
        for {set index 1} {$index * 0.005 <= $cell::sweep} {incr index} {
            set v [expr {$direction * $index * 0.005}]
            lassign [cell::followers $state $v] ap bp tail sink
            set tail_sat [cell::quantity $tail_key [dict get $w bias_p] [expr {$tail / [dict get $half tail]}] 0.6 0 vdsat]
            set sink_sat [cell::quantity $sink_key [dict get $w sink_n] [expr {$sink / [dict get $half bias_n]}] 0.6 0 vdsat]
            if {$rail - $ap < $tail_sat || $bp + $rail < $sink_sat} {
                set side [expr {abs($v) - 0.005}]
                break
            }
        }
        lappend sides $side
    }
    tcl::mathfunc::min {*}$sides
}

# Least headroom of the core devices, V_DS - V_DSAT in V, at rest and at
# the input voltages given
proc size::headroom {state levels} {
    dict with state {}
    set least ""
    foreach v [concat 0.0 $levels] {
        set currents [cell::core $state $v]
        dict with currents {}
        foreach {current drain vsb} [list $inP [expr {$dP - $x}] [expr {$x + $rail}] \
                                          $inN [expr {$dN - $x}] [expr {$x + $rail}]] {
            if {$current > 0} {
                set sat [cell::quantity [dict get $key core_n] $wn [expr {$current / 2}] $drain $vsb vdsat]
                set least [expr {$least eq "" ? $drain - $sat : min($least, $drain - $sat)}]
            }
        }
        foreach current [list $ipP $ipN] {
            if {$current > 0} {
                set drain [expr {$x - $e}]
                set sat [cell::quantity [dict get $key core_p] $wp [expr {$current / 2}] $drain [expr {$vw - $x}] vdsat]
                set least [expr {min($least, $drain - $sat)}]
            }
        }
    }
    return $least
}

# Pole of the mirror's PMOS diode node: the diode's g_m over the gate
# capacitance of every finger on that node
proc size::pole {state} {
    dict with state {}
    set current [expr {2 * $core_half}]
    set key_p [dict get $key mirror_p]
    set wmp [dict get $w mirror_p]
    set gm [expr {$current * [cell::quantity $key_p $wd $current [expr {$rail - $d0}] 0 gm_id]}]
    set fingers [expr {[dict get $mirror diode] + [dict get $mirror invert]}]
    foreach kind {full scaled state} {
        if {[dict exists $mirror $kind]} {
            incr fingers [dict get $mirror $kind]
        }
    }
    set cgg [cell::quantity $key_p $wd $current [expr {$rail - $d0}] 0 cgg]
    expr {$gm / (2 * acos(-1) * $fingers * $wmp * $cgg * 1e-15)}
}

# Rest current that a cell draws from VDD, in A: tails, NMOS followers,
# core, FVF and inverted branches, the PMOS legs of its outputs, its
# replica and its references
proc size::rest_current {state legs} {
    dict with state {}
    lassign [cell::followers $state 0.0] ap bp tail sink
    set side [expr {2 * $core_half}]
    set feed [expr {$sink_finger * [dict get $half bias_n]}]
    set diode [dict get $mirror diode]
    set total [expr {4 * $tail + 4 * $sink + 2 * $side}]
    set total [expr {$total + 2 * $fvf_current}]
    set total [expr {$total + 4.0 * [dict get $mirror invert] / $diode * $side}]
    set total [expr {$total + $legs}]
    set replica_total [expr {$tail / 2 * 1.0 + $feed + $core_half + [dict get $replica target] * $sink_finger}]
    expr {$total + $replica_total}
}

# Figures of one sizing at one point, as a dict, from the cell models
proc size::point {sizes point loop bias} {
    set corner [dict get $point name]
    set rail [expr {[dict get $point vdd] / 2.0}]
    set mirror_ua [dict get $bias mirror_finger_ua]
    lassign [dict get $bias vbs_finger_ua] low_ua high_ua
    dict with loop {}
    set figures [dict create]

    # second cell at both V_BS ends; copy B's peak at v_z,peak sets the
    # V_C2 swing of each end
    set swings {}
    set legs_s 0
    foreach end {low high} finger [list $low_ua $high_ua] {
        set state [cell::rest [cell::bias $sizes s $corner $rail $finger 0 $mirror_ua]]
        lassign [cell::transfer $state] vs outs
        lassign [cell::span $vs $outs] g span
        set xp_peak [expr {max(abs([units::interpolate $vs $outs $vz_peak]), abs([units::interpolate $vs $outs -$vz_peak]))}]
        dict set figures gms_${end}_ms [expr {$g * 1e3}]
        dict set figures span_s_${end}_v $span
        lappend swings [expr {$k * $xp_peak / ($omega * $c2)}]
        if {$end eq "low"} {
            set low_state $state
            lassign [cell::output $state [cell::core $state 0.0]] out legs
            set scale [expr {1.0 + 1.0 / $m + $k}]
            set legs_s [expr {$legs * $scale}]
            dict set figures rest_xp_ua [expr {$legs * 1e6}]
            dict set figures capacity_s_ua [expr {$g * $span * 1e6}]
            dict set figures range_s_v [size::range $state]
            dict set figures x_s_v [dict get $state x0]
            set headroom_s [headroom $state [list $vz_peak -$vz_peak]]
            set headroom_s_rest [headroom $state {}]
            set pole_s [pole $state]
            set rest_s [rest_current $state $legs_s]
        }
    }

    # first cell at V_BF0 and at each end's highest V_C2
    set state [cell::rest [cell::bias $sizes f $corner $rail [dict get $bias vbf0_finger_ua] 0 $mirror_ua]]
    lassign [cell::transfer $state] vs outs
    lassign [cell::span $vs $outs] gmf0 span_rest
    lassign [cell::output $state [cell::core $state 0.0]] out legs
    dict set figures rest_zc_ua [expr {$legs * 1e6}]
    set rest_f [rest_current $state [expr {$legs * (1.0 + 1.0 / $m)}]]
    dict set figures gmf0_ms [expr {$gmf0 * 1e3}]
    set gmf_min $gmf0
    set span_f $span_rest
    foreach swing $swings {
        set shifted [cell::rest [cell::bias $sizes f $corner $rail [dict get $bias vbf0_finger_ua] $swing $mirror_ua]]
        lassign [cell::transfer $shifted] vs outs
        lassign [cell::span $vs $outs] g span
        set gmf_min [expr {min($gmf_min, $g)}]
        set span_f [expr {min($span_f, $span)}]
    }
    set in_level [expr {min($in_peak / $gmf_min, $cell::sweep)}]
    dict set figures gmf_min_ms [expr {$gmf_min * 1e3}]
    dict set figures span_f_v $span_f
    dict set figures capacity_f_ua [expr {$gmf_min * $span_f * 1e6}]
    dict set figures range_f_v [range $state]
    dict set figures x_f_v [dict get $state x0]
    dict set figures headroom_mv [expr {1e3 * min([headroom $state [list $in_level -$in_level]], $headroom_s)}]
    dict set figures headroom_rest_mv [expr {1e3 * min([headroom $state {}], $headroom_s_rest)}]
    dict set figures rest_vdta_ua [expr {($rest_f + $rest_s) * 1e6}]
    dict set figures pole_mhz [expr {min([pole $state], $pole_s) / 1e6}]
    return $figures
}

# The worst value of a figure over the points that judge it, as
# {value point}; bound min picks the least, max the greatest
proc size::worst {values bound} {
    if {![llength $values]} {
        error "no values to judge"
    }
    set best ""
    foreach {point value} $values {
        if {![string is double -strict $value]} {
            error "figure '$value' at $point is not a number"
        }
        if {$best eq "" || ($bound eq "min" ? $value < [lindex $best 0] : $value > [lindex $best 0])} {
            set best [list $value $point]
        }
    }
    return $best
}

# Judge the figures of every point against the targets; returns a list of
# {target bound limit worst point} for every target missed, and
# span_s_v against v_z,peak at both V_BS ends
proc size::judge {results points settings loop {cells {f s}}} {
    variable targets
    variable pole_corner
    set misses {}
    dict for {target rule} $targets {
        lassign $rule bound where unit cell
        if {$cell ni $cells} {
            continue
        }
        set judged {}
        foreach point $points {
            set name [dict get $point name]
            if {![dict exists $results $name]} {
                continue
            }
            set judge [expr {$where eq "corners" ? ![string match *_hot $name] \
                           : $where eq "hot" ? [string match *_hot $name] : $name eq $pole_corner}]
            if {$judge} {
                lappend judged $name [dict get $results $name $target]
            }
        }
        if {![llength $judged]} {
            continue
        }
        lassign [worst $judged $bound] value at
        set limit [dict get $settings $target]
        if {$bound eq "min" ? $value < $limit : $value > $limit} {
            lappend misses [list $target $bound $limit $value $at]
        }
    }

    # the second cell's span against v_z,peak at the chosen m, at both ends
    set vz [dict get $loop vz_peak]
    foreach end [expr {"s" in $cells ? {low high} : {}}] {
        set judged {}
        foreach point $points {
            set name [dict get $point name]
            if {[dict exists $results $name] && ![string match *_hot $name]} {
                lappend judged $name [dict get $results $name span_s_${end}_v]
            }
        }
        if {[llength $judged]} {
            lassign [worst $judged min] value at
            if {$value < $vz} {
                lappend misses [list span_s_${end}_v min $vz $value $at]
            }
        }
    }
    return $misses
}

# Text of a miss for the user
proc size::miss_text {miss} {
    lassign $miss target bound limit value at
    format "%s is %.4g at %s, %s the target's %s of %.4g" $target $value $at \
        [expr {$bound eq "min" ? "below" : "above"}] [expr {$bound eq "min" ? "least" : "most"}] $limit
}

# Figures of a sizing at every point, as a dict of point and figures. The
# points are taken in the order given, and with stop set the sizing is
# given up at the first point where a target judged there is missed.
proc size::evaluate {sizes points loop bias settings {stop 0} {cells {f s}}} {
    set results [dict create]
    foreach point $points {
        dict set results [dict get $point name] [point $sizes $point $loop $bias]
        if {$stop && [llength [judge $results $points $settings $loop $cells]]} {
            break
        }
    }
    return $results
}

# Table of the figures of every point for the user
proc size::summary {results} {
    variable figures
    set names [dict keys $results]
    set lines [list [format "%-17s%s" figure [join [lmap name $names {format %9s $name}] ""]]]
    foreach {figure form} $figures {
        set row [format "%-17s" $figure]
        foreach name $names {
            append row [format %9s [format $form [dict get $results $name $figure]]]
        }
        lappend lines $row
    }
    join $lines \n
}

# The sizes with one cell's searched counts and core lengths set
#
# A core length sets the class of both cells, since one class serves both.
proc size::apply {sizes cell choice} {
    dict for {key value} $choice {
        if {$key in {core_n_l core_p_l}} {
            dict set sizes class [string range $key 0 end-2] l $value
        } else {
            dict set sizes half $cell $key $value
        }
    }
    return $sizes
}

# Candidates of the search for both cells, cheapest first: every
# combination of the counts and core lengths of the [size] lists, ordered
# by the design rest current of the cell they set; the lengths of one set
# of counts follow one another in the order listed
proc size::candidates {settings bias} {
    variable search_keys
    variable length_keys
    set combos [list {}]
    foreach {list key} [concat $search_keys $length_keys] {
        set next {}
        foreach combo $combos {
            foreach count [dict get $settings $list] {
                lappend next [dict merge $combo [dict create $key $count]]
            }
        }
        set combos $next
    }
    set scored {}
    foreach combo $combos {
        set cost [expr {[dict get $combo tail] + [dict get $combo bias_n] \
            + [dict get $combo core_n] + [dict get $combo core_p] / 4.0 + [dict get $combo follow_n] / 8.0}]
        lappend scored [list $cost $combo]
    }
    lmap entry [lsort -real -index 0 $scored] {lindex $entry 1}
}

# Search one cell: its counts cheapest first, each candidate judged on the
# targets of that cell at every point in the order given and given up at
# the first miss. Stops at the first candidate that meets them all or after
# the count of candidates. Returns {sizes results misses tried}, with the
# misses of the candidate that came closest.
proc size::search_cell {base cell points loop bias settings} {
    set limit [dict get $settings candidates]
    set tried 0
    set best ""
    set cells [expr {$cell eq "s" ? "s" : {f s}}]
    foreach choice [candidates $settings $bias] {
        if {$tried >= $limit} {
            break
        }
        incr tried
        set sizes [apply $base $cell $choice]
        if {[catch {netlist::check $sizes candidate}]} {
            continue
        }
        set results [evaluate $sizes $points $loop $bias $settings 1 $cells]
        set misses [judge $results $points $settings $loop $cells]
        puts [format "mobcap-sizer: cell %s, candidate %d of at most %d (%s): %s" $cell $tried $limit \
            [join [lmap {key value} $choice {format "%s %s" $key $value}] ", "] \
            [expr {[llength $misses] ? "[llength $misses] of its targets missed at [dict size $results] points" : "every target met"}]]
        set key [list [llength $misses] [expr {-[dict size $results]}]]
        if {$best eq "" || [lindex $key 0] < [lindex $best 0 0] \
            || ([lindex $key 0] == [lindex $best 0 0] && [lindex $key 1] < [lindex $best 0 1])} {
            set best [list $key $sizes $results $misses]
        }
        if {![llength $misses] && [dict size $results] == [llength $points]} {
            break
        }
    }
    if {$best eq ""} {
        error "no candidate of the search is a valid sizing"
    }
    lassign $best key sizes results misses
    list $sizes $results $misses $tried
}

# Search both cells: the second cell first, since its g_mS sets the V_C2
# swing that the first cell sees, then the first cell with it. The mirrors
# and replicas of the base are kept, so m and k of the [size] table must be
# the base's finger ratios.
proc size::search {base points loop bias settings} {
    variable length_keys
    foreach {key choice} $length_keys {
        set class [string range $choice 0 end-2]
        foreach l [dict get $settings $key] {
            foreach point $points {
                if {[catch {cell::device [dict get $point name] $class $l}]} {
                    error "size.$key holds $l, but the unit table has no $class of l = $l um at point [dict get $point name]; list it in units.${class}_lengths_um and run the units step again"
                }
            }
        }
    }
    set ratios [netlist::ratios $base]
    foreach {key name} {m m_s k k} {
        set drawn [dict get $ratios $name]
        if {abs([dict get $settings $key] - $drawn) > 1e-3 * $drawn} {
            error "size.$key = [dict get $settings $key], but the mirrors of the base sizes give [format %.5g $drawn]; the search keeps the base's mirrors"
        }
    }
    lassign [search_cell $base s $points $loop $bias $settings] sizes results misses tried_s
    lassign [search_cell $sizes f $points $loop $bias $settings] sizes results misses tried_f
    if {[dict size $results] < [llength $points]} {
        set results [evaluate $sizes $points $loop $bias $settings]
        set misses [judge $results $points $settings $loop]
    }
    list $sizes $results $misses [expr {$tried_s + $tried_f}]
}

# Text of a sizes file that the write step and the layout scripts read
proc size::sizes_text {sizes origin} {
    set lines [list "# Generated by bin/mobcap-sizer size from $origin; do not edit." "# VDTA device sizes" \
        "" "# finger width and length of each device class, in um"]
    dict for {class info} [dict get $sizes class] {
        lappend lines [format "dict set sizes class %-8s {model %s w %g l %g}" $class \
            [dict get $info model] [dict get $info w] [dict get $info l]]
    }
    lappend lines "" "# fingers in one half of an AG cell, of each bias replica and of each mirror"
    foreach group {half replica mirror} {
        foreach cell {f s} {
            lappend lines "dict set sizes $group $cell {[dict get $sizes $group $cell]}"
        }
    }
    return "[join $lines \n]\n"
}
