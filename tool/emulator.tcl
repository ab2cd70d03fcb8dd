# Emulator netlist writer

source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval emulator {
    variable devices {
        bias_diode bias_copy bias_sink vbs_diode pbias_sink pbias_diode
        buffer_pair buffer_load buffer_tail
        invert_p invert_n switch_p switch_n
        fast_pair fast_load fast_tail fast_enable
        slow_pair slow_load slow_tail
        hold_cap hold_cap_p clamp output_pair output_load output_tail
    }
    variable mim sky130_fd_pr__cap_mim_m3_1
    variable resistor sky130_fd_pr__res_xhigh_po_0p35
    # the MiM units of a capacitor, in um, and their most
    variable mim_least 2.0
    variable mim_longest 30.0
    variable most_units 64
    # how far the drawn C1 and C2 may sit from the design inputs
    variable capacitor_tolerance 0.01
}

# Read an emulator sizes file into a dict and check it; errors name the file
# as shown
proc emulator::sizes {path {shown ""}} {
    variable devices
    variable mim_least
    variable mim_longest
    variable most_units
    variable resistor
    if {$shown eq ""} {
        set shown $path
    }
    set sizes [netlist::run_file $path $shown emulator "emulator sizes file"]
    netlist::keys $sizes {device c1 c2 tie} "the emulator dict" $shown

    # devices: model, finger size, fingers and an optional series count
    set entries [dict get $sizes device]
    netlist::keys $entries $devices "device" $shown
    foreach name $devices {
        set info [dict get $entries $name]
        set expected {model w l fingers}
        if {[dict exists $info series]} {
            lappend expected series
        }
        netlist::keys $info $expected "device $name" $shown
        set kind [dict get $info model]
        if {![dict exists $netlist::models $kind]} {
            error "$shown: device $name: model '$kind' is not one of [dict keys $netlist::models]"
        }
        set model [dict get $netlist::models $kind]
        foreach key {w l} {
            dict set sizes device $name $key [netlist::length [dict get $info $key] \
                [dict get $model ${key}_min] [dict get $model name] "device $name: $key" $shown]
        }
        foreach key {fingers series} {
            if {[dict exists $info $key]} {
                dict set sizes device $name $key [netlist::fingers [dict get $info $key] "device $name: $key" $shown]
            }
        }
    }

    # the fast integrator's enable sits between its tail and its pair, so it
    # is of the tail's kind
    set tail_model [dict get $sizes device fast_tail model]
    set enable_model [dict get $sizes device fast_enable model]
    if {$enable_model ne $tail_model} {
        error "$shown: device fast_enable: model '$enable_model' is not the model of fast_tail, '$tail_model'"
    }

    # MiM units of C1 and C2, and the tie
    foreach name {c1 c2} {
        set capacitor [dict get $sizes $name]
        netlist::keys $capacitor {w l units} $name $shown
        foreach key {w l} {
            set value [dict get $capacitor $key]
            if {![number::is_real $value] || $value < $mim_least || $value > $mim_longest} {
                error "$shown: $name: $key '$value' is not a length from $mim_least to $mim_longest um"
            }
            dict set sizes $name $key [expr {double($value)}]
        }
        set units [dict get $capacitor units]
        if {![string is integer -strict $units] || $units < 1 || $units > $most_units} {
            error "$shown: $name: units '$units' is not a count from 1 to $most_units"
        }
    }
    netlist::keys [dict get $sizes tie] {l} "tie" $shown
    dict set sizes tie l [netlist::length [dict get $sizes tie l] 0.5 $resistor "tie: l" $shown]
    return $sizes
}

