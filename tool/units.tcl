# Unit-finger characterisation

source [file join [file dirname [file normalize [info script]]] fit.tcl]
source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval units {
    # columns of units.csv and pairs.csv
    variable columns {
        corner class l_um vsb_v vds_v density_ua_per_um
        vgs_v gm_id_per_v vov_v vdsat_v gds_id_per_v gmb_gm cgg_ff_per_um
    }
    variable pair_columns {
        corner n_l_um p_l_um density_ua_per_um
        vgs_n_v vsg_p_v gm_id_per_v span_v capacity_ua capacity_per_i0
    }
    variable point_columns {corner process vdd temp}

    # classes whose body sits off their source in the VDTA: the followers,
    # the core and the mirrors' FVF follower (mirror_n); every other class
    # has its source on its body
    variable body_classes {follow_p follow_n core_p core_n mirror_n}

    # gate sweep of the single fingers and of the pairs, in V
    variable vgs_top 1.5
    variable vgs_step 0.005
    variable pair_step 0.0025

    # share of the pair's g_m at rest that bounds its span, as the loop's
    # linear span rows take it
    variable span_share 0.1

    # BSIM4 quantities saved for each finger
    variable quantities {id gm vth vdsat gds gmbs cgg}
}

# The points of the characterisation: the corners of the limits and the hot
# supply points of the design inputs, as dicts of name, process, vdd and temp
proc units::points {limits_path settings} {
    set points [fit::corners $limits_path]
    set names [lmap point $points {dict get $point name}]
    foreach process [dict get $settings hot_processes] {
        set name ${process}_hot
        if {$name in $names} {
            error "$limits_path already names a corner $name"
        }
        if {$process ni $fit::processes} {
            error "hot process '$process' is not one of $fit::processes"
        }
        lappend points [dict create name $name process $process \
            vdd [dict get $settings hot_vdd] temp [dict get $settings hot_temp]]
    }
    return $points
}

# The fingers to characterise as dicts of label, class, model, w and l:
# every class of the sizes, and the core classes at the candidate lengths
proc units::fingers {sizes settings} {
    set fingers {}
    set index 0
    dict for {class info} [dict get $sizes class] {
        set lengths [list [dict get $info l]]
        if {$class in {core_n core_p}} {
            foreach l [dict get $settings ${class}_lengths_um] {
                if {$l ni $lengths} {
                    lappend lengths $l
                }
            }
        }
        foreach l $lengths {
            incr index
            lappend fingers [dict create label u$index class $class \
                model [dict get $info model] w [dict get $info w] l $l]
        }
    }
    return $fingers
}

# The complementary core pairs: every core_n length with every core_p length
proc units::pairs {fingers} {
    set pairs {}
    foreach n $fingers {
        if {[dict get $n class] ne "core_n"} {
            continue
        }
        foreach p $fingers {
            if {[dict get $p class] eq "core_p"} {
                lappend pairs [list $n $p]
            }
        }
    }
    return $pairs
}

# Supplies of the sweeps: the drain and body settings of the singles, and
# the total gate drive of the pairs
proc units::grid {settings} {
    dict create vds [dict get $settings vds_v] vsb [dict get $settings vsb_v] \
        drive [drives $settings]
}

proc units::drives {settings} {
    lassign [dict get $settings pair_drive_v] low high step
    set values {}
    for {set index 0} {$low + $index * $step <= $high + 1e-9} {incr index} {
        lappend values [format %.4g [expr {$low + $index * $step}]]
    }
    return $values
}

# The BSIM4 vector of a quantity of a finger instance
proc units::vector {instance model quantity} {
    return "@m.$instance.m[dict get $netlist::models $model name]\[$quantity\]"
}

