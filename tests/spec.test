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

test spec-overflow-min {a figure past the largest double raises an error rather than meeting a min} -body {
    puts "  gmf_bandwidth against '1e400'"
    spec::meets $floor 1e400
} -returnCodes error -result {figure '1e400' is not a number}

test spec-overflow-max {a negative figure past the largest double raises an error rather than meeting a max} -body {
    puts "  supply_current against '-1e400'"
    spec::meets $ceiling -1e400
} -returnCodes error -result {figure '-1e400' is not a number}

test spec-hex-figure {a hexadecimal figure raises an error} -body {
    puts "  gmf_bandwidth against '0x100'"
    spec::meets $floor 0x100
} -returnCodes error -result {figure '0x100' is not a number}

test spec-leading-zero {a figure with a leading zero is read as decimal} -body {
    puts "  gmf_bandwidth (min 100) against '0100' and '099'"
    list [spec::meets $floor 0100] [spec::meets $floor 099]
} -result {1 0}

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

# Design inputs: every table and key that a step reads

set writer [file join $root bin mobcap-sizer]

test spec-design-committed {the committed design inputs pass the checks} -body {
    puts "  spec::design on spec/memcap.toml"
    set design [spec::design [file join $root spec memcap.toml]]
    list [dict get $design stimulus amplitude_ua] [dict get $design bias vbs_finger_ua]
} -result {200.0 {3.0 0.5}}

test spec-design-no-stimulus {design inputs without a stimulus table fail and name the table and file} -body {
    puts "  spec::design on tests/cases/spec_no_stimulus.toml"
    spec::design [file join $cases spec_no_stimulus.toml]
} -returnCodes error -match glob -result {*spec_no_stimulus.toml*\[stimulus\]*}

test spec-design-amplitude-words {an amplitude given in words fails and names the key and file} -body {
    puts "  spec::design on tests/cases/spec_amplitude_words.toml"
    spec::design [file join $cases spec_amplitude_words.toml]
} -returnCodes error -match glob -result {*spec_amplitude_words.toml*stimulus.amplitude_ua*number*}

# Each case: name, text replaced, replacement, key the message must name
set design_cases {
    no-frequency   "frequency_mhz = 10.0\n"   "\n"                               stimulus.frequency_mhz
    quoted-number  "c1_pf = 5.0"              "c1_pf = \"5.0\""                   stimulus.c1_pf
    boolean        "c2_pf = 5.0"              "c2_pf = true"                      stimulus.c2_pf
    zero           "c2_pf = 5.0"              "c2_pf = 0.0"                       stimulus.c2_pf
    negative       "amplitude_ua = 200.0"     "amplitude_ua = -200.0"             stimulus.amplitude_ua
    not-a-number   "frequency_mhz = 10.0"     "frequency_mhz = nan"               stimulus.frequency_mhz
    infinite       "frequency_mhz = 10.0"     "frequency_mhz = inf"               stimulus.frequency_mhz
    no-bias        "\[bias\]"                 "\[unused\]"                        bias
    one-end        "\[3.0, 0.5\]"             "\[3.0\]"                           bias.vbs_finger_ua
    word-end       "\[3.0, 0.5\]"             "\[3.0, \"half\"\]"                   bias.vbs_finger_ua
    scalar-range   "\[3.0, 0.5\]"             "3.0"                               bias.vbs_finger_ua
    table-as-key   "vbf0_finger_ua = 1.75"    "vbf0_finger_ua = {value = 1.75}"   bias.vbf0_finger_ua
    no-mirror-m    "m = 3\n"                  "\n"                               mirror.m
    word-k         "k = 0.16667"              "k = \"one sixth\""               mirror.k
    stimulus-list  "\[stimulus\]"             "stimulus = 1\n\[unused\]"            stimulus
    no-servo-clamp "clamp_ua = 50\n"          "\n"                               servo.clamp_ua
    zero-clamp     "clamp_ua = 50"            "clamp_ua = 0"                      servo.clamp_ua
    huge-capacitor "c1_pf = 5.0"              "c1_pf = 1e300"                     stimulus.c1_pf
    past-capacitor "c1_pf = 5.0"              "c1_pf = 1000.001"                  stimulus.c1_pf
    overflow       "c2_pf = 5.0"              "c2_pf = 1e400"                     stimulus.c2_pf
    past-frequency "frequency_mhz = 10.0"     "frequency_mhz = 10000.5"           stimulus.frequency_mhz
    past-finger    "vbf0_finger_ua = 1.75"    "vbf0_finger_ua = 1001"             bias.vbf0_finger_ua
    past-range     "\[3.0, 0.5\]"             "\[1000.5, 0.5\]"                   bias.vbs_finger_ua
    rising-range   "\[3.0, 0.5\]"             "\[0.5, 3.0\]"                      bias.vbs_finger_ua
    flat-range     "\[3.0, 0.5\]"             "\[1.0, 1.0\]"                      bias.vbs_finger_ua
    past-m         "m = 3\n"                  "m = 100.5\n"                       mirror.m
    past-k         "k = 0.16667"              "k = 10.5"                          mirror.k
    past-clamp     "clamp_ua = 50"            "clamp_ua = 10001"                  servo.clamp_ua
}
foreach {name old new key} $design_cases {
    test spec-design-$name "design inputs ($name) fail and name $key and the file" -body {
        set path [bad_design $old $new]
        puts "  spec::design on spec/memcap.toml with '[string map {\n \\n} $old]' made '[string map {\n \\n} $new]'"
        list [catch {spec::design $path} message] \
            [string match "*memcap.toml*$key*" $message] $message
    } -match glob -result [list 1 1 *]
}

