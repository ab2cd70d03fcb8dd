# VDTA netlist writer

source [file join [file dirname [file normalize [info script]]] number.tcl]

namespace eval netlist {
    # kit devices, with the least drawn width and length of each, in um
    variable models {
        pfet {name sky130_fd_pr__pfet_01v8_lvt w_min 0.42 l_min 0.35}
        nfet {name sky130_fd_pr__nfet_01v8_lvt w_min 0.42 l_min 0.15}
    }

    # bounds that no sizing of this block reaches: um per finger, fingers
    # per device
    variable longest 100
    variable most_fingers 200

    # how far m and k of the design inputs may sit from the finger ratios
    variable ratio_tolerance 1e-4

    # keys that the writer and the layout read from a sizes file
    variable classes {bias_p bias_n sink_n ref_n follow_p follow_n core_p core_n mirror_p mirror_n}
    variable half_keys {tail vc mref bias_n refdiode follow_p follow_n core_p core_n}
    variable replica_keys {feed target sense}
    variable mirror_keys {
        f {diode follower fvf sink full scaled invert}
        s {diode follower fvf sink full scaled state invert}
    }
}

# Read a sizes file into a dict; errors name the file as shown
proc netlist::sizes {path {shown ""}} {
    if {$shown eq ""} {
        set shown $path
    }
    return [check [run_file $path $shown sizes "sizes file"] $shown]
}