# The deck of one point
#
# Every single finger has its source on ground, its gate on the swept gn
# (negated for the pfets), its drain and body on sources set point by
# point. Each pair has its sources on ground as the common node X, the
# nfet's gate on ga and the pfet's gate a total drive below it, their drains
# a fixed voltage either side and their bodies on the rails. The control
# script is written out point by point and each sweep goes to its own file.
proc units::deck {point fingers settings folder} {
    variable vgs_top
    variable vgs_step
    variable pair_step
    variable quantities
    set rail [expr {[dict get $point vdd] / 2.0}]
    set pair_vds [dict get $settings pair_vds_v]
    set lines [list \
        "* mobcap-sizer units, point [dict get $point name]" \
        ".lib [fit::library] [dict get $point process]" \
        ".temp [dict get $point temp]" \
        "" \
        "* single fingers" \
        "vgn gn 0 0" "egp gp 0 gn 0 -1" \
        "vdn dn 0 0" "edp dp 0 dn 0 -1" \
        "vbn bn 0 0" "ebp bp 0 bn 0 -1"]
    set saves {}
    foreach finger $fingers {
        set instance x[dict get $finger label]
        set side [expr {[dict get $finger model] eq "nfet" ? "n" : "p"}]
        lappend lines [format "%s d%s g%s 0 b%s %s w=%g l=%g" $instance $side $side $side \
            [dict get $netlist::models [dict get $finger model] name] [dict get $finger w] [dict get $finger l]]
        foreach quantity $quantities {
            lappend saves [vector $instance [dict get $finger model] $quantity]
        }
    }

    lappend lines "" "* core pairs" "vga ga 0 0" "vdrive drive 0 0" "egb gb 0 ga drive 1" \
        [format "vpdn pdn 0 %g" $pair_vds] [format "vpdp pdp 0 %g" -$pair_vds] \
        [format "vpbn pbn 0 %g" -$rail] [format "vpbp pbp 0 %g" $rail]
    set pair_saves {}
    set index 0
    foreach pair [pairs $fingers] {
        incr index
        lassign $pair n p
        lappend lines \
            [format "xpn%d pdn ga 0 pbn %s w=%g l=%g" $index [dict get $netlist::models nfet name] [dict get $n w] [dict get $n l]] \
            [format "xpp%d pdp gb 0 pbp %s w=%g l=%g" $index [dict get $netlist::models pfet name] [dict get $p w] [dict get $p l]]
        lappend pair_saves [vector xpn$index nfet id] [vector xpp$index pfet id]
    }

    lappend lines "" ".control" "save [join [concat $saves $pair_saves]]" "set wr_singlescale"
    foreach vsb [dict get $settings vsb_v] {
        foreach vds [dict get $settings vds_v] {
            lappend lines "alter vbn dc = [expr {-$vsb}]" "alter vdn dc = $vds" \
                "dc vgn 0 $vgs_top $vgs_step" \
                "wrdata [file join $folder single_${vsb}_$vds.dat] [join $saves]"
        }
    }
    foreach drive [drives $settings] {
        lappend lines "alter vdrive dc = $drive" "dc vga 0 $vgs_top $pair_step" \
            "wrdata [file join $folder pair_$drive.dat] [join $pair_saves]"
    }
    lappend lines "echo done" ".endc" ".end"
    return "[join $lines \n]\n"
}

# The columns of a data file of a run, as {scale {column ...}}, with the
# count of columns checked. A line of another count, a field that is not a
# finite decimal number and a sweep that does not rise all raise an error.
proc units::data {path count} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set rows {}
    set number 0
    set last ""
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != $count + 1} {
            error "$path line $number holds [llength $fields] fields, not [expr {$count + 1}]"
        }
        # one pattern for the line: only digits, signs, points and exponents
        if {![regexp {^[\s0-9eE.+-]+$} $line]} {
            error "$path line $number holds a field that is not a finite decimal number"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path line $number: '$field' is not a finite decimal number"
            }
        }
        set x [lindex $fields 0]
        if {$last ne "" && $x <= $last} {
            error "$path line $number: the sweep does not rise"
        }
        set last $x
        lappend rows $fields
    }
    if {[llength $rows] < 3} {
        error "$path holds [llength $rows] points, fewer than 3"
    }
    set scale {}
    set columns [lrepeat $count {}]
    set lists {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend lists [lmap row $rows {lindex $row $index}]
    }
    return [list [lindex $lists 0] [lrange $lists 1 end]]
}

