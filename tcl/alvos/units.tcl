# ------------------------------------------------------------------------------
# units.tcl: engineering values and Liberty units
# ------------------------------------------------------------------------------
# Every quantity inside ALVOS is SI, and Liberty units apply only where Liberty is read or
# written. Suffixes follow engineering notation rather than SPICE. M is mega, m is milli,
# and meg is refused.
namespace eval alvos::units {
    variable exp10 {f -15 p -12 n -9 u -6 m -3 {} 0 k 3 M 6 G 9 T 12}
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)}
}

# Finite decimal number
# A regexp is used because `string is double` accepts nan and inf.
proc alvos::units::finite {text} {
    variable number
    return [regexp "^$number\(?:\[eE\]\[-+\]?\[0-9\]+\)?\$" $text]
}

# Mantissa, exponent and suffix
proc alvos::units::split_number {text suffixes} {
    variable number
    if {![regexp "^($number)(?:\[eE\](\[-+\]?\[0-9\]+))?($suffixes)\$" $text -> mant exp suffix]} {
        return {}
    }
    if {$exp eq ""} { set exp 0 }
    return [list $mant [scan $exp %d] $suffix]
}

# Mantissa times a power of ten
# The value is read from its decimal text, because 5 * 1e-9 rounds twice and can miss the
# double nearest 5e-9.
proc alvos::units::decimal {mant exp} {
    return [expr {double("${mant}e$exp")}]
}

proc alvos::units::si {text} {
    variable exp10
    set parts [split_number [string trim $text] {[fpnumkMGT]?}]
    if {$parts eq ""} {
        alvos::err::raise 101 "'$text' is not an engineering value; write a number with an\
            optional exponent and one suffix of f p n u m k M G T (e.g. 5n, 333M, 10m)"
    }
    lassign $parts mant exp suffix
    return [decimal $mant [expr {$exp + [dict get $exp10 $suffix]}]]
}

# Supply sensitivity in s/V
# A bare number is taken in ps/mV, the unit of Table 1 of the PSIJ correlation paper.
proc alvos::units::sens {text} {
    set parts [split_number [string trim $text] {|p/mV|ps/mV}]
    if {$parts eq ""} {
        alvos::err::raise 102 "'$text' is not a supply sensitivity; write ps per mV as\
            4.5p/mV, 4.5ps/mV or 4.5"
    }
    lassign $parts mant exp
    # 1 ps / 1 mV = 1e-12 s / 1e-3 V = 1e-9 s/V
    return [decimal $mant [expr {$exp - 9}]]
}

# Quantity in a Liberty unit
# A bare number is in the Liberty unit SCALE (ns or pF, as the kit's index values), and a
# suffixed one is SI.
proc alvos::units::quantity {text args} {
    if {[llength $args] != 2 || [lindex $args 0] ne "-unit"} {
        alvos::err::raise 103 "units::quantity takes TEXT -unit SCALE, not '$args'"
    }
    set scale [lindex $args 1]
    if {![string is double -strict $scale] || $scale <= 0} {
        alvos::err::raise 103 "Liberty unit '$scale' is not a positive number"
    }
    set parts [split_number [string trim $text] {}]
    if {$parts eq ""} { return [si $text] }
    lassign $parts mant exp
    set e [expr {round(log10($scale))}]
    if {[decimal 1 $e] == $scale} {
        return [decimal $mant [expr {$exp + $e}]]
    }
    return [expr {[decimal $mant $exp] * $scale}]
}

# Seconds per time_unit
proc alvos::units::time_unit {text} {
    set parts [split_number [string trim $text] {fs|ps|ns|us|ms|s}]
    if {$parts eq "" || [lindex $parts 0] <= 0} {
        alvos::err::raise 104 "time_unit '$text' is not a time unit; the Liberty header\
            must give one such as \"1ns\" or \"10ps\""
    }
    lassign $parts mant exp suffix
    set scale [dict get {fs -15 ps -12 ns -9 us -6 ms -3 s 0} $suffix]
    return [decimal $mant [expr {$exp + $scale}]]
}

# Farads per capacitive_load_unit
proc alvos::units::cap_unit {list} {
    set ok [expr {[string is list $list] && [llength $list] == 2}]
    if {$ok} {
        lassign $list value unit
        set parts [split_number $value {}]
        set unit [string tolower $unit]
        set ok [expr {$parts ne "" && [lindex $parts 0] > 0 && $unit in {ff pf}}]
    }
    if {!$ok} {
        alvos::err::raise 105 "capacitive_load_unit '$list' is not a capacitance unit; the\
            Liberty header must give one such as (1, pf) or (1, ff)"
    }
    lassign $parts mant exp
    return [decimal $mant [expr {$exp + ($unit eq "pf" ? -12 : -15)}]]
}

# Watts per leakage_power_unit
proc alvos::units::power_unit {text} {
    set parts [split_number [string trim $text] {fW|pW|nW|uW|mW|W}]
    if {$parts eq "" || [lindex $parts 0] <= 0} {
        alvos::err::raise 106 "leakage_power_unit '$text' is not a power unit; the Liberty\
            header must give one such as \"1pW\" or \"1nW\""
    }
    lassign $parts mant exp suffix
    set scale [dict get {fW -15 pW -12 nW -9 uW -6 mW -3 W 0} $suffix]
    return [decimal $mant [expr {$exp + $scale}]]
}

# Volts per voltage_unit
proc alvos::units::voltage_unit {text} {
    set parts [split_number [string trim $text] {mV|V}]
    if {$parts eq "" || [lindex $parts 0] <= 0} {
        alvos::err::raise 107 "voltage_unit '$text' is not a voltage unit; the Liberty header\
            must give one such as \"1V\""
    }
    lassign $parts mant exp suffix
    return [decimal $mant [expr {$exp + ($suffix eq "mV" ? -3 : 0)}]]
}

# Number for decks and files
proc alvos::units::fmt {x} {
    return [format %.7g $x]
}

# Count in decimal digits
# Tcl reads 010 as octal 8 and 0x3 as 3, so only digits are taken, and read as decimal.
proc alvos::units::count {text} {
    if {![regexp {^[0-9]+$} $text]} { return "" }
    scan $text %d n
    return $n
}
