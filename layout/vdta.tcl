# VDTA tiling

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib.tcl]
source [file join $here ag_half.tcl]
source [file join $here mirror.tcl]
source [file join $here replica.tcl]
source [file join $root tool netlist.tcl]

set out [file join $root build layout]
file mkdir $out [file join $root build gds]
cd $out

namespace eval vdta {
    variable leaf_gap 2000
    variable channel_gap 1000
    variable line_height 500
    variable line_pitch 800
    variable via3 320
    # leaf instances from left to right; each AG half has a twin, drawn as its
    # mirror image, and the twin ports listed rise from that image because it
    # stands nearer the mirror on the right
    variable leaves {XRF XMFP XF1 XMFN XRS XMSP XS1 XMSN}
    variable twins {XF1 XF2 XS1 XS2}
    variable twin_ports {DN EN}
}

# Ports of the VDTA schematic and its instances as instance -> {cell nets}
proc vdta::schematic {} {
    set ports {}
    set instances {}
    foreach line [split [netlist::vdta {}] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            .subckt {
                set ports [lrange $words 2 end]
            }
            X* {
                dict set instances [lindex $words 0] [list [lindex $words end] [lrange $words 1 end-1]]
            }
        }
    }
    return [list $ports $instances]
}

# Nets of an instance by the ports of its leaf cell
proc vdta::connections {sizes instances instance} {
    lassign [dict get $instances $instance] cell nets
    if {[regexp {^ag_half_(.+)$} $cell -> half]} {
        set ports [ag_half::ports $half $sizes]
    } elseif {[string match replica_* $cell]} {
        set ports [netlist::replica_ports]
    } else {
        set ports [netlist::mirror_ports $cell]
    }
    if {[llength $ports] != [llength $nets]} {
        error "$instance has [llength $nets] nets for the [llength $ports] ports of $cell"
    }
    set map {}
    foreach port $ports net $nets {
        dict set map $port $net
    }
    return $map
}

# Place a leaf with its bounding box at x; return the x offset applied
proc vdta::place {cell x} {
    load $cell
    lassign [lay::bbox] bx1 by1 bx2 by2
    load vdta
    box values [expr {$x / 5}] [expr {$by1 / 5}] [expr {$x / 5}] [expr {$by1 / 5}]
    getcell $cell
    return [list [expr {$x - $bx1}] [expr {$bx2 - $bx1}] $by2]
}

# Metal4 lines: one per net, packed so that lines on one height never meet
proc vdta::lines {spans bottom} {
    variable line_pitch
    set order [lsort -integer -index 1 [lmap {net span} $spans {list $net {*}$span}]]
    set ends {}
    set heights {}
    foreach item $order {
        lassign $item net x1 x2
        set level 0
        while {$level < [llength $ends] && [lindex $ends $level] + 1000 > $x1} {
            incr level
        }
        if {$level == [llength $ends]} {
            lappend ends $x2
        } else {
            lset ends $level $x2
        }
        dict set heights $net [expr {$bottom + $level * $line_pitch}]
    }
    return $heights
}

