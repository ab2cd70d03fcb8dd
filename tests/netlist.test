# Netlist writer tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tool netlist.tcl]
source [file join $root tool spec.tcl]

set writer [file join $root bin mobcap-sizer]
set outputs {netlist/ag_half.spice netlist/mirror.spice netlist/replica.spice netlist/vdta.spice design/memcap/bias.spice benches/copy_probes.spice}

# Run the write step into a new folder
proc write_step {args} {
    set out [scratch]
    lassign [run [info nameofexecutable] $::writer write {*}$args --out $out] code output
    show $output
    return [list $code $out]
}

# Files under a folder, relative to it
proc files_under {dir} {
    set found {}
    foreach path [glob -nocomplain -directory $dir *] {
        if {[file isdirectory $path]} {
            foreach name [files_under $path] {
                lappend found [file join [file tail $path] $name]
            }
        } else {
            lappend found [file tail $path]
        }
    }
    lsort $found
}

# Subcircuits of a netlist as a dict of name and instance lines
proc subcircuits {path} {
    set result [dict create]
    set current ""
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set current $name
            dict set result $name {}
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set current ""
        } elseif {$current ne "" && [regexp -nocase {^x} $line]} {
            dict lappend result $current $line
        }
    }
    return $result
}

# Committed outputs against a fresh write

test netlist-committed-current {the committed netlist and bias file match a fresh write} -body {
    puts "  bin/mobcap-sizer write into a temporary folder, compared with the committed files"
    lassign [write_step] code out
    set result [list $code]
    foreach name $outputs {
        set committed [file join $root $name]
        set fresh [file join $out $name]
        if {![file exists $fresh]} {
            lappend result "$name not written"
        } elseif {[read_text $committed] ne [read_text $fresh]} {
            lappend result "$name differs"
        }
    }
    set result
} -result 0

# Copy probes of the vdta_op bench

test netlist-copy-probes {every diode and copy of the mirrors and replicas has one probe, on its own gate and drain nets} -body {
    set sizes [netlist::sizes [file join $root design memcap sizes.tcl]]
    set text [read_text [file join $root benches copy_probes.spice]]
    set sources [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(e\S+) \S+ 0 (\S+) 0 1$} $line -> name node]} {
            dict set sources $name $node
        }
    }
    set problems {}
    set count 0
    foreach entry [netlist::copy_cells] {
        lassign $entry instance cell ports nets
        set inst [string tolower $instance]
        if {[string match mirror_* $cell]} {
            set devices [netlist::mirror_devices $sizes $cell]
        } else {
            set devices [netlist::replica_devices $sizes [string index $cell end]]
        }
        foreach device $devices {
            lassign $device name drain gate source bulk class
            if {$class ni {mirror_p mirror_n} || $gate ni {D Y U W}} {
                continue
            }
            incr count
            set tag ${inst}_[string tolower [dict get [netlist::references] $gate]]_[string tolower $name]
            if {![regexp -line "^xcp_$tag cp_$tag g_${inst}_[string tolower $gate] " $text]} {
                lappend problems "no probe finger for $name of $instance"
                continue
            }
            set want [netlist::probe_node $ports $nets $inst $drain]
            if {![dict exists $sources ecp_$tag] || [dict get $sources ecp_$tag] ne $want} {
                lappend problems "the drain of $name of $instance is not copied from $want"
            }
        }
    }
    puts "  $count diodes and copies, [regexp -all -line {^xcp_} $text] probe fingers"
    list $problems [expr {$count == [regexp -all -line {^xcp_} $text]}]
} -result {{} 1}

test netlist-copy-probe-nodes {a probe reads a VDTA port as the bench net, a VDTA net inside xdut and a leaf net inside its instance} -body {
    set ports [netlist::mirror_ports mirror_fn]
    set nets {DNF ENF VBM VBNMF VCF ZC Z VDD VSS}
    list [netlist::probe_node $ports $nets xmfn ZC] [netlist::probe_node $ports $nets xmfn D] \
        [netlist::probe_node $ports $nets xmfn U] \
        [netlist::probe_node [netlist::replica_ports] {GND VBF VBNF VBM VBNMF VCF VWF VDD VSS} xrf GND]
} -result {zc xdut.dnf xdut.xmfn.u 0}

