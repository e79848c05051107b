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

cleanupTests
