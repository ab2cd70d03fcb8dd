# gm_ac measurement tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root benches gm_ac.tcl]
source [file join $root tool spec.tcl]

set script [file join $root benches gm_ac.tcl]
set limits [spec::read [file join $root signoff memcap.limits.toml]]
set gmf_row [spec::row $limits gmf_bandwidth]
set gms_row [spec::row $limits gms_bandwidth]

# Sweep of the deck, 40 points a decade from 100 kHz to 10 GHz
proc sweep {} {
    set freqs {}
    for {set i 0} {$i <= 200} {incr i} {
        lappend freqs [expr {1e5 * 10 ** ($i / 40.0)}]
    }
    return $freqs
}

# Write one data file in the layout of wrdata, a g0 and a pole per output
proc write_data {path outputs {freqs ""}} {
    if {![llength $freqs]} {
        set freqs [sweep]
    }
    set fh [open $path w]
    foreach f $freqs {
        set line ""
        foreach {g0 pole} $outputs {
            append line [format " %.10e  %.10e " $f [expr {$g0 / sqrt(1 + ($f / $pole) ** 2)}]]
        }
        puts $fh $line
    }
    close $fh
}

# Write the three files of one run into a new folder
proc write_run {first low high} {
    set dir [scratch]
    write_data [file join $dir gm_f.dat] $first
    write_data [file join $dir gm_s_low.dat] $low
    write_data [file join $dir gm_s_high.dat] $high
    return $dir
}

# Write a run with the same single pole on every output
proc write_pole {pole} {
    set outputs [list 1e-3 $pole 1e-3 $pole]
    write_run $outputs $outputs $outputs
}

# Replace one field of one line (both counted from 0)
proc edit_field {path row column value} {
    set lines [split [string trimright [read_text $path] \n] \n]
    set fields [regexp -all -inline {\S+} [lindex $lines $row]]
    lset fields $column $value
    lset lines $row " [join $fields {  }] "
    write_text $path "[join $lines \n]\n"
}

proc measure {dir} {
    run [info nameofexecutable] $::script $dir
}

# Bandwidth figures of one output in MHz, in the order printed
proc bandwidths {output} {
    set values {}
    foreach {name value} [figures $output] {
        if {[string match *_f3db_mhz $name]} {
            lappend values $value
        }
    }
    return $values
}

# Exit code and figure lines of a run that must fail
proc defect {dir} {
    lassign [measure $dir] code output
    show $output
    list [expr {$code != 0}] [figures $output]
}

# Single pole read back

test gm_ac-pole-150mhz {a 150 MHz pole on every output is read back within 2 %} -body {
    puts "  synthetic run with a 150 MHz pole and 1 mS on every output"
    set dir [write_pole 150e6]
    lassign [measure $dir] code output
    set problems {}
    if {$code} {
        lappend problems "exit $code: $output"
    }
    set names [dict keys [figures $output]]
    if {$names ne {gmf_f3db_mhz gmf_ms gms_f3db_mhz gms_low_ms gms_high_ms}} {
        lappend problems "figure names $names"
    }
    set values [bandwidths $output]
    if {[llength $values] != 3} {
        lappend problems "[llength $values] bandwidth figures"
    }
    foreach value $values {
        if {![near $value 150 0.02]} {
            lappend problems "bandwidth $value MHz"
        }
    }
    foreach name {gmf_ms gms_low_ms gms_high_ms} {
        regexp -line "^$name = (\\S+)\$" $output -> value
        if {![near $value 1 0.001]} {
            lappend problems "$name = $value"
        }
    }
    set problems
} -result {}

# Bandwidth rows just past the limit

test gm_ac-row-99mhz {a 99 MHz pole is read back and fails both bandwidth rows} -body {
    puts "  synthetic run with a 99 MHz pole, judged against gmf_bandwidth and gms_bandwidth"
    set dir [write_pole 99e6]
    lassign [measure $dir] code output
    set values [bandwidths $output]
    set verdicts [list $code]
    lappend verdicts [near [lindex $values 0] 99 0.02] [spec::meets $gmf_row [lindex $values 0]]
    foreach value [lrange $values 1 end] {
        lappend verdicts [near $value 99 0.02] [spec::meets $gms_row $value]
    }
    set verdicts
} -result {0 1 0 1 0 1 0}

