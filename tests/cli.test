# Command line tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set tool [file join $root bin mobcap-sizer]
set outputs {netlist/ag_half.spice netlist/mirror.spice netlist/vdta.spice design/memcap/bias.spice}

proc sizer {args} {
    lassign [run [info nameofexecutable] $::tool {*}$args] code output
    show $output
    list $code $output
}

# Whether a usage text names every step and option
proc full_usage {text} {
    set missing {}
    foreach word {write --sizes --spec --out help} {
        if {[string first $word $text] < 0} {
            lappend missing $word
        }
    }
    set missing
}

# Help and usage

foreach words {help --help -h} {
    test cli-help-[string trimleft $words -] "mobcap-sizer $words prints the usage with every step's options and exits 0" -body {
        puts "  bin/mobcap-sizer $words"
        lassign [sizer {*}$words] code output
        list $code [full_usage $output]
    } -result {0 {}}
}

test cli-step-help {mobcap-sizer write --help prints the usage and writes nothing} -body {
    set out [scratch]
    puts "  bin/mobcap-sizer write --help --out $out"
    lassign [sizer write --help --out $out] code output
    list $code [full_usage $output] [glob -nocomplain -directory $out *]
} -result {0 {} {}}

test cli-no-step {mobcap-sizer without a step prints the usage and exits 2} -body {
    puts "  bin/mobcap-sizer"
    lassign [sizer] code output
    list $code [full_usage $output]
} -result {2 {}}

test cli-unknown-step {an unknown step is named in the message and exits 2} -body {
    puts "  bin/mobcap-sizer writ"
    lassign [sizer writ] code output
    list $code [string match "*unknown step 'writ'*" $output] [full_usage $output]
} -result {2 1 {}}

test cli-unknown-option {an unknown option is named in the message and exits 2} -body {
    set out [scratch]
    puts "  bin/mobcap-sizer write --size design/memcap/sizes.tcl --out $out"
    lassign [sizer write --size design/memcap/sizes.tcl --out $out] code output
    list $code [string match "*--size*" $output] [glob -nocomplain -directory $out *]
} -result {2 1 {}}

test cli-option-no-value {an option without its value is named in the message and exits 2} -body {
    puts "  bin/mobcap-sizer write --out"
    lassign [sizer write --out] code output
    list $code [string match "*--out needs a value*" $output]
} -result {2 1}

test cli-option-twice {an option given twice is named in the message and exits 2} -body {
    set out [scratch]
    puts "  bin/mobcap-sizer write --out $out --out $out"
    lassign [sizer write --out $out --out $out] code output
    list $code [string match "*--out*more than once*" $output] [glob -nocomplain -directory $out *]
} -result {2 1 {}}

# Output folder that cannot take the set

test cli-out-file {--out naming a file stops the step, names that file and leaves it as it was} -body {
    set dir [scratch]
    set file [file join $dir README.md]
    write_text $file "# readme\n"
    puts "  bin/mobcap-sizer write --out $file"
    lassign [sizer write --out $file] code output
    list $code [string match "*cannot write into $file: it is a file*" $output] \
        [string match *.mobcap-write* $output] [read_text $file] \
        [expr {[glob -nocomplain -directory $dir *] eq [list $file]}]
} -result [list 1 1 0 "# readme\n" 1]

test cli-out-unwritable {an output folder that cannot be written is named in the message} -body {
    puts "  bin/mobcap-sizer write --out /proc"
    lassign [sizer write --out /proc] code output
    list $code [string match "*cannot write into the folder /proc: *" $output] \
        [string match *.mobcap-write* $output]
} -result {1 1 0}

# m and k of the design inputs against the finger counts

foreach {name old new key} {
    m-four     "m = 3\n"       "m = 4\n"       mirror.m
    m-near     "m = 3\n"       "m = 3.001\n"   mirror.m
    k-fifth    "k = 0.16667"   "k = 0.2"       mirror.k
    k-near     "k = 0.16667"   "k = 0.1668"    mirror.k
} {
    test cli-ratio-$name "write stops when $key of the design inputs disagrees with the sizes, naming both files" -body {
        set spec [bad_design $old $new]
        set out [scratch]
        puts "  bin/mobcap-sizer write --spec $spec --out $out ('[string trim $new]')"
        lassign [sizer write --spec $spec --out $out] code output
        list $code [string match "*$spec*$key*design/memcap/sizes.tcl*" $output] \
            [glob -nocomplain -directory $out *]
    } -result {1 1 {}}
}

