# Layout primitives for the VDTA leaf cells

namespace eval lay {
    variable rows {}
    variable tracks {}

    # diffusion strips and fingers
    variable strip 330
    variable contact 170
    variable contact_offset 80
    variable contact_inset 60
    variable li_over 80
    variable stub_half 130
    variable endcap 130

    # poly pads
    variable pad_gap 300
    variable pad_enclosure_x 50
    variable pad_enclosure_y 80

    # buses and tracks
    variable bus_width 300
    variable bus_pitch 540
    variable bus_gap 250
    variable gate_bus_gap 200
    variable via1 260
    variable via2 280
    variable track_width 330
    variable track_pitch 630

    # taps and wells
    variable tap_width 330
    variable tap_gap 300
    variable segment_gap 330
    variable well_over 180
    # keep every diffusion well inside the 15 um latch-up distance to a tap
    variable tap_reach 12000
}

# Paint a rectangle; coordinates are whole nanometres on the 5 nm grid
proc lay::rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    foreach value [list $x1 $y1 $x2 $y2] {
        if {$value % 5} {
            error "$layer rectangle $x1 $y1 $x2 $y2 is off the 5 nm grid"
        }
    }
    box values [expr {$x1 / 5}] [expr {$y1 / 5}] [expr {$x2 / 5}] [expr {$y2 / 5}]
    paint $layer
}

proc lay::nm {microns} {
    set value [expr {round($microns * 1000.0)}]
    if {$value % 5} {
        error "size $microns um is off the 5 nm grid"
    }
    return $value
}

proc lay::reset {} {
    variable rows
    variable tracks
    set rows {}
    set tracks {}
    # box values are read in the 5 nm internal grid from here on
    units internal
}

# Height a row takes below the diffusion bottom and above the diffusion top
proc lay::row_extent {segments bulk} {
    variable bus_gap
    variable bus_pitch
    variable pad_gap
    variable contact
    variable gate_bus_gap
    set strips [list $bulk]
    set gates {}
    foreach segment $segments {
        if {$segment eq "tap"} {
            continue
        }
        lassign $segment s g
        lappend strips {*}$s
        lappend gates {*}$g
    }
    set below [expr {$bus_gap + [llength [lsort -unique $strips]] * $bus_pitch}]
    set above [expr {$pad_gap + $contact + 60 + $gate_bus_gap \
                         + [llength [lsort -unique $gates]] * $bus_pitch}]
    return [list $below $above]
}

# Width of a row of segments from the first strip's left edge to the last
# strip's right edge, in nm
proc lay::row_width {l segments} {
    variable strip
    variable segment_gap
    variable tap_gap
    variable tap_width
    set l [nm $l]
    set width 0
    set after_segment 0
    foreach segment $segments {
        if {$segment eq "tap"} {
            incr width [expr {2 * $tap_gap + $tap_width}]
            set after_segment 0
            continue
        }
        lassign $segment strips gates
        if {$after_segment} {
            incr width $segment_gap
        }
        incr width [expr {[llength $gates] * ($l + $strip) + $strip}]
        set after_segment 1
    }
    return $width
}

