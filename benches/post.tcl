# Command line of the benches' measurement scripts
#
# signoff runs a script after each run of its deck with SIGNOFF_DIR set to
# the run folder; by hand the folder is the first argument.

namespace eval post {}

# Run a measurement on the words of its command line and exit
#
# name is the script's name for messages, usage its usage line, and extra
# the words it takes after the folder, at most. command is called with the
# folder and the extra words; any error exits 1 with its message, and a
# wrong call exits 2.
proc post::main {name usage extra command argv} {
    if {[llength $argv] > 1 + $extra} {
        puts stderr "usage: $usage"
        exit 2
    }
    if {[llength $argv]} {
        set argv [lassign $argv dir]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        puts stderr "$name: give the run folder or set SIGNOFF_DIR"
        exit 2
    }
    if {[catch {{*}$command $dir {*}$argv} message]} {
        puts stderr "$name: $message"
        exit 1
    }
    exit 0
}
