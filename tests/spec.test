# Specification reader tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tool spec.tcl]

set limits [spec::read [file join $root signoff memcap.limits.toml]]
set floor [spec::row $limits gmf_bandwidth]
set ceiling [spec::row $limits supply_current]
set window {name window min 1 max 2}

# Rows of the locked limits

test spec-read-limits {the locked limits read into rows with their bounds} -body {
    puts "  reading signoff/memcap.limits.toml"
    list [dict get $floor min] [dict get $floor unit] [dict get $ceiling max]
} -result {100 MHz 0.75}

# Bounds, just past and just inside

test spec-min-below {a figure just under a min fails the row} -body {
    puts "  gmf_bandwidth (min 100) against 99.99"
    spec::meets $floor 99.99
} -result 0

test spec-min-above {a figure just over a min meets the row} -body {
    puts "  gmf_bandwidth (min 100) against 100.01"
    spec::meets $floor 100.01
} -result 1

test spec-min-equal {a figure equal to a min meets the row} -body {
    puts "  gmf_bandwidth (min 100) against 100"
    spec::meets $floor 100
} -result 1

test spec-max-above {a figure just over a max fails the row} -body {
    puts "  supply_current (max 0.75) against 0.7501"
    spec::meets $ceiling 0.7501
} -result 0

test spec-max-below {a figure just under a max meets the row} -body {
    puts "  supply_current (max 0.75) against 0.7499"
    spec::meets $ceiling 0.7499
} -result 1

test spec-max-equal {a figure equal to a max meets the row} -body {
    puts "  supply_current (max 0.75) against 0.75"
    spec::meets $ceiling 0.75
} -result 1

test spec-window {a row with min and max is judged on both bounds} -body {
    puts "  row with min 1 and max 2 against 0.999, 1.001, 1.999 and 2.001"
    lmap value {0.999 1.001 1.999 2.001} {spec::meets $window $value}
} -result {0 1 1 0}

# Figures that are not numbers

test spec-garbled-word {a word in place of a figure raises an error} -body {
    puts "  gmf_bandwidth against 'abc'"
    spec::meets $floor abc
} -returnCodes error -result {figure 'abc' is not a number}

test spec-garbled-empty {an empty figure raises an error} -body {
    puts "  gmf_bandwidth against an empty string"
    spec::meets $floor ""
} -returnCodes error -result {figure '' is not a number}

test spec-garbled-number {a figure with two decimal points raises an error} -body {
    puts "  gmf_bandwidth against '1.2.3'"
    spec::meets $floor 1.2.3
} -returnCodes error -result {figure '1.2.3' is not a number}

test spec-nan {a NaN figure raises an error} -body {
    puts "  gmf_bandwidth against 'NaN'"
    spec::meets $floor NaN
} -returnCodes error -result {figure 'NaN' is not a number}

test spec-infinite-min {an infinite figure raises an error rather than meeting a min} -body {
    puts "  gmf_bandwidth against 'Inf'"
    spec::meets $floor Inf
} -returnCodes error -result {figure 'Inf' is not a number}

test spec-infinite-max {a negative infinite figure raises an error rather than meeting a max} -body {
    puts "  supply_current against '-Inf'"
    spec::meets $ceiling -Inf
} -returnCodes error -result {figure '-Inf' is not a number}

test spec-no-bounds {a row without min or max raises an error} -body {
    puts "  row with neither bound"
    spec::meets {name loose unit MHz} 150
} -returnCodes error -result {row loose has no min or max}

# Missing and garbled files, unknown rows

test spec-read-missing {a missing specification file raises an error} -body {
    set path [file join [scratch] absent.toml]
    puts "  spec::read on $path"
    spec::read $path
} -returnCodes error -match glob -result {specification file * is missing}

test spec-read-garbled {a garbled TOML file raises an error} -body {
    puts "  spec::read on tests/cases/garbled.toml"
    spec::read [file join $cases garbled.toml]
} -returnCodes error -match glob -result {cannot read *garbled.toml: *}

test spec-row-unknown {an unknown row name raises an error} -body {
    puts "  spec::row for gmf_bandwidth_typo"
    spec::row $limits gmf_bandwidth_typo
} -returnCodes error -result {no spec row named gmf_bandwidth_typo}

test spec-row-no-rows {limits without spec rows raise an error} -body {
    puts "  spec::row on spec/memcap.toml, which holds no rows"
    spec::row [spec::read [file join $root spec memcap.toml]] gmf_bandwidth
} -returnCodes error -result {the limits have no spec rows}

remove_scratch
cleanupTests
