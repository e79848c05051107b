# ------------------------------------------------------------------------------
# compare.test: kit against ngspice, supply and temperature scaling
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::build [file join $::alvos_root build]
set ::cases [file join $::test_dir cases compare]

# Inversion rows of nand2_2, made once
# The decks go to the project's cache, as CI's sweeps do, so a second run reads them.
proc inversion {} {
    if {![info exists ::inversion]} {
        set ::inversion [alvos::compare::inversion_rows sg13g2_nand2_2 $::build \
            [alvos::cli::cores] {}]
    }
    return $::inversion
}

# ---------------------------------------------------------------- quotients

test compare-kit-quotient-hand {inv_1 A->Y fall, the kit's table at the fourth index} -body {
    # The kit's cell_fall at index_1 0.3294 ns and index_2 0.0648 pF, read from its files:
    # 0.33725 ns at 1.2 V and 0.246543 ns at 1.5 V.
    # (337.250 - 246.543) ps / 300 mV = 90.707 / 300 = +0.30236 ps/mV
    set d {}
    foreach c {typ_1p20V_25C typ_1p50V_25C} {
        lappend d [alvos::compare::kit_delay [alvos::kit::corner $c] sg13g2_inv_1 A Y fall \
            0.3294e-9 0.0648e-12]
    }
    set q [alvos::sens::ps_per_mv [alvos::compare::quotient 1.2 [lindex $d 0] 1.5 \
        [lindex $d 1]]]
    list [format %.4f $q] [expr {[rel_err $q 0.30236] < 1e-3}]
} -result {0.3024 1}

test compare-spice-quotient-hand {inv_1 A->Y fall from two record lines} -body {
    # Records: 3.011254e-10 s at 1.2 V and 2.33163e-10 s at 1.5 V.
    # (301.1254 - 233.163) ps / 300 mV = 67.9624 / 300 = +0.22654 ps/mV
    set arc [lindex [alvos::compare::arcs sg13g2_inv_1] 0]
    set recs [dict create]
    set d {}
    foreach c {typ_1p20V_25C typ_1p50V_25C} {
        lappend d [alvos::compare::spice_delay recs [file join $::cases sweep] $c \
            sg13g2_inv_1 $arc fall]
    }
    set q [alvos::sens::ps_per_mv [alvos::compare::quotient 1.2 [lindex $d 0] 1.5 \
        [lindex $d 1]]]
    list [format %.4f $q] [expr {[rel_err $q 0.22654] < 1e-3}]
} -result {0.2265 1}

test compare-quotient-sign {delay falling with supply is positive, rising negative} -body {
    # (300 - 200) ps / 0.3 V = +0.3333 ps/mV; swapped, -0.3333
    list [format %+.4f [alvos::sens::ps_per_mv [alvos::compare::quotient 1.2 300e-12 1.5 200e-12]]] \
        [format %+.4f [alvos::sens::ps_per_mv [alvos::compare::quotient 1.2 200e-12 1.5 300e-12]]] \
        [err_code { alvos::compare::quotient 1.2 1e-10 1.2 2e-10 }] \
        [err_code { alvos::compare::quotient 1.2 x 1.5 2e-10 }]
} -result {+0.3333 -0.3333 1703 1703}

# ---------------------------------------------------------------- findings

test compare-judge-bar {26% apart is a finding, 24% is not, in both orders; a sign always} -body {
    # bar 0.25 of ngspice's: 1.26 / 1 and 1 / 1.26 = 0.794 (20.6% smaller, no finding)
    list [lindex [alvos::compare::judge 1.26 1.0 0.25] 1] \
        [alvos::compare::judge 1.24 1.0 0.25] \
        [alvos::compare::judge 1.0 1.26 0.25] \
        [lindex [alvos::compare::judge 0.74 1.0 0.25] 1] \
        [lindex [alvos::compare::judge -0.1 1.0 0.25] 1]
} -result {{the kit's is 26% larger} {} {} {the kit's is 26% smaller} {sign differs}}

test compare-findings-worst-first {a sign difference, then the larger size, in both orders} -body {
    set rows {}
    foreach {cell kit spice} {a 1.30 1.0 b -0.1 1.0 c 1.60 1.0} {
        lappend rows [dict create cell sg13g2_$cell pin A out Y edge rise \
            low typ_1p20V_25C high typ_1p50V_25C kit [expr {$kit * 1e-9}] \
            spice [expr {$spice * 1e-9}] finding [alvos::compare::judge $kit $spice 0.25]]
    }
    set order {}
    foreach list [list $rows [lreverse $rows]] {
        lappend order [lmap f [alvos::compare::findings $list build/sweep run] {
            lindex $f 0 }]
    }
    set order
} -result {{sg13g2_b sg13g2_c sg13g2_a} {sg13g2_b sg13g2_c sg13g2_a}}

