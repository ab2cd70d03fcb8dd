#!/usr/bin/env tclsh
# Branch currents of the emulator in the loop bench
#
# Usage: tclsh doc/loop_branches.tcl CORNER TEMP VDD [low|high] [CSV]
# Writes doc/loop_branches.csv, or the CSV file given. The rails of each branch of netlist/memcap.spice
# and of each AG cell of netlist/vdta.spice are split off through their own
# ammeters, the loop bench's transient runs at the point given, and the
# mean current of each rail piece over the fifth period after release is
# written. The pieces add up to the bench's rail currents by construction;
# the script fails when they do not within 0.1 %.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests deck.tcl]

# branch of each instance of the memcap top, by the start of its name
set groups {
    XV vdta XDM bias XDS bias XPN bias XDN bias XB buffer XI reset XT reset
    XFP fast XFN fast XFL fast XFE fast XFT fast XSN fast XSP fast
    XLP slow XLN slow XLL slow XLT slow
    XCS hold XCP hold XKU hold XKD hold XDP bias XOP output XON output XOL output XOT output
    XC1 capacitors XC2 capacitors XR reset
}
set cells {XRF fr XF1 fh XF2 fh XMFP fm XMFN fm XRS sr XS1 sh XS2 sh XMSP sm XMSN sm}
set labels {
    cell_fr "VDTA, first cell: bias replica"
    cell_fh "VDTA, first cell: half cells (tails, followers, core)"
    cell_fm "VDTA, first cell: mirrors and outputs zc, z"
    cell_sr "VDTA, second cell: bias replica"
    cell_sh "VDTA, second cell: half cells (tails, followers, core)"
    cell_sm "VDTA, second cell: mirrors and outputs x+, copy A, copy B"
    bias "IBIAS and V_BS diodes, NMOS bias"
    buffer "V_BF0 buffer"
    reset "RESET inverter and tie"
    fast "servo, fast integrator"
    slow "servo, proportional stage"
    hold "servo, held state and clamp"
    output "servo, output stage"
    capacitors "C1 and C2"
}

set vdta_pieces {fr fh fm sr sh sm}
set vdta_rails [join [lmap p $vdta_pieces {string cat VDD_$p " " VSS_$p}]]

# Replace the rail nets of a device or instance line by its group's
proc split_line {line group} {
    set words [regexp -all -inline {\S+} $line]
    set out [list [lindex $words 0]]
    foreach word [lrange $words 1 end] {
        if {$word eq "VDD"} {
            set word VDD_$group
        } elseif {$word eq "VSS"} {
            set word VSS_$group
        }
        lappend out $word
    }
    return [join $out]
}