test netlist-bias-stimulus {the bias file carries a changed stimulus and servo clamp of the design inputs} -body {
    # amplitude 150 uA, 20 MHz, C1 4 pF, C2 6 pF and a 30 uA clamp
    set spec [file join [scratch] memcap.toml]
    write_text $spec [string map {"amplitude_ua = 200.0" "amplitude_ua = 150.0"
        "frequency_mhz = 10.0" "frequency_mhz = 20.0" "c1_pf = 5.0" "c1_pf = 4.0"
        "c2_pf = 5.0" "c2_pf = 6.0" "clamp_ua = 50" "clamp_ua = 30"} \
        [read_text [file join $root spec memcap.toml]]]
    # MiM units that draw 4.00 and 5.99 pF
    set emulator [file join [scratch] emulator.tcl]
    write_text $emulator [string map {"c1 {w 24.9 l 24.9 units 4}" "c1 {w 22.2 l 22.2 units 4}"
        "c2 {w 24.9 l 24.9 units 4}" "c2 {w 27.2 l 27.2 units 4}"} \
        [read_text [file join $root design memcap emulator.tcl]]]
    set out [scratch]
    lassign [run [info nameofexecutable] [file join $root bin mobcap-sizer] write --spec $spec --emulator $emulator --out $out] code
    set text [read_text [file join $out design memcap bias.spice]]
    list $code [regexp -line {^\.param stim_i=150u stim_f=20meg stim_c1=4p stim_c2=6p$} $text] \
        [regexp -line {^\.param servo_clamp_ua=30$} $text] \
        [llength [regexp -all -line -inline {^XC2_\d+ C2 GND \S+ w=27.2 l=27.2$} [read_text [file join $out netlist memcap.spice]]]]
} -result {0 1 1 4}

# Mirror ratios in the sizes file and the design inputs

test netlist-mirror-m {m from the mirror fingers of both cells equals m in spec/memcap.toml} -body {
    set sizes [netlist::sizes [file join $root design memcap sizes.tcl]]
    set quoted [dict get [spec::read [file join $root spec memcap.toml]] mirror m]
    set result {}
    foreach cell {f s} {
        set counts [dict get $sizes mirror $cell]
        set m [expr {double([dict get $counts full]) / [dict get $counts scaled]}]
        puts "  cell $cell: m = full/scaled = $m, spec/memcap.toml m = $quoted"
        lappend result [expr {abs($m - $quoted) < 1e-9}]
    }
    set result
} -result {1 1}

test netlist-mirror-k {k from the mirror fingers equals k in spec/memcap.toml within 1e-4} -body {
    set counts [dict get [netlist::sizes [file join $root design memcap sizes.tcl]] mirror s]
    set k [expr {double([dict get $counts state]) / [dict get $counts full]}]
    set quoted [dict get [spec::read [file join $root spec memcap.toml]] mirror k]
    puts "  k = state/full = $k, spec/memcap.toml k = $quoted"
    expr {abs($k - $quoted) <= 1e-4}
} -result 1

# Bad sizes and design inputs must stop the write step

