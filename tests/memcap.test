# Emulator netlist and loop bench tests
#
# The writer cases read the committed emulator sizes or altered copies of
# them. The deck cases run benches/loop.sp with ngspice on the ideal memcap
# stand-in of tests/cases, whose figures follow from its elements by hand.

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tool emulator.tcl]
source [file join $root tool spec.tcl]
source [file join $root tests deck.tcl]

# A base folder for the case deck runner whose netlist/vdta.spice holds the
# committed leaf cells, VDTA and memcap top in one file, without includes
proc flat_base {folder} {
    set base [file join $folder base]
    file mkdir [file join $base netlist] [file join $base design memcap]
    set text ""
    foreach name {ag_half mirror replica vdta memcap} {
        set fh [open [file join $::root netlist $name.spice]]
        foreach line [split [read $fh] \n] {
            if {![string match .include* $line]} {
                append text $line \n
            }
        }
        close $fh
    }
    set fh [open [file join $base netlist vdta.spice] w]
    puts -nonewline $fh $text
    close $fh
    file copy [file join $::root design memcap bias.spice] [file join $base design memcap bias.spice]
    return $base
}

# figures of one end of a loop bench run
proc loop_figures {path} {
    namespace eval ::loop {}
    if {![llength [info procs ::loop::figures]]} {
        uplevel #0 [list source [file join $::root benches loop.tcl]]
    }
    loop::figures [loop::load $path]
}

set emulator_path [file join $root design memcap emulator.tcl]
set design [spec::design [file join $root spec memcap.toml]]

