# Specification and design-input reader

package require json

namespace eval spec {
    # design inputs of spec/memcap.toml: table, then key and rule
    variable design_schema {
        stimulus {c1_pf positive c2_pf positive amplitude_ua positive frequency_mhz positive}
        bias {vbf0_finger_ua positive vbs_finger_ua pair mirror_finger_ua positive}
        mirror {m positive k positive}
        servo {clamp_ua positive}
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
    elif isinstance(node, (int, float)):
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
            set where [list $table $key]
            if {![dict exists $entries $where]} {
                error "$path: $table.$key is missing"
            }
            if {$rule eq "pair"} {
                if {[dict get $entries $where] ne {array 2}} {
                    error "$path: $table.$key must be a list of two numbers"
                }
                foreach index {0 1} {
                    positive $path [dict get $entries [concat $where $index]] $table.$key
                }
            } else {
                positive $path [dict get $entries $where] $table.$key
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

# One entry, as its type and value, that must be a number above 0
proc spec::positive {path entry name} {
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
