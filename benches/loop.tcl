# loop: supply, pinch and settling figures from the data of benches/loop.sp
#
# The deck writes loop_low.dat and loop_high.dat in its run folder, one for
# each end of the V_BS range, each vector against time: v(IN), the input
# current, V_C2, the currents of the VDD and VSS sources, and as constant
# vectors the release time, the period, the supply and C2. RESET falls at
# a peak of q; the figures are taken over the fifth period after it.

source [file join [file dirname [file normalize [info script]]] post.tcl]

namespace eval loop {
    # a run whose mean V_C2 moves by more than this from the fourth to the
    # fifth period gives no figure, in mV
    variable settle_mv 1.0
    # vectors of each data file
    variable vectors {vin iin vc2 idd iss release period vdd c2}
    # fewest points in one period
    variable least_points 50
    # how far a constant vector may stray, as a share of its value
    variable constant_tolerance 1e-9
    # how far past the last sample a time may fall and take its value, in s;
    # the window ends are sums of printed values and may miss by a rounding
    variable end_tolerance 1e-15
}

# The vectors of one data file as a dict of lists, with the time under
# "time" and each constant vector reduced to its value
proc loop::load {path} {
    variable vectors
    read_vectors $path $vectors {release period vdd c2}
}

# The vectors of a data file, named in order, as a dict of lists with the
# time under "time", and each vector of constants reduced to its value; a
# file of another count of vectors, or a constant that is not positive or
# not constant, raises an error naming the file
proc loop::read_vectors {path names constants} {
    variable constant_tolerance
    lassign [post::columns $path] times columns
    if {[llength $columns] != [llength $names]} {
        error "$path holds [llength $columns] vectors, not [llength $names]"
    }
    set data [dict create time $times]
    foreach name $names values $columns {
        dict set data $name $values
    }
    foreach name $constants {
        set values [dict get $data $name]
        set first [lindex $values 0]
        if {$first <= 0} {
            error "$path: $name is $first, not a positive value"
        }
        foreach value $values {
            if {abs($value - $first) > $constant_tolerance * $first} {
                error "$path: $name is not constant ($first and $value)"
            }
        }
        dict set data $name $first
    }
    return $data
}