# Run a file of dict settings in its own interpreter, so that it can only
# set the one variable named, and return that variable; kind names the file
# in the error for a missing one
proc netlist::run_file {path shown name kind} {
    if {![file readable $path]} {
        error "$kind $shown is missing"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set reader [interp create -safe]
    try {
        $reader eval [list set $name [dict create]]
        if {[$reader eval [list catch $text message options]]} {
            set line [$reader eval {dict get $options -errorline}]
            error "$shown line $line: [$reader eval {set message}]"
        }
        return [$reader eval [list set $name]]
    } finally {
        interp delete $reader
    }
}

# Keys of a dict entry against the expected ones
proc netlist::keys {value expected where shown} {
    if {[catch {dict keys $value} found]} {
        error "$shown: $where is not a list of keys and values"
    }
    foreach key $expected {
        if {$key ni $found} {
            error "$shown: $where has no $key"
        }
    }
    foreach key $found {
        if {$key ni $expected} {
            error "$shown: $where has an unknown key $key"
        }
    }
}

# A drawn width or length in um, as a number: positive, on the 5 nm grid,
# at least the least and at most the longest
proc netlist::length {text least model where shown} {
    variable longest
    if {![number::is_real $text] || [set value [scan $text %g]] <= 0} {
        error "$shown: $where must be a positive number of um, not '$text'"
    }
    if {$value > $longest} {
        error "$shown: $where = $text um is above $longest um, more than any finger of this block"
    }
    set nm [expr {$value * 1000.0}]
    if {abs($nm - round($nm)) > 1e-6 || round($nm) % 5} {
        error "$shown: $where = $value um is off the kit's 5 nm grid"
    }
    if {round($nm) < round($least * 1000.0)} {
        error "$shown: $where = $value um is below the kit's minimum of $least um for $model"
    }
    return $value
}

# A finger count, as a decimal number from 1 to the most fingers
proc netlist::fingers {text where shown} {
    variable most_fingers
    if {[catch {number::count $text $where} count] || $count < 1} {
        error "$shown: $where must be a whole number of fingers, at least 1, not '$text'"
    }
    if {$count > $most_fingers} {
        error "$shown: $where = $text fingers is above $most_fingers, more than any device of this block"
    }
    return $count
}

# Check every entry that the writer and the layout read; returns the sizes
# with every number in its plain decimal form
proc netlist::check {sizes shown} {
    variable models
    variable classes
    variable half_keys
    variable mirror_keys
    variable replica_keys
    keys $sizes {class half mirror replica} "the sizes dict" $shown

    # device classes
    set entries [dict get $sizes class]
    keys $entries $classes "class" $shown
    foreach class $classes {
        set info [dict get $entries $class]
        keys $info {model w l} "class $class" $shown
        set kind [dict get $info model]
        if {![dict exists $models $kind]} {
            error "$shown: class $class: model '$kind' is not one of [dict keys $models]"
        }
        set model [dict get $models $kind]
        foreach key {w l} {
            dict set sizes class $class $key [length [dict get $info $key] \
                [dict get $model ${key}_min] [dict get $model name] "class $class: $key" $shown]
        }
    }

    # finger counts of the half cells, replicas and mirrors
    foreach {group expected} [list half $half_keys replica $replica_keys] {
        keys [dict get $sizes $group] {f s} $group $shown
        foreach cell {f s} {
            set counts [dict get $sizes $group $cell]
            keys $counts $expected "$group $cell" $shown
            foreach key $expected {
                dict set sizes $group $cell $key [fingers [dict get $counts $key] "$group $cell: $key" $shown]
            }
        }
    }
    keys [dict get $sizes mirror] {f s} "mirror" $shown
    dict for {cell expected} $mirror_keys {
        set mirror [dict get $sizes mirror $cell]
        keys $mirror $expected "mirror $cell" $shown
        foreach key $expected {
            dict set sizes mirror $cell $key [fingers [dict get $mirror $key] "mirror $cell: $key" $shown]
        }
    }
    return $sizes
}

# m of each cell and k, from the finger counts
proc netlist::ratios {sizes} {
    set f [dict get $sizes mirror f]
    set s [dict get $sizes mirror s]
    dict create \
        m_f [expr {double([dict get $f full]) / [dict get $f scaled]}] \
        m_s [expr {double([dict get $s full]) / [dict get $s scaled]}] \
        k [expr {double([dict get $s state]) / [dict get $s full]}]
}

# Design rest currents of the sourcing legs of zc and x+, in uA, from the
# reference currents of the design inputs and the finger counts
#
# Each replica holds its diode current at target/sense fingers of the sink
# current, which is feed/bias_n of a tail finger's current. A side of a cell
# carries twice the replica's core current, and a full output copies full
# of the diode's fingers from each side.
proc netlist::rest_design {design sizes} {
    set bias [dict get $design bias]
    lassign [dict get $bias vbs_finger_ua] low high
    set result {}
    foreach {name cell finger} [list zc f [dict get $bias vbf0_finger_ua] \
                                    xp_low s $low xp_high s $high] {
        set replica [dict get $sizes replica $cell]
        set mirror [dict get $sizes mirror $cell]
        set sink [expr {double([dict get $replica feed]) * $finger / [dict get $sizes half $cell bias_n]}]
        set core [expr {2 * ([dict get $mirror diode] / 2.0) / [dict get $replica sense] \
                            * [dict get $replica target] * $sink}]
        dict set result $name [expr {2.0 * [dict get $mirror full] / [dict get $mirror diode] * $core}]
    }
    return $result
}

# Stop where m or k of the design inputs disagrees with the finger counts
proc netlist::agree {design sizes spec_path sizes_path} {
    variable ratio_tolerance
    set ratios [ratios $sizes]
    foreach {key name counts} {
        m m_f "full/scaled of mirror f"
        m m_s "full/scaled of mirror s"
        k k "state/full of mirror s"
    } {
        set quoted [dict get $design mirror $key]
        set drawn [dict get $ratios $name]
        if {abs($quoted - $drawn) > $ratio_tolerance * $drawn} {
            error [format "%s gives mirror.%s = %s, but the finger counts of %s give %s = %.6g" \
                $spec_path $key $quoted $sizes_path $counts $drawn]
        }
    }
}

# Device lines, one for each drawn finger: name, drain gate source bulk,
# class, finger count
proc netlist::device {sizes name nets class fingers} {
    variable models
    set info [dict get $sizes class $class]
    set model [dict get $models [dict get $info model] name]
    set body [format "%s %s w=%g l=%g" [join $nets] $model [dict get $info w] [dict get $info l]]
    if {$fingers == 1} {
        return "X$name $body"
    }
    set lines {}
    for {set finger 1} {$finger <= $fingers} {incr finger} {
        lappend lines "X${name}_$finger $body"
    }
    return [join $lines \n]
}

# One half of an AG cell: both sides at half their fingers
proc netlist::ag_half {sizes cell} {
    set half [dict get $sizes half $cell]
    set lines [list ".subckt ag_half_$cell [join [ag_half_ports]]"]
    foreach {name nets class key} {
        TAILP {AP VB VDD VDD}   bias_p tail
        TAILN {AN VB VDD VDD}   bias_p tail
        VCREF {VC VBM VDD VDD}  bias_p vc
        MREF  {VBNM VBM VDD VDD} bias_p mref
        FPP   {VSS INP AP VDD}  follow_p follow_p
        FPN   {VSS INN AN VDD}  follow_p follow_p
        FNP   {VDD INP BP VSS}  follow_n follow_n
        FNN   {VDD INN BN VSS}  follow_n follow_n
        CPP   {EP BP X VW}      core_p core_p
        CPN   {EN BN X VW}      core_p core_p
        CNP   {DP AP X VSS}     core_n core_n
        CNN   {DN AN X VSS}     core_n core_n
        BNP   {BP VBN VSS VSS}  sink_n bias_n
        BNN   {BN VBN VSS VSS}  sink_n bias_n
        MDIODE {VBNM VBNM VSS VSS} bias_n mref
        VCDIODE {VC VC VSS VSS} ref_n refdiode
    } {
        lappend lines [device $sizes $name $nets $class [dict get $half $key]]
    }
    lappend lines ".ends"
    return [join $lines \n]
}

proc netlist::ag_half_ports {} {
    return {INP INN VB VBN VBM VBNM VC VW X AP AN BP BN DP DN EP EN VDD VSS}
}

# Devices of the bias replica of a cell as {name drain gate source bulk class
# fingers}
#
# The replica is one side of one half cell at rest, with its input on GND and
# its core drains on a diode and an FVF like the mirror's. REF feeds the
# tail's reference current into the diode that biases the follower sinks of
# the cell. The rest current of the core is held by the well VW of the core
# PMOS devices: SENSE copies the replica's diode current into VW against a
# multiple of the reference, so VW rises and the PMOS threshold with it until
# the two are equal.
proc netlist::replica_devices {sizes cell} {
    set half [dict get $sizes half $cell]
    set mirror [dict get $sizes mirror $cell]
    set replica [dict get $sizes replica $cell]
    set diode [dict get $mirror diode]
    if {$diode % 2} {
        error "the replica of cell $cell needs an even diode count in its mirror, not $diode"
    }
    list \
        [list TAIL A VB VDD VDD bias_p [dict get $half tail]] \
        [list FP VSS GND A VDD follow_p [dict get $half follow_p]] \
        [list FN VDD GND B VSS follow_n [dict get $half follow_n]] \
        [list BN B VBN VSS VSS sink_n [dict get $half bias_n]] \
        [list CN D A X VSS core_n [dict get $half core_n]] \
        [list CP E B X VW core_p [dict get $half core_p]] \
        [list DP D D VDD VDD mirror_p [expr {$diode / 2}]] \
        [list DN E Y VSS VSS mirror_n [expr {$diode / 2}]] \
        [list FF Y VC E VSS mirror_n [dict get $mirror follower]] \
        [list FVF Y VBM VDD VDD bias_p [dict get $mirror fvf]] \
        [list SINK E VBNM VSS VSS bias_n [dict get $mirror sink]] \
        [list REF VBN VB VDD VDD bias_p [dict get $replica feed]] \
        [list BDIODE VBN VBN VSS VSS sink_n [dict get $half bias_n]] \
        [list SENSE VW D VDD VDD mirror_p [dict get $replica sense]] \
        [list TARGET VW VBN VSS VSS sink_n [dict get $replica target]]
}

proc netlist::replica_ports {} {
    return {GND VB VBN VBM VBNM VC VW VDD VSS}
}

# A subcircuit from its ports and its devices as listed by *_devices
proc netlist::subckt {sizes name ports devices} {
    set lines [list ".subckt $name [join $ports]"]
    foreach device $devices {
        lassign $device instance drain gate source bulk class fingers
        lappend lines [device $sizes $instance [list $drain $gate $source $bulk] $class $fingers]
    }
    lappend lines ".ends"
    return [join $lines \n]
}

# The bias replica of a cell
proc netlist::replica {sizes cell} {
    subckt $sizes replica_$cell [replica_ports] [replica_devices $sizes $cell]
}

# Devices of a mirror as {name drain gate source bulk class fingers}
#
# The PMOS diode D and the NMOS FVF sensor (E, gate node Y) carry one side's
# push-pull currents. Direct copies give them out with their own sense. The
# inverted branch copies D into the NMOS diode U and Y into the PMOS diode W,
# so copies on U and W give the same currents out with the opposite sense.
proc netlist::mirror_devices {sizes name} {
    set info [dict get [mirrors] $name]
    set counts [dict get $sizes mirror [dict get $info cell]]
    set devices [list \
        [list DP D D VDD VDD mirror_p [dict get $counts diode]] \
        [list DN E Y VSS VSS mirror_n [dict get $counts diode]] \
        [list FF Y VC E VSS mirror_n [dict get $counts follower]] \
        [list FVF Y VB VDD VDD bias_p [dict get $counts fvf]] \
        [list SINK E VBN VSS VSS bias_n [dict get $counts sink]]]
    foreach {port kind} [dict get $info direct] {
        set n [dict get $counts $kind]
        lappend devices [list OP$port $port D VDD VDD mirror_p $n] \
            [list ON$port $port Y VSS VSS mirror_n $n]
    }
    set inverted [dict get $info inverted]
    if {[llength $inverted]} {
        set n [dict get $counts invert]
        lappend devices [list UFEED U D VDD VDD mirror_p $n] \
            [list UDIODE U U VSS VSS mirror_n $n] \
            [list WFEED W Y VSS VSS mirror_n $n] \
            [list WDIODE W W VDD VDD mirror_p $n]
    }
    foreach {port kind} $inverted {
        set n [dict get $counts $kind]
        lappend devices [list PW$port $port W VDD VDD mirror_p $n] \
            [list NU$port $port U VSS VSS mirror_n $n]
    }
    return $devices
}

# Ports of a mirror subcircuit
proc netlist::mirror_ports {name} {
    set info [dict get [mirrors] $name]
    set ports [list D E VB VBN VC]
    foreach {port kind} [concat [dict get $info direct] [dict get $info inverted]] {
        lappend ports $port
    }
    return [concat $ports VDD VSS]
}

# A mirror subcircuit
proc netlist::mirror {sizes name} {
    subckt $sizes $name [mirror_ports $name] [mirror_devices $sizes $name]
}

# The four mirrors: the AG cell and side each serves, and its outputs as
# {port kind}, with the kinds full (zc, x+), scaled (z, copy A, full/m) and
# state (copy B). Each output takes half its fingers from its own side as
# direct copies and half from the other side as inverted copies, so that the
# two outputs of a pair are made of the same currents.
proc netlist::mirrors {} {
    return {
        mirror_fp {cell f direct {Z scaled} inverted {ZC full}}
        mirror_fn {cell f direct {ZC full} inverted {Z scaled}}
        mirror_sp {cell s direct {XP full} inverted {XA scaled XB state}}
        mirror_sn {cell s direct {XA scaled XB state} inverted {XP full}}
    }
}

# The VDTA from its leaf cells, which stand in the files named
proc netlist::vdta {includes} {
    set lines {}
    foreach name $includes {
        lappend lines ".include \"$name\""
    }
    lappend lines "" ".subckt vdta P N Z ZC XP XA XB VBF VBS VBM GND VDD VSS"
    # first cell: input on P and N, tail gate VBF
    lappend lines "XRF GND VBF VBNF VBM VBNMF VCF VWF VDD VSS replica_f"
    foreach half {1 2} {
        lappend lines "XF$half P N VBF VBNF VBM VBNMF VCF VWF XF APF ANF BPF BNF DPF DNF EPF ENF VDD VSS ag_half_f"
    }
    lappend lines "XMFP DPF EPF VBM VBNMF VCF Z ZC VDD VSS mirror_fp"
    lappend lines "XMFN DNF ENF VBM VBNMF VCF ZC Z VDD VSS mirror_fn"
    # second cell: input on Z against GND, tail gate VBS
    lappend lines "XRS GND VBS VBNS VBM VBNMS VCS VWS VDD VSS replica_s"
    foreach half {1 2} {
        lappend lines "XS$half Z GND VBS VBNS VBM VBNMS VCS VWS XS APS ANS BPS BNS DPS DNS EPS ENS VDD VSS ag_half_s"
    }
    lappend lines "XMSP DPS EPS VBM VBNMS VCS XP XA XB VDD VSS mirror_sp"
    lappend lines "XMSN DNS ENS VBM VBNMS VCS XA XB XP VDD VSS mirror_sn"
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
    foreach name [dict keys [mirrors]] {
        lappend mirrors [mirror $sizes $name]
    }
    set replicas {}
    foreach cell {f s} {
        lappend replicas [replica $sizes $cell]
    }
    return [dict create \
        netlist/ag_half.spice [join [list "* Half AG cells" $note \
            "* A half holds half the fingers of every device on both sides." \
            "" [join $halves \n\n]] \n]\n \
        netlist/mirror.spice [join [list "* Mirror cells" $note "" [join $mirrors \n\n]] \n]\n \
        netlist/replica.spice [join [list "* Bias replicas of the AG cells" $note "" [join $replicas \n\n]] \n]\n \
        benches/copy_probes.spice [copy_probes $sizes $sizes_path] \
        netlist/vdta.spice [join [list "* VDTA schematic netlist" $note \
            "* Each AG cell is two instances of its half cell." \
            "" [vdta {ag_half.spice mirror.spice replica.spice}]] \n]\n]
}

# Instances of the VDTA that hold copies, as {instance cell ports}: the
# cell's port names in order and the VDTA nets they are wired to
proc netlist::copy_cells {} {
    set cells {}
    foreach line [split [vdta {}] \n] {
        set words [regexp -all -inline {\S+} $line]
        set cell [lindex $words end]
        if {[string match mirror_* $cell]} {
            lappend cells [list [lindex $words 0] $cell [mirror_ports $cell] [lrange $words 1 end-1]]
        } elseif {[string match replica_* $cell]} {
            lappend cells [list [lindex $words 0] $cell [replica_ports] [lrange $words 1 end-1]]
        }
    }
    return $cells
}

# The diode that each copied gate net refers to, by device name
proc netlist::references {} {
    return {D DP Y DN U UDIODE W WDIODE}
}

# Text of the copy probes of benches/vdta_op.sp
#
# For every diode and every copy of a mirror or replica there is one probe
# finger of its class outside the VDTA, its gate and drain held by
# controlled sources at the node voltages of the device it copies, its
# source on the probe rails vdp and vsp. The ammeter of each probe is named
# vcp_INSTANCE_REFERENCE_DEVICE, so that a copy's probe current over its
# diode's is the copy's current per finger over the diode's.
proc netlist::copy_probes {sizes sizes_path} {
    variable models
    set lines [list "* Copy probes of the vdta_op bench" \
        "* Generated by bin/mobcap-sizer write from $sizes_path; do not edit."]
    foreach entry [copy_cells] {
        lassign $entry instance cell ports nets
        set inst [string tolower $instance]
        if {[string match mirror_* $cell]} {
            set devices [mirror_devices $sizes $cell]
        } else {
            set devices [replica_devices $sizes [string index $cell end]]
        }
        lappend lines "" "* $instance ($cell)"
        set gates {}
        foreach device $devices {
            lassign $device name drain gate source bulk class
            if {$class ni {mirror_p mirror_n} || ![dict exists [references] $gate]} {
                continue
            }
            set reference [dict get [references] $gate]
            set tag ${inst}_[string tolower $reference]_[string tolower $name]
            set g g_${inst}_[string tolower $gate]
            if {$gate ni $gates} {
                lappend gates $gate
                lappend lines "eg_${inst}_[string tolower $gate] $g 0 [probe_node $ports $nets $inst $gate] 0 1"
            }
            set info [dict get $sizes class $class]
            set kind [dict get $info model]
            set rail [expr {$kind eq "pfet" ? "vdp" : "vsp"}]
            lappend lines "ecp_$tag cp_${tag}_0 0 [probe_node $ports $nets $inst $drain] 0 1" \
                "vcp_$tag cp_${tag}_0 cp_$tag 0" \
                [format "xcp_%s cp_%s %s %s %s %s w=%g l=%g" $tag $tag $g $rail $rail \
                     [dict get $models $kind name] [dict get $info w] [dict get $info l]]
        }
    }
    return "[join $lines \n]\n"
}

# A node of a cell instance as ngspice names it from the bench, where the
# VDTA is xdut with its ports on bench nets of the same name in lower case
# (GND on ground): a cell port by the VDTA net it is wired to, any other net
# inside the instance
proc netlist::probe_node {ports nets inst net} {
    set index [lsearch -exact $ports $net]
    if {$index < 0} {
        return xdut.$inst.[string tolower $net]
    }
    set outer [lindex $nets $index]
    set header [regexp -all -inline {\S+} [lindex [split [vdta {}] \n] 1]]
    if {$outer eq "GND"} {
        return 0
    }
    if {$outer in [lrange $header 2 end]} {
        return [string tolower $outer]
    }
    return xdut.[string tolower $outer]
}

# Bias references that the benches feed into a replica tail finger, and the
# stimulus and servo clamp of the design inputs that the decks read
proc netlist::bias_text {design sizes spec_path} {
    set bias [dict get $design bias]
    set stimulus [dict get $design stimulus]
    set finger [dict get $sizes class bias_p]
    set follower [dict get $sizes class follow_p]
    lassign [dict get $bias vbs_finger_ua] low high
    set lines [list \
        "* Bias references for the benches" \
        "* Generated by bin/mobcap-sizer write from $spec_path and the sizes file; do not edit." \
        [format ".param ibf=%gu ibs_low=%gu ibs_high=%gu" [dict get $bias vbf0_finger_ua] $low $high] \
        [format ".param ibm=%gu" [dict get $bias mirror_finger_ua]] \
        [format ".param scale_m=%.6g scale_k=%.6g" \
             [expr {double([dict get $sizes mirror s full]) / [dict get $sizes mirror s scaled]}] \
             [expr {double([dict get $sizes mirror s state]) / [dict get $sizes mirror s full]}]] \
        [format ".param rep_w=%g rep_l=%g" [dict get $finger w] [dict get $finger l]] \
        [format ".param follow_w=%g follow_l=%g" [dict get $follower w] [dict get $follower l]] \
        [format ".param stim_i=%gu stim_f=%gmeg stim_c1=%gp stim_c2=%gp" \
             [dict get $stimulus amplitude_ua] [dict get $stimulus frequency_mhz] \
             [dict get $stimulus c1_pf] [dict get $stimulus c2_pf]] \
        [format ".param servo_clamp_ua=%g" [dict get $design servo clamp_ua]]]

    # finger classes and counts that the vdta_op probes copy
    foreach class {core_n core_p} {
        lappend lines [format ".param %s_w=%g %s_l=%g" $class [dict get $sizes class $class w] \
                           $class [dict get $sizes class $class l]]
    }
    foreach cell {f s} {
        set mirror [dict get $sizes mirror $cell]
        set half [dict get $sizes half $cell]
        lappend lines [format ".param full_%s=%d scaled_%s=%d invert_%s=%d core_n_%s=%d" \
            $cell [dict get $mirror full] $cell [dict get $mirror scaled] \
            $cell [dict get $mirror invert] $cell [dict get $half core_n]]
    }
    lappend lines [format ".param state_s=%d" [dict get $sizes mirror s state]]
    return "[join $lines \n]\n"
}

# Write a set of files under a folder, all or none
#
# The set is written into a stage folder beside the targets first. Every
# target is then checked, and only then are the files moved into place, the
# old ones kept in the stage until the last is in, so that a failure at any
# point leaves every file as it was. Folders made on the way may remain.
# Errors name the folder as shown. Returns the paths written.
proc netlist::install {files folder {shown ""}} {
    if {$shown eq ""} {
        set shown $folder
    }
    set folder [file normalize $folder]
    if {[file exists $folder] && ![file isdirectory $folder]} {
        error "cannot write into $shown: it is a file, not a folder"
    }
    set stage [file join $folder .mobcap-write-[pid]]
    if {[catch {file delete -force $stage; file mkdir $stage} message]} {
        regexp {: ([^:]*)$} $message -> message
        error "cannot write into the folder $shown: $message"
    }
    try {
        # write the set into the stage
        dict for {name text} $files {
            set path [file join $stage new $name]
            file mkdir [file dirname $path]
            set fh [open $path w]
            puts -nonewline $fh $text
            close $fh
        }

        # check every target before any is replaced
        dict for {name text} $files {
            set parent $folder
            foreach part [lrange [file split $name] 0 end-1] {
                set parent [file join $parent $part]
                if {[file exists $parent] && ![file isdirectory $parent]} {
                    error "cannot write $name in $shown: [string range $parent [string length $folder/] end] is not a folder"
                }
            }
            if {[file exists $parent] && ![file writable $parent]} {
                error "cannot write $name in $shown: its folder is not writable"
            }
            if {[file isdirectory [file join $folder $name]]} {
                error "cannot write $name in $shown: a folder stands in its place"
            }
        }

        # move the set into place, and back out on any failure
        set moved {}
        set placed {}
        try {
            dict for {name text} $files {
                set target [file join $folder $name]
                file mkdir [file dirname $target]
                if {[file exists $target]} {
                    file mkdir [file dirname [file join $stage old $name]]
                    file rename $target [file join $stage old $name]
                    lappend moved $name
                }
                file rename [file join $stage new $name] $target
                lappend placed $name
            }
        } on error {message options} {
            foreach name $placed {
                file delete [file join $folder $name]
            }
            foreach name $moved {
                file rename [file join $stage old $name] [file join $folder $name]
            }
            return -options $options $message
        }
    } finally {
        file delete -force $stage
    }
    lmap name [dict keys $files] {file join $folder $name}
}