# Rows of one finger at one drain and body setting, one for each density of
# the grid that its gate sweep reaches
#
# The gate voltage of a density is found where the drain current, taken on
# a log scale, crosses it between two samples, and every other quantity is
# interpolated there. Magnitudes are kept, so the pfet's rows read as the
# nfet's.
proc units::finger_rows {vgs values finger densities where} {
    lassign $values ids gms vths vdsats gdss gmbss cggs
    set w [dict get $finger w]
    set ids [lmap id $ids {expr {abs($id)}}]
    set rows {}
    foreach density $densities {
        set target [expr {$density * 1e-6 * $w}]
        set found 0
        set index 0
        set i1 [lindex $ids 0]
        foreach i2 [lrange $ids 1 end] {
            incr index
            if {$i1 > 0 && $i2 > $i1 && $i1 <= $target && $target <= $i2} {
                set found 1
                break
            }
            set i1 $i2
        }
        if {!$found} {
            continue
        }
        set share [expr {log($target / $i1) / log($i2 / $i1)}]
        set at {}
        foreach column [list $vgs $gms $vths $vdsats $gdss $gmbss $cggs] {
            set a [expr {abs([lindex $column [expr {$index - 1}]])}]
            set b [expr {abs([lindex $column $index])}]
            lappend at [expr {$a + $share * ($b - $a)}]
        }
        lassign $at v gm vth vdsat gds gmbs cgg
        if {$gm <= 0} {
            error "$where: g_m is not above 0 at $density uA/um"
        }
        lappend rows [dict create density_ua_per_um $density vgs_v $v \
            gm_id_per_v [expr {$gm / $target}] vov_v [expr {$v - $vth}] vdsat_v $vdsat \
            gds_id_per_v [expr {$gds / $target}] gmb_gm [expr {$gmbs / $gm}] \
            cgg_ff_per_um [expr {$cgg * 1e15 / $w}]]
    }
    if {![llength $rows]} {
        error "$where: the gate sweep reaches no density of the grid"
    }
    return $rows
}

# Figures of one pair at one total drive: the rest point where the nfet and
# the pfet carry the same current, and the transfer of their difference
# about it, as a dict, or "" where the two never balance inside the sweep
proc units::pair_point {va ins ips drive} {
    variable span_share
    set count [llength $va]
    set diff {}
    foreach a $ins b $ips {
        lappend diff [expr {abs($a) - abs($b)}]
    }
    set rest ""
    for {set index 1} {$index < $count} {incr index} {
        set d1 [lindex $diff [expr {$index - 1}]]
        set d2 [lindex $diff $index]
        if {$d1 < 0 && $d2 >= 0} {
            set rest [expr {$index - 1}]
            break
        }
    }
    if {$rest eq "" || $rest < 2 || $rest > $count - 4} {
        return ""
    }

    # slope of the difference at each inner sample
    set xs {}
    set gs {}
    for {set index 1} {$index < $count - 1} {incr index} {
        lappend xs [lindex $va $index]
        lappend gs [expr {([lindex $diff [expr {$index + 1}]] - [lindex $diff [expr {$index - 1}]]) \
                          / ([lindex $va [expr {$index + 1}]] - [lindex $va [expr {$index - 1}]])}]
    }
    set d1 [lindex $diff $rest]
    set d2 [lindex $diff [expr {$rest + 1}]]
    set x1 [lindex $va $rest]
    set x2 [lindex $va [expr {$rest + 1}]]
    set a0 [expr {$x1 + ($x2 - $x1) * (-$d1) / ($d2 - $d1)}]
    set i0 [expr {abs([interpolate $va $ins $a0])}]
    set g0 [interpolate $xs $gs $a0]
    if {$g0 <= 0 || $i0 <= 0} {
        return ""
    }

    set span [narrower_side $xs $gs $a0 $g0 $span_share]
    dict create i0 $i0 vgs_n $a0 vsg_p [expr {$drive - $a0}] gm_id [expr {$g0 / $i0}] \
        span $span capacity [expr {$g0 * $span}]
}

