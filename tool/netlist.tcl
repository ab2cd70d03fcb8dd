# VDTA netlist writer

namespace eval netlist {
    variable models {
        pfet sky130_fd_pr__pfet_01v8_lvt
        nfet sky130_fd_pr__nfet_01v8_lvt
    }
}

# Read a sizes file into a dict
proc netlist::sizes {path} {
    if {![file readable $path]} {
        error "sizes file $path is missing"
    }
    set sizes [dict create]
    set fh [open $path]
    set text [read $fh]
    close $fh
    # run the file in its own interpreter so that it can only set sizes
    set reader [interp create -safe]
    $reader eval [list set sizes $sizes]
    $reader eval $text
    set sizes [$reader eval {set sizes}]
    interp delete $reader
    foreach key {class half mirror} {
        if {![dict exists $sizes $key]} {
            error "sizes file $path has no $key entry"
        }
    }
    return $sizes
}

# One device line: name, drain gate source bulk, class, finger count
proc netlist::device {sizes name nets class fingers} {
    variable models
    if {![dict exists $sizes class $class]} {
        error "unknown device class $class"
    }
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "device $name needs a whole number of fingers, not '$fingers'"
    }
    set info [dict get $sizes class $class]
    set model [dict get $models [dict get $info model]]
    set w [expr {$fingers * [dict get $info w]}]
    return [format "X%s %s %s w=%g l=%g" $name [join $nets] $model $w [dict get $info l]]
}

# One half of an AG cell: both sides at half their fingers
proc netlist::ag_half {sizes cell} {
    set half [dict get $sizes half $cell]
    set lines [list ".subckt ag_half_$cell INP INN VB VBN VC X AP AN BP BN DP DN EP EN VDD VSS"]
    foreach {name nets class key} {
        TAILP {AP VB VDD VDD}   bias_p tail
        TAILN {AN VB VDD VDD}   bias_p tail
        REF   {VBN VB VDD VDD}  bias_p ref
        VCREF {VC VB VDD VDD}   bias_p vc
        FPP   {VSS INP AP VDD}  follow_p follow_p
        FPN   {VSS INN AN VDD}  follow_p follow_p
        FNP   {VDD INP BP VSS}  follow_n follow_n
        FNN   {VDD INN BN VSS}  follow_n follow_n
        CPP   {EP BP X X}       core_p core_p
        CPN   {EN BN X X}       core_p core_p
        CNP   {DP AP X VSS}     core_n core_n
        CNN   {DN AN X VSS}     core_n core_n
        BNP   {BP VBN VSS VSS}  bias_n bias_n
        BNN   {BN VBN VSS VSS}  bias_n bias_n
        BDIODE {VBN VBN VSS VSS} bias_n bias_n
        VCDIODE {VC VC VSS VSS} ref_n refdiode
    } {
        if {![dict exists $half $key]} {
            error "half $cell has no finger count for $key"
        }
        lappend lines [device $sizes $name $nets $class [dict get $half $key]]
    }
    lappend lines ".ends"
    return [join $lines \n]
}

# A mirror: PMOS diode, NMOS FVF sensor, and push-pull copies
#   outputs  list of port name and copy kind (full, scaled or state)
proc netlist::mirror {sizes name outputs} {
    set counts [dict get $sizes mirror]
    foreach key {diode follower fvf sink} {
        if {![dict exists $counts $key]} {
            error "the mirror sizes have no finger count for $key"
        }
    }
    set ports [list D E VB VBN VC]
    foreach {port kind} $outputs {
        lappend ports $port
    }
    set lines [list ".subckt $name [join $ports] VDD VSS"]
    lappend lines [device $sizes DP {D D VDD VDD} mirror_p [dict get $counts diode]]
    lappend lines [device $sizes DN {E Y VSS VSS} mirror_n [dict get $counts diode]]
    lappend lines [device $sizes FF {Y VC E VSS} mirror_n [dict get $counts follower]]
    lappend lines [device $sizes FVF {Y VB VDD VDD} bias_p [dict get $counts fvf]]
    lappend lines [device $sizes SINK {E VBN VSS VSS} bias_n [dict get $counts sink]]
    foreach {port kind} $outputs {
        if {![dict exists $counts $kind]} {
            error "mirror $name: unknown copy kind $kind"
        }
        set n [dict get $counts $kind]
        lappend lines [device $sizes OP$port [list $port D VDD VDD] mirror_p $n]
        lappend lines [device $sizes ON$port [list $port Y VSS VSS] mirror_n $n]
    }
    lappend lines ".ends"
    return [join $lines \n]
}

