# Agreement and tuning measurement tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root benches agreement.tcl]
source [file join $root benches tuning.tcl]

set stimulus [predict::stimulus [spec::design [file join $root spec memcap.toml]]]
set frequency [dict get $stimulus f]
set omega [expr {2 * $predict::pi * $frequency}]

# C_M of the stand-in, m C1 g_mF/g_mS, in pF
set ideal_cm [expr {15.0 * 1.8 / 0.47}]

# Make a fit row of the stand-in with entries replaced
proc ideal_row {args} {
    dict merge {corner ideal vdd 1.8 kf_ms_per_v 2 vtpf_v 0 vbf0_v 0 gms_low_ms 0.47
        gms_high_ms 0.47 beta_f 1 beta_b_low 1 beta_b_high 1 fp_mhz 1e9} $args
}

# Run a bench deck on the Eq. 3 stand-in with its pole at fp, and return the
# run folder. Each bench and pole runs once, and again only after a cleanup
# removed its folder.
proc stand_in {bench fp} {
    global runs root cases
    if {![info exists runs($bench,$fp)] || ![file isdirectory $runs($bench,$fp)]} {
        set base [scratch]
        file mkdir [file join $base netlist] [file join $base design memcap]
        write_text [file join $base netlist vdta.spice] \
            [string map [list fp=1e15 fp=$fp] [read_text [file join $cases eq3_memcap.spice]]]
        file copy [file join $root design memcap bias.spice] [file join $base design memcap bias.spice]
        puts "  ngspice: benches/$bench.sp on tests/cases/eq3_memcap.spice, fp = $fp, tt, 27 C, 1.8 V"
        set folder [file join $base run]
        deck::run [file join $root benches $bench.sp] tt 27 1.8 $base $folder
        set runs($bench,$fp) $folder
    }
    return $runs($bench,$fp)
}

# Print and return the agreement figures of both ends of a loop run
proc agreement_ends {folder row} {
    set result {}
    foreach end {low high} {
        set figures [agreement::figures [loop::load [file join $folder loop_$end.dat]] $row $::stimulus $end]
        set err [dict get $figures rms_err_pct]
        set eq11 [dict get $figures rms_eq11_pct]
        puts [format "  %-4s end: rms_err_pct %.4g, rms_eq11_pct %.4g" $end $err $eq11]
        dict set result $end [list $err $eq11]
    }
    return $result
}

# Write one loop data file as wrdata does: 200 uA at 10 MHz, released at
# 12.25 periods, 200 points a period, five periods after release
proc write_loop {path {vc2 {0.2 + 0.1 * sin($w * $t)}}} {
    set period 100e-9
    set w [expr {2 * acos(-1) / $period}]
    set release [expr {12.25 * $period}]
    set fh [open $path w]
    for {set n 0} {$n <= 3450} {incr n} {
        set t [expr {$n * $period / 200}]
        set line ""
        foreach value [list [expr {0.2 * cos($w * $t) + 0.4 * sin($w * $t)}] \
                [expr {200e-6 * cos($w * $t)}] [expr $vc2] -0.5e-3 0.45e-3 $release $period 1.8 5e-12] {
            append line [format " %.10e  %.10e " $t $value]
        }
        puts $fh $line
    }
    close $fh
}

# V_C2 whose mean moves 1.02 mV a period from release, past the loop bench's 1 mV
set drifting {0.2 + 0.1 * sin($w * $t) + 1.02e-3 / $period * ($t - $release)}

# Write a loop run folder, one end of it drifting if asked
proc loop_run {{voided ""}} {
    set dir [scratch]
    foreach end {low high} {
        if {$end eq $voided} {
            write_loop [file join $dir loop_$end.dat] $::drifting
        } else {
            write_loop [file join $dir loop_$end.dat]
        }
    }
    return $dir
}

# Write one tuning data file of resistance and reactance at frequency f
proc write_tuning {path resistance reactance {f 1e7}} {
    write_text $path [format " %.8e  %.8e  %.8e  %.8e \n" $f $resistance $f $reactance]
}

