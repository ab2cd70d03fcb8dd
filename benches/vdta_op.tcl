# vdta_op: rest current and core headroom from the files of benches/vdta_op.sp

namespace eval vdta_op {
    # figures each operating point writes, low-V_BS end first
    variable names {
        rest_low.txt {idd_low_ua zc_rest_ua z_rest_ua invert_f_ua core_f_ua core_s_low_ua
            xp_rest_low_ua xa_rest_low_ua xb_rest_low_ua invert_s_low_ua
            headroom_nf_mv headroom_pf_mv headroom_ns_low_mv headroom_ps_low_mv}
        rest_high.txt {idd_high_ua core_s_high_ua xp_rest_high_ua xa_rest_high_ua
            xb_rest_high_ua invert_s_high_ua headroom_ns_high_mv headroom_ps_high_mv}
    }
}
source [file join [file dirname [file normalize [info script]]] post.tcl]

# Figures of one file as a dict. Every line must read "name = number", with
# each expected name once and no other; anything else raises an error.
proc vdta_op::load {path expected} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set figures [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "$path line $number: expected 'name = number', got '$line'"
        }
        if {$name ni $expected} {
            error "$path line $number: unknown figure $name"
        }
        if {[dict exists $figures $name]} {
            error "$path line $number: $name is given twice"
        }
        dict set figures $name [number::real $value "$name in $path"]
    }
    foreach name $expected {
        if {![dict exists $figures $name]} {
            error "$path has no $name"
        }
    }
    return $figures
}

# The figures of one run: every probe figure, the larger rest current of the
# two V_BS ends and the smallest core headroom
proc vdta_op::figures {dir} {
    variable names
    set figures [dict create]
    dict for {file expected} $names {
        set figures [dict merge $figures [load [file join $dir $file] $expected]]
    }
    set headroom {}
    dict for {name value} $figures {
        if {[string match headroom_* $name]} {
            lappend headroom $value
        }
    }
    dict set figures rest_ua [expr {max([dict get $figures idd_low_ua], [dict get $figures idd_high_ua])}]
    dict set figures core_headroom_mv [tcl::mathfunc::min {*}$headroom]
    return $figures
}

proc vdta_op::report {dir} {
    set figures [figures $dir]
    foreach name {rest_ua core_headroom_mv} {
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    post::main vdta_op "tclsh benches/vdta_op.tcl \[RUN_FOLDER\]" 0 vdta_op::report $argv
}
