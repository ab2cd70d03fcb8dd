# reset: the memcap top after a power-up with RESET held, from the data of benches/reset.sp
#
# The deck writes reset_low.dat and reset_high.dat in its run folder, one
# for each end of the V_BS range, each vector against time: v(IN), the pin
# current into IN, V_C2, the V_BF0 buffer's output, and as constant vectors
# the release time, the start of the small input and the period. For each
# end it prints:
#   c2_ripple_END_mv   V_C2's peak-to-peak over the quiet window, the last
#                      window_s before the input starts (RESET held)
#   vc2_offset_END_mv  the mean of V_C2 - V_BF0 over that window
#   cm_END_pf          C_M from the phasors at the stimulus frequency of
#                      v(IN) and the pin current over the first three
#                      periods after release, with the first cell's series
#                      inductance of the committed fit removed as the tuning
#                      bench does
# then c2_ripple_mv (the larger), vc2_offset_mv (the larger magnitude) and
# cm_ratio, the high-end C_M over the low. A C_M that is not capacitive
# stops the run after the other figures are printed. By hand:
#   tclsh benches/reset.tcl FOLDER CORNER

set here [file dirname [file normalize [info script]]]
source [file join $here loop.tcl]
source [file join $here tuning.tcl]

namespace eval reset {
    # vectors of each data file
    variable vectors {vin iin vc2 vb0 release start period}
    # the quiet window before the input starts, in s
    variable window_s 2e-6
    # periods after release over which C_M is read
    variable periods 3
    # fewest samples in one period of the C_M read
    variable least_points 20
}

# The vectors of one data file as a dict of lists, with the time under
# "time" and each constant vector reduced to its value
proc reset::load {path} {
    variable vectors
    loop::read_vectors $path $vectors {release start period}
}

# Phasor of a sampled vector at angular frequency omega over t0 to t1, by
# the trapezoid rule, as {real imaginary}: (2/(t1 - t0)) times the integral
# of v(t) exp(-j omega t)
proc reset::phasor {times values omega t0 t1} {
    lassign [loop::slice $times $values $t0 $t1] ts vs
    set re 0.0
    set im 0.0
    foreach ta [lrange $ts 0 end-1] tb [lrange $ts 1 end] va [lrange $vs 0 end-1] vb [lrange $vs 1 end] {
        set dt [expr {$tb - $ta}]
        set re [expr {$re + 0.5 * $dt * ($va * cos($omega * $ta) + $vb * cos($omega * $tb))}]
        set im [expr {$im - 0.5 * $dt * ($va * sin($omega * $ta) + $vb * sin($omega * $tb))}]
    }
    set scale [expr {2.0 / ($t1 - $t0)}]
    list [expr {$re * $scale}] [expr {$im * $scale}]
}

# Figures of one end from its data dict:
# c2_ripple_mv, vc2_offset_mv, and the input impedance r_ohm and x_ohm over
# the read
proc reset::figures {data} {
    variable window_s
    variable periods
    variable least_points
    set times [dict get $data time]
    set start [dict get $data start]
    set release [dict get $data release]
    set period [dict get $data period]
    if {$start - $window_s < [lindex $times 0] || $release <= $start} {
        error [format "the quiet window of %g s before the input's start at %g s, or the release at %g s after it, does not fit the data" \
            $window_s $start $release]
    }
    lassign [loop::slice $times [dict get $data vc2] [expr {$start - $window_s}] $start] ts vc2s
    if {[llength $ts] < $least_points} {
        error "only [llength $ts] points in the quiet window"
    }
    set high [tcl::mathfunc::max {*}$vc2s]
    set low [tcl::mathfunc::min {*}$vc2s]
    set offsets [lmap vc2 [dict get $data vc2] vb0 [dict get $data vb0] {expr {$vc2 - $vb0}}]
    set offset [loop::mean $times $offsets [expr {$start - $window_s}] $start]

    set t1 [expr {$release + $periods * $period}]
    lassign [loop::slice $times [dict get $data vin] $release $t1] ts
    if {[llength $ts] < $least_points * $periods} {
        error "only [llength $ts] points in the $periods periods after release"
    }
    set omega [expr {2 * $predict::pi / $period}]
    lassign [phasor $times [dict get $data vin] $omega $release $t1] vr vi
    lassign [phasor $times [dict get $data iin] $omega $release $t1] ir ii
    set magnitude [expr {$ir * $ir + $ii * $ii}]
    if {$magnitude == 0} {
        error "the pin current has no component at the stimulus frequency after release"
    }
    dict create c2_ripple_mv [expr {1e3 * ($high - $low)}] vc2_offset_mv [expr {1e3 * $offset}] \
        r_ohm [expr {($vr * $ir + $vi * $ii) / $magnitude}] x_ohm [expr {($vi * $ir - $vr * $ii) / $magnitude}] \
        f_hz [expr {1.0 / $period}]
}

# Print the figures of both ends of a run folder for a corner of the fit
proc reset::report {dir {corner ""}} {
    set inductance [tuning::inductance [tuning::fit_row $corner]]
    set ends {}
    foreach end {low high} {
        dict set ends $end [figures [load [file join $dir reset_$end.dat]]]
    }
    set ripple ""
    set offset ""
    dict for {end figures} $ends {
        puts [format "c2_ripple_%s_mv = %.6g" $end [dict get $figures c2_ripple_mv]]
        puts [format "vc2_offset_%s_mv = %.6g" $end [dict get $figures vc2_offset_mv]]
        if {$ripple eq "" || [dict get $figures c2_ripple_mv] > $ripple} {
            set ripple [dict get $figures c2_ripple_mv]
        }
        if {$offset eq "" || abs([dict get $figures vc2_offset_mv]) > $offset} {
            set offset [expr {abs([dict get $figures vc2_offset_mv])}]
        }
    }
    puts [format "c2_ripple_mv = %.6g" $ripple]
    puts [format "vc2_offset_mv = %.6g" $offset]
    set cms {}
    dict for {end figures} $ends {
        set cm [tuning::cm_pf [dict get $figures x_ohm] [dict get $figures f_hz] $inductance]
        puts [format "cm_%s_pf = %.6g" $end $cm]
        lappend cms $cm
    }
    puts [format "cm_ratio = %.6g" [expr {[lindex $cms 1] / [lindex $cms 0]}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    post::main reset {tclsh benches/reset.tcl [DIR [CORNER]]} 1 reset::report $argv
}