# Reactance that reads as C_M pF at 10 MHz with L in series, in ohm
proc reactance {cm_pf inductance} {
    set w [expr {2 * $predict::pi * 1e7}]
    expr {$w * $inductance - 1.0 / ($w * $cm_pf * 1e-12)}
}

# Run a script on its command line and print its output
proc command {script args} {
    lassign [run [info nameofexecutable] [file join $::root benches $script.tcl] {*}$args] code output
    show $output
    list $code $output
}

# Name the figure lines of an output, in the order printed
proc names {output} {
    lmap {name value} [figures $output] {set name}
}

# Agreement on the ideal stand-in

test agreement-ideal-no-pole {without a pole the prediction follows v_c within 0.5 % at both ends} -body {
    set ends [agreement_ends [stand_in loop 1e15] [ideal_row]]
    lmap end {low high} {expr {[lindex [dict get $ends $end] 0] < 0.5}}
} -result {1 1}

test agreement-ideal-pole {with a 100 MHz pole Eq. 11 alone misses by over 25 %, and the pole carried brings it under 5 %} -body {
    set ends [agreement_ends [stand_in loop 100meg] [ideal_row fp_mhz 100]]
    lmap end {low high} {
        lassign [dict get $ends $end] err eq11
        list [expr {$eq11 > 25}] [expr {$err < 5}]
    }
} -result {{1 1} {1 1}}

test agreement-ideal-kf-off {a fit row whose kf is 20 % high raises rms_err_pct to over twice that of the matching rows} -body {
    set matched 0.0
    foreach {fp fp_mhz} {1e15 1e9 100meg 100} {
        foreach {end pair} [agreement_ends [stand_in loop $fp] [ideal_row fp_mhz $fp_mhz]] {
            set matched [expr {max($matched, [lindex $pair 0])}]
        }
    }
    puts "  kf_ms_per_v 2.4 on the 100 MHz pole run"
    set ends [agreement_ends [stand_in loop 100meg] [ideal_row fp_mhz 100 kf_ms_per_v 2.4]]
    lmap end {low high} {expr {[lindex [dict get $ends $end] 0] > 2 * $matched}}
} -result {1 1}

# Tuning on the ideal stand-in

test tuning-ideal-cm {with L removed C_M is m C1 g_mF/g_mS within 1 % at both ends, and cm_ratio is 1} -body {
    set figures [tuning::figures [stand_in tuning 100meg] [ideal_row fp_mhz 100] $frequency]
    puts [format "  L %.4g nH, C_M %.5g and %.5g pF, hand %.5g pF, cm_ratio %.6g" [dict get $figures l_nh] \
        [dict get $figures cm_low_pf] [dict get $figures cm_high_pf] $ideal_cm [dict get $figures cm_ratio]]
    list [near [dict get $figures cm_low_pf] $ideal_cm 0.01] [near [dict get $figures cm_high_pf] $ideal_cm 0.01] \
        [near [dict get $figures cm_ratio] 1.0 0.01]
} -result {1 1 1}

test tuning-ideal-inductance-left {with L left in C_M reads more than 5 % off at both ends} -body {
    set figures [tuning::figures [stand_in tuning 100meg] [ideal_row] $frequency]
    puts [format "  fp_mhz 1e9: C_M %.5g and %.5g pF" [dict get $figures cm_low_pf] [dict get $figures cm_high_pf]]
    list [near [dict get $figures cm_low_pf] $ideal_cm 0.05] [near [dict get $figures cm_high_pf] $ideal_cm 0.05]
} -result {0 0}

# Tuning arithmetic and limits

test tuning-cm-hand {C_M from a reactance of 100 pF at 10 MHz, with and without 1 uH in series} -body {
    set result {}
    foreach inductance {0 1e-6} {
        set cm [tuning::cm_pf [reactance 100 $inductance] 1e7 $inductance]
        puts [format "  L %g H: X %.6g ohm, C_M %.8g pF" $inductance [reactance 100 $inductance] $cm]
        lappend result [near $cm 100 1e-9]
    }
    set result
} -result {1 1}