# Narrower side of a span about x0: the distance from x0, either way, at
# which the slopes gs at xs first part from g0 by more than the share,
# interpolated between samples; a side that never does runs to its last
# sample
proc units::narrower_side {xs gs x0 g0 share} {
    set sides {}
    foreach direction {1 -1} {
        set points [list [list 0.0 0.0]]
        foreach x $xs g $gs {
            if {$direction * ($x - $x0) > 0} {
                lappend points [list [expr {abs($x - $x0)}] [expr {abs($g / $g0 - 1)}]]
            }
        }
        set points [lsort -real -index 0 $points]
        set side [lindex $points end 0]
        lassign [lindex $points 0] p1 e1
        foreach point [lrange $points 1 end] {
            lassign $point p2 e2
            if {$e2 > $share} {
                set side [expr {$p1 + ($p2 - $p1) * ($share - $e1) / ($e2 - $e1)}]
                break
            }
            lassign $point p1 e1
        }
        lappend sides $side
    }
    tcl::mathfunc::min {*}$sides
}

# Linear interpolation of ys at x on rising xs, held at the ends
proc units::interpolate {xs ys x} {
    set last [expr {[llength $xs] - 1}]
    if {$x <= [lindex $xs 0]} {
        return [lindex $ys 0]
    }
    if {$x >= [lindex $xs $last]} {
        return [lindex $ys $last]
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set x1 [lindex $xs $low]
    set x2 [lindex $xs $high]
    set y1 [lindex $ys $low]
    set y2 [lindex $ys $high]
    expr {$y1 + ($y2 - $y1) * ($x - $x1) / ($x2 - $x1)}
}

# Rows of one pair on the density grid, interpolated on a log scale between
# the total drives that bracket each density
proc units::pair_rows {drives figures densities w_n} {
    set known {}
    foreach drive $drives figure $figures {
        if {$figure ne ""} {
            lappend known [list [expr {log([dict get $figure i0] * 1e6 / $w_n)}] $figure]
        }
    }
    set known [lsort -real -index 0 $known]
    set rows {}
    foreach density $densities {
        set x [expr {log($density)}]
        for {set index 1} {$index < [llength $known]} {incr index} {
            lassign [lindex $known [expr {$index - 1}]] x1 f1
            lassign [lindex $known $index] x2 f2
            if {$x1 <= $x && $x <= $x2 && $x2 > $x1} {
                set share [expr {($x - $x1) / ($x2 - $x1)}]
                set row [dict create density_ua_per_um $density]
                foreach key {vgs_n vsg_p gm_id span} {
                    dict set row $key [expr {[dict get $f1 $key] + $share * ([dict get $f2 $key] - [dict get $f1 $key])}]
                }
                set i0 [expr {$density * 1e-6 * $w_n}]
                dict set row i0 $i0
                dict set row capacity [expr {[dict get $row gm_id] * $i0 * [dict get $row span]}]
                lappend rows $row
                break
            }
        }
    }
    return $rows
}

# Rows of units.csv and pairs.csv of one point from its run folder
proc units::point_rows {point fingers settings folder} {
    variable body_classes
    set name [dict get $point name]
    set densities [dict get $settings density_ua_per_um]
    set count [expr {[llength $fingers] * 7}]
    set singles {}
    foreach vsb [dict get $settings vsb_v] {
        foreach vds [dict get $settings vds_v] {
            lassign [data [file join $folder single_${vsb}_$vds.dat] $count] vgs columns
            set index 0
            foreach finger $fingers {
                set class [dict get $finger class]
                set values [lrange $columns $index [expr {$index + 6}]]
                incr index 7
                if {$vsb != 0 && $class ni $body_classes} {
                    continue
                }
                set where "point $name, $class l=[dict get $finger l] at V_SB $vsb V, V_DS $vds V"
                foreach row [finger_rows $vgs $values $finger $densities $where] {
                    lappend singles [dict merge [dict create corner $name class $class \
                        l_um [dict get $finger l] vsb_v $vsb vds_v $vds] $row]
                }
            }
        }
    }

    set pairs {}
    set index 0
    set drives [drives $settings]
    set sweeps {}
    foreach drive $drives {
        lappend sweeps [data [file join $folder pair_$drive.dat] [expr {2 * [llength [pairs $fingers]]}]]
    }
    foreach pair [pairs $fingers] {
        lassign $pair n p
        set figures {}
        foreach drive $drives sweep $sweeps {
            lassign $sweep va columns
            lappend figures [pair_point $va [lindex $columns [expr {2 * $index}]] \
                [lindex $columns [expr {2 * $index + 1}]] $drive]
        }
        incr index
        set w_n [dict get $n w]
        set rows [pair_rows $drives $figures $densities $w_n]
        if {![llength $rows]} {
            error "point $name: the pair of core_n l=[dict get $n l] and core_p l=[dict get $p l] balances at no density of the grid"
        }
        foreach row $rows {
            lappend pairs [dict create corner $name n_l_um [dict get $n l] p_l_um [dict get $p l] \
                density_ua_per_um [dict get $row density_ua_per_um] \
                vgs_n_v [dict get $row vgs_n] vsg_p_v [dict get $row vsg_p] \
                gm_id_per_v [dict get $row gm_id] span_v [dict get $row span] \
                capacity_ua [expr {[dict get $row capacity] * 1e6}] \
                capacity_per_i0 [expr {[dict get $row capacity] / [dict get $row i0]}]]
        }
    }
    return [list $singles $pairs]
}

# Characterise every point, at most jobs at a time; returns the texts of
# units.csv and pairs.csv keyed by their paths
proc units::run {points fingers settings folder jobs origin} {
    set decks [dict create]
    foreach point $points {
        set name [dict get $point name]
        dict set decks $name [deck $point $fingers $settings [file join [file normalize $folder] $name]]
    }
    set outputs [fit::run_decks $decks $folder $jobs units]
    set singles {}
    set pairs {}
    foreach point $points {
        set name [dict get $point name]
        if {![string match "*\ndone*" "\n[dict get $outputs $name]"]} {
            error "point $name: the run stopped before its end"
        }
        lassign [point_rows $point $fingers $settings [file join $folder $name]] rows pair_rows
        lappend singles {*}$rows
        lappend pairs {*}$pair_rows
    }
    variable columns
    variable pair_columns
    variable point_columns
    set point_rows [lmap point $points {dict create corner [dict get $point name] \
        process [dict get $point process] vdd [dict get $point vdd] temp [dict get $point temp]}]
    dict create \
        design/memcap/units.csv [table $origin $columns {corner class} $singles] \
        design/memcap/pairs.csv [table $origin $pair_columns {corner} $pairs] \
        design/memcap/unit_points.csv [table $origin $point_columns {corner process} $point_rows]
}

# Text of a table of the units step; numbers keep four digits
proc units::table {origin columns words rows} {
    fit::table units $origin $columns $words $rows 4
}

# Read a table of the units step back as a list of row dicts
#
# A missing or empty file, a first line that does not name the generator, a
# header other than the columns and a field that is not a finite number all
# raise an error.
proc units::load {path columns words} {
    if {![file readable $path]} {
        error "unit table $path is missing"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    if {[string trim $text] eq ""} {
        error "unit table $path is empty"
    }
    set lines [split [string trimright $text \n] \n]
    if {![string match "# Generated by bin/mobcap-sizer units *" [lindex $lines 0]]} {
        error "$path line 1 does not name bin/mobcap-sizer units as its generator"
    }
    if {[lindex $lines 1] ne [join $columns ,]} {
        error "$path line 2 is not the header [join $columns ,]"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        lappend rows [fit::row $path $number $line $columns $words]
    }
    if {![llength $rows]} {
        error "unit table $path holds no row"
    }
    return $rows
}

# Settings of the [units] table of the design inputs
proc units::settings {path} {
    lassign [spec::load $path] value entries
    if {![dict exists $entries units]} {
        error "$path has no table \[units\]"
    }
    set table [dict get $value units]
    set result [dict create]
    foreach {key kind} {
        hot_processes words hot_temp number hot_vdd positive
        core_n_lengths_um positives core_p_lengths_um positives
        vds_v positives vsb_v numbers density_ua_per_um positives
        pair_vds_v positive pair_drive_v positives
    } {
        if {![dict exists $entries [list units $key]]} {
            error "$path: units.$key is missing"
        }
        lassign [dict get $entries [list units $key]] type item
        if {$kind in {words positives numbers}} {
            if {$type ne "array" || ($item < 1 && $kind ne "words")} {
                error "$path: units.$key must be a list[expr {$kind eq "words" ? "" : " of at least one number"}]"
            }
            set items {}
            for {set index 0} {$index < $item} {incr index} {
                lassign [dict get $entries [list units $key $index]] type element
                if {$kind eq "words" ? $type ne "string" : $type ne "number"} {
                    error "$path: units.$key holds '$element', not a [expr {$kind eq "words" ? "word" : "finite number"}]"
                }
                if {$kind eq "positives" && $element <= 0} {
                    error "$path: units.$key holds $element, not above 0"
                }
                lappend items $element
            }
            dict set result $key $items
        } else {
            if {$type ne "number"} {
                error "$path: units.$key must be a finite number, not '$item'"
            }
            if {$kind eq "positive" && $item <= 0} {
                error "$path: units.$key must be above 0, not $item"
            }
            dict set result $key $item
        }
    }
    foreach key [dict keys $table] {
        if {![dict exists $result $key]} {
            error "$path: unknown key units.$key"
        }
    }
    if {[llength [dict get $result pair_drive_v]] != 3} {
        error "$path: units.pair_drive_v must list the lowest drive, the highest and the step"
    }
    foreach key {vds_v vsb_v density_ua_per_um} {
        set values [dict get $result $key]
        if {$values ne [lsort -real -unique $values]} {
            error "$path: units.$key must rise from one value to the next"
        }
    }
    return $result
}

# Stop where the points of a unit table differ from the points asked for
proc units::check_points {path points} {
    variable point_columns
    set rows [load $path $point_columns {corner process}]
    set found [dict create]
    foreach row $rows {
        set name [dict get $row corner]
        if {[dict exists $found $name]} {
            error "$path holds point $name twice"
        }
        dict set found $name $row
    }
    foreach point $points {
        set name [dict get $point name]
        if {![dict exists $found $name]} {
            error "$path holds no point $name; run the units step again"
        }
        set row [dict get $found $name]
        foreach key {process vdd temp} {
            if {[dict get $row $key] != [dict get $point $key]} {
                error [format "%s: point %s was characterised at %s, %g V, %g C, not at %s, %g V, %g C; run the units step again" \
                    $path $name [dict get $row process] [dict get $row vdd] [dict get $row temp] \
                    [dict get $point process] [dict get $point vdd] [dict get $point temp]]
            }
        }
    }
}