test cli-ratio-rounded {k rounded to five digits agrees with the finger counts} -body {
    set spec [bad_design "k = 0.16667" "k = 0.16666"]
    set out [scratch]
    puts "  bin/mobcap-sizer write --spec $spec --out $out (k = 0.16666)"
    lindex [sizer write --spec $spec --out $out] 0
} -result 0

test cli-vbs-order {a V_BS range in the wrong order names the key and the file} -body {
    set spec [bad_design "\[3.0, 0.5\]" "\[0.5, 3.0\]"]
    set out [scratch]
    puts "  bin/mobcap-sizer write --spec $spec --out $out (vbs_finger_ua = \[0.5, 3.0\])"
    lassign [sizer write --spec $spec --out $out] code output
    list $code [string match "*$spec*bias.vbs_finger_ua*" $output] [glob -nocomplain -directory $out *]
} -result {1 1 {}}

# All or nothing

# Fill a folder with an older copy of every output, each with its own text
proc older_set {out} {
    foreach name $::outputs {
        set path [file join $out $name]
        file mkdir [file dirname $path]
        write_text $path "* older $name\n"
    }
}

# Names of the outputs whose text is no longer the older copy
proc changed {out} {
    set changed {}
    foreach name $::outputs {
        set path [file join $out $name]
        if {![file isfile $path] || [read_text $path] ne "* older $name\n"} {
            lappend changed $name
        }
    }
    set changed
}

test cli-write-complete {a write into a folder of older copies replaces all four files and leaves no stage folder} -body {
    set out [scratch]
    older_set $out
    puts "  bin/mobcap-sizer write --out $out over older copies"
    lassign [sizer write --out $out] code output
    list $code [changed $out] [glob -nocomplain -types {d hidden} -directory $out .*write*]
} -result [list 0 $outputs {}]

test cli-write-last-blocked {when the last file cannot be written, no file of the set changes} -body {
    set out [scratch]
    older_set $out
    set blocked [file join $out design memcap bias.spice]
    file delete $blocked
    file mkdir $blocked
    puts "  bin/mobcap-sizer write --out $out with design/memcap/bias.spice made a folder"
    lassign [sizer write --out $out] code output
    list [expr {$code != 0}] [string match "*bias.spice*" $output] [changed $out] \
        [file isdirectory $blocked] [glob -nocomplain -types {d hidden} -directory $out .*write*]
} -result [list 1 1 design/memcap/bias.spice 1 {}]

test cli-write-folder-blocked {when a target folder is a file, no file of the set changes} -body {
    set out [scratch]
    older_set $out
    file delete -force [file join $out design memcap]
    write_text [file join $out design memcap] "not a folder\n"
    puts "  bin/mobcap-sizer write --out $out with design/memcap made a file"
    lassign [sizer write --out $out] code output
    list [expr {$code != 0}] [string match "*design/memcap*" $output] [changed $out] \
        [read_text [file join $out design memcap]]
} -result [list 1 1 design/memcap/bias.spice "not a folder\n"]

test cli-write-first-blocked {when the first file cannot be written, no file of the set changes} -body {
    set out [scratch]
    older_set $out
    set blocked [file join $out netlist ag_half.spice]
    file delete $blocked
    file mkdir $blocked
    puts "  bin/mobcap-sizer write --out $out with netlist/ag_half.spice made a folder"
    lassign [sizer write --out $out] code output
    list [expr {$code != 0}] [changed $out]
} -result [list 1 netlist/ag_half.spice]

test cli-install-rollback {a failure while the set is moved into place puts every older file back} -body {
    source [file join $root tool netlist.tcl]
    set out [scratch]
    older_set $out
    set files [dict create]
    foreach name $outputs {
        dict set files $name "* newer $name\n"
    }
    puts "  netlist::install with the move of the last file made to fail"
    rename ::file ::real_file
    proc ::file {args} {
        if {[lindex $args 0] eq "rename" && [string match */new/design/memcap/bias.spice [lindex $args end-1]]} {
            error "rename failed on purpose in the test"
        }
        uplevel 1 [list ::real_file {*}$args]
    }
    try {
        set code [catch {netlist::install $files $out} message]
    } finally {
        rename ::file {}
        rename ::real_file ::file
    }
    puts "  $message"
    list $code [changed $out] [glob -nocomplain -types {d hidden} -directory $out .*write*]
} -result {1 {} {}}

remove_scratch
cleanupTests