proc read_file {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

proc main {corner temp vdd {end low} {csv ""}} {
    global root groups cells labels vdta_pieces vdta_rails
    if {$end ni {low high}} {
        error "end '$end' is not low or high"
    }
    set folder [file join $root build loop_branches-$corner-$temp-$vdd-$end]
    file delete -force $folder
    set base [file join $folder base]
    file mkdir [file join $base netlist] [file join $base design memcap]

    # the VDTA with a rail pair for each AG cell
    set vdta {}
    foreach line [split [read_file [file join $root netlist vdta.spice]] \n] {
        if {[string match ".include *" $line]} {
            continue
        }
        set name [lindex $line 0]
        if {[string match ".subckt vdta *" $line]} {
            append line " $::vdta_rails"
        } elseif {[dict exists $cells $name]} {
            set line [split_line $line [dict get $cells $name]]
        }
        lappend vdta $line
    }

    # the memcap top with a rail pair for each branch
    set memcap {}
    set used {}
    foreach line [split [read_file [file join $root netlist memcap.spice]] \n] {
        if {[string match ".include *" $line]} {
            continue
        }
        if {[string match ".subckt memcap *" $line]} {
            lappend memcap "$line $::vdta_rails [join [lmap g [lsort -unique [dict values $groups]] {if {$g eq "vdta"} continue; string cat VDD_$g " " VSS_$g}]]"
            continue
        }
        if {[string match X* $line]} {
            set group ""
            foreach {prefix name} $groups {
                if {[string match "${prefix}*" [lindex $line 0]] && [string length $prefix] > [string length $group]} {
                    set group $name
                    set match $prefix
                }
            }
            if {$group eq ""} {
                error "no branch for '[lindex $line 0]'"
            }
            set group [dict get $groups $match]
            if {$group eq "vdta"} {
                set line [string map [list " vdta" " $::vdta_rails vdta"] $line]
            } else {
                set line [split_line $line $group]
            }
        }
        lappend memcap $line
    }
    set pieces [concat $vdta_pieces [lmap g [lsort -unique [dict values $groups]] {if {$g eq "vdta"} continue; set g}]]
    set fh [open [file join $base netlist vdta.spice] w]
    foreach name {ag_half.spice mirror.spice replica.spice} {
        puts $fh [read_file [file join $root netlist $name]]
    }
    puts $fh [join $vdta \n]
    puts $fh [join $memcap \n]
    close $fh
    file copy [file join $root design memcap bias.spice] [file join $base design memcap bias.spice]

    # the loop bench with an ammeter on each rail piece
    set bench [split [read_file [file join $root benches loop.sp]] \n]
    set deck [list [lindex $bench 0]]
    set pins "[join [lmap p $pieces {string cat vdd_$p " " vss_$p}]]"
    foreach line [lrange $bench 1 end] {
        if {[string match ".control" $line]} {
            foreach p $pieces {
                lappend deck "vpd_$p vdd vdd_$p 0" "vps_$p vss_$p vss 0"
            }
            lappend deck ".control"
            if {$end eq "high"} {
                lappend deck "alter ivbs dc = \$&ibs_high"
            }
            lappend deck "tran 0.2n \$&stop 0 0.5n" "let t4 = release + 4 * period"
            lappend deck "meas tran rail_vdd avg i(vdd) from=\$&t4 to=\$&stop" "meas tran rail_vss avg i(vss) from=\$&t4 to=\$&stop"
            foreach p $pieces {
                lappend deck "meas tran vdd_$p avg i(vpd_$p) from=\$&t4 to=\$&stop"
                lappend deck "meas tran vss_$p avg i(vps_$p) from=\$&t4 to=\$&stop"
            }
            lappend deck ".endc" ".end"
            break
        }
        if {[string match "xdut *" $line]} {
            set line "xdut in vbs ibias reset 0 vdd vss $pins memcap"
        }
        lappend deck $line
    }
    set deck [join $deck \n]
    set path [file join $folder loop_branches.sp]
    set fh [open $path w]
    puts $fh $deck
    close $fh
    set output [deck::run $path $corner $temp $vdd $base [file join $folder run]]

    # mean currents in uA, each piece's VDD current as it leaves the rail
    set values {}
    foreach {line name value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)} $output] {
        dict set values $name $value
    }
    set rows {}
    set sum_vdd 0.0
    set sum_vss 0.0
    foreach p $pieces {
        set label [expr {$p in $vdta_pieces ? "cell_$p" : $p}]
        set up [expr {1e6 * [dict get $values vdd_$p]}]
        set down [expr {1e6 * [dict get $values vss_$p]}]
        set sum_vdd [expr {$sum_vdd + $up}]
        set sum_vss [expr {$sum_vss + $down}]
        lappend rows [list [dict get $labels $label] [format %.1f $up] [format %.1f $down]]
    }
    set rail_vdd [expr {-1e6 * [dict get $values rail_vdd]}]
    set rail_vss [expr {1e6 * [dict get $values rail_vss]}]
    if {abs($sum_vdd - $rail_vdd) > 1e-3 * $rail_vdd} {
        error "the VDD pieces add up to $sum_vdd uA, not the rail's $rail_vdd uA"
    }
    set testbench [expr {$rail_vss - $sum_vss}]
    lappend rows [list "bench's IBIAS and V_BS sources" 0.0 [format %.1f $testbench]]
    lappend rows [list "rails (supply_ma is the larger)" [format %.1f $rail_vdd] [format %.1f $rail_vss]]

    if {$csv eq ""} {
        set csv [file join $root doc loop_branches.csv]
    }
    set fh [open $csv w]
    puts $fh "# Generated by tclsh doc/loop_branches.tcl $corner $temp $vdd $end from netlist/ and benches/loop.sp; do not edit."
    puts $fh "branch,VDD uA,VSS uA"
    foreach row $rows {
        puts $fh [join [lmap cell $row {expr {[string first , $cell] >= 0 ? "\"$cell\"" : $cell}}] ,]
    }
    close $fh
    foreach row $rows {
        puts [format "%-52s %8s %8s" {*}$row]
    }
}

if {[catch {main {*}$argv} message]} {
    puts stderr "loop_branches: $message"
    exit 1
}
