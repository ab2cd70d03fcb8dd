# Build tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# A copy of what make needs to write the netlists and draw the layout
proc build_copy {} {
    global root
    set copy [scratch]
    foreach name {Makefile bin tool design spec signoff layout} {
        file copy [file join $root $name] [file join $copy $name]
    }
    return $copy
}

# Kit files that make checks before Magic or ngspice starts

test build-no-magicrc {make with a PDK_ROOT that holds no kit names Magic's start-up file before Magic starts} -body {
    set copy [build_copy]
    set kit [file join [scratch] nokit]
    puts "  make PDK_ROOT=$kit in a copy of the sources"
    lassign [run make -C $copy PDK_ROOT=$kit] code output
    show $output
    list [expr {$code != 0}] \
        [string match "*$kit/sky130A/libs.tech/magic/sky130A.magicrc is missing*" $output] \
        [string match "*Unrecognized layer*" $output] \
        [file exists [file join $copy build layout vdta.log]]
} -result {1 1 0 0}

test build-no-corner-library {make test with a PDK_ROOT that holds no corner library names it before ngspice starts} -body {
    set copy [build_copy]
    set kit [file join [scratch] nokit]
    puts "  make -o all test PDK_ROOT=$kit in a copy of the sources"
    lassign [run make -C $copy -o all test PDK_ROOT=$kit] code output
    show $output
    list [expr {$code != 0}] \
        [string match "*$kit/sky130A/libs.tech/combined/sky130.lib.spice is missing*" $output] \
        [string match "*tests/all.tcl*" $output]
} -result {1 1 0}

test build-lock-elsewhere {make lock fails where no shared folder stands beside the project} -body {
    set copy [file join [scratch] project]
    file mkdir $copy
    file copy [file join $root Makefile] $copy
    puts "  make lock in $copy, which has no ../shared"
    lassign [run make -C $copy lock] code output
    show $output
    list [expr {$code != 0}] [string match "*no locked specification in ../shared/lock*" $output] \
        [file exists [file join $copy signoff]]
} -result {1 1 0}

# The README's layout picture

proc picture {path} {
    global root
    set python python3
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set python $::env(PYTHON_EXE)
    }
    lassign [run $python [file join $root doc vdta_layout.py] \
        [file join $root build gds vdta.gds] $path] code output
    show $output
    if {$code} {
        error "doc/vdta_layout.py exited $code"
    }
    read_binary $path
}

proc read_binary {path} {
    set fh [open $path rb]
    set data [read $fh]
    close $fh
    return $data
}

test build-picture-bytes {two drawings of the built layout give the same bytes as the committed picture} -body {
    set dir [scratch]
    puts "  doc/vdta_layout.py on build/gds/vdta.gds, twice"
    set first [picture [file join $dir first.png]]
    set second [picture [file join $dir second.png]]
    list [expr {[string length $first] > 0}] [expr {$first eq $second}] \
        [expr {$first eq [read_binary [file join $root doc vdta_layout.png]]}]
} -result {1 1 1}

remove_scratch
cleanupTests
