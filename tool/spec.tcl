# Specification and design-input reader

package require json

namespace eval spec {}

# Read a TOML file into a dict, through Python's tomllib and JSON
proc spec::read {path} {
    if {![file readable $path]} {
        error "specification file $path is missing"
    }
    set script {import json, sys, tomllib
with open(sys.argv[1], "rb") as fh:
    print(json.dumps(tomllib.load(fh)))}
    if {[catch {exec python3 -c $script $path} text]} {
        error "cannot read $path: [lindex [split $text \n] end]"
    }
    return [json::json2dict $text]
}

# The [[spec]] row of a limits file with the given name
proc spec::row {limits name} {
    if {![dict exists $limits spec]} {
        error "the limits have no spec rows"
    }
    foreach row [dict get $limits spec] {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no spec row named $name"
}

# Whether a figure meets a row's min and max
proc spec::meets {row value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "figure '$value' is not a number"
    }
    if {![dict exists $row min] && ![dict exists $row max]} {
        error "row [dict get $row name] has no min or max"
    }
    if {[dict exists $row min] && $value < [dict get $row min]} {
        return 0
    }
    if {[dict exists $row max] && $value > [dict get $row max]} {
        return 0
    }
    return 1
}