# Value of a sampled vector at time t, by linear interpolation; t must lie
# inside the samples
proc loop::at {times values t} {
    variable end_tolerance
    set last [expr {[llength $times] - 1}]
    if {$t > [lindex $times $last] && $t - [lindex $times $last] <= $end_tolerance} {
        set t [lindex $times $last]
    }
    if {$t < [lindex $times 0] || $t > [lindex $times $last]} {
        error "time $t is outside the data, [lindex $times 0] to [lindex $times $last]"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Samples of a vector from t0 to t1, with both ends interpolated, as
# {times values}
proc loop::slice {times values t0 t1} {
    set ts [list $t0]
    set vs [list [at $times $values $t0]]
    foreach t $times v $values {
        if {$t > $t0 && $t < $t1} {
            lappend ts $t
            lappend vs $v
        }
    }
    set end [at $times $values $t1]
    if {$t1 > [lindex $ts end]} {
        lappend ts $t1
        lappend vs $end
    }
    return [list $ts $vs]
}

# Mean of a vector from t0 to t1 by the trapezoid rule
proc loop::mean {times values t0 t1} {
    variable least_points
    lassign [slice $times $values $t0 $t1] ts vs
    if {[llength $ts] < $least_points} {
        error "only [llength $ts] points from $t0 to $t1 s"
    }
    set sum 0.0
    foreach ta [lrange $ts 0 end-1] tb [lrange $ts 1 end] va [lrange $vs 0 end-1] vb [lrange $vs 1 end] {
        set sum [expr {$sum + 0.5 * ($va + $vb) * ($tb - $ta)}]
    }
    return [expr {$sum / ($t1 - $t0)}]
}

# Charge into IN from the start: the running trapezoid integral of the input
# current, one value for each time
proc loop::charge {times currents} {
    set q 0.0
    set charges [list $q]
    foreach ta [lrange $times 0 end-1] tb [lrange $times 1 end] \
            ia [lrange $currents 0 end-1] ib [lrange $currents 1 end] {
        set q [expr {$q + 0.5 * ($ia + $ib) * ($tb - $ta)}]
        lappend charges $q
    }
    return $charges
}

# Times at which a vector changes sign from t0 to t1, each by linear
# interpolation between the samples on either side
proc loop::crossings {times values t0 t1} {
    lassign [slice $times $values $t0 $t1] ts vs
    set found {}
    foreach ta [lrange $ts 0 end-1] tb [lrange $ts 1 end] va [lrange $vs 0 end-1] vb [lrange $vs 1 end] {
        if {$va == 0.0} {
            lappend found $ta
        } elseif {($va < 0) != ($vb < 0) && $vb != 0.0} {
            lappend found [expr {$ta + ($tb - $ta) * $va / ($va - $vb)}]
        }
    }
    return $found
}

# Figures of one end from its data dict
#
# pinch_pct is |v_in| at the zero crossings of q in the fifth period, the
# larger of the two, as a share of the peak |v_in| in that period. supply_ma
# is the larger mean rail current in that period. copyb_mean_na is C2 times
# the change of V_C2 over the fifth period, over the period, and
# vc2_change_mv the change of the mean of V_C2 from the fourth period to the
# fifth. The run is latched when |v_in| reaches the half rail after release.
proc loop::figures {data} {
    set times [dict get $data time]
    set release [dict get $data release]
    set period [dict get $data period]
    set t3 [expr {$release + 3 * $period}]
    set t4 [expr {$release + 4 * $period}]
    set t5 [expr {$release + 5 * $period}]

    # settling of V_C2 and the mean copy B current
    set vc2 [dict get $data vc2]
    set change [expr {1e3 * ([mean $times $vc2 $t4 $t5] - [mean $times $vc2 $t3 $t4])}]
    set copyb [expr {1e9 * [dict get $data c2] * ([at $times $vc2 $t5] - [at $times $vc2 $t4]) / $period}]

    # peak |v_in| in the fifth period and since release
    set vin [dict get $data vin]
    lassign [slice $times $vin $t4 $t5] ts vs
    set peak 0.0
    foreach v $vs {
        set peak [expr {max($peak, abs($v))}]
    }
    lassign [slice $times $vin $release $t5] ts vs
    set reach 0.0
    foreach v $vs {
        set reach [expr {max($reach, abs($v))}]
    }

    # pinch at the two zero crossings of q
    set q [charge $times [dict get $data iin]]
    set zeros [crossings $times $q $t4 $t5]
    if {[llength $zeros] != 2} {
        error "q crosses zero [llength $zeros] times in the fifth period, not twice"
    }
    if {$peak <= 0} {
        error "v_in is zero throughout the fifth period"
    }
    set pinch 0.0
    foreach t $zeros {
        set pinch [expr {max($pinch, abs([at $times $vin $t]))}]
    }

    # larger mean rail current; the VDD source's current is negative when it
    # delivers
    set supply [expr {1e3 * max(-[mean $times [dict get $data idd] $t4 $t5], \
                                [mean $times [dict get $data iss] $t4 $t5])}]
    return [dict create supply_ma $supply pinch_pct [expr {100 * $pinch / $peak}] \
        vin_peak_v $peak copyb_mean_na $copyb vc2_change_mv $change \
        latched [expr {$reach >= [dict get $data vdd] / 2}]]
}

# Why the figures of one end give no supply or pinch figure, empty when
# they stand
proc loop::void {figures} {
    variable settle_mv
    set reasons {}
    if {[dict get $figures latched]} {
        lappend reasons "v_in reached the half rail after release"
    }
    set change [dict get $figures vc2_change_mv]
    if {abs($change) > $settle_mv} {
        lappend reasons [format "mean V_C2 moved %.3f mV from the fourth to the fifth period, past %g mV" \
            $change $settle_mv]
    }
    return [join $reasons "; "]
}

# Print the figures of both ends of a run folder; a voided end is named at
# the end and fails the run, after every figure that could be taken
proc loop::report {dir} {
    set ends {}
    foreach end {low high} {
        dict set ends $end [figures [load [file join $dir loop_$end.dat]]]
    }
    set voided {}
    dict for {end figures} $ends {
        foreach name {vin_peak_v copyb_mean_na vc2_change_mv} {
            regsub {_([a-z]+)$} $name "_${end}_\\1" shown
            puts [format "%s = %.6g" $shown [dict get $figures $name]]
        }
        set reason [void $figures]
        if {$reason ne ""} {
            lappend voided "$end end: $reason"
            continue
        }
        foreach name {supply_ma pinch_pct} {
            puts [format "%s = %.6g" $name [dict get $figures $name]]
        }
    }
    if {[llength $voided]} {
        error "no figure: [join $voided {; }]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    post::main loop {tclsh benches/loop.tcl [DIR]} 0 loop::report $argv
}
