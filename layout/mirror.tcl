# Mirror leaf cell

namespace eval mirror {
    variable row_gap 300
    variable left_margin 1000
}

proc mirror::pairs {counts kind} {
    set n [dict get $counts $kind]
    if {![string is integer -strict $n] || $n < 1} {
        error "mirror finger count $kind must be a whole number, not '$n'"
    }
    return $n
}

# Draw cell NAME with the given outputs {port kind ...}; return its tracks
#
# The cell serves one side of an AG cell: the PMOS diode with its copies, and
# the NMOS FVF sensor with its copies and bias devices. The copies are
# push-pull pairs, and diode and copy fingers are spread along each row.
proc mirror::draw {name sizes outputs} {
    variable row_gap
    variable left_margin
    set counts [dict get $sizes mirror]
    cellname create $name
    load $name
    lay::reset

    # sort the devices of each row into pairs and single fingers
    set diode [pairs $counts diode]
    if {$diode % 2} {
        error "mirror diode fingers must be even, not $diode"
    }
    if {[pairs $counts follower] != 1} {
        error "mirror follower fingers must be 1 in this arrangement"
    }
    set pdevices [list [list D D]]
    set ndevices [list [list Y E]]
    set paircounts [list [expr {$diode / 2}]]
    set nsingles {}
    set ports {D E VB VBN VC}
    foreach {port kind} $outputs {
        set n [pairs $counts $kind]
        lappend ports $port
        if {$n % 2} {
            if {$n != 1} {
                error "an odd copy must be a single finger, not $n"
            }
            lappend nsingles $port
        } else {
            lappend pdevices [list D $port]
            lappend ndevices [list Y $port]
            lappend paircounts [expr {$n / 2}]
        }
    }
    lappend ports VDD VSS
    set order [lay::spread $paircounts]
    lassign [lay::sequence VDD $pdevices $order] s g
    set psegments [list [list [concat VDD $s] [concat VDD $g]]]
    lassign [lay::sequence VSS $ndevices $order] s g
    set nsegments [list {{Y E} VC} [list [concat VSS $s] [concat VSS $g]]]
    foreach port $nsingles {
        lappend psegments [list [list VDD $port $port] [list D $port]]
        lappend nsegments [list [list VSS $port $port] [list Y $port]]
    }

    # FVF bias pairs
    set fvf [pairs $counts fvf]
    set sink [pairs $counts sink]
    if {$fvf % 2 || $sink % 2} {
        error "mirror fvf and sink fingers must be even"
    }
    lassign [lay::pairs VDD [list [list VB Y [expr {$fvf / 2}]]]] s g
    set fvf_row [list [concat VDD $s] [concat VDD $g]]
    lassign [lay::pairs VSS [list [list VBN E [expr {$sink / 2}]]]] s g
    set sink_row [list [concat VSS $s] [concat VSS $g]]

    # rows from bottom to top: E is shared by the lower two, Y by the middle two
    set rows [list [list nfet bias_n VSS [list $sink_row]] [list nfet mirror_n VSS $nsegments] \
                  [list pfet bias_p VDD [list $fvf_row]] [list pfet mirror_p VDD $psegments]]
    set right [expr {$left_margin + [lay::widest $rows $sizes] + 500}]
    lassign [lay::stack $rows $sizes left $left_margin $right $row_gap] left top

    # one track per port near its stubs, run to the top edge
    set places [lay::places [concat $ports Y] [expr {$left + 600}] [expr {$right - 500}]]
    set buses [lay::route $places]
    lay::join $buses $places
    foreach net $ports {
        lassign [lay::extend $net $top] x1 y1 x2 y2
        lay::pin $net m3 $x1 $y1 $x2 $y2
    }
    save $name
    return [dict create top $top tracks $::lay::tracks]
}