# Draw the leaf cells and tile them: the leaves stand in one bottom-aligned
# row, and their port tracks rise into a channel above it, where each net that
# leaves a leaf is one metal4 line
proc vdta::build {sizes} {
    variable leaf_gap
    variable channel_gap
    variable line_height
    variable via3
    variable leaves
    variable twins
    variable twin_ports
    lassign [schematic] ports instances

    # check that the row and the twins hold every instance
    dict for {half twin} $twins {
        if {[dict get $instances $half] ne [dict get $instances $twin]} {
            error "$twin is not connected as $half, so it cannot be its mirror image"
        }
    }
    set placed [concat $leaves [dict values $twins]]
    foreach instance [dict keys $instances] {
        if {$instance ni $placed} {
            error "instance $instance has no place in the row"
        }
    }

    # draw the leaf cells
    drc off
    set info [dict create]
    foreach cell {f s} {
        dict set info ag_half_$cell [ag_half::draw $cell $sizes]
    }
    foreach name [dict keys [netlist::mirrors]] {
        dict set info $name [mirror::draw $name $sizes]
    }
    foreach cell {f s} {
        dict set info replica_$cell [replica::draw $cell $sizes]
    }

    # find the nets that leave their leaf: the ports and those of two leaves or more
    set users {}
    foreach instance $leaves {
        foreach net [lsort -unique [dict values [connections $sizes $instances $instance]]] {
            dict incr users $net
        }
    }
    set shared $ports
    dict for {net count} $users {
        if {$count > 1 && $net ni $shared} {
            lappend shared $net
        }
    }

    # place the leaves from left to right and collect their rises
    cellname create vdta
    load vdta
    lay::reset
    set x 0
    set top 0
    set drops {}
    foreach instance $leaves {
        set cell [lindex [dict get $instances $instance] 0]
        lassign [place $cell $x] dx width height
        set tracks [dict get $info $cell tracks]
        set top [expr {max($top, $height)}]
        if {[dict exists $twins $instance]} {
            # complete the AG cell with its mirror image about the axis
            set axis [dict get $info $cell axis]
            load $cell
            lassign [lay::bbox] bx1 by1 bx2 by2
            load vdta
            set mx [expr {2 * $axis + $dx - $bx2}]
            box values [expr {$mx / 5}] [expr {$by1 / 5}] [expr {$mx / 5}] [expr {$by1 / 5}]
            getcell $cell h
            set far [expr {2 * ($axis + $dx)}]
            set x [expr {$mx + ($bx2 - $bx1) + $leaf_gap}]
            set right_half $twin_ports
        } else {
            set x [expr {$x + $width + $leaf_gap}]
            set right_half {}
        }
        dict for {port net} [connections $sizes $instances $instance] {
            if {$net ni $shared} {
                continue
            }
            lassign [dict get $tracks $port] x1 y1 x2 y2
            if {$port in $right_half} {
                lappend drops [list $net [expr {$far - $x2 - $dx}] [expr {$far - $x1 - $dx}] $y2]
            } else {
                lappend drops [list $net [expr {$x1 + $dx}] [expr {$x2 + $dx}] $y2]
            }
        }
    }

    # pack the channel lines above the tallest leaf
    set spans {}
    foreach drop $drops {
        lassign $drop net x1 x2
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] s1 s2
            dict set spans $net [list [expr {min($s1, $x1)}] [expr {max($s2, $x2)}]]
        } else {
            dict set spans $net [list $x1 $x2]
        }
    }
    set heights [lines $spans [expr {$top + $channel_gap}]]

    # draw the lines and the rises into them
    dict for {net span} $spans {
        lassign $span x1 x2
        set y [dict get $heights $net]
        lay::rect m4 [expr {$x1 - 200}] $y [expr {$x2 + 200}] [expr {$y + $line_height}]
    }
    foreach drop $drops {
        lassign $drop net x1 x2 ytop
        set y [dict get $heights $net]
        set yv [expr {$y + ($line_height - $via3) / 2}]
        lay::rect m3 $x1 $ytop $x2 [expr {$yv + $via3 + 30}]
        set cx [expr {($x1 + $x2) / 2}]
        lay::rect via3 [expr {$cx - $via3 / 2}] $yv [expr {$cx + $via3 / 2}] [expr {$yv + $via3}]
    }

    # label the ports on their lines
    foreach net $ports {
        if {![dict exists $spans $net]} {
            error "port $net reaches no leaf"
        }
        lassign [dict get $spans $net] x1 x2
        set y [dict get $heights $net]
        lay::pin $net m4 [expr {$x1 - 200}] $y [expr {$x1 + 200}] [expr {$y + $line_height}]
    }
    save vdta
    return [concat [dict keys $info] vdta]
}

set sizes [netlist::sizes [file join $root design memcap sizes.tcl]]
if {[catch {vdta::build $sizes} cells]} {
    puts stderr "vdta: $cells"
    exit 1
}
foreach cell $cells {
    load $cell
    save $cell
}
load vdta
gds write [file join $root build gds vdta.gds]
puts "vdta: wrote build/gds/vdta.gds"
quit -noprompt
