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
    # files of every vector of each operating point, with the copy probes
    variable copy_files {copies_low.txt copies_high.txt}
    # cell instances of the VDTA that each hold copies
    variable copy_cells {xrf xmfp xmfn xrs xmsp xmsn}
}
source [file join [file dirname [file normalize [info script]]] post.tcl]

# The lines of one file as a list of {line name value}. Every line that is
# not blank must read "name = number"; anything else raises an error.
proc vdta_op::entries {path} {
    set entries {}
    foreach {number line} [post::lines $path] {
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "$path line $number: expected 'name = number', got '$line'"
        }
        lappend entries [list $number $name [number::real $value "$name in $path"]]
    }
    return $entries
}

# Figures of one file as a dict: each expected name once and no other
proc vdta_op::load {path expected} {
    set figures [dict create]
    foreach entry [entries $path] {
        lassign $entry number name value
        if {$name ni $expected} {
            error "$path line $number: unknown figure $name"
        }
        if {[dict exists $figures $name]} {
            error "$path line $number: $name is given twice"
        }
        dict set figures $name $value
    }
    foreach name $expected {
        if {![dict exists $figures $name]} {
            error "$path has no $name"
        }
    }
    return $figures
}

# Copy errors of one file of every vector, as a dict of
# {instance reference device} to the copy's error in % against its diode
#
# Every line must read "name = number". The ammeters of the copy probes are
# vcp_INSTANCE_REFERENCE_DEVICE#branch; each copy's current over that of its
# diode's probe, vcp_INSTANCE_REFERENCE_REFERENCE, less one, is its error.
# A diode probe that is missing or carries no current, a copy of the wrong
# sense, and a cell instance without copies raise an error.
proc vdta_op::copies {path} {
    variable copy_cells
    set currents [dict create]
    foreach entry [entries $path] {
        lassign $entry number name value
        if {[regexp {^vcp_([a-z0-9]+)_([a-z0-9]+)_([a-z0-9]+)#branch$} $name -> cell reference device]} {
            dict set currents [list $cell $reference $device] $value
        }
    }
    set errors [dict create]
    set seen {}
    dict for {key current} $currents {
        lassign $key cell reference device
        if {$device eq $reference} {
            continue
        }
        set diode [list $cell $reference $reference]
        if {![dict exists $currents $diode]} {
            error "$path has the copy $device of $cell but no probe of its diode $reference"
        }
        set base [dict get $currents $diode]
        if {$base == 0} {
            error "$path: the diode $reference of $cell carries no current"
        }
        if {$current / $base <= 0} {
            error "$path: the copy $device of $cell carries current against its diode $reference"
        }
        dict set errors $key [expr {100 * ($current / $base - 1)}]
        lappend seen $cell
    }
    foreach cell $copy_cells {
        if {$cell ni $seen} {
            error "$path holds no copy probe of $cell"
        }
    }
    return $errors
}

# The largest copy error of both files in %, by size, and the copy that has
# it, as {percent {instance reference device} file}
proc vdta_op::worst_copy {dir} {
    variable copy_files
    set worst ""
    foreach file $copy_files {
        dict for {key error} [copies [file join $dir $file]] {
            if {$worst eq "" || abs($error) > abs([lindex $worst 0])} {
                set worst [list $error $key $file]
            }
        }
    }
    return $worst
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
    lassign [worst_copy $dir] error copy file
    dict set figures copy_error_pct [expr {abs($error)}]
    dict set figures worst_copy [list $copy $file $error]
    return $figures
}

proc vdta_op::report {dir} {
    set figures [figures $dir]
    foreach name {rest_ua core_headroom_mv copy_error_pct} {
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    }
    lassign [dict get $figures worst_copy] copy file error
    lassign $copy cell reference device
    puts stderr [format "vdta_op: the largest copy error is %.3f %% on %s of %s against %s, in %s" \
                     $error $device $cell $reference $file]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    post::main vdta_op "tclsh benches/vdta_op.tcl \[RUN_FOLDER\]" 0 vdta_op::report $argv
}