# The outputs of each of the four mirrors
proc netlist::mirrors {} {
    return {
        mirror_m  {OUT scaled}
        mirror_f  {OUT full}
        mirror_mk {OUTA scaled OUTB state}
    }
}

# The VDTA from its leaf cells, which stand in the files named
proc netlist::vdta {includes} {
    set lines {}
    foreach name $includes {
        lappend lines ".include \"$name\""
    }
    lappend lines "" ".subckt vdta P N Z ZC XP XA XB VBF VBS GND VDD VSS"
    # first cell: input on P and N, tail gate VBF
    foreach half {1 2} {
        lappend lines "XF$half P N VBF VBNF VCF XF APF ANF BPF BNF DPF DNF EPF ENF VDD VSS ag_half_f"
    }
    lappend lines "XMFP DPF EPF VBF VBNF VCF Z VDD VSS mirror_m"
    lappend lines "XMFN DNF ENF VBF VBNF VCF ZC VDD VSS mirror_f"
    # second cell: input on Z against GND, tail gate VBS
    foreach half {1 2} {
        lappend lines "XS$half Z GND VBS VBNS VCS XS APS ANS BPS BNS DPS DNS EPS ENS VDD VSS ag_half_s"
    }
    lappend lines "XMSP DPS EPS VBS VBNS VCS XP VDD VSS mirror_f"
    lappend lines "XMSN DNS ENS VBS VBNS VCS XA XB VDD VSS mirror_mk"
    lappend lines ".ends"
    return [join $lines \n]
}

# Texts of the schematic files, keyed by their path under netlist/
proc netlist::files {sizes sizes_path} {
    set note "* Generated by bin/mobcap-sizer write from $sizes_path; do not edit."
    set halves {}
    foreach cell {f s} {
        lappend halves [ag_half $sizes $cell]
    }
    set mirrors {}
    dict for {name outputs} [mirrors] {
        lappend mirrors [mirror $sizes $name $outputs]
    }
    return [dict create \
        netlist/ag_half.spice [join [list "* Half AG cells" $note \
            "* A half holds half the fingers of every device on both sides." \
            "" [join $halves \n\n]] \n]\n \
        netlist/mirror.spice [join [list "* Mirror cells" $note "" [join $mirrors \n\n]] \n]\n \
        netlist/vdta.spice [join [list "* VDTA schematic netlist" $note \
            "* Each AG cell is two instances of its half cell." \
            "" [vdta {ag_half.spice mirror.spice}]] \n]\n]
}

# Bias references that the benches feed into a replica tail finger
proc netlist::bias_text {design sizes spec_path} {
    set bias [dict get $design bias]
    set finger [dict get $sizes class bias_p]
    lassign [dict get $bias vbs_finger_ua] low high
    if {$low eq "" || $high eq "" || $low <= $high} {
        error "vbs_finger_ua must list the low-V_BS current first and the high-V_BS current second"
    }
    set lines [list \
        "* Bias references for the benches" \
        "* Generated by bin/mobcap-sizer write from $spec_path and the sizes file; do not edit." \
        [format ".param ibf=%gu ibs_low=%gu ibs_high=%gu" [dict get $bias vbf0_finger_ua] $low $high] \
        [format ".param rep_w=%g rep_l=%g" [dict get $finger w] [dict get $finger l]]]
    return "[join $lines \n]\n"
}
