# Eq. 4 fit of the VDTA at each corner

source [file join [file dirname [file normalize [info script]]] number.tcl]
source [file join [file dirname [file normalize [info script]]] spec.tcl]

namespace eval fit {
    # columns of fit.csv, one row for each corner
    variable columns {
        corner process vdd temp
        vbf0_v vbf_low_v vbf_high_v vbs_low_v vbs_high_v
        kf_ms_per_v vtpf_v gmf_rms_pct ks_ms_per_v vtps_v gms_rms_pct
        gmf0_ms gms_low_ms gms_high_ms
        beta_f beta_s_low beta_s_high beta_b_low beta_b_high
        span_s_low_v span_s_high_v rport_ohm fp_mhz
    }
    # columns that hold text, not numbers
    variable words {corner process}

    # share of g_mS at v_z = 0 that bounds the second cell's input range,
    # as the linear span rows of the loop take it
    variable span_share 0.1

    # corner sections of the kit's combined library
    variable processes {tt ss ff sf fs}
}

proc fit::kit {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        return $::env(PDK_ROOT)
    }
    return /opt/pdk
}

proc fit::library {} {
    file join [kit] sky130A libs.tech combined sky130.lib.spice
}

# Corners of a limits file as dicts of name, process, vdd and temp
proc fit::corners {path} {
    variable processes
    set limits [spec::read $path]
    if {![dict exists $limits corner] || ![llength [dict get $limits corner]]} {
        error "$path has no \[\[corner\]\] tables"
    }
    set corners {}
    set names {}
    foreach table [dict get $limits corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $table $key]} {
                error "$path: a corner has no $key"
            }
        }
        set name [dict get $table name]
        if {![regexp {^\w+$} $name]} {
            error "$path: corner name '$name' is not a single word"
        }
        if {$name in $names} {
            error "$path: corner $name is given twice"
        }
        lappend names $name
        set process [dict get $table process]
        if {$process ni $processes} {
            error "$path: corner $name names process '$process', which is not one of $processes in the kit's library"
        }
        set vdd [number::real [dict get $table vdd] "$path: vdd of corner $name"]
        set temp [number::real [dict get $table temp] "$path: temp of corner $name"]
        if {$vdd <= 0 || $vdd > 3.6} {
            error "$path: vdd of corner $name is $vdd V, outside 0 to 3.6 V"
        }
        if {$temp < -100 || $temp > 200} {
            error "$path: temp of corner $name is $temp C, outside -100 to 200 C"
        }
        lappend corners [dict create name $name process $process vdd $vdd temp $temp]
    }
    return $corners
}

