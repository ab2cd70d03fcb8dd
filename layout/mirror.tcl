# Mirror leaf cell

namespace eval mirror {
    variable row_gap 300
    variable left_margin 1000
    # device classes by row from bottom to top: E is shared by the lower two
    # rows, Y by the middle two
    variable classes {bias_n mirror_n bias_p mirror_p}
}

# Rows of a mirror from its devices: kind, class, bulk, segments
proc mirror::rows {name sizes} {
    variable classes
    set devices [netlist::mirror_devices $sizes $name]

    # check that every device has its bulk on its kind's rail
    foreach device $devices {
        lassign $device instance drain gate source bulk class
        set kind [dict get $sizes class $class model]
        set rail [expr {$kind eq "pfet" ? "VDD" : "VSS"}]
        if {$bulk ne $rail} {
            error "$name: device $instance has its bulk on $bulk, not on the $kind rail $rail"
        }
    }
    lay::class_rows $name $devices $classes $sizes
}

# Draw mirror cell NAME and return its top edge and tracks
#
# The cell serves one side of an AG cell: the PMOS diode and the NMOS FVF
# sensor with their bias devices, their direct copies, and the inverted
# branch with its copies. Diode and copy fingers are spread along each row.
proc mirror::draw {name sizes} {
    variable row_gap
    variable left_margin
    cellname create $name
    load $name
    lay::reset

    # stack the rows left-aligned, with the wells run on to the right edge
    set rows [rows $name $sizes]
    set right [expr {$left_margin + [lay::widest $rows $sizes] + 500}]
    lassign [lay::stack $rows $sizes left $left_margin $right $row_gap] left top

    # give every net a track near its stubs, and run the ports to the top edge
    set ports [netlist::mirror_ports $name]
    set nets [dict keys [lay::stub_centres]]
    set places [lay::places $nets [expr {$left + 600}] [expr {$right - 500}]]
    set buses [lay::route $places]
    lay::join $buses $places
    foreach net $ports {
        lassign [lay::extend $net $top] x1 y1 x2 y2
        lay::pin $net m3 $x1 $y1 $x2 $y2
    }
    save $name
    return [dict create top $top tracks $::lay::tracks]
}
