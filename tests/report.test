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

# A 2x2 grid whose four corners differ: delay 10, 20 ps (slew 0.1 ns, loads 10, 30 fF) and
# 30, 60 ps (slew 0.3 ns); transition 5 ps everywhere.
set grid [dict create {1e-10 1e-14} {10e-12 5e-12} {1e-10 3e-14} {20e-12 5e-12} \
    {3e-10 1e-14} {30e-12 5e-12} {3e-10 3e-14} {60e-12 5e-12}]
# Slew midpoint (0.2 ns, 10 fF): bilinear (10 + 30) / 2 = 20 ps, direct 25 ps: 5 ps, 20%.
# Load midpoint (0.1 ns, 20 fF): (10 + 20) / 2 = 15 ps, direct 15.2 ps: 0.2 ps, 1.3%.
# Centre (0.2 ns, 20 fF): (10 + 20 + 30 + 60) / 4 = 30 ps, direct 40 ps: 10 ps, 25%.
set slew_mid {{2e-10 1e-14} {25e-12 5e-12}}
set load_mid {{1e-10 2e-14} {15.2e-12 5e-12}}
set centre {{2e-10 2e-14} {40e-12 5e-12}}

test midpoint-errors-worst-either-order {the worst is the centre's 25% and 10 ps, whichever comes first} -body {
    set a [alvos::report::errors $grid [dict create {*}$slew_mid {*}$load_mid {*}$centre]]
    set b [alvos::report::errors $grid [dict create {*}$centre {*}$load_mid {*}$slew_mid]]
    lassign [lindex $a 0] wp wa over n
    list [format %.2f $wp] [format %.2f $wa] $over $n [expr {$a eq $b}] [lindex $a 1]
} -result {25.00 10.00 2 3 1 {0.0 0.0 0 3}}

test midpoint-insertions-axis {only the slew midpoint names an axis: insert 0.2 ns, no load} -body {
    alvos::report::insertions $grid [dict create {*}$slew_mid {*}$load_mid {*}$centre]
} -result {2e-10 {}}

# Just past half the bound: 2.5% and 1 ps are both needed. Direct 20.52 ps against 20 ps is
# 0.52 ps (2.53%): under 1 ps, no insertion. Against a 40 ps interpolation (slews 0.1 and
# 0.3 ns, 10 fF, delays 20 and 60 ps) direct 41.1 ps is 1.1 ps and 2.68%: insertion.
test midpoint-half-bound-needs-both {2.5% alone does not insert; 2.5% and 1 ps does} -body {
    set small [alvos::report::insertions $grid [dict create {2e-10 1e-14} {20.52e-12 5e-12}]]
    set g2 [dict create {1e-10 1e-14} {20e-12 5e-12} {1e-10 3e-14} {25e-12 5e-12} \
        {3e-10 1e-14} {60e-12 5e-12} {3e-10 3e-14} {70e-12 5e-12}]
    set big [alvos::report::insertions $g2 [dict create {2e-10 1e-14} {41.1e-12 5e-12}]]
    list $small $big
} -result {{{} {}} {2e-10 {}}}

test refinements-garbled-line-fails {a grids line with a word for a number is an error} -body {
    set f [file join [makeDirectory report-grids] typ_1p20V_25C.tsv]
    set fh [open $f w]
    puts $fh "cell\tpin\tout\taxis\tvalues_SI"
    puts $fh "sg13g2_inv_1\tA\tY\tindex_1\t5.76e-11,abc"
    close $fh
    alvos::sweep::refinements typ_1p20V_25C $f
} -returnCodes error -match glob -result {ALVOS-901: *garbled*}

test refinements-read {values per arc and axis} -body {
    set f [file join [makeDirectory report-grids] typ_1p20V_25C.tsv]
    set fh [open $f w]
    puts $fh "# generated"
    puts $fh "cell\tpin\tout\taxis\tvalues_SI"
    puts $fh "sg13g2_inv_1\tA\tY\tindex_2\t1.22e-14,2e-14"
    close $fh
    alvos::sweep::refinements typ_1p20V_25C $f
} -result {{sg13g2_inv_1 A Y} {index_2 {1.22e-14 2e-14}}}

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

cleanupTests