test tuning-not-capacitive {a reactance at or above omega L fails} -body {
    set w [expr {2 * $predict::pi * 1e7}]
    lmap reactance [list 70 [expr {$w * 1e-6}]] {
        list [catch {tuning::cm_pf $reactance 1e7 1e-6} message] [string match "*is not capacitive" $message]
    }
} -result {{1 1} {1 1}}

test tuning-ratio-orders {cm_ratio is C_M(high)/C_M(low) with either end the larger} -body {
    set inductance [tuning::inductance [ideal_row fp_mhz 100]]
    set result {}
    foreach {low high ratio} {50 100 2.0 100 50 0.5} {
        set dir [scratch]
        write_tuning [file join $dir tuning_low.dat] 500 [reactance $low $inductance]
        write_tuning [file join $dir tuning_high.dat] 500 [reactance $high $inductance]
        set figures [tuning::figures $dir [ideal_row fp_mhz 100] 1e7]
        puts [format "  C_M %g and %g pF: cm_ratio %.8g" $low $high [dict get $figures cm_ratio]]
        lappend result [near [dict get $figures cm_ratio] $ratio 1e-6]
    }
    set result
} -result {1 1}

test tuning-command-tt {the command prints the six figures of the committed tt row, low end first} -body {
    set dir [scratch]
    write_tuning [file join $dir tuning_low.dat] 600 -200
    write_tuning [file join $dir tuning_high.dat] 600 -300
    lassign [command tuning $dir tt] code output
    set row [agreement::row tt]
    set inductance [tuning::inductance $row]
    list $code [names $output] [near [dict get [figures $output] cm_low_pf] [tuning::cm_pf -200 $frequency $inductance] 1e-5]
} -result {0 {cm_low_pf cm_high_pf r_low_ohm r_high_ohm l_nh cm_ratio} 1} -cleanup remove_scratch

foreach {name what file text pattern} {
    missing "no tuning_high.dat" tuning_high.dat "" "*no data file*tuning_high.dat"
    garbled "a garbled line" tuning_high.dat " 1.0e+07  5.0e+02  1.0e+07  -2.0e+0x \n" "*tuning_high.dat line 1: *"
    two-frequencies "two frequencies" tuning_low.dat " 1e7 500 1e7 -200\n 2e7 500 2e7 -100\n" "*holds 2 frequencies*"
} {
    test tuning-$name "$what fails the command" -body {
        puts "  $what"
        set dir [scratch]
        write_tuning [file join $dir tuning_low.dat] 600 -200
        write_tuning [file join $dir tuning_high.dat] 600 -300
        if {$text eq ""} {
            file delete [file join $dir $file]
        } else {
            write_text [file join $dir $file] $text
        }
        lassign [command tuning $dir tt] code output
        list $code [names $output] [string match $pattern $output]
    } -result {1 {} 1} -cleanup remove_scratch
}

test tuning-unknown-corner {a corner that the fit does not hold fails} -body {
    command tuning [scratch] xx
} -result {1 {tuning: design/memcap/fit.csv holds no corner 'xx'}} -cleanup remove_scratch

# Agreement limits on synthetic loop data

test agreement-unknown-corner {a corner that the fit does not hold fails} -body {
    command agreement [loop_run] xx
} -result {1 {agreement: design/memcap/fit.csv holds no corner 'xx'}} -cleanup remove_scratch