# Device lines of one sized device: one for each finger, and for a series
# device a chain of fingers from drain to source through nets NAME_1 ...
proc emulator::device {sizes name label drain gate source bulk} {
    set info [dict get $sizes device $name]
    set model [dict get $netlist::models [dict get $info model] name]
    set series [expr {[dict exists $info series] ? [dict get $info series] : 1}]
    set lines {}
    for {set finger 1} {$finger <= [dict get $info fingers]} {incr finger} {
        set top $drain
        for {set step 1} {$step <= $series} {incr step} {
            set bottom [expr {$step == $series ? $source : "${label}_${finger}_$step"}]
            set tag [expr {$series == 1 ? "$finger" : "${finger}_$step"}]
            lappend lines [format "X%s_%s %s %s %s %s %s w=%g l=%g" $label $tag $top $gate \
                $bottom $bulk $model [dict get $info w] [dict get $info l]]
            set top $bottom
        }
    }
    return $lines
}

# Device lines of the input pair and mirror load of a five-transistor OTA
# whose devices are NAME_pair and NAME_load, labelled PREFIX P, N, LD and
# LO. The first input drives the pair's finger on the load's diode, the
# second the finger on the output, so the output rises with the first; the
# pair's sources meet at COMMON. An nfet pair (the pair's model in the
# sizes) has its bulk on VSS and its load on VDD, a pfet pair the other
# way round. The tail is the caller's.
proc emulator::ota {sizes name prefix inputs outputs common} {
    lassign $inputs positive negative
    lassign $outputs diode out
    set kind [dict get $sizes device ${name}_pair model]
    lassign [expr {$kind eq "nfet" ? {VSS VDD} : {VDD VSS}}] bulk rail
    list {*}[device $sizes ${name}_pair ${prefix}P $diode $positive $common $bulk] \
        {*}[device $sizes ${name}_pair ${prefix}N $out $negative $common $bulk] \
        {*}[device $sizes ${name}_load ${prefix}LD $diode $diode $rail $rail] \
        {*}[device $sizes ${name}_load ${prefix}LO $out $diode $rail $rail]
}

# Device lines of the tail NAME_tail, labelled LABEL, from COMMON to the
# rail of its model: an nfet tail to VSS biased by VBN, a pfet tail to VDD
# biased by VBP
proc emulator::tail {sizes name label common} {
    set kind [dict get $sizes device ${name}_tail model]
    lassign [expr {$kind eq "nfet" ? {VBN VSS} : {VBP VDD}}] gate rail
    device $sizes ${name}_tail $label $common $gate $rail $rail
}

