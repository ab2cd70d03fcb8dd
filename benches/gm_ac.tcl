# gm_ac: -3 dB frequencies from the AC data of benches/gm_ac.sp

namespace eval gm_ac {}
source [file join [file dirname [file normalize [info script]]] post.tcl]

# Frequencies and one magnitude list per output
#
# Each file holds, for every output, columns of frequency and |i_out| with the
# input at 1 V. Any defect raises an error, so that no figure comes of it.
proc gm_ac::load {path} {
    lassign [post::columns $path] freqs columns
    foreach values $columns {
        foreach value $values {
            if {$value < 0} {
                error "$path: negative magnitude $value"
            }
        }
    }
    if {[llength $freqs] < 2} {
        error "$path holds [llength $freqs] frequencies, too few for a -3 dB point"
    }
    return [list $freqs $columns]
}

# Low-frequency value and -3 dB frequency of one output, in Hz; the point
# is taken against the value at the lowest frequency on log scales
proc gm_ac::corner {freqs values} {
    set g0 [lindex $values 0]
    if {$g0 <= 0} {
        error "the output carries no current at [lindex $freqs 0] Hz"
    }
    set target [expr {$g0 / sqrt(2.0)}]
    for {set i 1} {$i < [llength $values]} {incr i} {
        set g [lindex $values $i]
        if {$g < $target} {
            set f1 [lindex $freqs [expr {$i - 1}]]
            set f2 [lindex $freqs $i]
            set g1 [lindex $values [expr {$i - 1}]]
            if {$g <= 0} {
                return [list $g0 $f2]
            }
            set share [expr {(log($target) - log($g1)) / (log($g) - log($g1))}]
            return [list $g0 [expr {exp(log($f1) + $share * (log($f2) - log($f1)))}]]
        }
    }
    error "no -3 dB point below [lindex $freqs end] Hz"
}

# Lowest -3 dB frequency over the outputs of one file, with each g_m
proc gm_ac::worst {path} {
    lassign [load $path] freqs columns
    set result {}
    set lowest ""
    foreach values $columns {
        lassign [corner $freqs $values] g0 f3
        lappend result $g0
        if {$lowest eq "" || $f3 < $lowest} {
            set lowest $f3
        }
    }
    return [list $lowest $result]
}

# Read every file before printing, so that a defect anywhere prints nothing
proc gm_ac::main {dir} {
    set lines {}
    lassign [worst [file join $dir gm_f.dat]] f3 gains
    lappend lines [format "gmf_f3db_mhz = %.4g" [expr {$f3 / 1e6}]]
    lappend lines [format "gmf_ms = %.4g" [expr {[lindex $gains 0] * 1e3}]]
    foreach end {low high} {
        lassign [worst [file join $dir gm_s_$end.dat]] f3 gains
        lappend lines [format "gms_f3db_mhz = %.4g" [expr {$f3 / 1e6}]]
        lappend lines [format "gms_${end}_ms = %.4g" [expr {[lindex $gains 0] * 1e3}]]
    }
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    post::main gm_ac {tclsh benches/gm_ac.tcl [DIR]} 0 gm_ac::main $argv
}