# Draw one row of fingers and record its stubs for routing
#
# Fingers share one diffusion per segment. Poly pads sit above the row and
# source and drain stubs run down from it; lay::route later gives the row its
# metal2 buses, gate buses above and diffusion buses below.
#
#   kind      nfet or pfet (all devices here are the low-Vt flavour)
#   w l       finger width and length in um
#   segments  list of {strips gates}: the net of each diffusion strip, one
#             more than the gates, and the net of each finger; segments are
#             separate diffusions placed left to right
#   x0 y0     left edge of the first strip and bottom of the diffusion (nm)
#   bulk      the well or substrate net, tapped at the left end
#   right     x where the row's well ends (the mirror axis of a half cell)
proc lay::row {kind w l segments x0 y0 bulk right} {
    variable rows
    variable strip
    variable contact
    variable contact_offset
    variable contact_inset
    variable li_over
    variable stub_half
    variable endcap
    variable pad_gap
    variable pad_enclosure_x
    variable pad_enclosure_y
    variable tap_width
    variable tap_gap
    variable well_over
    variable segment_gap

    set w [nm $w]
    set l [nm $l]
    if {$kind eq "nfet"} {
        set diff ndiff
        set diffc ndc
        set fet nmoslvt
        set tap psd
        set tapc psc
    } elseif {$kind eq "pfet"} {
        set diff pdiff
        set diffc pdc
        set fet pmoslvt
        set tap nsd
        set tapc nsc
    } else {
        error "unknown device kind $kind"
    }
    set pitch [expr {$l + $strip}]
    set y1 [expr {$y0 + $w}]
    set pad_width [expr {max($l, $contact + 2 * $pad_enclosure_x)}]
    set pc_y [expr {$y1 + $pad_gap}]
    set gate_stubs {}
    set sd_stubs {}
    set sx0 $x0
    set taps [list [expr {$x0 - $tap_gap - $tap_width}]]
    foreach segment $segments {
        # a tap between segments keeps long rows within the latch-up distance
        if {$segment eq "tap"} {
            lappend taps [expr {$sx0 - $segment_gap + $tap_gap}]
            incr sx0 [expr {2 * $tap_gap + $tap_width - $segment_gap}]
            continue
        }
        lassign $segment strips gates
        if {[llength $strips] != [llength $gates] + 1} {
            error "segment needs one more strip than gates: $strips / $gates"
        }
        set count [llength $gates]
        set sx1 [expr {$sx0 + $count * $pitch + $strip}]

        # paint diffusion and gates
        rect $diff $sx0 $y0 $sx1 $y1
        for {set i 0} {$i < $count} {incr i} {
            set gx [expr {$sx0 + $i * $pitch + $strip}]
            set center [expr {$gx + $l / 2}]
            rect $fet $gx $y0 [expr {$gx + $l}] $y1
            rect poly $gx [expr {$y0 - $endcap}] [expr {$gx + $l}] $y0
            rect poly $gx $y1 [expr {$gx + $l}] [expr {$pc_y - $pad_enclosure_y}]
            set px [expr {$center - $pad_width / 2}]
            rect poly $px [expr {$pc_y - $pad_enclosure_y}] [expr {$px + $pad_width}] \
                [expr {$pc_y + $contact + $pad_enclosure_y}]
            set cx [expr {$center - $contact / 2}]
            rect pc $cx $pc_y [expr {$cx + $contact}] [expr {$pc_y + $contact}]
            rect li $cx [expr {$pc_y - $li_over}] [expr {$cx + $contact}] \
                [expr {$pc_y + $contact + $li_over}]
            rect mcon $cx $pc_y [expr {$cx + $contact}] [expr {$pc_y + $contact}]
            lappend gate_stubs [list [lindex $gates $i] $center [expr {$pc_y - 60}]]
        }

        # paint source and drain contacts
        for {set i 0} {$i <= $count} {incr i} {
            set cx [expr {$sx0 + $i * $pitch + $contact_offset}]
            set center [expr {$cx + $contact / 2}]
            rect $diffc $cx [expr {$y0 + $contact_inset}] [expr {$cx + $contact}] \
                [expr {$y1 - $contact_inset}]
            rect li $cx [expr {$y0 + $contact_inset - $li_over}] [expr {$cx + $contact}] \
                [expr {$y1 - $contact_inset + $li_over}]
            rect mcon $cx [expr {$y0 + $contact_inset}] [expr {$cx + $contact}] \
                [expr {$y1 - $contact_inset}]
            rect m1 [expr {$center - $stub_half}] $y0 [expr {$center + $stub_half}] $y1
            lappend sd_stubs [list [lindex $strips $i] $center $y1]
        }
        set sx0 [expr {$sx1 + $segment_gap}]
    }
    set x1 [expr {$sx0 - $segment_gap}]

    # paint the taps, at the left end and between segments
    foreach tx0 $taps {
        set tx1 [expr {$tx0 + $tap_width}]
        rect $tap $tx0 $y0 $tx1 $y1
        set cx [expr {$tx0 + $contact_offset}]
        set center [expr {$cx + $contact / 2}]
        rect $tapc $cx [expr {$y0 + 120}] [expr {$cx + $contact}] [expr {$y1 - 120}]
        rect li $cx [expr {$y0 + 40}] [expr {$cx + $contact}] [expr {$y1 - 40}]
        rect mcon $cx [expr {$y0 + 120}] [expr {$cx + $contact}] [expr {$y1 - 120}]
        rect m1 [expr {$center - $stub_half}] [expr {$y0 + 60}] [expr {$center + $stub_half}] \
            [expr {$y1 - 60}]
        lappend sd_stubs [list $bulk $center [expr {$y1 - 60}]]
    }
    set tx0 [lindex $taps 0]
    if {$kind eq "pfet"} {
        rect nwell [expr {$tx0 - $well_over}] [expr {$y0 - $well_over}] \
            [expr {max($right, $x1 + $well_over)}] [expr {$y1 + $well_over}]
    }

    lappend rows [dict create kind $kind x0 $tx0 x1 $x1 right $right y0 $y0 y1 $y1 \
                      gates $gate_stubs strips $sd_stubs]
    return [list $tx0 $x1]
}

