# Number reading

namespace eval number {
    variable largest 1.7976931348623157e308
}

# Whether a text is a finite decimal number
#
# Tcl's own test takes 1e400 as infinity, 0x10 as hex and a leading zero as
# octal, so only plain decimal text is accepted here.
proc number::is_real {text} {
    variable largest
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]} {
        return 0
    }
    set value [scan $text %g]
    expr {abs($value) <= $largest}
}

# A finite decimal number as a double; the error names where it was read
proc number::real {text where} {
    if {![is_real $text]} {
        error "$where must be a finite decimal number, not '$text'"
    }
    scan $text %g
}

# A whole decimal number; leading zeros do not make it octal
proc number::count {text where} {
    if {![regexp {^[0-9]+$} $text]} {
        error "$where must be a whole decimal number, not '$text'"
    }
    set digits [string trimleft $text 0]
    if {$digits eq ""} {
        return 0
    }
    if {[string length $digits] > 15} {
        error "$where = $text is too large"
    }
    scan $digits %d
}
