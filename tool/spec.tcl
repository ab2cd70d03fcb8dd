# Specification and design-input reader

package require json
source [file join [file dirname [file normalize [info script]]] number.tcl]

namespace eval spec {
    # design inputs of spec/memcap.toml: table, then key, rule and a bound
    # above 0 that no design of this block reaches. A falling pair lists two
    # numbers, the larger first, and a count is a whole number.
    variable design_schema {
        stimulus {
            c1_pf {positive 1000} c2_pf {positive 1000}
            amplitude_ua {positive 10000} frequency_mhz {positive 10000}
        }
        bias {
            vbf0_finger_ua {positive 1000} vbs_finger_ua {falling 1000}
            mirror_finger_ua {positive 1000}
        }
        mirror {m {positive 100} k {positive 10}}
        servo {clamp_ua {positive 10000}}
        fit {
            vbf_swing_v {positive 1} vbf_points {count 101} vbs_points {count 101}
            frequency_khz {positive 10000} vz_step_v {positive 1} vz_steps {count 100}
        }
        predict {steps_per_period {count 100000} periods {count 100}}
    }
}

# Read a TOML file into its value and a dict of its entries
#
# tomllib reads the file and JSON carries it over. JSON loses the difference
# between 5.0 and "5.0", so every entry also comes as its path (array elements
# numbered from 0), its TOML type, and its value (a count for tables and
# arrays).
proc spec::load {path} {
    if {![file readable $path]} {
        error "specification file $path is missing"
    }
    set script {import json, math, sys, tomllib
entries = []
def walk(node, path):
    if isinstance(node, dict):
        if path:
            entries.append([path, "table", len(node)])
        return {key: walk(value, path + [key]) for key, value in node.items()}
    if isinstance(node, list):
        entries.append([path, "array", len(node)])
        return [walk(value, path + [str(index)]) for index, value in enumerate(node)]
    if isinstance(node, bool):
        kind = "boolean"
    elif isinstance(node, int):
        kind = "number"
    elif isinstance(node, float):
        kind = "number" if math.isfinite(node) else "non-finite number"
    elif isinstance(node, str):
        kind = "string"
    else:
        kind = type(node).__name__
    if kind != "number" and kind != "string":
        node = str(node)
    entries.append([path, kind, node])
    return node
with open(sys.argv[1], "rb") as fh:
    value = walk(tomllib.load(fh), [])
print(json.dumps({"value": value, "entries": entries}))}
    if {[catch {exec python3 -c $script $path} text]} {
        error "cannot read $path: [lindex [split $text \n] end]"
    }
    set parsed [json::json2dict $text]
    set entries [dict create]
    foreach entry [dict get $parsed entries] {
        lassign $entry where type item
        dict set entries $where [list $type $item]
    }
    return [list [dict get $parsed value] $entries]
}

# Read a TOML file into a dict
proc spec::read {path} {
    lindex [load $path] 0
}

# Read the design inputs and check every table and key that a step reads
proc spec::design {path} {
    variable design_schema
    lassign [load $path] value entries
    dict for {table rules} $design_schema {
        if {![dict exists $entries [list $table]]} {
            error "$path has no table \[$table\]"
        }
        lassign [dict get $entries [list $table]] type
        if {$type ne "table"} {
            error "$path: $table must be a table \[$table\], not a $type"
        }
        dict for {key rule} $rules {
            lassign $rule kind bound
            set where [list $table $key]
            if {![dict exists $entries $where]} {
                error "$path: $table.$key is missing"
            }
            if {$kind eq "falling"} {
                if {[dict get $entries $where] ne {array 2}} {
                    error "$path: $table.$key must be a list of two numbers"
                }
                foreach index {0 1} {
                    positive $path [dict get $entries [concat $where $index]] $table.$key $bound
                }
                lassign [dict get $value $table $key] first second
                if {$first <= $second} {
                    error "$path: $table.$key must list the larger number first, not \[$first, $second\]"
                }
            } else {
                positive $path [dict get $entries $where] $table.$key $bound
            }
            if {$kind eq "count" && ![regexp {^[0-9]+$} [dict get $value $table $key]]} {
                error "$path: $table.$key must be a whole number, not [dict get $value $table $key]"
            }
        }
        foreach key [dict keys [dict get $value $table]] {
            if {![dict exists $rules $key]} {
                error "$path: unknown key $table.$key"
            }
        }
    }
    return $value
}

# One entry, as its type and value, that must be a number above 0 and at
# most the bound
proc spec::positive {path entry name bound} {
    lassign $entry type number
    if {$type eq "non-finite number"} {
        error "$path: $name must be a finite number, not $number"
    }
    if {$type ne "number"} {
        error "$path: $name must be a number, not a $type"
    }
    if {$number <= 0} {
        error "$path: $name must be above 0, not $number"
    }
    if {$number > $bound} {
        error "$path: $name = $number is above $bound, more than any design of this block takes"
    }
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
    if {![number::is_real $value]} {
        error "figure '$value' is not a number"
    }
    set value [scan $value %g]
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