# The deck of one corner
#
# V_BF is V_BF0 from its replica plus a shift, and V_BS is taken between the
# gate voltages of two replicas at the ends of its range, so that every point
# follows the replicas at each corner. The control script is written out
# point by point: ngspice loses its own vectors between analyses.
proc fit::deck {corner settings netlist bias} {
    set lib [library]
    set frequency [expr {[dict get $settings frequency_khz] * 1e3}]
    set lines [list \
        "* mobcap-sizer fit, corner [dict get $corner name]" \
        ".lib $lib [dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]" \
        ".include $netlist" \
        ".include $bias" \
        "" \
        "* split supplies about ground" \
        "vdd vdd 0 {vdd/2}" \
        "vss vss 0 {-vdd/2}" \
        "" \
        "* V_BF0, both V_BS ends and the mirror bias from replica fingers" \
        "xrepf vbf0 vbf0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={rep_w} l={rep_l}" \
        "irepf vbf0 vss {ibf}" \
        "xrepl vbsl vbsl vdd vdd sky130_fd_pr__pfet_01v8_lvt w={rep_w} l={rep_l}" \
        "irepl vbsl vss {ibs_low}" \
        "xreph vbsh vbsh vdd vdd sky130_fd_pr__pfet_01v8_lvt w={rep_w} l={rep_l}" \
        "ireph vbsh vss {ibs_high}" \
        "xrepm vbm vbm vdd vdd sky130_fd_pr__pfet_01v8_lvt w={rep_w} l={rep_l}" \
        "irepm vbm vss {ibm}" \
        "" \
        "* swept biases" \
        "vshift vbf vbf0 0" \
        "vshare share 0 0" \
        "bvbs vbs 0 v = v(vbsl) + v(share) * (v(vbsh) - v(vbsl))" \
        "" \
        "* inputs and outputs at ground" \
        "vp p 0 dc 0 ac 0" \
        "vn n 0 0" \
        "vz z 0 dc 0 ac 0" \
        "vzc zc 0 0" \
        "vxp xp 0 0" \
        "vxa xa 0 0" \
        "vxb xb 0 0" \
        "xdut p n z zc xp xa xb vbf vbs vbm 0 vdd vss vdta" \
        "" \
        "* the input port in the direct-mode wiring, with Z and copy B held" \
        "iport 0 in dc 0 ac 0" \
        "vzport zport 0 0" \
        "vxbport xbport 0 0" \
        "xport in 0 zport in in zport xbport vbf0 vbsl vbm 0 vdd vss vdta" \
        "" \
        ".control" \
        "op" \
        "echo bias \$&v(vbf0) \$&v(vbsl) \$&v(vbsh)"]

    # first cell: drive P, read zc and z over the V_BF sweep
    lappend lines "alter vp acmag = 1"
    foreach shift [shifts $settings] {
        lappend lines "alter vshift dc = $shift" "ac lin 1 $frequency $frequency" \
            "let gf = -real(i(vzc))" "let gz = real(i(vz))" \
            "echo fpoint $shift \$&gf \$&gz"
    }
    lappend lines "alter vshift dc = 0" "alter vp acmag = 0"

    # second cell: drive Z, read x+ and both copies over the V_BS range
    lappend lines "alter vz acmag = 1"
    foreach share [shares $settings] {
        lappend lines "alter vshare dc = $share" "ac lin 1 $frequency $frequency" \
            "let gs = real(i(vxp))" "let ga = -real(i(vxa))" "let gb = -real(i(vxb))" \
            "echo spoint $share \$&gs \$&ga \$&gb"
    }

    # second cell's input range at both V_BS ends
    foreach end {0 1} {
        lappend lines "alter vshare dc = $end"
        foreach level [levels $settings] {
            lappend lines "alter vz dc = $level" "ac lin 1 $frequency $frequency" \
                "let gs = real(i(vxp))" "echo zpoint $end $level \$&gs"
        }
    }
    lappend lines "alter vshare dc = 0" "alter vz dc = 0" "alter vz acmag = 0"

    # input port at the stimulus frequency: its series impedance
    set stimulus [expr {[dict get $settings stimulus_mhz] * 1e6}]
    lappend lines "alter iport acmag = 1" "ac lin 1 $stimulus $stimulus" \
        "let zr = real(v(in))" "let zi = imag(v(in))" "echo ppoint \$&zr \$&zi"
    lappend lines "echo done" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Shifts of V_BF from V_BF0, shares of the V_BS range and v_z levels
proc fit::shifts {settings} {
    set count [dict get $settings vbf_points]
    set swing [dict get $settings vbf_swing_v]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [format %.6g [expr {$count == 1 ? 0.0 : -$swing + 2.0 * $swing * $index / ($count - 1)}]]
    }
    return $values
}

proc fit::shares {settings} {
    set count [dict get $settings vbs_points]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [format %.6g [expr {$count == 1 ? 0.0 : double($index) / ($count - 1)}]]
    }
    return $values
}

proc fit::levels {settings} {
    set steps [dict get $settings vz_steps]
    set step [dict get $settings vz_step_v]
    set values {}
    for {set index -$steps} {$index <= $steps} {incr index} {
        lappend values [format %.6g [expr {$index * $step}]]
    }
    return $values
}

# Run the decks of every corner, at most jobs at a time; returns a dict of
# corner name and ngspice output. Each run has its own folder and one thread.
proc fit::run {corners settings netlist bias folder jobs} {
    foreach path [list $netlist $bias] {
        if {![file readable $path]} {
            error "$path is missing"
        }
    }
    set decks [dict create]
    foreach corner $corners {
        dict set decks [dict get $corner name] \
            [deck $corner $settings [file normalize $netlist] [file normalize $bias]]
    }
    run_decks $decks $folder $jobs fit
}

