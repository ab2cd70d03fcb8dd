# loop bench measurement tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root benches loop.tcl]

set script [file join $root benches loop.tcl]

# 200 uA at 10 MHz, released at 12.25 periods, 200 points a period
set period 100e-9
set omega [expr {2 * acos(-1) / $period}]
set amplitude 200e-6
set release [expr {12.25 * $period}]
set per_period 200

# Waveforms of a settled end, each an expression in $t. In the fifth period
# v_in = a i_in + b q with a I = 0.2 V and b I/omega = 0.4 V. Up to the last
# eighth of the fourth period v_in and the rail currents are larger, so that
# a figure taken outside the fifth period shows.
set settled {
    vin {($t < $early ? 1.6 : 1) * (0.2 * cos($w * $t) + 0.4 * sin($w * $t))}
    iin {$i * cos($w * $t)}
    vc2 {0.2 + 0.1 * sin($w * $t)}
    idd {($t < $early ? 2 : 1) * -0.5e-3 + 0.2e-3 * cos(2 * $w * $t)}
    iss {($t < $early ? 2 : 1) * 0.45e-3 + 0.2e-3 * sin(2 * $w * $t)}
    release {$release}
    period {$T}
    vdd 1.8
    c2 5e-12
}

# Hand figures of the settled end
set vin_peak [expr {hypot(0.2, 0.4)}]
set pinch [expr {100 * 0.2 / $vin_peak}]

# Write one data file as wrdata does, from 0 to release + stop periods
proc write_end {path {changes {}} {stop 5} {names ""}} {
    global period omega amplitude release per_period settled
    if {![llength $names]} {
        set names $loop::vectors
    }
    set waves [dict merge $settled $changes]
    set T $period
    set w $omega
    set i $amplitude
    set t4 [expr {$release + 4 * $T}]
    set early [expr {$t4 - $T / 8}]
    set last [expr {round(($release / $T + $stop) * $per_period)}]
    set fh [open $path w]
    for {set n 0} {$n <= $last} {incr n} {
        set t [expr {$n * $T / $per_period}]
        set line ""
        foreach name $names {
            append line [format " %.10e  %.10e " $t [expr [dict get $waves $name]]]
        }
        puts $fh $line
    }
    close $fh
}

# Write both ends of a run into a new folder
proc write_run {{low {}} {high {}}} {
    set dir [scratch]
    write_end [file join $dir loop_low.dat] $low
    write_end [file join $dir loop_high.dat] $high
    return $dir
}

# Figures of one end with changes to the settled waveforms
proc measure {changes} {
    set path [file join [scratch] loop_low.dat]
    write_end $path $changes
    loop::figures [loop::load $path]
}

# V_C2 whose mean moves by change_mv a period, and whose change over the
# fifth period is a further share bend of that. The bend term (t - t4)^2 has
# the same mean over the fourth and fifth periods, so it moves copyb_mean_na
# alone.
proc drift {change_mv {bend 0}} {
    set slope [expr {$change_mv * 1e-3 / $::period}]
    format {0.2 + 0.1 * sin($w * $t) + %.12g * ($t - $release) + %.12g * ($t - $t4) ** 2} \
        $slope [expr {$bend * $slope / $::period}]
}

# v_in of the settled end with one period of a sine of the given peak,
# starting start periods after release; the peak falls on a sample
proc burst {peak start} {
    format {$t >= $release + %g * $T && $t < $release + %g * $T ? %.12g * sin($w * $t) : %s} \
        $start [expr {$start + 1}] $peak [dict get $::settled vin]
}

# Print a figure beside its hand value and compare them
proc check {figures name expected share} {
    set value [dict get $figures $name]
    puts [format "  %-14s %-12.6g hand %.6g" $name $value $expected]
    near $value $expected $share
}

# Run the script on a folder and print its output
proc command {dir} {
    lassign [run [info nameofexecutable] $::script $dir] code output
    show $output
    list $code $output
}

# Names of the figure lines, in the order printed
proc names {output} {
    lmap {name value} [figures $output] {set name}
}