# An emulator sizes file with one line replaced, in a scratch folder
proc altered {pattern replacement} {
    set fh [open $::emulator_path]
    set text [read $fh]
    close $fh
    set count [regsub -line $pattern $text $replacement text]
    if {$count != 1} {
        error "pattern '$pattern' matched $count lines"
    }
    set path [file join [scratch] emulator.tcl]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# The error of reading a sizes file, or "read" when it reads
proc read_error {path} {
    if {[catch {emulator::sizes $path shown.tcl} message]} {
        return $message
    }
    return read
}

# Device lines of the memcap subcircuit
proc device_lines {sizes} {
    lmap line [split [emulator::memcap $sizes] \n] {
        if {![string match X* $line] || [string match "XV *" $line]} continue
        set line
    }
}

test memcap-writer-fingers {every drawn finger is one line at its drawn width, and no line carries m=} -body {
    puts "  memcap from design/memcap/emulator.tcl: fingers of the output and proportional tails, the proportional pair and the held state"
    set sizes [emulator::sizes $emulator_path]
    set lines [device_lines $sizes]
    set tail [lsearch -all -inline -regexp $lines {^XOT_\d+ OC VBP VDD VDD \S+pfet\S+ w=4 l=1$}]
    set slow [lsearch -all -inline -regexp $lines {^XLT_\d+ LC VBP VDD VDD \S+pfet\S+ w=4 l=1$}]
    set slow_pair [lsearch -all -inline -regexp $lines {^XL[PN]_\d+ (LD C2|Z VB0) LC VDD \S+pfet\S+ w=4 l=1$}]
    set cap [lsearch -all -inline -regexp $lines {^XCS_\d+ VSS S VSS VSS \S+nfet\S+ w=10 l=10$}]
    set cap_p [lsearch -all -inline -regexp $lines {^XCP_\d+ VDD S VDD VDD \S+pfet\S+ w=10 l=10$}]
    list [llength $tail] [llength $slow] [llength $slow_pair] [llength $cap] [llength $cap_p] [llength [lsearch -all -regexp $lines {\sm=}]]
} -result {28 3 8 6 6 0}

test memcap-writer-chain {a device with series 2 is a chain of fingers from drain to source} -body {
    set sizes [emulator::sizes [altered {^dict set emulator device fast_pair .*$} \
        "dict set emulator device fast_pair {model pfet w 0.42 l 16.0 fingers 1 series 2}"]]
    lsearch -all -inline -glob [device_lines $sizes] XFP_*
} -result [list "XFP_1_1 FD C2 FP_1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16" \
    "XFP_1_2 FP_1_1 C2 FC VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16"] -cleanup remove_scratch

test memcap-writer-tails {a tail follows its model: an nfet tail sinks to VSS from VBN, a pfet tail sources from VDD on VBP} -body {
    set pfet [emulator::sizes $emulator_path]
    set nfet [emulator::sizes [altered {^dict set emulator device slow_tail .*$} "dict set emulator device slow_tail {model nfet w 0.42 l 4.0 fingers 1}"]]
    list [emulator::tail $pfet slow LT LC] [emulator::tail $nfet slow LT LC] [emulator::tail $pfet fast FT FT]
} -result [list \
    [list "XLT_1 LC VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1" "XLT_2 LC VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1" \
        "XLT_3 LC VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1"] \
    [list "XLT_1 LC VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4"] \
    [list "XFT_1 FT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4" "XFT_2 FT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4"]] -cleanup remove_scratch

test memcap-writer-enable {the fast integrator's enable follows its tail: a pfet on RESETB from VDD, an nfet on RESET from VSS} -body {
    set pfet [emulator::sizes $emulator_path]
    set nfet $pfet
    dict set nfet device fast_tail model nfet
    dict set nfet device fast_enable model nfet
    list [lsearch -all -inline -glob [device_lines $pfet] XFE_*] [lsearch -all -inline -glob [device_lines $nfet] XFE_*]
} -result [list [list "XFE_1 FC RESETB FT VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35"] \
    [list "XFE_1 FC RESET FT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35"]]

test memcap-writer-ports {the top has the ports of the direct mode and the VDTA in direct-mode wiring} -body {
    set text [emulator::memcap [emulator::sizes $emulator_path]]
    list [lindex [split $text \n] 0] [regexp -line -inline {^XV .*$} $text]
} -result [list ".subckt memcap IN VBS IBIAS RESET GND VDD VSS" \
    [list "XV IN GND Z IN IN Z C2 C2 VBS IBIAS GND VDD VSS vdta"]]

test memcap-writer-capacitors {C1 and C2 are equal MiM units on Z and C2, top plate first} -body {
    set lines [split [emulator::memcap [emulator::sizes $emulator_path]] \n]
    list [llength [lsearch -all -regexp $lines {^XC1_\d+ Z GND sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9$}]] \
        [llength [lsearch -all -regexp $lines {^XC2_\d+ C2 GND sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9$}]]
} -result {4 4}

test memcap-writer-missing {a missing sizes file is named} -body {
    read_error [file join [scratch] none.tcl]
} -match glob -result "emulator sizes file shown.tcl is missing" -cleanup remove_scratch

test memcap-writer-unknown-device {an entry that the writer does not draw is refused} -body {
    read_error [altered {^dict set emulator device clamp .*$} \
        "dict set emulator device clamp {model nfet w 0.42 l 1.0 fingers 1}\ndict set emulator device spare {model nfet w 1 l 1 fingers 1}"]
} -match glob -result "shown.tcl: *spare*" -cleanup remove_scratch

test memcap-writer-narrow {a finger below the kit's least width is refused} -body {
    read_error [altered {^dict set emulator device clamp .*$} "dict set emulator device clamp {model nfet w 0.41 l 1.0 fingers 1}"]
} -match glob -result "shown.tcl: device clamp: w*" -cleanup remove_scratch

test memcap-writer-series {a series count of 0 is refused} -body {
    read_error [altered {^dict set emulator device fast_tail .*$} "dict set emulator device fast_tail {model nfet w 0.42 l 2.0 fingers 1 series 0}"]
} -match glob -result "shown.tcl: device fast_tail: series*" -cleanup remove_scratch

test memcap-writer-enable-model {an enable of another kind than the fast integrator's tail is refused} -body {
    read_error [altered {^dict set emulator device fast_enable .*$} "dict set emulator device fast_enable {model nfet w 0.42 l 0.15 fingers 1}"]
} -match glob -result "shown.tcl: device fast_enable: model 'nfet' is not the model of fast_tail, 'pfet'" -cleanup remove_scratch

test memcap-writer-units {a MiM unit count of 0, and a unit past 30 um, are refused} -body {
    list [read_error [altered {^dict set emulator c1 .*$} "dict set emulator c1 {w 24.9 l 24.9 units 0}"]] \
        [read_error [altered {^dict set emulator c2 .*$} "dict set emulator c2 {w 30.5 l 24.9 units 4}"]]
} -match glob -result {{shown.tcl: c1: units*} {shown.tcl: c2: w*}} -cleanup remove_scratch

test memcap-writer-garbled {a sizes file that is not Tcl fails with the file named} -body {
    set path [file join [scratch] emulator.tcl]
    set fh [open $path w]
    puts $fh "dict set emulator device \{"
    close $fh
    read_error $path
} -match glob -result "shown.tcl line 1: *" -cleanup remove_scratch

test memcap-capacitance-limit {drawn C1 and C2 just inside and just past 1 % of the design inputs, either way} -body {
    puts "  units of 24.95 um draw 5.046 pF (0.9 % high), 24.97 um 5.054 pF (1.1 %), 24.6 um 4.906 pF (1.9 % low)"
    set results {}
    foreach {name w} {c1 24.9 c1 24.95 c1 24.97 c2 24.95 c2 24.6} {
        set sizes [emulator::sizes [altered "^dict set emulator $name .*\$" "dict set emulator $name {w $w l $w units 4}"]]
        lappend results [catch {emulator::agree $design $sizes spec emulator} message] $message
    }
    set results
} -match glob -result {0 {} 0 {} 1 {emulator draws C1 of 5.054 pF, but c1_pf of spec is 5 pF} 0 {} 1 {emulator draws C2 of 4.906 pF, but c2_pf of spec is 5 pF}} -cleanup remove_scratch

test memcap-capacitance-kit {the capacitance the writer computes for a unit agrees with the kit's model within 0.5 %} -body {
    puts "  ngspice: one cap_mim_m3_1 unit of 24.9 um at 1 MHz, tt"
    set folder [scratch]
    set deck [file join $folder mim.sp]
    set fh [open $deck w]
    puts $fh "* one MiM unit\nvx a 0 dc 0 ac 1\nxc a 0 sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9"
    puts $fh ".control\nac lin 1 1meg 1meg\nlet unit_pf = 1e12 * imag(-i(vx)) / (2 * 3.14159265358979 * 1e6)\nprint unit_pf\n.endc\n.end"
    close $fh
    set base [file join $folder base]
    file mkdir [file join $base netlist] [file join $base design memcap]
    close [open [file join $base netlist vdta.spice] w]
    close [open [file join $base design memcap bias.spice] w]
    set figures [deck::figures [deck::run $deck tt 27 1.8 $base [file join $folder run]]]
    set formula [expr {[emulator::capacitance_pf [emulator::sizes $emulator_path] c1] / 4}]
    puts "  kit [dict get $figures unit_pf] pF, writer $formula pF"
    near [dict get $figures unit_pf] $formula 0.005
} -result 1 -cleanup remove_scratch

# The loop bench on the ideal stand-in. With g_mF = g_mS = 1 mS, m = 3 and
# C1 = 5 pF, v_z peaks at I_m/(omega m C1) and x+ at g_mS times that, in
# quadrature with i_in, so the pinch is I_m/sqrt(I_m^2 + I_x,peak^2) and the
# peak v_in sqrt(I_m^2 + I_x,peak^2)/g_mF. The stand-in draws 0.5 mA between
# the rails, and the bench's IBIAS and V_BS currents flow through both rails.
test memcap-loop-ideal {the loop bench's pinch, peak and supply on the ideal stand-in against the hand figures} -constraints {} -body {
    set folder [scratch]
    set base [file join $folder base]
    file mkdir [file join $base netlist] [file join $base design memcap]
    set text ""
    foreach name {vdta_ideal.spice memcap_ideal.spice} {
        set fh [open [file join $cases $name]]
        append text [read $fh] \n
        close $fh
    }
    set fh [open [file join $base netlist vdta.spice] w]
    puts -nonewline $fh $text
    close $fh
    file copy [file join $root design memcap bias.spice] [file join $base design memcap bias.spice]
    puts "  ngspice: benches/loop.sp on tests/cases/memcap_ideal.spice, tt, 27 C, 1.8 V"
    deck::run [file join $root benches loop.sp] tt 27 1.8 $base [file join $folder run]
    lassign [run [info nameofexecutable] [file join $root benches loop.tcl] [file join $folder run]] code output
    show $output
    set pairs [deck::figures $output]
    set supplies [lmap {name value} $pairs {if {$name ne "supply_ma"} continue; set value}]
    set pinches [lmap {name value} $pairs {if {$name ne "pinch_pct"} continue; set value}]

    set stimulus [dict get $design stimulus]
    set i_m [expr {1e-6 * [dict get $stimulus amplitude_ua]}]
    set omega [expr {2 * acos(-1) * 1e6 * [dict get $stimulus frequency_mhz]}]
    set i_x [expr {1e-3 * $i_m / ($omega * 3 * 1e-12 * [dict get $stimulus c1_pf])}]
    set pinch [expr {100 * $i_m / hypot($i_m, $i_x)}]
    set peak [expr {hypot($i_m, $i_x) / 1e-3}]
    lassign [dict get $design bias vbs_finger_ua] low high
    set bias [dict get $design bias mirror_finger_ua]
    set supply_low [expr {0.5 + 1e-3 * ($bias + $low)}]
    set supply_high [expr {0.5 + 1e-3 * ($bias + $high)}]
    puts [format "  hand: pinch %.3f %%, peak v_in %.4f V, supply %.5f and %.5f mA" $pinch $peak $supply_low $supply_high]
    list $code [llength $supplies] \
        [near [lindex $pinches 0] $pinch 0.002] [near [lindex $pinches 1] $pinch 0.002] \
        [near [dict get $pairs vin_peak_low_v] $peak 0.002] \
        [near [lindex $supplies 0] $supply_low 0.001] [near [lindex $supplies 1] $supply_high 0.001]
} -result {0 2 1 1 1 1 1} -cleanup remove_scratch

# The branch table of the emulator study splits the rails of every branch
# off through its own ammeter. Its rails must equal the loop bench's supply
# at the same point, which a second simulation of the unchanged netlist gives.
test memcap-branches-rails {the branch table's rails against the loop bench's supply figure at tt, 27 C, 1.8 V, low end} -body {
    set folder [scratch]
    set csv [file join $folder branches.csv]
    puts "  tclsh doc/loop_branches.tcl tt 27 1.8 low, then benches/loop.sp on the schematic"
    lassign [run [info nameofexecutable] [file join $root doc loop_branches.tcl] tt 27 1.8 low $csv] code output
    set fh [open $csv]
    set rows [lrange [split [string trim [read $fh]] \n] 2 end]
    close $fh
    set sum 0.0
    foreach row [lrange $rows 0 end-1] {
        regexp {,([-0-9.]+),([-0-9.]+)$} $row -> up down
        set sum [expr {$sum + $up}]
    }
    regexp {,([-0-9.]+),([-0-9.]+)$} [lindex $rows end] -> rail_vdd rail_vss

    deck::run [file join $root benches loop.sp] tt 27 1.8 [flat_base $folder] [file join $folder loop]
    lassign [run [info nameofexecutable] [file join $root benches loop.tcl] [file join $folder loop]] bench_code bench_output
    set figures [loop_figures [file join $folder loop loop_low.dat]]
    puts "  table: rails $rail_vdd and $rail_vss uA, branches $sum uA; bench: [dict get $figures supply_ma] mA"
    list $code [near $sum $rail_vdd 0.001] [near [expr {max($rail_vdd, $rail_vss) / 1e3}] [dict get $figures supply_ma] 0.002]
} -result {0 1 1} -cleanup remove_scratch

test memcap-branches-bad-end {the branch table refuses an end of the V_BS range that is not low or high} -body {
    lassign [run [info nameofexecutable] [file join $root doc loop_branches.tcl] tt 27 1.8 middle [file join [scratch] x.csv]] code output
    list $code $output
} -result {1 {loop_branches: end 'middle' is not low or high}} -cleanup remove_scratch

test memcap-attempt-table-missing {the attempt table fails on a folder without the corner runs} -body {
    lassign [run [info nameofexecutable] [file join $root doc attempts loop_table.tcl] [scratch]] code output
    list $code [string match "*no files matched*" $output]
} -result {1 1} -cleanup remove_scratch

cleanupTests