# Run a set of decks, keyed by name, at most jobs at a time, each in a
# folder of its own under folder and with one thread; returns a dict of name
# and ngspice output. A deck may write data files into the folder that its
# name gives under folder. Any run that fails or reports an error fails the
# set, with every failure named.
proc fit::run_decks {decks folder jobs step} {
    variable state
    if {![file readable [library]]} {
        error "[library] is missing"
    }
    if {[catch {exec which ngspice}]} {
        error "ngspice is not on PATH"
    }
    array unset state
    set state(queue) [dict keys $decks]
    set state(decks) $decks
    set state(step) $step
    set state(running) 0
    set state(done) 0
    set state(total) [dict size $decks]
    set state(outputs) [dict create]
    set state(failures) {}
    set state(folder) [file normalize $folder]
    while {[llength $state(queue)] || $state(running)} {
        while {$state(running) < $jobs && [llength $state(queue)]} {
            set state(queue) [lassign $state(queue) name]
            start $name
        }
        vwait [namespace current]::state(done)
    }
    if {[llength $state(failures)]} {
        error [join $state(failures) \n]
    }
    return $state(outputs)
}

# Start one deck's ngspice run in its own folder
proc fit::start {name} {
    variable state
    set folder [file join $state(folder) $name]
    file delete -force $folder
    file mkdir [file join $folder init]
    set fh [open [file join $folder init .spiceinit] w]
    puts $fh "set num_threads=1"
    puts $fh "set ngbehavior=hsa"
    puts $fh "set ng_nomodcheck"
    close $fh
    set fh [open [file join $folder run.sp] w]
    puts -nonewline $fh [dict get $state(decks) $name]
    close $fh

    set saved [array get ::env SPICE_USERINIT_DIR]
    set ::env(SPICE_USERINIT_DIR) [file join $folder init]
    try {
        set chan [open [list | ngspice -b [file join $folder run.sp] 2>@1] r]
    } finally {
        unset ::env(SPICE_USERINIT_DIR)
        array set ::env $saved
    }
    fconfigure $chan -blocking 0
    set state(text,$name) ""
    set state(started,$name) [clock milliseconds]
    incr state(running)
    fileevent $chan readable [list [namespace current]::collect $chan $name $folder]
}

# Gather one run's output; at its end, check it and count the run done
proc fit::collect {chan name folder} {
    variable state
    append state(text,$name) [read $chan]
    if {![eof $chan]} {
        return
    }
    fconfigure $chan -blocking 1
    set code [catch {close $chan} message]
    set output $state(text,$name)
    set fh [open [file join $folder run.log] w]
    puts -nonewline $fh $output
    close $fh
    set seconds [expr {([clock milliseconds] - $state(started,$name)) / 1000.0}]
    set log [file join $folder run.log]
    if {$code} {
        lappend state(failures) "ngspice failed at corner $name; see $log"
    } elseif {[regexp -line {^.*(Error|error:|aborted|no such vector|singular|Timestep too small).*$} $output line]} {
        lappend state(failures) "ngspice reported '[string trim $line]' at corner $name; see $log"
    } else {
        dict set state(outputs) $name $output
    }
    incr state(running) -1
    incr state(done)
    puts [format "mobcap-sizer: %s corner %s finished in %.1f s (%d of %d)" $state(step) $name $seconds $state(done) $state(total)]
}