test compare-bar-from-limits {the bar is the specification's reference_plain_pct} -body {
    set dir [work_dir compare-bar]
    write_text [file join $dir bad.toml] "kind = \"models\"\n"
    list [alvos::compare::bar] [err_code { alvos::compare::bar [file join $dir bad.toml] }] \
        [err_code { alvos::compare::bar [file join $dir none.toml] }]
} -result {0.25 1701 1701}

test compare-table-error-hand {one histogram entry: inv_1 A->Y fall at the middle point} -body {
    # kit 0.33725 ns, records 3.011254e-10 s: (337.25 - 301.1254) / 301.1254 = +11.9965%
    set c [alvos::kit::corner typ_1p20V_25C]
    lassign [dict get [alvos::compare::kit_tables $c sg13g2_inv_1 A Y] fall] i1 i2 rows
    set arc [lindex [alvos::compare::arcs sg13g2_inv_1] 0]
    set recs [dict create]
    set d [alvos::compare::spice_delay recs [file join $::cases sweep] typ_1p20V_25C \
        sg13g2_inv_1 $arc fall]
    format %+.3f [expr {100.0 * ([lindex $rows 3 3] - $d) / $d}]
} -result +11.997

test compare-histogram-bins {bin edges at -25 and +25, and the same counts in both orders} -body {
    # -25.01 below; -25 in -25..-20; 24.99 in +20..+25; 25 at or above +25
    set errs {-25.01 -25 24.99 25 0 -0.01}
    set a [alvos::report::histogram $errs test]
    set b [alvos::report::histogram [lreverse $errs] test]
    set lines [split $a \n]
    # Lines 1, 2, 7, 11 and 12 are below, -25..-20, +0..+5, +20..+25 and at or above +25;
    # each holds its count and then its bar.
    list [expr {$a eq $b}] [lindex $lines 0] \
        {*}[lmap i {1 2 7 11 12} { lindex [lindex $lines $i] end-1 }]
} -result {1 {test: 6 entries, median -0.01%} 1 1 1 1 1}

# ---------------------------------------------------------------- inversion locator

test compare-crossing-hand {a sign change between 1.2 and 1.3 V, interpolated} -body {
    # slope -2 ps at 1.2 V and +6 ps at 1.3 V: 1.2 + 0.1 x 2 / (2 + 6) = 1.225 V
    alvos::compare::crossings {{1.1 -3e-12} {1.2 -2e-12} {1.3 6e-12} {1.4 8e-12}}
} -result 1.225

test compare-crossing-both-orders {the same list reversed, and slopes of the other sign} -body {
    # +2 at 1.2 V and -6 at 1.3 V also give 1.225 V
    list [alvos::compare::crossings {{1.4 8e-12} {1.3 6e-12} {1.2 -2e-12} {1.1 -3e-12}}] \
        [alvos::compare::crossings {{1.2 2e-12} {1.3 -6e-12}}]
} -result {1.225 1.225}

test compare-crossing-none {no sign change names the range} -body {
    list [alvos::compare::crossings {{0.8 1e-12} {1.2 2e-12} {1.65 3e-12}}] \
        [alvos::compare::crossing_text {{1.65 3e-12} {0.8 1e-12} {1.2 2e-12}}]
} -result {{} {no sign change between 0.8 and 1.65 V}}

test compare-crossing-zero {a slope of exactly zero is the crossing, once} -body {
    list [alvos::compare::crossings {{1.1 -1e-12} {1.2 0} {1.3 2e-12}}] \
        [alvos::compare::crossings {{1.1 -1e-12} {1.2 0.0} {1.3 -2e-12}}]
} -result {1.2 1.2}

test compare-crossing-garbled {a garbled pair or one supply is refused} -body {
    list [err_code { alvos::compare::crossings {{1.1 x} {1.2 1e-12}} }] \
        [err_code { alvos::compare::crossings {{1.1 1e-12}} }] \
        [err_code { alvos::compare::crossings {{1.1}} }]
} -result {1703 1703 1703}

test compare-outside-ends {an inner delay beyond either end is named} -body {
    # ends 10 and 12: 13 lies above both, 11 between, 9 below both
    list [alvos::compare::outside {-40 27 125} {10 13 12}] \
        [alvos::compare::outside {-40 27 125} {10 11 12}] \
        [alvos::compare::outside {-40 27 125} {12 9 10}]
} -result {27 {} 27}

test compare-inversion-supplies {18 supplies from 1.65 V down to 0.8 V in 50 mV steps} -body {
    # (1.65 - 0.8) / 17 = 0.05 V
    set v [alvos::compare::inversion_supplies]
    list [llength $v] [lindex $v 0] [lindex $v 1] [lindex $v end]
} -result {18 1.65 1.6 0.8}