# The memcap top in direct mode around the VDTA subcircuit
proc emulator::memcap {sizes} {
    variable mim
    variable resistor
    set lines [list ".subckt memcap IN VBS IBIAS RESET GND VDD VSS"]

    # IBIAS is VBM; V_BS is a current into its own diode
    lappend lines "* bias"
    lappend lines {*}[device $sizes bias_diode DM IBIAS IBIAS VDD VDD]
    lappend lines {*}[device $sizes vbs_diode DS VBS VBS VDD VDD]
    lappend lines {*}[device $sizes bias_copy PN VBN IBIAS VDD VDD]
    lappend lines {*}[device $sizes bias_sink DN VBN VBN VSS VSS]

    # direct mode: p, zc and x+ on IN; z and copy A on Z; copy B on C2, which
    # is also the first cell's tail gate
    lappend lines "* VDTA"
    lappend lines "XV IN GND Z IN IN Z C2 C2 VBS IBIAS GND VDD VSS vdta"

    lappend lines "* C1 and C2"
    foreach {name node} {c1 Z c2 C2} {
        set capacitor [dict get $sizes $name]
        for {set unit 1} {$unit <= [dict get $capacitor units]} {incr unit} {
            lappend lines [format "X%s_%d %s GND %s w=%g l=%g" [string toupper $name] $unit $node $mim \
                [dict get $capacitor w] [dict get $capacitor l]]
        }
    }

    # PMOS tail bias: an NMOS copy of VBN draws the bias current from a
    # wide PMOS diode, VBP
    lappend lines {*}[device $sizes pbias_sink DPS VBP VBN VSS VSS]
    lappend lines {*}[device $sizes pbias_diode DP VBP VBP VDD VDD]

    lappend lines "* V_BF0 buffer, PMOS inputs with a tail from VDD"
    lappend lines {*}[ota $sizes buffer B {IBIAS VB0} {BD VB0} BC]
    lappend lines {*}[tail $sizes buffer BT BC]

    lappend lines "* RESET inverter and the tie of C2 to V_BF0"
    lappend lines {*}[device $sizes invert_p IP RESETB RESET VDD VDD]
    lappend lines {*}[device $sizes invert_n IN RESETB RESET VSS VSS]
    lappend lines {*}[device $sizes switch_n TN C2 RESET T VSS]
    lappend lines {*}[device $sizes switch_p TP C2 RESETB T VDD]
    lappend lines [format "XR T VB0 VSS %s w=0.35 l=%g" $resistor [dict get $sizes tie l]]

    # the fast integrator's tail reaches its pair through an enable device
    # of the tail's kind, on RESET for an nfet and on RESETB for a pfet
    lappend lines "* Z servo: fast integrator while RESET is asserted"
    lappend lines {*}[ota $sizes fast F {C2 VB0} {FD FO} FC]
    if {[dict get $sizes device fast_tail model] eq "nfet"} {
        lappend lines {*}[device $sizes fast_enable FE FC RESET FT VSS]
    } else {
        lappend lines {*}[device $sizes fast_enable FE FC RESETB FT VDD]
    }
    lappend lines {*}[tail $sizes fast FT FT]
    lappend lines {*}[device $sizes switch_n SN FO RESET S VSS]
    lappend lines {*}[device $sizes switch_p SP FO RESETB S VDD]

    lappend lines "* Z servo: proportional stage into Z"
    lappend lines {*}[ota $sizes slow L {C2 VB0} {LD Z} LC]
    lappend lines {*}[tail $sizes slow LT LC]

    lappend lines "* Z servo: held state, its clamp and the output stage"
    lappend lines {*}[device $sizes hold_cap CS VSS S VSS VSS]
    lappend lines {*}[device $sizes hold_cap_p CP VDD S VDD VDD]
    lappend lines {*}[device $sizes clamp KU S S IBIAS VSS]
    lappend lines {*}[device $sizes clamp KD IBIAS IBIAS S VSS]
    lappend lines {*}[ota $sizes output O {S IBIAS} {OD Z} OC]
    lappend lines {*}[tail $sizes output OT OC]
    lappend lines ".ends"
    return [join $lines \n]
}

# Text of netlist/memcap.spice
proc emulator::text {sizes sizes_path emulator_path} {
    return [join [list "* Emulator schematic netlist, direct mode" \
        "* Generated by bin/mobcap-sizer write from $sizes_path and $emulator_path; do not edit." \
        ".include \"vdta.spice\"" "" [memcap $sizes]] \n]\n
}

# Nominal capacitance of C1 or C2 (name c1 or c2) in pF, from the kit's
# typical MiM constants: 2.00 fF/um^2 and 0.19 fF/um of perimeter on a plate
# 25 nm narrower each way than drawn (res_typical__cap_typical__lin.spice
# and models_resistors.spice of sky130A)
proc emulator::capacitance_pf {sizes name} {
    set capacitor [dict get $sizes $name]
    set w [expr {[dict get $capacitor w] - 0.025}]
    set l [expr {[dict get $capacitor l] - 0.025}]
    return [expr {[dict get $capacitor units] * (2.00e-3 * $w * $l + 0.19e-3 * 2 * ($w + $l))}]
}

# Stop where the drawn C1 or C2 differs from the design inputs by more than
# the tolerance
proc emulator::agree {design sizes spec_path emulator_path} {
    variable capacitor_tolerance
    foreach name {c1 c2} {
        set drawn [capacitance_pf $sizes $name]
        set wanted [dict get $design stimulus ${name}_pf]
        if {abs($drawn - $wanted) > $capacitor_tolerance * $wanted} {
            error [format "%s draws %s of %.4g pF, but %s_pf of %s is %g pF" \
                $emulator_path [string toupper $name] $drawn $name $spec_path $wanted]
        }
    }
}