# The echoed points of one run as a dict: bias, f, s, z0 and z1
#
# Every point the deck asks for must come back exactly once, in order, with
# numbers in every field, and the run must reach its end.
proc fit::parse {output settings where} {
    set expected [list bias {{} 3}]
    foreach shift [shifts $settings] {
        lappend expected fpoint [list $shift 2]
    }
    foreach share [shares $settings] {
        lappend expected spoint [list $share 3]
    }
    foreach end {0 1} {
        foreach level [levels $settings] {
            lappend expected zpoint [list "$end $level" 1]
        }
    }
    lappend expected ppoint {{} 2}
    set found {}
    foreach line [split $output \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] in {bias fpoint spoint zpoint ppoint done}} {
            lappend found $fields
        }
    }
    if {[lindex $found end] ne "done"} {
        error "$where: the run stopped before its end"
    }
    set found [lrange $found 0 end-1]
    if {[llength $found] != [llength $expected] / 2} {
        error "$where: [llength $found] points came back, [expr {[llength $expected] / 2}] were asked for"
    }
    set result [dict create bias {} f {} s {} z0 {} z1 {} port {}]
    set index 0
    foreach {kind key} $expected {
        lassign $key label count
        set fields [lindex $found $index]
        incr index
        set head [lrange $fields 0 [llength $label]]
        if {$head ne [concat $kind $label]} {
            error "$where: expected the point '[concat $kind $label]', got '[join $fields]'"
        }
        set values [lrange $fields [expr {[llength $label] + 1}] end]
        if {[llength $values] != $count} {
            error "$where: '[join $fields]' holds [llength $values] values, not $count"
        }
        set numbers {}
        foreach value $values {
            lappend numbers [number::real $value "$where: a value of '[join $fields]'"]
        }
        switch $kind {
            bias {dict set result bias $numbers}
            fpoint {dict lappend result f [concat $label $numbers]}
            spoint {dict lappend result s [concat $label $numbers]}
            zpoint {dict lappend result z[lindex $label 0] [concat [lindex $label 1] $numbers]}
            ppoint {dict set result port $numbers}
        }
    }
    return $result
}

# Least-squares line through points: slope, intercept and rms residual
proc fit::line {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "[llength $xs] x values against [llength $ys] y values"
    }
    if {$count < 3} {
        error "$count points are too few for a line with a residual"
    }
    set mx 0.0
    set my 0.0
    foreach x $xs y $ys {
        set mx [expr {$mx + $x / $count}]
        set my [expr {$my + $y / $count}]
    }
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx <= 0} {
        error "the points share one x value"
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$my - $slope * $mx}]
    set squares 0.0
    foreach x $xs y $ys {
        set squares [expr {$squares + ($y - $intercept - $slope * $x) ** 2}]
    }
    return [list $slope $intercept [expr {sqrt($squares / $count)}]]
}

# Eq. 4 of a PMOS tail, g = K (V_DD - V - |V_Tp|), through points of g
# against the gate voltage: K, |V_Tp| and the rms residual in % of the mean g
proc fit::eq4 {xs ys vdd_rail what} {
    lassign [line $xs $ys] slope intercept rms
    if {$slope >= 0} {
        error "$what does not fall as its gate voltage rises (slope [format %.4g $slope] per V), so Eq. 4 of a PMOS tail does not hold"
    }
    set k [expr {-$slope}]
    set mean 0.0
    foreach y $ys {
        set mean [expr {$mean + $y / [llength $ys]}]
    }
    if {$mean <= 0} {
        error "$what has a mean of [format %.4g $mean], not above 0"
    }
    list $k [expr {$vdd_rail - $intercept / $k}] [expr {100.0 * $rms / $mean}]
}

# The second cell's input range: the narrower side of the v_z interval about
# 0 V over which g_mS stays within the share of its value at 0 V. A side that
# stays inside to the sweep's end counts as the sweep's end.
proc fit::span {levels gains share} {
    set origin [lsearch -exact -real $levels 0.0]
    if {$origin < 0} {
        error "the v_z levels do not hold 0 V"
    }
    set g0 [lindex $gains $origin]
    if {$g0 <= 0} {
        error "g_mS at v_z = 0 is [format %.4g $g0], not above 0"
    }
    set sides {}
    foreach step {-1 1} {
        set side [expr {abs([lindex $levels [expr {$step < 0 ? 0 : "end"}]])}]
        for {set index $origin} {$index + $step >= 0 && $index + $step < [llength $levels]} {incr index $step} {
            set next [expr {$index + $step}]
            set e1 [expr {abs([lindex $gains $index] / $g0 - 1)}]
            set e2 [expr {abs([lindex $gains $next] / $g0 - 1)}]
            if {$e2 > $share} {
                set x1 [lindex $levels $index]
                set x2 [lindex $levels $next]
                set side [expr {abs($x1 + ($x2 - $x1) * ($share - $e1) / ($e2 - $e1))}]
                break
            }
        }
        lappend sides $side
    }
    tcl::mathfunc::min {*}$sides
}

