# Bias replica leaf cell

namespace eval replica {
    variable row_gap 300
    variable left_margin 1000
    # device classes by row from bottom to top; the core PMOS stands in a
    # well of its own on VW, with NMOS rows between it and the VDD wells
    variable classes {bias_n sink_n mirror_n core_p core_n follow_n follow_p bias_p mirror_p}
}

# Draw replica_CELL and return its top edge and tracks
proc replica::draw {cell sizes} {
    variable row_gap
    variable left_margin
    variable classes
    set name replica_$cell
    cellname create $name
    load $name
    lay::reset

    # stack the rows left-aligned, with the wells run on to the right edge
    set rows [lay::class_rows $name [netlist::replica_devices $sizes $cell] $classes $sizes]
    set right [expr {$left_margin + [lay::widest $rows $sizes] + 500}]
    lassign [lay::stack $rows $sizes left $left_margin $right $row_gap] left top

    # give every net a track near its stubs, and run the ports to the top edge
    set places [lay::places [dict keys [lay::stub_centres]] [expr {$left + 600}] [expr {$right - 500}]]
    set buses [lay::route $places]
    lay::join $buses $places
    foreach net [netlist::replica_ports] {
        lassign [lay::extend $net $top] x1 y1 x2 y2
        lay::pin $net m3 $x1 $y1 $x2 $y2
    }
    save $name
    return [dict create top $top tracks $::lay::tracks]
}
