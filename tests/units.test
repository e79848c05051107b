# ------------------------------------------------------------------------------
# units.test: engineering values and Liberty units
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

test units-si-mega {M is mega} -body {
    alvos::units::si 333M
} -result [expr {3.33e8}] ;# 333 x 1e6

test units-si-nano {n is nano} -body {
    alvos::units::si 5n
} -result [expr {5e-9}] ;# 5 x 1e-9

test units-si-milli {m is milli, not mega} -body {
    alvos::units::si 10m
} -result [expr {0.01}] ;# 10 x 1e-3

test units-si-femto-tera {the two ends of the suffix list} -body {
    list [alvos::units::si 46.8f] [alvos::units::si 2T]
} -result [list [expr {4.68e-14}] [expr {2e12}]] ;# 46.8 x 1e-15, 2 x 1e12

test units-si-exponent {exponent form, bare and with a suffix} -body {
    list [alvos::units::si 1e-9] [alvos::units::si 1.5e3k]
} -result [list [expr {1e-9}] [expr {1.5e6}]] ;# 1.5e3 x 1e3

test units-si-garbage {text, empty, an unknown suffix, two points, meg, upper N} -body {
    lmap t {abc {} 5x 1..2 1meg 5N} { err_code {alvos::units::si $t} }
} -result {101 101 101 101 101 101}

test units-si-garbage-names-text {the message quotes the text} -body {
    alvos::units::si 5x
} -returnCodes error -match glob -result {ALVOS-101: '5x' *}

test units-sens-p-per-mV {4.5p/mV in s/V} -body {
    alvos::units::sens 4.5p/mV
} -result [expr {4.5e-9}] ;# 4.5e-12 s / 1e-3 V

test units-sens-ps-per-mV-and-bare {ps/mV and a bare number are the same unit} -body {
    list [alvos::units::sens 4.5ps/mV] [alvos::units::sens 4.5]
} -result [list [expr {4.5e-9}] [expr {4.5e-9}]]

test units-sens-garbage {ps alone, per V, text} -body {
    lmap t {4.5ps 4.5p/V abc {}} { err_code {alvos::units::sens $t} }
} -result {102 102 102 102}

test units-quantity-bare-load {a bare -load is in the Liberty unit (pF)} -body {
    alvos::units::quantity 0.0468 -unit 1e-12
} -result [expr {46.8e-15}] ;# 0.0468 x 1e-12 F = 46.8 fF

test units-quantity-suffixed-is-si {a suffix overrides the Liberty unit} -body {
    list [alvos::units::quantity 46.8f -unit 1e-12] [alvos::units::quantity 0.0966n -unit 1e-9]
} -result [list [expr {46.8e-15}] [expr {0.0966e-9}]]

test units-quantity-odd-scale {a unit that is not a power of ten} -body {
    alvos::units::quantity 2 -unit 3e-12
} -result [expr {2 * 3e-12}]

test units-quantity-garbage {garbage text fails} -body {
    err_code {alvos::units::quantity 0.04x -unit 1e-12}
} -result 101

test units-quantity-bad-options {no -unit, a unit that is not a number} -body {
    list [err_code {alvos::units::quantity 0.0468}] \
        [err_code {alvos::units::quantity 0.0468 -unit pF}]
} -result {103 103}

test units-time-unit {time_unit strings} -body {
    lmap t {1ns 1ps 10ps} { alvos::units::time_unit $t }
} -result [list [expr {1e-9}] [expr {1e-12}] [expr {1e-11}]] ;# 10 x 1e-12

test units-time-unit-garbage {no number, upper-case unit, zero, text} -body {
    lmap t {ns 1nS 0ns 1 abc} { err_code {alvos::units::time_unit $t} }
} -result {104 104 104 104 104}

test units-cap-unit {capacitive_load_unit lists} -body {
    lmap t {{1 pf} {1 ff} {1000 ff}} { alvos::units::cap_unit $t }
} -result [list [expr {1e-12}] [expr {1e-15}] [expr {1e-12}]] ;# 1000 x 1e-15

test units-cap-unit-garbage {unknown unit, one element, three elements, bad list} -body {
    lmap t [list {1 nf} pf {1 pf x} "\{" {x pf}] { err_code {alvos::units::cap_unit $t} }
} -result {105 105 105 105 105}

test units-fmt {seven significant digits} -body {
    list [alvos::units::fmt 1.23456789e-10] [alvos::units::fmt 0.5]
} -result {1.234568e-10 0.5}

test units-finite {numbers as ngspice prints them; nan, inf and trailing text are not} -body {
    lmap t {1.5e-11 -3E-10 .5 7 1. nan inf -inf 1e5x {}} { alvos::units::finite $t }
} -result {1 1 1 1 1 0 0 0 0 0}

# 010 is ten, where Tcl's own reading makes it octal 8; hex, signs and blanks are no count.
test units-count-decimal {counts in decimal digits only} -body {
    lmap t {010 007 1 0 0x3 -1 +2 1.0 {} { 4}} { alvos::units::count $t }
} -result {10 7 1 0 {} {} {} {} {} {}}

finish
