# Half Arbel-Goldminz cell

namespace eval ag_half {
    variable row_gap 300
    variable left_margin 1000
    # nets that leave the AG cell and so reach the top edge
    variable outside {INP INN VB VBN VBM VBNM VC VW DP DN EP EN VDD VSS}
}

# Ports of ag_half_CELL in the order of the schematic
proc ag_half::ports {cell sizes} {
    set header [lindex [split [netlist::ag_half $sizes $cell] \n] 0]
    return [lrange $header 2 end]
}

proc ag_half::count {half key {even 0}} {
    if {![dict exists $half $key]} {
        error "the half cell has no finger count for $key"
    }
    set n [dict get $half $key]
    if {![string is integer -strict $n] || $n < 1} {
        error "finger count $key must be a whole number, not '$n'"
    }
    if {$even && $n % 2} {
        error "finger count $key must be even for drain-sharing pairs, not $n"
    }
    return $n
}

proc ag_half::one {half key} {
    set n [count $half $key]
    if {$n != 1} {
        error "finger count $key must be 1 in this arrangement, not $n"
    }
}

# Rows from bottom to top: kind, class, bulk, segments
#
# The half holds half the fingers of every device of both sides. The last
# strip of each row is centred on the axis at the right edge, so the copy
# mirrored about that axis completes the cell, shares the axis strips and
# puts every pair common-centroid. Each row starts with a dummy whose gate,
# source and drain are one net, so that LVS drops it.
proc ag_half::rows {half} {
    set tail [expr {[count $half tail 1] / 2}]
    set bias [expr {[count $half bias_n 1] / 2}]
    set core_n [expr {[count $half core_n 1] / 2}]
    set core_p [expr {[count $half core_p 1] / 2}]
    set mref [count $half mref]
    foreach key {vc refdiode follow_n} {
        one $half $key
    }
    if {[count $half follow_p] != 2} {
        error "finger count follow_p must be 2 in this arrangement"
    }

    # mirrors' bias diode, its drain on the axis
    set bias_row [list [concat VSS VSS [lay::alternate $mref VBNM VSS]] \
                      [concat VSS [lrepeat $mref VBNM]]]

    # follower sinks on the replica's VBN
    lassign [lay::pairs VSS [list [list VBN BP $bias] [list VBN BN $bias]]] s g
    set sink_row [list [concat VSS $s] [concat VSS $g]]

    # NMOS core with the shared source X
    lassign [lay::pairs X [list [list AP DP $core_n] [list AN DN $core_n]]] s g
    set core_n_row [list [concat X $s] [concat X $g]]

    # PMOS core in a well of its own, on the replica's VW
    lassign [lay::pairs X [list [list BP EP $core_p] [list BN EN $core_p]]] s g
    set core_p_row [list [concat X $s] [concat X $g]]

    # PMOS tails
    lassign [lay::pairs VDD [list [list VB AP $tail] [list VB AN $tail]]] s g
    set tail_row [list [concat VDD $s] [concat VDD $g]]

    # mirror bias feed and FVF reference feed, both on VBM
    set feed_row [list [concat [lreverse [lay::alternate $mref VBNM VDD]] VDD VC] \
                      [lrepeat [expr {$mref + 1}] VBM]]

    # the B nets stay in rows three to five and the A nets in the top three, so
    # that D and E have a short way up to the channel
    return [list \
        [list nfet ref_n VSS [list {{VSS VSS VC} {VSS VC}}]] \
        [list nfet bias_n VSS [list $bias_row]] \
        [list nfet sink_n VSS [list $sink_row]] \
        [list nfet follow_n VSS [list {{BP BP VDD BN} {BP INP INN}}]] \
        [list pfet core_p VW [list $core_p_row]] \
        [list nfet core_n VSS [list $core_n_row]] \
        [list pfet follow_p VDD [list {{AP AP VSS AN VSS AP} {AP INP INN INN INP}}]] \
        [list pfet bias_p VDD [list $tail_row $feed_row]]]
}

# Draw ag_half_CELL and return its axis, top edge and tracks
proc ag_half::draw {cell sizes} {
    variable row_gap
    variable left_margin
    variable outside
    set half [dict get $sizes half $cell]
    set ports [ports $cell $sizes]
    set name ag_half_$cell
    cellname create $name
    load $name
    lay::reset

    # place rows right-aligned on the axis
    set rows [rows $half]
    set axis [expr {$left_margin + [lay::widest $rows $sizes] - $::lay::strip / 2}]
    lassign [lay::stack $rows $sizes axis $axis $axis $row_gap] left top

    # one track per port near its stubs, then the buses; tracks that do not
    # fit over the rows stand to their left
    set high [expr {$axis - 500}]
    set low [expr {min($left + 600, $high - ([llength $ports] - 1) * $::lay::track_pitch)}]
    set places [lay::places $ports $low $high]
    set buses [lay::route $places $axis]
    lay::join $buses $places
    foreach net $outside {
        lay::extend $net $top
    }
    foreach net $ports {
        lassign [dict get $::lay::tracks $net] x1 y1 x2 y2
        lay::pin $net m3 $x1 $y1 $x2 $y2
    }
    save $name
    return [dict create axis $axis top $top tracks $::lay::tracks]
}