# Each case: name, text replaced, replacement, what the message must name
set bad_cases [list \
    no-sink       " sink 1 "                         " "                               "*sizes.tcl*mirror*sink*" \
    no-mirror     "dict set sizes mirror s \{"       "set unused \{"                   "*sizes.tcl*mirror*" \
    half-finger   "core_p 4"                         "core_p 2.5"                      "*sizes.tcl*half f*core_p*2.5*" \
    no-tail       "half s \{tail 2"                  "half s \{tail 0"                 "*sizes.tcl*half s*tail*" \
    minus-finger  "follow_n 1 core_p"                "follow_n -1 core_p"              "*sizes.tcl*half f*follow_n*" \
    word-finger   "scaled 2 state"                   "scaled two state"                "*sizes.tcl*mirror s*scaled*two*" \
    no-invert     "sink 1 invert 1 full 6 scaled 2\}" "sink 1 full 6 scaled 2\}"      "*sizes.tcl*mirror f*invert*" \
    zero-invert   "invert 2 full 6 scaled 2 state"   "invert 0 full 6 scaled 2 state"  "*sizes.tcl*mirror s*invert*" \
    no-mref       "half f \{tail 2 vc 1 mref 1"     "half f \{tail 2 vc 1"           "*sizes.tcl*half f*mref*" \
    no-replica    "dict set sizes replica s \{"      "set unused \{"                   "*sizes.tcl*replica*" \
    no-target     "feed 2 target 3 sense 1"         "feed 2 sense 1"                  "*sizes.tcl*replica f*target*" \
    zero-sense    "feed 2 target 2 sense 1"         "feed 2 target 2 sense 0"         "*sizes.tcl*replica s*sense*" \
    odd-diode     "mirror s \{diode 4"               "mirror s \{diode 3"              "*replica of cell s*even diode*" \
    garbled       "mirror f \{diode"                 "mirror f \{\{diode"              "*sizes.tcl line *: missing close-brace*" \
    minus-width   "bias_p   \{model pfet w 0.5"      "bias_p   \{model pfet w -1.0"    "*sizes.tcl*class bias_p*w*-1.0*" \
    zero-length   "core_n   \{model nfet w 2.0 l 0.15" "core_n   \{model nfet w 2.0 l 0" "*sizes.tcl*class core_n*l*" \
    word-width    "mirror_n \{model nfet w 1.0"      "mirror_n \{model nfet w wide"    "*sizes.tcl*class mirror_n*w*wide*" \
    off-grid      "follow_p \{model pfet w 1.0"      "follow_p \{model pfet w 1.002"   "*sizes.tcl*class follow_p*w*grid*" \
    nfet-narrow   "follow_n \{model nfet w 1.0"      "follow_n \{model nfet w 0.415"   "*sizes.tcl*class follow_n*w*0.42*" \
    nfet-short    "core_n   \{model nfet w 2.0 l 0.15" "core_n   \{model nfet w 2.0 l 0.145" "*sizes.tcl*class core_n*l*0.15*" \
    pfet-short    "core_p   \{model pfet w 2.0 l 0.35" "core_p   \{model pfet w 2.0 l 0.345" "*sizes.tcl*class core_p*l*0.35*" \
    no-length     "ref_n    \{model nfet w 0.5 l 4.0\}" "ref_n    \{model nfet w 0.5\}"  "*sizes.tcl*class ref_n*l*" \
    no-class      "dict set sizes class core_n"      "set unused"                      "*sizes.tcl*class*core_n*" \
    bad-model     "mirror_p \{model pfet"            "mirror_p \{model nokit"          "*sizes.tcl*class mirror_p*model*nokit*" \
    stray-command "dict set sizes half f"            "source /etc/hosts\ndict set sizes half f" "*sizes.tcl line *source*" \
    huge-width    "follow_p \{model pfet w 1.0"      "follow_p \{model pfet w 1e400"   "*sizes.tcl*class follow_p*w*1e400*" \
    hex-width     "follow_p \{model pfet w 1.0"      "follow_p \{model pfet w 0x1"     "*sizes.tcl*class follow_p*w*0x1*" \
    wide-width    "follow_p \{model pfet w 1.0"      "follow_p \{model pfet w 2e9"     "*sizes.tcl*class follow_p*w*2e9*100 um*" \
    past-width    "follow_p \{model pfet w 1.0"      "follow_p \{model pfet w 100.005" "*sizes.tcl*class follow_p*w*100.005*100 um*" \
    past-length   "ref_n    \{model nfet w 0.5 l 4.0\}" "ref_n    \{model nfet w 0.5 l 100.005\}" "*sizes.tcl*class ref_n*l*100.005*100 um*" \
    huge-finger   "core_p 4"                         "core_p 1e400"                    "*sizes.tcl*half f*core_p*1e400*" \
    past-fingers  "core_p 4"                         "core_p 201"                      "*sizes.tcl*half f*core_p*201*200*" \
    many-fingers  "scaled 2 state"                   "scaled 1000000 state"            "*sizes.tcl*mirror s*scaled*1000000*200*"]