# ---------------------------------------------------------------- inputs

test compare-nokit {a kit not on the machine is refused} -body {
    err_code { alvos::compare::command [dict create -lib nokit -cells sg13g2_inv_1 \
        -report x.md -inversion none -temp {} -build build -jobs 1 -run ""] {} }
} -result 401

test compare-missing-records {a corner without records names the sweep to run} -body {
    set dir [work_dir compare-missing]
    err_result { alvos::compare::supply_rows sg13g2_inv_1 [file join $dir sweep] 0.25 }
} -match glob -result {802 {*run `alvos sweep -cells sg13g2_inv_1 -corners *` first}}

test compare-garbled-records {a garbled records line fails} -body {
    set dir [work_dir compare-garbled]
    set src [file join $::cases sweep typ_1p20V_25C sg13g2_inv_1.tsv]
    set lines [read_lines $src]
    lset lines end [string map {3.317653e-10 3.31x} [lindex $lines end]]
    write_lines [file join $dir sweep typ_1p20V_25C sg13g2_inv_1.tsv] $lines
    set arc [lindex [alvos::compare::arcs sg13g2_inv_1] 0]
    set recs [dict create]
    err_code { alvos::compare::spice_delay recs [file join $dir sweep] typ_1p20V_25C \
        sg13g2_inv_1 $arc rise }
} -result 803

test compare-report-unwritable {-report in a folder that takes no file is refused first} -body {
    err_code { alvos::compare::command [dict create -lib ihp-sg13g2 -cells sg13g2_inv_1 \
        -report /proc/alvos-test/x.md -inversion none -temp {} -build build -jobs 1 -run ""] {} }
} -result 1705

# ---------------------------------------------------------------- inversion runs

test compare-inversion-nand2 {nand2_2 A->Y rise turns from faster hot to slower hot} -body {
    # The session's sweep (reports/temperature-session.md): 328.58 ps at -40 C and
    # 326.49 ps at 125 C at 1.2 V, and 252.72 and 260.75 ps at 1.5 V, so the crossing
    # lies between 1.2 and 1.5 V.
    foreach r [inversion] {
        if {[dict get $r pin] eq "A" && [dict get $r edge] eq "rise"} { set row $r }
    }
    set x [dict get $row crossings]
    list [llength $x] [expr {$x > 1.2 && $x < 1.5}]
} -result {1 1}

test compare-inversion-second-simulation {decks of their own 50 mV either side of the located supply} -body {
    foreach r [inversion] {
        if {[dict get $r pin] eq "A" && [dict get $r edge] eq "rise"} { set row $r }
    }
    set x [lindex [dict get $row crossings] 0]
    set template [read_text [file join $::cases nand2_2_A_rise.sp]]
    set dir [work_dir compare-second]
    set signs {}
    foreach dv {-0.05 0.05} {
        set v [format %.4f [expr {$x + $dv}]]
        set d {}
        foreach t {-40 125} {
            set deck [file join $dir point_${v}_$t.sp]
            write_text $deck [string map [list @VDD@ $v @HALF@ [format %.5f [expr {$v / 2}]] \
                @TEMP@ $t] $template]
            lappend d [own_point $dir $deck d_rise]
        }
        lappend signs [expr {[lindex $d 1] > [lindex $d 0] ? "slower hot" : "faster hot"}]
    }
    set signs
} -result {{faster hot} {slower hot}}

test compare-report-sections {a report of made-up rows opens with its findings} -body {
    set supply [list [dict create cell sg13g2_inv_1 pin A out Y edge fall \
        low typ_1p20V_25C high typ_1p50V_25C kit 0.3024e-9 spice 0.2265e-9 \
        finding [alvos::compare::judge 0.3024 0.2265 0.25]]]
    set ratios [list [dict create cell sg13g2_inv_1 pin A out Y edge fall \
        corner typ_1p50V_25C kit 0.73 spice 0.77]]
    set result [dict create cells sg13g2_inv_1 sweep build/sweep run "a test run" \
        short "the test run" bar 0.25 \
        supply $supply ratios $ratios temperature {} temps {} inversion {}]
    set text [alvos::compare::report $result]
    list [regexp -line {^1\. sg13g2_inv_1 A->Y fall, typical 25 C, 1.2 to 1.5 V: the kit says \+0.3024 ps/mV, ngspice \+0.2265 ps/mV; the kit's is 34% larger} $text] \
        [lmap {- h} [regexp -all -inline -line {^## (\d\. .*)$} $text] { set h }]
} -result {1 {{1. Findings} {2. Supply scaling} {3. Corner ratios} {4. Extrapolation}}}

finish