test gm_ac-row-101mhz {a 101 MHz pole is read back and meets both bandwidth rows} -body {
    puts "  synthetic run with a 101 MHz pole, judged against gmf_bandwidth and gms_bandwidth"
    set dir [write_pole 101e6]
    lassign [measure $dir] code output
    set values [bandwidths $output]
    set verdicts [list $code]
    lappend verdicts [near [lindex $values 0] 101 0.02] [spec::meets $gmf_row [lindex $values 0]]
    foreach value [lrange $values 1 end] {
        lappend verdicts [near $value 101 0.02] [spec::meets $gms_row $value]
    }
    set verdicts
} -result {0 1 1 1 1 1 1}

# Worst output of a file, in both orders

test gm_ac-worst-first-column {the lower pole in the first column of each file is the figure} -body {
    puts "  lower poles on zc and x+ (80, 120 and 90 MHz against 150, 300 and 200 MHz)"
    set dir [write_run {1e-3 80e6 0.5e-3 150e6} {1e-3 120e6 0.5e-3 300e6} {1e-3 90e6 0.5e-3 200e6}]
    lassign [measure $dir] code output
    set result [list $code]
    foreach value [bandwidths $output] target {80 120 90} {
        lappend result [near $value $target 0.02]
    }
    lappend result [dict get [figures $output] gmf_ms]
} -result {0 1 1 1 1}

test gm_ac-worst-second-column {the lower pole in the second column of each file is the figure} -body {
    puts "  lower poles on z and copy A (80, 120 and 90 MHz against 150, 300 and 200 MHz)"
    set dir [write_run {1e-3 150e6 0.5e-3 80e6} {1e-3 300e6 0.5e-3 120e6} {1e-3 200e6 0.5e-3 90e6}]
    lassign [measure $dir] code output
    set result [list $code]
    foreach value [bandwidths $output] target {80 120 90} {
        lappend result [near $value $target 0.02]
    }
    lappend result [dict get [figures $output] gmf_ms]
} -result {0 1 1 1 1}

test gm_ac-worst-proc-both-orders {gm_ac::worst returns the lower corner in either column order} -body {
    puts "  gm_ac::worst on 80 MHz against 150 MHz, then 150 MHz against 80 MHz"
    set dir [scratch]
    set result {}
    foreach outputs {{1e-3 80e6 1e-3 150e6} {1e-3 150e6 1e-3 80e6}} {
        write_data [file join $dir gm_f.dat] $outputs
        lassign [gm_ac::worst [file join $dir gm_f.dat]] lowest gains
        lappend result [near $lowest 80e6 0.02]
    }
    set result
} -result {1 1}

# Sweep end and row count just past their limits

test gm_ac-crossing-inside {a 9.5 GHz pole crosses before the 10 GHz end of the sweep} -body {
    puts "  both outputs of gm_f.dat with a 9.5 GHz pole"
    set dir [write_pole 150e6]
    write_data [file join $dir gm_f.dat] {1e-3 9.5e9 1e-3 9.5e9}
    lassign [measure $dir] code output
    list $code [near [lindex [bandwidths $output] 0] 9500 0.02]
} -result {0 1}

test gm_ac-two-rows {two rows are enough for a -3 dB point} -body {
    puts "  gm_f.dat with rows at 100 kHz and 10 GHz only"
    set dir [write_pole 150e6]
    write_data [file join $dir gm_f.dat] {1e-3 150e6 1e-3 150e6} {1e5 1e10}
    lassign [measure $dir] code output
    list $code [llength [bandwidths $output]]
} -result {0 3}

# Defects that must stop the measurement

test gm_ac-missing-file {a missing gm_f.dat fails} -body {
    puts "  run folder without gm_f.dat"
    set dir [write_pole 150e6]
    file delete [file join $dir gm_f.dat]
    defect $dir
} -result {1 {}}

