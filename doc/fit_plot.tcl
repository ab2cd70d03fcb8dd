#!/usr/bin/env tclsh
# Picture of the Eq. 4 fit for the tool guide

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tool fit.tcl]

set usage "usage: tclsh doc/fit_plot.tcl FIT POINTS SVG"
if {[llength $argv] != 3} {
    puts stderr $usage
    exit 2
}
lassign $argv fit_path points_path svg_path

# Read the fit and its measured points
proc points {path} {
    if {![file readable $path]} {
        error "points file $path is missing"
    }
    set fh [open $path]
    set lines [split [string trimright [read $fh] \n] \n]
    close $fh
    if {[lindex $lines 1] ne "corner,gm,bias_v,g_ms"} {
        error "$path line 2 is not the header of fit_points.csv"
    }
    set result [dict create]
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        lassign [split $line ,] corner gm bias g
        if {[llength [split $line ,]] != 4 || $gm ni {gmf gms}} {
            error "$path line $number is not a point: '$line'"
        }
        dict lappend result $corner,$gm [list \
            [number::real $bias "$path line $number: bias_v"] [number::real $g "$path line $number: g_ms"]]
    }
    return $result
}

# Write the data blocks and the gnuplot script, then draw
proc draw {fit_path points_path svg_path} {
    set rows [fit::load $fit_path]
    set measured [points $points_path]
    set colours {#1f77b4 #d62728 #2ca02c #9467bd #ff7f0e}
    set script [list \
        "set terminal svg size 900,420 font 'sans,11' background '#ffffff'" \
        "set output '$svg_path'" \
        "set multiplot layout 1,2" \
        "set grid" \
        "set key top right" \
        "set ylabel 'g_m (mS)'"]
    foreach {gm label title} {
        gmf V_{BF} {g_{mF} (zc) against V_{BF}}
        gms V_{BS} {g_{mS} (x+) against V_{BS}}
    } {
        set plots {}
        set data {}
        set index 0
        foreach row $rows colour $colours {
            if {$row eq ""} {
                break
            }
            set corner [dict get $row corner]
            if {![dict exists $measured $corner,$gm]} {
                error "$points_path has no $gm points of corner $corner"
            }
            set block "\$${gm}_$corner"
            lappend data "$block << EOD"
            foreach point [dict get $measured $corner,$gm] {
                lappend data [join $point " "]
            }
            lappend data EOD
            set rail [expr {[dict get $row vdd] / 2.0}]
            set k [dict get $row [expr {$gm eq "gmf" ? "kf_ms_per_v" : "ks_ms_per_v"}]]
            set vt [dict get $row [expr {$gm eq "gmf" ? "vtpf_v" : "vtps_v"}]]
            set xs [lmap point [dict get $measured $corner,$gm] {lindex $point 0}]
            set low [tcl::mathfunc::min {*}$xs]
            set high [tcl::mathfunc::max {*}$xs]
            lappend plots "$block using 1:2 with points pointtype 7 pointsize 0.7 linecolor rgb '$colour' title '$corner'"
            lappend plots "\[$low:$high\] $k * ($rail - x - $vt) with lines linecolor rgb '$colour' notitle"
            incr index
        }
        lappend script {*}$data "set title '$title, points measured, lines fitted'" \
            "set xlabel '$label (V)'" "plot [join $plots {, }]"
    }
    lappend script "unset multiplot"
    set fh [open |[list gnuplot 2>@1] w]
    puts $fh [join $script \n]
    close $fh
    if {![file exists $svg_path] || [file size $svg_path] == 0} {
        error "gnuplot wrote no picture to $svg_path"
    }
}

if {[catch {draw $fit_path $points_path $svg_path} message]} {
    puts stderr "fit_plot: $message"
    exit 1
}