# Figure names of a run whose voided end, if any, gives no supply or pinch
proc expected_names {voided} {
    set names {}
    foreach end {low high} {
        lappend names vin_peak_${end}_v copyb_mean_${end}_na vc2_change_${end}_mv
        if {$end ne $voided} {
            lappend names supply_ma pinch_pct
        }
    }
    return $names
}

# Figures against hand values

test loop-bench-hand-figures {a settled end gives the hand figures of its waveforms} -body {
    puts "  v_in = 0.2 V cos + 0.4 V sin, 1.6 times larger before the fifth period; V_C2 drifts 0.5 mV a period and bends"
    set f [measure [list vc2 [drift 0.5 0.6]]]
    set result {}
    foreach {name expected} [list supply_ma 0.5 pinch_pct $pinch vin_peak_v $vin_peak \
            copyb_mean_na [expr {1e9 * 5e-12 * 0.5e-3 * 1.6 / $period}] vc2_change_mv 0.5 latched 0] {
        if {![check $f $name $expected 1e-3]} {
            lappend result $name
        }
    }
    set result
} -result {}

# Settling and latch limits, each end voided in turn

foreach {name end kind value vdd voided} {
    settle-past-rising     low  drift  1.02  1.8  1
    settle-past-falling    high drift -1.02  1.8  1
    settle-inside-rising   high drift  0.98  1.8  0
    settle-inside-falling  low  drift -0.98  1.8  0
    latch-past             high burst  0.901 1.8  1
    latch-inside           low  burst  0.899 1.8  0
    latch-past-low-supply  low  burst  0.811 1.62 1
    latch-before-release   high early  1.5   1.8  0
} {
    set expected [list $voided $voided [expected_names [expr {$voided ? $end : ""}]] \
        [expr {$voided ? $end : ""}]]
    test loop-bench-$name "$kind $value at $vdd V on the $end end, the other end settled" -body {
        puts "  $end end with $kind $value at $vdd V, the other end settled"
        set changes [dict create vdd $vdd]
        switch $kind {
            drift {dict set changes vc2 [drift $value]}
            burst {dict set changes vin [burst $value 1]}
            early {dict set changes vin [burst $value -2]}
        }
        set dir [scratch]
        foreach side {low high} {
            write_end [file join $dir loop_$side.dat] [expr {$side eq $end ? $changes : {}}]
        }
        set reason [loop::void [loop::figures [loop::load [file join $dir loop_$end.dat]]]]
        puts "  loop::void: '$reason'"
        lassign [command $dir] code output
        set named {}
        if {[regexp -line {^loop: no figure: (.*)$} $output -> message]} {
            set named [lmap {match side} [regexp -all -inline {(low|high) end:} $message] {set side}]
        }
        list [expr {$reason ne ""}] $code [names $output] $named
    } -result $expected
}

# Worst of unequal values, in both orders

foreach {name changes figure expected} [list \
    supply-vdd-larger {idd {-0.5e-3} iss {0.3e-3}} supply_ma 0.5 \
    supply-vss-larger {idd {-0.3e-3} iss {0.6e-3}} supply_ma 0.6 \
    pinch-second-larger [list vin "[dict get $settled vin] + 0.05"] pinch_pct [expr {100 * 0.25 / ($vin_peak + 0.05)}] \
    pinch-first-larger [list vin "[dict get $settled vin] - 0.05"] pinch_pct [expr {100 * 0.25 / ($vin_peak + 0.05)}]] {
    test loop-bench-$name "$figure is the worse of two unequal values ($changes)" -body {
        puts "  settled end with $changes"
        check [measure $changes] $figure $expected 1e-3
    } -result 1
}

# Defects that must stop the measurement

test loop-bench-missing-high {a missing loop_high.dat fails with a message naming it} -body {
    puts "  run folder without loop_high.dat"
    set dir [write_run]
    file delete [file join $dir loop_high.dat]
    lassign [command $dir] code output
    list $code [regexp {no data file \S*loop_high.dat} $output] [lsearch -all -inline [names $output] *high*]
} -result {1 1 {}}

