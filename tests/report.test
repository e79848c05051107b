# alvos hist: the histogram of signoff's reference csv.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $::test_dir cases report]

# Errors (kit - own) / own: (103-100)/100 = +3%, (188-200)/200 = -6%, (80-50)/50 = +60%;
# median of {-6, 3, 60} is +3%.
test hist-bins-and-median {one entry each in -10..-5, 0..+5 and >= +25} -body {
    set h [alvos::report::hist [file join $cases reference.csv]]
    list [regexp {3 entries, median \+3.00%} $h] \
        [regexp -line {^ -10.. -5%\s+1 } $h] [regexp -line {^  \+0.. \+5%\s+1 } $h] \
        [regexp -line {^  >= \+25%\s+1 } $h]
} -result {1 1 1 1}

test hist-garbled-number-fails {kit_ps abc is an error, not a skipped row} -body {
    alvos::report::hist [file join $cases garbled.csv]
} -returnCodes error -match glob -result {ALVOS-1102: *no numbers*}

test hist-missing-file-fails {} -body {
    alvos::report::hist [file join $cases none.csv]
} -returnCodes error -match glob -result {ALVOS-1102: *missing*}

test pending-gates-found {an arcs row and a sens miss are gates; a liberty present row and brief rows are not} -body {
    set f [makeFile "# comment\nalvos:liberty:typ_1p50V_25C/present  no lib yet\nbrief:sens  not built\nalvos:arcs:sg13g2_inv_1/x  12% off\nmiss:sens.test:nand2-point  3% off\nmiss:kit.test:case  a kit miss\n" pending-a]
    alvos::report::gate_rows $f
} -result {alvos:arcs:sg13g2_inv_1/x miss:sens.test:nand2-point}

test pending-gates-none {a list of corners and brief rows holds no gate} -body {
    alvos::report::gate_rows [makeFile "alvos:liberty:sg13g2_nand2_2/typ_1p20V_25C/present  left out\nbrief:ring  not built\n" pending-b]
} -result {}

test pending-gates-garbled-fails {a row without a reason is an error} -body {
    alvos::report::gate_rows [makeFile "alvos:arcs:x\n" pending-c]
} -returnCodes error -match glob -result {ALVOS-1103: *not KEY*}

test pending-gates-missing-fails {} -body {
    alvos::report::gate_rows [file join $::test_dir cases report nolist]
} -returnCodes error -match glob -result {ALVOS-1103: *missing*}

finish