test gm_ac-missing-last-file {a missing gm_s_high.dat fails before any figure is printed} -body {
    puts "  run folder without gm_s_high.dat, as from a run cut short in its last analysis"
    set dir [write_pole 150e6]
    file delete [file join $dir gm_s_high.dat]
    defect $dir
} -result {1 {}}

test gm_ac-empty-file {an empty gm_f.dat fails} -body {
    puts "  empty gm_f.dat"
    set dir [write_pole 150e6]
    write_text [file join $dir gm_f.dat] ""
    defect $dir
} -result {1 {}}

test gm_ac-one-row {a gm_f.dat with one row fails} -body {
    puts "  gm_f.dat with the 100 kHz row only"
    set dir [write_pole 150e6]
    write_data [file join $dir gm_f.dat] {1e-3 150e6 1e-3 150e6} {1e5}
    defect $dir
} -result {1 {}}

test gm_ac-garbled-columns {a line cut short to an odd column count fails} -body {
    puts "  line 50 of gm_f.dat cut to three fields"
    set dir [write_pole 150e6]
    set path [file join $dir gm_f.dat]
    set fields [regexp -all -inline {\S+} [lindex [split [read_text $path] \n] 49]]
    replace_line $path 49 " [join [lrange $fields 0 2] {  }]"
    defect $dir
} -result {1 {}}

test gm_ac-garbled-word {a word in place of a magnitude fails} -body {
    puts "  line 50 of gm_f.dat with 'abc' for |i(z)|"
    set dir [write_pole 150e6]
    edit_field [file join $dir gm_f.dat] 49 3 abc
    defect $dir
} -result {1 {}}

test gm_ac-nan {a NaN magnitude fails} -body {
    puts "  line 50 of gm_f.dat with nan for |i(zc)|"
    set dir [write_pole 150e6]
    edit_field [file join $dir gm_f.dat] 49 1 nan
    defect $dir
} -result {1 {}}

test gm_ac-negative {a negative magnitude fails} -body {
    puts "  line 50 of gm_f.dat with a negative |i(z)|"
    set dir [write_pole 150e6]
    edit_field [file join $dir gm_f.dat] 49 3 -9.9e-04
    defect $dir
} -result {1 {}}

test gm_ac-repeated-frequency {a frequency equal to the one before fails} -body {
    puts "  line 101 of gm_f.dat repeats the frequency of line 100"
    set dir [write_pole 150e6]
    set path [file join $dir gm_f.dat]
    set previous [lindex [regexp -all -inline {\S+} [lindex [split [read_text $path] \n] 99]] 0]
    edit_field $path 100 0 $previous
    edit_field $path 100 2 $previous
    defect $dir
} -result {1 {}}

test gm_ac-falling-frequency {a frequency below the one before fails} -body {
    puts "  lines 100 and 101 of gm_f.dat swapped"
    set dir [write_pole 150e6]
    set path [file join $dir gm_f.dat]
    set lines [split [read_text $path] \n]
    replace_line $path 99 [lindex $lines 100]
    replace_line $path 100 [lindex $lines 99]
    defect $dir
} -result {1 {}}

test gm_ac-frequency-disagrees {outputs that disagree on a frequency fail} -body {
    puts "  line 50 of gm_f.dat with a different frequency for the second output"
    set dir [write_pole 150e6]
    edit_field [file join $dir gm_f.dat] 49 2 1.0e+06
    defect $dir
} -result {1 {}}

test gm_ac-zero-current {zero current at the lowest frequency fails} -body {
    puts "  first line of gm_f.dat with 0 for |i(z)|"
    set dir [write_pole 150e6]
    edit_field [file join $dir gm_f.dat] 0 3 0.0000000000e+00
    defect $dir
} -result {1 {}}

test gm_ac-no-crossing {a 10.5 GHz pole that never falls 3 dB inside the sweep fails} -body {
    puts "  second output of gm_f.dat with a 10.5 GHz pole"
    set dir [write_pole 150e6]
    write_data [file join $dir gm_f.dat] {1e-3 150e6 1e-3 10.5e9}
    defect $dir
} -result {1 {}}