# The fit.csv row of one corner from its parsed points
proc fit::constants {corner points settings design} {
    variable span_share
    set name [dict get $corner name]
    set rail [expr {[dict get $corner vdd] / 2.0}]
    set m [dict get $design mirror m]
    set k [dict get $design mirror k]
    lassign [dict get $points bias] vbf0 vbsl vbsh

    # g_mF against V_BF, and the tracking of z at V_BF0
    set xs {}
    set ys {}
    foreach point [dict get $points f] {
        lassign $point shift gf gz
        lappend xs [expr {$vbf0 + $shift}]
        lappend ys $gf
        if {$shift == 0} {
            set gmf0 $gf
            set zf $gz
        }
    }
    if {![info exists gmf0]} {
        error "corner $name: the V_BF sweep has no point at V_BF0"
    }
    lassign [eq4 $xs $ys $rail "g_mF at corner $name"] kf vtpf rmsf
    set vbf_low [tcl::mathfunc::min {*}$xs]
    set vbf_high [tcl::mathfunc::max {*}$xs]

    # g_mS against V_BS, and the copies at both ends
    set xs {}
    set ys {}
    set ends {}
    foreach point [dict get $points s] {
        lassign $point share gs ga gb
        lappend xs [expr {$vbsl + $share * ($vbsh - $vbsl)}]
        lappend ys $gs
        if {$share == 0} {
            dict set ends low [list $gs $ga $gb]
        } elseif {$share == 1} {
            dict set ends high [list $gs $ga $gb]
        }
    }
    foreach end {low high} {
        if {![dict exists $ends $end]} {
            error "corner $name: the V_BS sweep has no point at its $end end"
        }
    }
    lassign [eq4 $xs $ys $rail "g_mS at corner $name"] ks vtps rmss

    set row [dict create corner $name process [dict get $corner process] \
        vdd [dict get $corner vdd] temp [dict get $corner temp] \
        vbf0_v $vbf0 vbf_low_v $vbf_low vbf_high_v $vbf_high vbs_low_v $vbsl vbs_high_v $vbsh \
        kf_ms_per_v [expr {$kf * 1e3}] vtpf_v $vtpf gmf_rms_pct $rmsf \
        ks_ms_per_v [expr {$ks * 1e3}] vtps_v $vtps gms_rms_pct $rmss \
        gmf0_ms [expr {$gmf0 * 1e3}] beta_f [tracking $zf $gmf0 [expr {1.0 / $m}] "z against zc/m" $name]]
    foreach end {low high} {
        lassign [dict get $ends $end] gs ga gb
        dict set row gms_${end}_ms [expr {$gs * 1e3}]
        dict set row beta_s_$end [tracking $ga $gs [expr {1.0 / $m}] "copy A against x+/m at the $end V_BS end" $name]
        dict set row beta_b_$end [tracking $gb $gs $k "copy B against k x+ at the $end V_BS end" $name]
    }
    foreach end {0 1} word {low high} {
        set levels {}
        set gains {}
        foreach point [dict get $points z$end] {
            lassign $point level gain
            lappend levels $level
            lappend gains $gain
        }
        dict set row span_s_${word}_v [span $levels $gains $span_share]
    }

    # the first cell's pole: the port's series impedance at the stimulus
    # frequency is R + j omega L with L = 1/(2 pi f_p g_mF), R = 1/g_mF,
    # so f_p = f R/X; the port's capacitance is inside X
    lassign [dict get $points port] resistance reactance
    if {$resistance <= 0 || $reactance <= 0} {
        error [format "corner %s: the input port reads %.4g + j%.4g ohm at %g MHz, not a resistance with an inductive part" \
            $name $resistance $reactance [dict get $settings stimulus_mhz]]
    }
    dict set row rport_ohm $resistance
    dict set row fp_mhz [expr {[dict get $settings stimulus_mhz] * $resistance / $reactance}]
    return $row
}