foreach {name old new pattern} $bad_cases {
    test netlist-sizes-$name "sizes with '$new' in place of '$old' stop the write step, name the key and file, and write nothing" -body {
        set path [bad_sizes $old [subst -nocommands -novariables $new]]
        puts "  bin/mobcap-sizer write --sizes $path ('$old' made '$new')"
        set out [scratch]
        lassign [run [info nameofexecutable] $::writer write --sizes $path --out $out] code output
        show $output
        list [expr {$code != 0}] [string match $pattern $output] [files_under $out]
    } -result {1 1 {}}
}

# Sizes at the kit's minimum for each model must pass
test netlist-sizes-at-minimum {widths of 0.42 um and lengths at each model's minimum are written} -body {
    set path [bad_sizes "mirror_n \{model nfet w 1.0 l 0.3\}" "mirror_n \{model nfet w 0.42 l 0.15\}"]
    set text [read_text $path]
    write_text $path [string map {"mirror_p {model pfet w 1.0 l 0.35}" "mirror_p {model pfet w 0.42 l 0.35}"} $text]
    puts "  bin/mobcap-sizer write with mirror_n at 0.42/0.15 and mirror_p at 0.42/0.35"
    lassign [write_step --sizes $path] code out
    list $code [file exists [file join $out netlist mirror.spice]]
} -result {0 1}

test netlist-sizes-at-bounds {a finger 100 um wide and 100 um long and a device of 200 fingers are written} -body {
    set path [bad_sizes "mirror_n \{model nfet w 1.0 l 0.3\}" "mirror_n \{model nfet w 100 l 100.0\}"]
    write_text $path [string map {"core_p 4" "core_p 200"} [read_text $path]]
    puts "  bin/mobcap-sizer write with mirror_n at 100/100 um and 200 core_p fingers"
    lassign [write_step --sizes $path] code out
    set text [read_text [file join $out netlist ag_half.spice]]
    list $code [regexp -all -line {^XCPP_[0-9]+ } $text]
} -result {0 400}

# Count of one device's finger lines in both half cells
proc core_p_lines {count} {
    set path [bad_sizes "core_p 4" "core_p $count"]
    puts "  bin/mobcap-sizer write with core_p $count"
    lassign [write_step --sizes $path] code out
    if {$code} {
        return "exit $code"
    }
    regexp -all -line {^XCPP_[0-9]+ } [read_text [file join $out netlist ag_half.spice]]
}

test netlist-sizes-decimal-count {finger counts with a leading zero are read as decimal} -body {
    list [core_p_lines 010] [core_p_lines 08] [core_p_lines 0004]
} -result {20 16 8}

test netlist-sizes-missing {a missing sizes file stops the write step and writes nothing} -body {
    set path [file join [scratch] sizes.tcl]
    puts "  bin/mobcap-sizer write --sizes $path"
    lassign [write_step --sizes $path] code out
    list [expr {$code != 0}] [files_under $out]
} -result {1 {}}

test netlist-spec-garbled {a garbled design input file stops the write step and writes nothing} -body {
    puts "  bin/mobcap-sizer write --spec tests/cases/garbled.toml"
    lassign [write_step --spec [file join tests cases garbled.toml]] code out
    list [expr {$code != 0}] [files_under $out]
} -result {1 {}}