# Mean x of every stub of each net, in nm
proc lay::stub_centres {} {
    variable rows
    set sums {}
    foreach row $rows {
        foreach stub [concat [dict get $row strips] [dict get $row gates]] {
            lassign $stub net x
            dict lappend sums $net $x
        }
    }
    set centres {}
    dict for {net xs} $sums {
        dict set centres $net [expr {round([tcl::mathop::+ {*}$xs] / double([llength $xs]))}]
    }
    return $centres
}

# Track places near the stubs of each net, at least one pitch apart
#   nets   the nets that get a track, in any order
#   low    lowest and highest allowed track centre
proc lay::places {nets low high} {
    variable track_pitch
    set centres [stub_centres]
    set wanted {}
    foreach net $nets {
        if {![dict exists $centres $net]} {
            error "net $net has no stub in the cell"
        }
        lappend wanted [list $net [dict get $centres $net]]
    }
    set wanted [lsort -integer -index 1 $wanted]
    set count [llength $wanted]
    if {$low + ($count - 1) * $track_pitch > $high} {
        error "$count tracks do not fit between $low and $high nm"
    }

    # push places right past their neighbours, then back left from the end
    set xs {}
    set last [expr {$low - $track_pitch}]
    foreach item $wanted {
        set x [expr {max([lindex $item 1], $last + $track_pitch, $low)}]
        lappend xs $x
        set last $x
    }
    set next [expr {$high + $track_pitch}]
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set x [expr {min([lindex $xs $i], $next - $track_pitch)}]
        lset xs $i [expr {$x - $x % 5}]
        set next $x
    }
    set places {}
    foreach item $wanted x $xs {
        dict set places [lindex $item 0] $x
    }
    return $places
}

# Stubs and buses of every row; a bus spans its stubs and its net's track.
# When `right` is given (the axis of a half cell), one bus of each net, the
# one whose stubs come nearest, runs on to it so that the mirror image joins.
proc lay::route {places {right ""}} {
    variable rows
    variable bus_width
    variable bus_pitch
    variable bus_gap
    variable gate_bus_gap
    variable via1
    variable via2
    variable stub_half
    variable contact

    set buses {}
    set spans {}
    foreach row $rows {
        foreach side {strips gates} {
            set nets {}
            foreach stub [dict get $row $side] {
                if {[lindex $stub 0] ni $nets} {
                    lappend nets [lindex $stub 0]
                }
            }
            if {$side eq "strips"} {
                set base [expr {[dict get $row y0] - $bus_gap - $bus_width}]
                set step [expr {-$bus_pitch}]
            } else {
                set padtop 0
                foreach stub [dict get $row gates] {
                    set padtop [expr {max($padtop, [lindex $stub 2] + $contact + 120)}]
                }
                set base [expr {$padtop + $gate_bus_gap}]
                set step $bus_pitch
            }
            set index 0
            foreach net $nets {
                set y1 [expr {$base + $index * $step}]
                set y2 [expr {$y1 + $bus_width}]
                set yv [expr {($y1 + $y2) / 2 - $via1 / 2}]
                set xs {}
                foreach stub [dict get $row $side] {
                    lassign $stub name x yend
                    if {$name ne $net} {
                        continue
                    }
                    lappend xs $x
                    if {$side eq "strips"} {
                        rect m1 [expr {$x - $stub_half}] [expr {$yv - 30}] [expr {$x + $stub_half}] $yend
                    } else {
                        rect m1 [expr {$x - 115}] $yend [expr {$x + 115}] [expr {$yend + $contact + 120}]
                        rect m1 [expr {$x - $stub_half}] [expr {$yend + $contact}] [expr {$x + $stub_half}] \
                            [expr {$yv + $via1 + 30}]
                    }
                    rect via1 [expr {$x - $via1 / 2}] $yv [expr {$x + $via1 / 2}] [expr {$yv + $via1}]
                }
                if {[dict exists $places $net]} {
                    lappend xs [dict get $places $net]
                }
                set x1 [expr {[tcl::mathfunc::min {*}$xs] - 200}]
                set x2 [expr {[tcl::mathfunc::max {*}$xs] + 200}]
                dict lappend spans $net [list $x1 $y1 $x2 $y2]
                incr index
            }
        }
    }

    # run the nearest bus of each net on to the axis, then paint them all
    dict for {net list} $spans {
        if {$right ne ""} {
            set nearest 0
            set index 0
            foreach span $list {
                if {[lindex $span 2] > [lindex $list $nearest 2]} {
                    set nearest $index
                }
                incr index
            }
            lset list $nearest 2 $right
        }
        foreach span $list {
            rect m2 {*}$span
            dict lappend buses $net $span
        }
    }
    return $buses
}