foreach {voided code names} {
    ""   0 {rms_err_low_pct rms_eq11_low_pct err_scale_low_pct err_quadrature_low_pct err_offset_low_pct err_rest_low_pct rms_err_pct rms_err_high_pct rms_eq11_high_pct err_scale_high_pct err_quadrature_high_pct err_offset_high_pct err_rest_high_pct rms_err_pct}
    high 1 {rms_err_low_pct rms_eq11_low_pct err_scale_low_pct err_quadrature_low_pct err_offset_low_pct err_rest_low_pct rms_err_pct rms_err_high_pct rms_eq11_high_pct err_scale_high_pct err_quadrature_high_pct err_offset_high_pct err_rest_high_pct}
    low  1 {rms_err_low_pct rms_eq11_low_pct err_scale_low_pct err_quadrature_low_pct err_offset_low_pct err_rest_low_pct rms_err_high_pct rms_eq11_high_pct err_scale_high_pct err_quadrature_high_pct err_offset_high_pct err_rest_high_pct rms_err_pct}
} {
    set label [expr {$voided eq "" ? "both ends settled" : "$voided end voided"}]
    test agreement-voided-[expr {$voided eq "" ? "none" : $voided}] "$label: rms_err_pct only for a settled end" -body {
        puts "  $label[expr {$voided eq "" ? "" : ", its V_C2 moving 1.02 mV a period"}]"
        lassign [command agreement [loop_run $voided] tt] code output
        list $code [names $output] [expr {$voided eq "" || [string match "*no figure: $voided end: mean V_C2 moved 1.020 mV*" $output]}]
    } -result [list $code $names 1] -cleanup remove_scratch
}

foreach {name what pattern} {
    missing "no loop_high.dat" "*no data file*loop_high.dat"
    garbled "a garbled line in loop_low.dat" "*loop_low.dat line 2001: *"
} {
    test agreement-$name "$what fails the command" -body {
        puts "  $what"
        set dir [loop_run]
        if {$name eq "missing"} {
            file delete [file join $dir loop_high.dat]
        } else {
            replace_line [file join $dir loop_low.dat] 2000 " 1.0e-06 0.1 1.0e-06 x"
        }
        lassign [command agreement $dir tt] code output
        list $code [names $output] [string match $pattern $output]
    } -result {1 {} 1} -cleanup remove_scratch
}

test agreement-gmf-not-positive {a fit row whose g_mF is not above 0 at the simulated V_C2 fails} -body {
    puts "  vtpf_v 0.65 against V_C2 up to 0.3 V"
    set path [file join [scratch] loop_low.dat]
    write_loop $path
    list [catch {agreement::figures [loop::load $path] [ideal_row vtpf_v 0.65] $stimulus low} message] $message
} -match glob -result {1 {g_mF of the fit is not above 0 at the simulated V_C2*}} -cleanup remove_scratch

remove_scratch
test agreement-parts-known {an error of known parts a q + b i + c plus a third harmonic comes back part by part} -body {
    puts "  one period of q = sin, i = cos: e = 0.3 q + 0.2 i + 0.1 + 0.05 sin(3 wt), v_c = q"
    set points {}
    set charges {}
    set currents {}
    for {set n 0} {$n <= 2000} {incr n} {
        set x [expr {2 * acos(-1) * $n / 2000.0}]
        set q [expr {sin($x)}]
        set i [expr {cos($x)}]
        set e [expr {0.3 * $q + 0.2 * $i + 0.1 + 0.05 * sin(3 * $x)}]
        lappend points [list $x $q [expr {$q - $e}]]
        lappend charges $q
        lappend currents $i
    }
    set parts [agreement::parts $points $charges $currents]
    # rms of v_c = q is 1/sqrt(2); each part over it
    list [near [dict get $parts scale_pct] 30 1e-3] [near [dict get $parts quadrature_pct] 20 1e-3] \
        [near [dict get $parts offset_pct] [expr {10 * sqrt(2)}] 1e-3] [near [dict get $parts rest_pct] 5 1e-3]
} -result {1 1 1 1}

test agreement-parts-singular {an error over constant q and i cannot be split and fails} -body {
    set points [lmap n {0 1 2 3} {list $n 1.0 0.5}]
    agreement::parts $points {1 1 1 1} {2 2 2 2}
} -returnCodes error -match glob -result {*singular*}

cleanupTests