# Instances of the committed netlist

set circuits [dict create]
foreach name {ag_half mirror replica vdta} {
    set circuits [dict merge $circuits [subcircuits [file join $root netlist $name.spice]]]
}

test netlist-no-multiplier {no instance line carries an m= or mult= parameter} -body {
    puts "  scanning the X lines of netlist/*.spice for m= and mult="
    set found {}
    dict for {name lines} $circuits {
        foreach line $lines {
            if {[regexp -nocase {\s(m|mult)\s*=} $line]} {
                lappend found $line
            }
        }
    }
    set found
} -result {}

# One device line for each drawn finger

set sizes [netlist::sizes [file join $root design memcap sizes.tcl]]

test netlist-finger-width {every kit device line has the width, length and model of one finger of a class} -body {
    puts "  matching the w, l and model of each kit device in netlist/*.spice against the classes of the sizes file"
    set fingers {}
    dict for {class info} [dict get $sizes class] {
        set model [dict get $netlist::models [dict get $info model] name]
        lappend fingers [list $model [expr {double([dict get $info w])}] [expr {double([dict get $info l])}]]
    }
    set strays {}
    dict for {name lines} $circuits {
        foreach line $lines {
            if {![regexp {(sky130_fd_pr__\S+)\s+w=(\S+)\s+l=(\S+)} $line -> model w l]} {
                continue
            }
            if {[list $model [expr {double($w)}] [expr {double($l)}]] ni $fingers} {
                lappend strays "$name: $line"
            }
        }
    }
    set strays
} -result {}

test netlist-finger-lines {a device of four core_p fingers is written as four lines of one finger each} -body {
    puts "  netlist::device XCP {EP BP X X} core_p 4"
    netlist::device $sizes CP {EP BP X X} core_p 4
} -result [join {
    "XCP_1 EP BP X X sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35"
    "XCP_2 EP BP X X sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35"
    "XCP_3 EP BP X X sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35"
    "XCP_4 EP BP X X sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35"} \n]

test netlist-finger-count {the device lines of each mirror equal its drawn fingers} -body {
    set result {}
    foreach name [dict keys [netlist::mirrors]] {
        set expected 0
        foreach device [netlist::mirror_devices $sizes $name] {
            incr expected [lindex $device end]
        }
        set lines [llength [dict get $circuits $name]]
        puts "  $name: $lines device lines, $expected fingers in the sizes"
        lappend result [expr {$lines == $expected && $expected > 0}]
    }
    set result
} -result {1 1 1 1}

# Output pairs: each output is half direct copies of its own side and half
# inverted copies of the other, so both outputs of a pair carry the same
# currents

# Fingers on each VDTA output by the gate net they copy, from the committed
# netlist: D and Y are direct, W and U inverted
proc output_fingers {circuits} {
    set cells {}
    foreach line [dict get $circuits vdta] {
        set words [regexp -all -inline {\S+} $line]
        set cell [lindex $words end]
        if {[string match mirror_* $cell]} {
            dict set cells [lindex $words 0] [list $cell [lrange $words 1 end-1]]
        }
    }
    set result [dict create]
    dict for {instance info} $cells {
        lassign $info cell nets
        set ports [netlist::mirror_ports $cell]
        foreach line [dict get $circuits $cell] {
            lassign [regexp -all -inline {\S+} $line] name drain gate
            set index [lsearch -exact $ports $drain]
            if {$index < 0 || $gate ni {D Y W U}} {
                continue
            }
            dict incr result "[lindex $nets $index] $gate"
        }
    }
    return $result
}

test netlist-output-halves {every VDTA output has as many inverted fingers as direct ones, in both devices} -body {
    set counts [output_fingers $circuits]
    set result {}
    foreach port {Z ZC XP XA XB} {
        set found {}
        foreach gate {D Y W U} {
            lappend found [expr {[dict exists $counts "$port $gate"] ? [dict get $counts "$port $gate"] : 0}]
        }
        puts "  $port: fingers on D, Y, W, U = $found"
        lassign $found d y w u
        lappend result [expr {$d > 0 && $d == $y && $y == $w && $w == $u}]
    }
    set result
} -result {1 1 1 1 1}