test spec-design-small-positive {a small positive value meets the positive bound} -body {
    set path [bad_design "c2_pf = 5.0" "c2_pf = 1e-9"]
    puts "  spec::design with c2_pf = 1e-9"
    dict get [spec::design $path] stimulus c2_pf
} -result 1e-09

test spec-design-huge-integer {a whole number of 401 digits fails and names the key and file} -body {
    set path [bad_design "amplitude_ua = 200.0" "amplitude_ua = 1[string repeat 0 400]"]
    puts "  spec::design with amplitude_ua = 1e400 written as a whole number"
    list [catch {spec::design $path} message] [string match "*memcap.toml*stimulus.amplitude_ua*" $message]
} -result {1 1}

test spec-design-at-bounds {values at their bounds are accepted} -body {
    set path [bad_design "c1_pf = 5.0" "c1_pf = 1000"]
    write_text $path [string map {"frequency_mhz = 10.0" "frequency_mhz = 10000.0"
        "\[3.0, 0.5\]" "\[1000, 999.9\]" "clamp_ua = 50" "clamp_ua = 10000"} [read_text $path]]
    puts "  spec::design with c1_pf = 1000, frequency_mhz = 10000, vbs_finger_ua = \[1000, 999.9\], clamp_ua = 10000"
    set design [spec::design $path]
    list [dict get $design stimulus c1_pf] [dict get $design stimulus frequency_mhz] \
        [dict get $design bias vbs_finger_ua] [dict get $design servo clamp_ua]
} -result {1000 10000.0 {1000 999.9} 10000}

test spec-design-integer {a whole number is accepted where a number is read} -body {
    set path [bad_design "c1_pf = 5.0" "c1_pf = 5"]
    puts "  spec::design with c1_pf = 5"
    dict get [spec::design $path] stimulus c1_pf
} -result 5

foreach case {spec_no_stimulus spec_amplitude_words} {
    test spec-design-write-$case "the write step stops on tests/cases/$case.toml and writes nothing" -body {
        set out [scratch]
        puts "  bin/mobcap-sizer write --spec tests/cases/$case.toml --out $out"
        lassign [run [info nameofexecutable] $writer write --spec tests/cases/$case.toml --out $out] code output
        show $output
        list [expr {$code != 0}] [string match "*$case.toml*" $output] [glob -nocomplain -directory $out *]
    } -result {1 1 {}}
}

remove_scratch
cleanupTests