# Change line row of a file (counted from 0) by a command on its fields
proc edit_line {path row command} {
    set lines [split [string trimright [read_text $path] \n] \n]
    set fields [{*}$command [regexp -all -inline {\S+} [lindex $lines $row]]]
    lset lines $row " [join $fields {  }] "
    write_text $path "[join $lines \n]\n"
}

# Each case writes loop_low.dat from the changes, stop and names of its
# data, then applies its edit, if any, to line 2001
set settled_end [list {} 5 {}]
foreach {name what data edit pattern} [list \
    garbled-word "'abc' for i_in on line 2001" $settled_end {lset fields 3 abc} {'abc' is not a number} \
    odd-fields "line 2001 cut to 17 fields" $settled_end {lrange $fields 0 16} {expected pairs of scale and value} \
    eight-vectors "no C2 vector" [list {} 5 [lrange $loop::vectors 0 end-1]] {} {holds 8 vectors, not 9} \
    ten-vectors "C2 written twice" [list {} 5 [concat $loop::vectors c2]] {} {holds 10 vectors, not 9} \
    release-moves "release 0.1 ps later on line 2001" $settled_end {lset fields 11 1.2250001e-06} {release is not constant} \
    short-data "data one sample short of release + 5 periods" [list {} [expr {5 - 1.0 / $per_period}] {}] {} {outside the data} \
    q-six-zeros "i_in at three times the frequency" [list {iin {$i * cos(3 * $w * $t)}} 5 {}] {} {q crosses zero 6 times} \
    q-no-zero "i_in with a 20 uA offset" [list {iin {$i * cos($w * $t) + 20e-6}} 5 {}] {} {q crosses zero 0 times} \
    vin-zero "v_in zero from the end of the fourth period" [list {vin {$t < $early ? 0.3 * cos($w * $t) : 0.0}} 5 {}] {} \
        {v_in is zero throughout the fifth period}] {
    test loop-bench-$name "loop_low.dat with $what fails" -body {
        puts "  loop_low.dat with $what"
        set dir [write_run]
        set path [file join $dir loop_low.dat]
        write_end $path {*}$data
        if {$edit ne ""} {
            edit_line $path 2000 [list apply [list fields $edit]]
        }
        lassign [command $dir] code output
        list $code [names $output] [regexp $pattern $output]
    } -result {1 {} 1}
}

# Both ends settled

test loop-bench-both-settled {two settled ends print supply and pinch twice, low end first, and exit 0} -body {
    puts "  low end settled; high end with 0.6 mA from VDD and a 0.3 V in-phase part of v_in"
    set high [list idd {-0.6e-3} vin {($t < $early ? 1.6 : 1) * (0.3 * cos($w * $t) + 0.4 * sin($w * $t))}]
    lassign [command [write_run {} $high]] code output
    set result [list $code [names $output]]
    set values {}
    foreach {name value} [figures $output] {
        if {$name in {supply_ma pinch_pct}} {
            lappend values $value
        }
    }
    foreach value $values expected [list 0.5 $pinch 0.6 60] {
        lappend result [near $value $expected 1e-3]
    }
    set result
} -result [list 0 [expected_names ""] 1 1 1 1]

remove_scratch
# The window ends are sums of the printed release time and period, and the
# last sample is the deck's stop time, so a rounding may put the fifth
# period's end just past the data. Up to 1 fs is taken as the last sample.
test loop-bench-end-rounding-inside {a fifth period that ends 0.5 fs past the data is read} -body {
    set figures [measure {release {$release + 0.5e-15}}]
    near [dict get $figures pinch_pct] $pinch 0.001
} -result 1 -cleanup remove_scratch

test loop-bench-end-rounding-past {a fifth period that ends 2 fs past the data fails} -body {
    list [catch {measure {release {$release + 2e-15}}} message] [string match "time * is outside the data*" $message]
} -result {1 1} -cleanup remove_scratch

cleanupTests
