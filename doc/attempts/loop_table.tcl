# Loop bench table of a pinch attempt
#
# Usage: tclsh doc/attempts/loop_table.tcl ROOT
# ROOT holds the folders sim_tt, sim_ss, sim_ff, sim_sf and sim_fs that
# signoff sim signoff/memcap.toml loop --schematic --samples 0 wrote at each
# corner's own temperature and supply. Prints an rst table of both V_BS
# ends, the voided ends marked, from the procedures of benches/loop.tcl.

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] benches loop.tcl]
set root [lindex $argv 0]
puts ".. list-table:: Loop bench at the five corners, memcap schematic (run Z)"
puts "   :header-rows: 1"
puts "   :widths: 10 15 15 15 15 15 15"
puts ""
puts "   * - Corner"
puts "     - Supply, low (mA)"
puts "     - Pinch, low (%)"
puts "     - V_C2 change, low (mV)"
puts "     - Supply, high (mA)"
puts "     - Pinch, high (%)"
puts "     - V_C2 change, high (mV)"
foreach c {tt ss ff sf fs} {
    set dir [lindex [glob -directory [file join $root sim_$c spec loop] -type d *] 0]
    puts "   * - $c"
    foreach end {low high} {
        set f [loop::figures [loop::load $dir/loop_$end.dat]]
        set v [loop::void $f]
        set mark [expr {$v eq "" ? "" : ([dict get $f latched] ? " (latched)" : " (void)")}]
        puts [format "     - %.3f" [dict get $f supply_ma]]
        puts [format "     - %.1f" [dict get $f pinch_pct]]
        puts [format "     - %.2f%s" [dict get $f vc2_change_mv] $mark]
    }
}