# End to end through ngspice

# Pole frequencies of the stand-in, in Hz
set stand_in [file join $cases vdta_single_pole.spice]
foreach name {first_pole second_pole copy_pole} {
    regexp "$name=(\\S+)" [read_text $stand_in] -> poles($name)
}

# Build a deck as the sign-off tool does and run it in a new folder
proc simulate {vdd} {
    global root stand_in
    set dir [scratch]
    set init [file join $dir init]
    file mkdir $init
    write_text [file join $init .spiceinit] [join [list \
        "set num_threads=1" \
        "set ngbehavior=hsa" \
        "set ng_nomodcheck" \
        "setcs sourcepath = ( \$sourcepath '$root' )"] \n]\n

    set lib [file join [pdk_root] sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $lib]} {
        error "no kit library at $lib"
    }
    set body [lrange [split [read_text [file join $root benches gm_ac.sp]] \n] 1 end]
    set header [list \
        "* gm_ac on the single-pole stand-in, tt, $vdd V, 27 C" \
        ".lib $lib tt" \
        ".temp 27" \
        ".param vdd=$vdd"]
    write_text [file join $dir run.sp] "[join $header \n]\n[read_text $stand_in][join $body \n]"

    puts stderr "ngspice: gm_ac.sp on the stand-in at tt, 27 C, $vdd V"
    set previous [pwd]
    set ::env(SPICE_USERINIT_DIR) $init
    cd $dir
    try {
        lassign [run ngspice -b run.sp] code output
    } finally {
        cd $previous
        unset ::env(SPICE_USERINIT_DIR)
    }
    write_text [file join $dir run.log] $output
    if {$code} {
        error "ngspice exit $code, see [file join $dir run.log]"
    }
    return $dir
}

test gm_ac-ngspice-stand-in {every figure of the stand-in run is within 2 % of its pole} -body {
    puts "  ngspice on the stand-in at 1.8 V: [expr {$poles(first_pole) / 1e6}] MHz on the first cell, [expr {$poles(copy_pole) / 1e6}] MHz on copies A and B"
    set dir [simulate 1.8]
    lassign [measure $dir] code output
    show $output
    set values [bandwidths $output]
    set slowest [expr {min($poles(second_pole), $poles(copy_pole)) / 1e6}]
    set result [list $code [llength $values]]
    lappend result [near [lindex $values 0] [expr {$poles(first_pole) / 1e6}] 0.02] \
        [spec::meets $gmf_row [lindex $values 0]]
    foreach value [lrange $values 1 end] {
        lappend result [near $value $slowest 0.02] [spec::meets $gms_row $value]
    }
    set result
} -result {0 3 1 1 1 0 1 0}

test gm_ac-ngspice-caller-vdd {the deck runs at the vdd that the header sets} -body {
    puts "  ngspice on the stand-in with .param vdd=1.62 in the header, g_m scales with the supply"
    set dir [simulate 1.62]
    lassign [measure $dir] code output
    show $output
    set result [list $code]
    foreach name {gmf_ms gms_low_ms gms_high_ms} {
        lappend result [near [dict get [figures $output] $name] [expr {1.62 / 1.8}] 0.01]
    }
    set result
} -result {0 1 1 1}

test gm_ac-ngspice-pdk-root {the deck loads the models from the kit under PDK_ROOT} -body {
    set kit [file join [pdk_root] sky130A]
    set elsewhere [scratch]
    file link -symbolic [file join $elsewhere sky130A] $kit
    puts "  ngspice on the stand-in with PDK_ROOT=$elsewhere, a folder whose sky130A links to $kit"
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) $elsewhere
    try {
        set dir [simulate 1.8]
    } finally {
        unset -nocomplain ::env(PDK_ROOT)
        array set ::env $saved
    }
    set header [lindex [split [read_text [file join $dir run.sp]] \n] 1]
    puts "  $header"
    string match ".lib $elsewhere/sky130A/*" $header
} -result 1

remove_scratch
cleanupTests
