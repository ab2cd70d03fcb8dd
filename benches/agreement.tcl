# agreement: RMS error of the tool's Eq. 11 prediction against the simulated C_M^-1
#
# As a signoff command it runs the loop bench's deck (benches/loop.sp) on
# the netlist that signoff gives, in the run folder, and reads its two data
# files. By hand it reads the data files of a loop run folder:
#   tclsh benches/agreement.tcl FOLDER CORNER
# For each V_BS end, v_c = v_in - i_in/g_mF, with g_mF from the committed
# fit at the simulated V_C2, is compared over the fifth period after release
# with C_M^-1(sigma) q from the committed fit through predict::inverse,
# sigma integrated from release and q from the start, both from the
# simulated input current (mobcap-sizer architecture, section Sign-off).
# The first cell's pole makes its series term R + j omega L, which acts on
# i_in and on x+ alike, as the poles of Eq. 14 of the reference do: on i_in
# it adds -omega^2 L q, on x+ = g_mF C_M^-1 q it adds L g_mF C_M^-1 i_in, and
# the prediction carries both.

set here [file dirname [file normalize [info script]]]
source [file join $here loop.tcl]
source [file join [file dirname $here] tool predict.tcl]

namespace eval agreement {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable fit_path design/memcap/fit.csv
    variable spec_path spec/memcap.toml
}

# The fit row of a corner from the committed fit
proc agreement::row {corner} {
    variable root
    variable fit_path
    fit::corner_row [file join $root $fit_path] $fit_path $corner
}

# Figures of one end: rms_err_pct, and the same with the prediction of
# Eq. 11 alone (rms_eq11_pct), from a data dict of loop::load
proc agreement::figures {data row stimulus end} {
    set times [dict get $data time]
    set release [dict get $data release]
    set period [dict get $data period]
    set t4 [expr {$release + 4 * $period}]
    set t5 [expr {$release + 5 * $period}]
    set omega [expr {2 * $predict::pi * [dict get $stimulus f]}]
    set rail [expr {[dict get $row vdd] / 2.0}]
    set kf [expr {[dict get $row kf_ms_per_v] * 1e-3}]
    set vtpf [dict get $row vtpf_v]

    # q from the start and sigma from release, at every sample
    set q [loop::charge $times [dict get $data iin]]
    set sigma {}
    set s 0.0
    set previous_t ""
    foreach t $times charge $q {
        if {$t > $release} {
            if {$previous_t < $release} {
                set start [loop::at $times $q $release]
                set s [expr {0.5 * ($start + $charge) * ($t - $release)}]
            } else {
                set s [expr {$s + 0.5 * ($previous_q + $charge) * ($t - $previous_t)}]
            }
        }
        lappend sigma $s
        set previous_t $t
        set previous_q $charge
    }

    # the fifth period, sample by sample
    lassign [loop::slice $times [dict get $data vin] $t4 $t5] ts vins
    set sums {0.0 0.0 0.0}
    set points {}
    foreach t $ts vin $vins {
        set iin [loop::at $times [dict get $data iin] $t]
        set vc2 [loop::at $times [dict get $data vc2] $t]
        set gmf [expr {$kf * ($rail - $vc2 - $vtpf)}]
        if {$gmf <= 0} {
            error [format "g_mF of the fit is not above 0 at the simulated V_C2 of %.4g V" $vc2]
        }
        set vc [expr {$vin - $iin / $gmf}]
        set charge [loop::at $times $q $t]
        lassign [predict::inverse $row $stimulus $end [loop::at $times $sigma $t]] cminv inductance gmf_pred
        set pole [expr {$inductance * ($cminv * $gmf_pred * $iin - $omega ** 2 * $charge)}]
        lappend points [list $t $vc [expr {$cminv * $charge + $pole}] [expr {$cminv * $charge}]]
    }
    set squares {0.0 0.0 0.0}
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a ta vca pa ea
        lassign $b tb vcb pb eb
        set dt [expr {$tb - $ta}]
        lset squares 0 [expr {[lindex $squares 0] + 0.5 * $dt * ($vca ** 2 + $vcb ** 2)}]
        lset squares 1 [expr {[lindex $squares 1] + 0.5 * $dt * (($vca - $pa) ** 2 + ($vcb - $pb) ** 2)}]
        lset squares 2 [expr {[lindex $squares 2] + 0.5 * $dt * (($vca - $ea) ** 2 + ($vcb - $eb) ** 2)}]
    }
    lassign $squares signal error eq11
    if {$signal <= 0} {
        error "v_c is zero throughout the fifth period"
    }
    dict create rms_err_pct [expr {100 * sqrt($error / $signal)}] \
        rms_eq11_pct [expr {100 * sqrt($eq11 / $signal)}] \
        parts [parts $points [lmap t $ts {loop::at $times $q $t}] [lmap t $ts {loop::at $times [dict get $data iin] $t}]]
}