# Vertical metal3 tracks joining the buses of each net
#
#   buses    net -> list of bus rectangles, from lay::route
#   places   net -> x of the track centre (nm); nets on one bus need none
proc lay::join {buses places} {
    variable tracks
    variable track_width
    variable via2
    dict for {net x} $places {
        if {![dict exists $buses $net]} {
            error "net $net has no bus to join"
        }
        set low {}
        set high {}
        foreach bus [dict get $buses $net] {
            lassign $bus bx1 by1 bx2 by2
            if {$x - $track_width / 2 < $bx1 || $x + $track_width / 2 > $bx2} {
                error "track of $net at $x lies outside its bus $bx1..$bx2"
            }
            set yv [expr {($by1 + $by2) / 2 - $via2 / 2}]
            rect via2 [expr {$x - $via2 / 2}] $yv [expr {$x + $via2 / 2}] [expr {$yv + $via2}]
            if {$low eq "" || $yv < $low} {
                set low $yv
            }
            if {$high eq "" || $yv + $via2 > $high} {
                set high [expr {$yv + $via2}]
            }
        }
        # keep short tracks above the minimum metal3 area
        if {$high - $low < 800} {
            set high [expr {$low + 800}]
        }
        rect m3 [expr {$x - $track_width / 2}] [expr {$low - 25}] [expr {$x + $track_width / 2}] \
            [expr {$high + 25}]
        dict set tracks $net [list [expr {$x - $track_width / 2}] [expr {$low - 25}] \
                                  [expr {$x + $track_width / 2}] [expr {$high + 25}]]
    }
    return $tracks
}

# Label a port on a rectangle of the given layer
proc lay::pin {name layer x1 y1 x2 y2} {
    box values [expr {$x1 / 5}] [expr {$y1 / 5}] [expr {$x2 / 5}] [expr {$y2 / 5}]
    label $name c $layer
    port make
}

# Run a net's track up or down to y, where the level above picks it up
proc lay::extend {net y} {
    variable tracks
    if {![dict exists $tracks $net]} {
        error "net $net has no track to extend"
    }
    lassign [dict get $tracks $net] x1 y1 x2 y2
    if {$y > $y2} {
        rect m3 $x1 $y2 $x2 $y
        set y2 $y
    } elseif {$y < $y1} {
        rect m3 $x1 $y $x2 $y1
        set y1 $y
    }
    dict set tracks $net [list $x1 $y1 $x2 $y2]
    return [list $x1 $y1 $x2 $y2]
}

# Pairs of fingers that share a drain, with the rail between pairs
#   devices  list of {gate drain pairs}; pairs are dealt out in turn so that
#            the devices interleave
proc lay::pairs {rail devices} {
    set strips [list $rail]
    set gates {}
    set left 1
    while {$left} {
        set left 0
        set next {}
        foreach device $devices {
            lassign $device gate drain count
            if {$count > 0} {
                lappend strips $drain $rail
                lappend gates $gate $gate
                incr count -1
                set left 1
            }
            lappend next [list $gate $drain $count]
        }
        set devices $next
    }
    return [list $strips $gates]
}

# Widest row of a list of {kind class bulk segments}, in nm
proc lay::widest {rows sizes} {
    set widest 0
    foreach row $rows {
        lassign $row kind class bulk segments
        set widest [expr {max($widest, [row_width [dict get $sizes class $class l] $segments])}]
    }
    return $widest
}

# Draw rows from bottom to top; return the leftmost tap x and the top y
#   align  left: the first strip starts at x; axis: the last strip is
#          centred on x, which is also where the wells end
#   right  where the wells end for left-aligned rows
proc lay::stack {rows sizes align x right gap} {
    variable strip
    set y 0
    set left $x
    foreach row $rows {
        lassign $row kind class bulk segments
        set w [dict get $sizes class $class w]
        set l [dict get $sizes class $class l]
        lassign [row_extent $segments $bulk] below above
        set y0 [expr {$y + $below}]
        if {$align eq "axis"} {
            set x0 [expr {$x + $strip / 2 - [row_width $l $segments]}]
        } else {
            set x0 $x
        }
        lassign [row $kind $w $l $segments $x0 $y0 $bulk $right] tap_x
        set left [expr {min($left, $tap_x)}]
        set y [expr {$y0 + [nm $w] + $above + $gap}]
    }
    return [list $left $y]
}