test netlist-output-halves-miss {a mirror written without its inverted copies fails the halves check} -body {
    puts "  the committed mirror_sn with its inverted x+ copies removed"
    set broken $circuits
    dict set broken mirror_sn [lsearch -all -inline -not -regexp [dict get $circuits mirror_sn] {^X(PW|NU)XP}]
    set counts [output_fingers $broken]
    list [dict exists $counts "XP W"] [dict get $counts "XP D"]
} -result {0 6}

test netlist-mirror-bias {the mirrors' FVF bias, sink and follower gate come from VBM, not from VBF or VBS} -body {
    puts "  gate nets of the mirror bias devices in the VDTA and the half cells"
    set problems {}
    foreach line [dict get $circuits vdta] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match mirror_* [lindex $words end]]} {
            lassign [lrange $words 3 5] vb vbn vc
            if {$vb ne "VBM" || ![string match VBNM? $vbn] || ![string match VC? $vc]} {
                lappend problems "[lindex $words 0] takes $vb $vbn $vc"
            }
        }
    }
    foreach cell {ag_half_f ag_half_s} {
        foreach line [dict get $circuits $cell] {
            lassign [regexp -all -inline {\S+} $line] name drain gate
            if {$drain in {VC VBNM} && [string match -nocase *pfet* $line] && $gate ne "VBM"} {
                lappend problems "$cell $name feeds $drain from $gate"
            }
        }
    }
    set problems
} -result {}

test netlist-unique-names {instance names are unique inside every subcircuit} -body {
    puts "  checking instance names per subcircuit"
    set repeated {}
    dict for {name lines} $circuits {
        set seen {}
        foreach line $lines {
            set instance [string toupper [lindex $line 0]]
            if {$instance in $seen} {
                lappend repeated "$name $instance"
            }
            lappend seen $instance
        }
    }
    set repeated
} -result {}

test netlist-half-instances {each AG cell is two separate instances of its half cell} -body {
    puts "  instances of ag_half_f and ag_half_s in vdta"
    set found [dict create ag_half_f {} ag_half_s {}]
    foreach line [dict get $circuits vdta] {
        set cell [lindex $line end]
        if {[dict exists $found $cell]} {
            dict lappend found $cell [lindex $line 0]
        }
    }
    set found
} -result {ag_half_f {XF1 XF2} ag_half_s {XS1 XS2}}

test netlist-half-parallel {the two halves of each AG cell share every net} -body {
    puts "  comparing the nets of XF1 with XF2 and of XS1 with XS2"
    set nets [dict create]
    foreach line [dict get $circuits vdta] {
        dict set nets [lindex $line 0] [lrange $line 1 end]
    }
    list [expr {[dict get $nets XF1] eq [dict get $nets XF2]}] \
        [expr {[dict get $nets XS1] eq [dict get $nets XS2]}]
} -result {1 1}

test netlist-cells-used {every project subcircuit is instanced and every instance names a known cell} -body {
    puts "  matching subcircuit instances against the .subckt definitions"
    set problems {}
    set used {}
    dict for {name lines} $circuits {
        foreach line $lines {
            set cell [lindex [regexp -all -inline {\S+} [regsub -all {\S+=\S+} $line ""]] end]
            if {[dict exists $circuits $cell]} {
                lappend used $cell
            } elseif {![string match sky130_fd_pr__* $cell]} {
                lappend problems "unknown cell $cell in $name"
            }
        }
    }
    foreach name [dict keys $circuits] {
        if {$name ne "vdta" && $name ni $used} {
            lappend problems "$name is never instanced"
        }
    }
    set problems
} -result {}

remove_scratch
cleanupTests