# Parts of the error of the prediction with the pole carried, for the study:
# the error e = v_c - prediction is fitted by least squares, weighted by the
# trapezoid rule, as a q + b i_in + c. scale_pct is the rms of a q, in phase
# with the memcapacitive voltage (a C_M^-1 off by a factor), quadrature_pct
# that of b i_in (a resistive term left in v_c), offset_pct that of c and
# rest_pct what remains (distortion within the period), each as a share of
# the rms of v_c. Over whole periods q and i_in are nearly orthogonal, so the
# parts add up in squares to rms_err_pct.
proc agreement::parts {points charges currents} {
    set matrix {{0.0 0.0 0.0} {0.0 0.0 0.0} {0.0 0.0 0.0}}
    set vector {0.0 0.0 0.0}
    set weights {}
    set count [llength $points]
    for {set j 0} {$j < $count} {incr j} {
        set before [expr {$j > 0 ? [lindex $points $j-1 0] : [lindex $points $j 0]}]
        set after [expr {$j < $count - 1 ? [lindex $points $j+1 0] : [lindex $points $j 0]}]
        lappend weights [expr {0.5 * ($after - $before)}]
    }
    set signal 0.0
    foreach point $points q $charges i $currents w $weights {
        lassign $point t vc prediction
        set e [expr {$vc - $prediction}]
        set basis [list $q $i 1.0]
        for {set r 0} {$r < 3} {incr r} {
            for {set c 0} {$c < 3} {incr c} {
                lset matrix $r $c [expr {[lindex $matrix $r $c] + $w * [lindex $basis $r] * [lindex $basis $c]}]
            }
            lset vector $r [expr {[lindex $vector $r] + $w * [lindex $basis $r] * $e}]
        }
        set signal [expr {$signal + $w * $vc ** 2}]
    }
    lassign [solve $matrix $vector] a b c
    set sums {0.0 0.0 0.0 0.0}
    foreach point $points q $charges i $currents w $weights {
        lassign $point t vc prediction
        set e [expr {$vc - $prediction}]
        set terms [list [expr {$a * $q}] [expr {$b * $i}] $c [expr {$e - $a * $q - $b * $i - $c}]]
        for {set k 0} {$k < 4} {incr k} {
            lset sums $k [expr {[lindex $sums $k] + $w * [lindex $terms $k] ** 2}]
        }
    }
    set shares [lmap sum $sums {expr {100 * sqrt($sum / $signal)}}]
    dict create scale_pct [lindex $shares 0] quadrature_pct [lindex $shares 1] \
        offset_pct [lindex $shares 2] rest_pct [lindex $shares 3] \
        a_per_pf [expr {$a * 1e-12}] b_ohm $b c_mv [expr {$c * 1e3}]
}

# Solve a small linear system by Gaussian elimination with pivoting
proc agreement::solve {matrix vector} {
    set n [llength $vector]
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set r [expr {$k + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $matrix $r $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $r
            }
        }
        if {[lindex $matrix $pivot $k] == 0} {
            error "the parts of the error cannot be separated: singular system"
        }
        if {$pivot != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $row
            set value [lindex $vector $k]
            lset vector $k [lindex $vector $pivot]
            lset vector $pivot $value
        }
        for {set r [expr {$k + 1}]} {$r < $n} {incr r} {
            set factor [expr {[lindex $matrix $r $k] / [lindex $matrix $k $k]}]
            for {set c $k} {$c < $n} {incr c} {
                lset matrix $r $c [expr {[lindex $matrix $r $c] - $factor * [lindex $matrix $k $c]}]
            }
            lset vector $r [expr {[lindex $vector $r] - $factor * [lindex $vector $k]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        set sum [lindex $vector $k]
        for {set c [expr {$k + 1}]} {$c < $n} {incr c} {
            set sum [expr {$sum - [lindex $matrix $k $c] * [lindex $x $c]}]
        }
        lset x $k [expr {$sum / [lindex $matrix $k $k]}]
    }
    return $x
}

# Print the figures of both ends of a run folder for a corner of the fit.
# An end that the loop bench voids gives no rms_err_pct, and the run fails
# after every figure that could be taken is printed.
proc agreement::report {dir corner} {
    variable root
    variable spec_path
    set row [row $corner]
    set stimulus [predict::stimulus [spec::design [file join $root $spec_path]]]
    set ends {}
    foreach end {low high} {
        set data [loop::load [file join $dir loop_$end.dat]]
        dict set ends $end [list [figures $data $row $stimulus $end] [loop::void [loop::figures $data]]]
    }
    set voided {}
    dict for {end pair} $ends {
        lassign $pair figures reason
        puts [format "rms_err_%s_pct = %.6g" $end [dict get $figures rms_err_pct]]
        puts [format "rms_eq11_%s_pct = %.6g" $end [dict get $figures rms_eq11_pct]]
        foreach part {scale quadrature offset rest} {
            puts [format "err_%s_%s_pct = %.6g" $part $end [dict get $figures parts ${part}_pct]]
        }
        if {$reason ne ""} {
            lappend voided "$end end: $reason"
            continue
        }
        puts [format "rms_err_pct = %.6g" [dict get $figures rms_err_pct]]
    }
    if {[llength $voided]} {
        error "no figure: [join $voided {; }]"
    }
}

# Run the loop bench's deck in the run folder on signoff's header and
# netlist, then report
proc agreement::command {} {
    variable root
    lassign [post::command_env] dir header netlist
    if {![info exists ::env(SIGNOFF_CORNER)]} {
        error "SIGNOFF_CORNER is not set"
    }
    post::run_deck $root benches/loop.sp $dir agreement "* agreement: the loop bench's deck" $header $netlist
    report $dir $::env(SIGNOFF_CORNER)
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 2} {
        if {[catch {agreement::report {*}$argv} message]} {
            puts stderr "agreement: $message"
            exit 1
        }
    } elseif {![llength $argv]} {
        if {[catch {agreement::command} message]} {
            puts stderr "agreement: $message"
            exit 1
        }
    } else {
        puts stderr "usage: tclsh benches/agreement.tcl [FOLDER CORNER]"
        exit 2
    }
    exit 0
}
