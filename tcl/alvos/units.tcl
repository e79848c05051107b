# Engineering values (5n, 333M, 4.5p/mV) and Liberty units. Inside ALVOS every quantity is
# SI; Liberty units apply only where Liberty is read or written (architecture, section 2).
# Suffixes are engineering, not SPICE: M is mega, m is milli, and there is no `meg`.
namespace eval alvos::units {
    variable exp10 {f -15 p -12 n -9 u -6 m -3 {} 0 k 3 M 6 G 9 T 12}
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)}
}

# Is TEXT a finite decimal number, as ngspice prints results and the records hold them?
# `string is double` would take nan and inf.
proc alvos::units::finite {text} {
    variable number
    return [regexp "^$number\(?:\[eE\]\[-+\]?\[0-9\]+\)?\$" $text]
}

# Splits TEXT into mantissa, decimal exponent and suffix; returns {} if TEXT is not a
# number followed by at most SUFFIXES (a regexp alternation).
proc alvos::units::split_number {text suffixes} {
    variable number
    if {![regexp "^($number)(?:\[eE\](\[-+\]?\[0-9\]+))?($suffixes)\$" $text -> mant exp suffix]} {
        return {}
    }
    if {$exp eq ""} { set exp 0 }
    return [list $mant [scan $exp %d] $suffix]
}

# The value MANT x 10^EXP, read from its decimal text so that 5n is the double nearest
# 5e-9 and not 5 * 1e-9 rounded twice.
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

# Supply sensitivity in s/V. ps/mV is the unit of the PSIJ correlation paper's Table 1,
# so a bare number is taken in ps/mV.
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

# A bare number is in the Liberty unit SCALE (the kit's ns or pF, as its index values);
# a suffixed one is SI.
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

# Seconds per Liberty time unit, from the header's time_unit (1ps, 10ps, 100ps, 1ns).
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

# Farads per Liberty capacitance unit, from capacitive_load_unit (VALUE, ff|pf).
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

# Measurement records carry 7 significant digits.
proc alvos::units::fmt {x} {
    return [format %.7g $x]
}