# Tracking of a scaled output against its ratio of the full-scale one
proc fit::tracking {scaled full ratio what name} {
    if {$full <= 0} {
        error "corner $name: the full-scale output of $what carries [format %.4g $full] S, not above 0"
    }
    set beta [expr {$scaled / ($ratio * $full)}]
    if {$beta <= 0} {
        error "corner $name: $what is [format %.4g $beta], so the copy has the wrong sense"
    }
    return $beta
}

# Text of fit.csv from the rows
proc fit::text {rows origin} {
    variable columns
    variable words
    table fit $origin $columns $words $rows
}

# Text of a csv file of a step, with a first line naming its generator;
# numbers keep six digits unless told
proc fit::table {step origin columns words rows {digits 6}} {
    set lines [list "# Generated by bin/mobcap-sizer $step from $origin; do not edit." [join $columns ,]]
    foreach row $rows {
        set fields {}
        foreach column $columns {
            set value [dict get $row $column]
            lappend fields [expr {$column in $words ? $value : [format %.${digits}g $value]}]
        }
        lappend lines [join $fields ,]
    }
    return "[join $lines \n]\n"
}

# Text of the measured points beside the fit, for the tool guide's picture
proc fit::points_text {corners outputs settings origin} {
    set lines [list "# Generated by bin/mobcap-sizer fit from $origin; do not edit." "corner,gm,bias_v,g_ms"]
    foreach corner $corners {
        set name [dict get $corner name]
        set points [parse [dict get $outputs $name] $settings "corner $name"]
        lassign [dict get $points bias] vbf0 vbsl vbsh
        foreach point [dict get $points f] {
            lassign $point shift gf
            lappend lines [format "%s,gmf,%.6g,%.6g" $name [expr {$vbf0 + $shift}] [expr {$gf * 1e3}]]
        }
        foreach point [dict get $points s] {
            lassign $point share gs
            lappend lines [format "%s,gms,%.6g,%.6g" $name [expr {$vbsl + $share * ($vbsh - $vbsl)}] [expr {$gs * 1e3}]]
        }
    }
    return "[join $lines \n]\n"
}

# One line of a generated table as a dict of its columns; a field count
# other than the header's, a word column that is not one word and a number
# that is not finite all raise an error naming the line
proc fit::row {path number line columns words} {
    set fields [split $line ,]
    if {[llength $fields] != [llength $columns]} {
        error "$path line $number holds [llength $fields] fields, not [llength $columns]"
    }
    set row [dict create]
    foreach column $columns field $fields {
        if {$column in $words} {
            if {![regexp {^\w+$} $field]} {
                error "$path line $number: $column '$field' is not a single word"
            }
            dict set row $column $field
        } else {
            dict set row $column [number::real $field "$path line $number: $column"]
        }
    }
    return $row
}

# Read fit.csv back as a list of row dicts
#
# A missing or empty file, a first line that does not name the generator, a
# header other than the columns, a row of another length, a repeated corner
# and a field that is not a finite number all raise an error.
proc fit::load {path} {
    variable columns
    variable words
    if {![file readable $path]} {
        error "fit file $path is missing"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set lines [split [string trimright $text \n] \n]
    if {[string trim $text] eq ""} {
        error "fit file $path is empty"
    }
    if {![string match "# Generated by bin/mobcap-sizer fit *" [lindex $lines 0]]} {
        error "$path line 1 does not name bin/mobcap-sizer fit as its generator"
    }
    if {[lindex $lines 1] ne [join $columns ,]} {
        error "$path line 2 is not the header of fit.csv"
    }
    set rows {}
    set names {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set row [row $path $number $line $columns $words]
        if {[dict get $row corner] in $names} {
            error "$path line $number: corner [dict get $row corner] is given twice"
        }
        lappend names [dict get $row corner]
        lappend rows $row
    }
    if {![llength $rows]} {
        error "fit file $path holds no corner"
    }
    return $rows
}

# The row of one corner of a fit file; errors name the file as shown
proc fit::corner_row {path shown corner} {
    foreach row [load $path] {
        if {[dict get $row corner] eq $corner} {
            return $row
        }
    }
    error "$shown holds no corner '$corner'"
}
