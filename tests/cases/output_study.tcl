# Output arrangements of the output study
#
# Writes the VDTA netlists and bias file of one arrangement that was tried
# against the committed one, from the committed sizes:
#   quarter    inverted branches at quarter scale in both cells
#   half       inverted branches at half scale in both cells
#   same_side  z and copy A as inverted copies of the side that gives zc and
#              x+; the other side of each cell drives no output
# Run it from the project's root, then point tests/deck.tcl at OUT:
#   tclsh tests/cases/output_study.tcl ARRANGEMENT OUT

set root [pwd]
source [file join $root tool netlist.tcl]
source [file join $root tool spec.tcl]
lassign $argv arrangement out
if {$arrangement ni {quarter half same_side} || $out eq ""} {
    puts stderr "usage: tclsh tests/cases/output_study.tcl quarter|half|same_side OUT"
    exit 2
}
set sizes [netlist::sizes [file join $root design memcap sizes.tcl]]
set counts [dict get $sizes mirror f diode]

# set the inverted branch, or move every output to one side
switch $arrangement {
    quarter {
        foreach cell {f s} {
            dict set sizes mirror $cell invert [expr {$counts / 4}]
        }
    }
    half {
        foreach cell {f s} {
            dict set sizes mirror $cell invert [expr {$counts / 2}]
        }
    }
    same_side {
        proc netlist::mirrors {} {
            return {
                mirror_fp {cell f direct {} inverted {}}
                mirror_fn {cell f direct {ZC full} inverted {Z scaled}}
                mirror_sp {cell s direct {XP full} inverted {XA scaled XB state}}
                mirror_sn {cell s direct {} inverted {}}
            }
        }
        foreach cell {f s} {
            dict set sizes mirror $cell invert [expr {$counts / 4}]
            foreach key {full scaled state} {
                if {[dict exists $sizes mirror $cell $key]} {
                    dict set sizes mirror $cell $key [expr {2 * [dict get $sizes mirror $cell $key]}]
                }
            }
        }
    }
}
netlist::check $sizes "the $arrangement sizes"
set files [netlist::files $sizes "tests/cases/output_study.tcl ($arrangement)"]

# drop the outputs of idle mirrors from their instances
if {$arrangement eq "same_side"} {
    set text [string map {
        "VCF Z ZC VDD VSS mirror_fp" "VCF VDD VSS mirror_fp"
        "VCS XA XB XP VDD VSS mirror_sn" "VCS VDD VSS mirror_sn"} [dict get $files netlist/vdta.spice]]
    if {[string match "*VCF Z ZC VDD*" $text] || [string match "*XA XB XP VDD*" $text]} {
        error "the idle mirror instances were not rewritten"
    }
    dict set files netlist/vdta.spice $text
}
set design [spec::design [file join $root spec memcap.toml]]
dict set files design/memcap/bias.spice [netlist::bias_text $design $sizes spec/memcap.toml]
foreach path [netlist::install $files $out] {
    puts "output_study: wrote $path"
}