# Cell bounding box in nm
proc lay::bbox {} {
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list [expr {$x1 * 5}] [expr {$y1 * 5}] [expr {$x2 * 5}] [expr {$y2 * 5}]]
}

# Order of fingers that spreads each device evenly along a row
#   counts  list of finger (or pair) counts, one per device; returns a list of
#           device indices
proc lay::spread {counts} {
    set slots {}
    set index 0
    foreach count $counts {
        for {set k 0} {$k < $count} {incr k} {
            lappend slots [list [expr {($k + 0.5) / $count}] $index]
        }
        incr index
    }
    set order {}
    foreach slot [lsort -real -index 0 [lsort -integer -index 1 $slots]] {
        lappend order [lindex $slot 1]
    }
    return $order
}

# Pairs of fingers in a given order, with the rail between pairs
#   devices  list of {gate drain}; order lists a device index for each pair
proc lay::sequence {rail devices order} {
    set strips [list $rail]
    set gates {}
    foreach index $order {
        lassign [lindex $devices $index] gate drain
        lappend strips $drain $rail
        lappend gates $gate $gate
    }
    return [list $strips $gates]
}

# Strips that follow a first one along COUNT fingers, alternating between
# two nets and starting with the first
proc lay::alternate {count first second} {
    set strips {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend strips [expr {$k % 2 ? $first : $second}]
    }
    return $strips
}

# Segments of a row from its devices, each {gate drain source count}
#
# Devices on the rail share it in drain-sharing pairs spread along one
# segment. An odd finger left over stands in a segment of its own beside a
# dummy whose gate, source and drain are all its drain, so that LVS drops the
# dummy. A device on another source is a chain of fingers in its own segment.
proc lay::segments {rail devices} {
    set chains {}
    set paired {}
    set counts {}
    set singles {}
    foreach device $devices {
        lassign $device gate drain source count
        if {$source ne $rail} {
            lappend chains [list [concat $drain [alternate $count $source $drain]] \
                                [lrepeat $count $gate]]
            continue
        }
        if {$count >= 2} {
            lappend paired [list $gate $drain]
            lappend counts [expr {$count / 2}]
        }
        if {$count % 2} {
            lappend singles [list [list $rail $drain $drain] [list $gate $drain]]
        }
    }
    set segments $chains
    if {[llength $paired]} {
        lappend segments [sequence $rail $paired [spread $counts]]
    }
    return [concat $segments $singles]
}

# Segments with a tap put between them wherever a diffusion would otherwise
# stand further than the tap reach from the last tap
proc lay::tapped {l segments} {
    variable tap_reach
    variable tap_gap
    set tapped {}
    set run {}
    foreach segment $segments {
        lappend run $segment
        if {[llength $run] > 1 && $tap_gap + [row_width $l $run] > $tap_reach} {
            lappend tapped tap
            set run [list $segment]
        }
        lappend tapped $segment
    }
    return $tapped
}

# Rows of a leaf cell from its devices, one row for each class in the order
# given, bottom first: kind, class, bulk, segments. The devices of a class
# share one bulk, which is the row's well or substrate and the rail its
# drain-sharing pairs stand on.
proc lay::class_rows {name devices classes sizes} {
    foreach device $devices {
        lassign $device instance drain gate source bulk class
        if {$class ni $classes} {
            error "$name: device $instance of class $class has no row"
        }
    }
    set rows {}
    foreach class $classes {
        set kind [dict get $sizes class $class model]
        set members {}
        set rail ""
        foreach device $devices {
            lassign $device instance drain gate source bulk device_class fingers
            if {$device_class ne $class} {
                continue
            }
            if {$rail eq ""} {
                set rail $bulk
            } elseif {$bulk ne $rail} {
                error "$name: device $instance has its bulk on $bulk, not on $rail like the rest of class $class"
            }
            lappend members [list $gate $drain $source $fingers]
        }
        if {[llength $members]} {
            set segments [segments $rail $members]
            lappend rows [list $kind $class $rail \
                              [tapped [dict get $sizes class $class l] $segments]]
        }
    }
    return $rows
}
