# ------------------------------------------------------------------------------
# report.test: histograms, pending gates, temperature table, studies
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $::test_dir cases report]

# Errors (kit - own) / own: (103-100)/100 = +3%, (188-200)/200 = -6%, (80-50)/50 = +60%.
# Median of {-6, 3, 60} is +3%.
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

test pending-gates-miss-keys {a miss is read as tests/all.tcl names it, with or without .test; ring's gate cases only} -body {
    set f [makeFile "miss:sens:sens-table2-hand-values  off\nmiss:ring:ring-opensta-within-10pct  11%\nmiss:ring.test:ring-opensta-own-lookups  2%\nmiss:ring:ring-stage-load-delay  +14%\nmiss:jtf:jtf-hand-value  off\nmiss:yosys:yosys-map  off\n" pending-d]
    alvos::report::gate_rows $f
} -result {miss:sens:sens-table2-hand-values miss:ring:ring-opensta-within-10pct miss:ring.test:ring-opensta-own-lookups miss:jtf:jtf-hand-value}

test pending-gates-none {a list of corners and brief rows holds no gate} -body {
    alvos::report::gate_rows [makeFile "alvos:liberty:sg13g2_nand2_2/typ_1p20V_25C/present  left out\nbrief:ring  not built\n" pending-b]
} -result {}

test pending-gates-garbled-fails {a row without a reason is an error} -body {
    alvos::report::gate_rows [makeFile "alvos:arcs:x\n" pending-c]
} -returnCodes error -match glob -result {ALVOS-1103: *not KEY*}

test pending-gates-missing-fails {} -body {
    alvos::report::gate_rows [file join $::test_dir cases report nolist]
} -returnCodes error -match glob -result {ALVOS-1103: *missing*}

# ---------------------------------------------------------------- temperature table
# Records under tests/cases/temperature/ are made up, not ngspice output. Each file holds
# the kit's middle point of the cell's first arc and other points around it.
set tcases [file join $::test_dir cases temperature]
proc temp_table {dir cells corners} {
    alvos::report::temperature -cells $cells -corners $corners \
        -sweep [file join $::tcases $dir] -run "test run 1" \
        -out [file join [work_dir temperature] temperature.md]
}

# Delay in s x 1e12, rounded to 0.01 ps (4.51234e-11 s = 45.1234 ps -> 45.12):
#   corner            rise (s)      rise (ps)   fall (s)      fall (ps)
#   typ_1p20V_25C     4.51234e-11   45.12       3.87654e-11   38.77
#   typ_1p20V_m40C    4.10004e-11   41.00       3.5e-11       35.00
#   slow_1p08V_125C   7.25e-11      72.50       6.4e-11       64.00
# The other points (slew 0.0966 ns, 0.3294 ns at 0.039 pF, 0.174 ns at 0.0648 pF) show
# nowhere.
test temperature-value-is-delay-times-1e12 {inv_1 at three corners; the file holds the returned text} -body {
    set t [temp_table sweep sg13g2_inv_1 {typ_1p20V_25C typ_1p20V_m40C slow_1p08V_125C}]
    list [regexp -line {^Run: test run 1$} $t] \
        [regexp -line {^\| sg13g2_inv_1 \| A->Y \| rise \| tt \| 1.20 \| 41.00 \| 45.12 \| - \|$} $t] \
        [regexp -line {^\| sg13g2_inv_1 \| A->Y \| fall \| tt \| 1.20 \| 35.00 \| 38.77 \| - \|$} $t] \
        [regexp -line {^\| sg13g2_inv_1 \| A->Y \| rise \| ss \| 1.08 \| - \| - \| 72.50 \|$} $t] \
        [regexp -line {^\| sg13g2_inv_1 \| A->Y \| fall \| ss \| 1.08 \| - \| - \| 64.00 \|$} $t] \
        [regexp {at slew 0.3294 ns and load 0.0648 pF} $t] \
        [expr {[read_text [file join $::test_tmp temperature temperature.md]] eq $t}]
} -result {1 1 1 1 1 1 1}

test temperature-missing-temperature-is-dash {tt 1.20 V lacks 125 C, ss 1.08 V lacks -40 and 25 C} -body {
    set t [temp_table sweep sg13g2_inv_1 {typ_1p20V_25C typ_1p20V_m40C slow_1p08V_125C}]
    list [regexp -line {^\| cell \| arc \| edge \| process \| supply \(V\) \| -40 C \| 25 C \| 125 C \|$} $t] \
        [regexp -all -line {\| - \| - \| \d+\.\d\d \|$} $t] [regexp -all -line {\| - \|$} $t]
} -result {1 2 2}

# xnor2_1 A->Y at the middle point: rise B=0 6e-11 > B=1 5.5e-11 -> 60.00 ps, fall B=1
# 5.8e-11 > B=0 5e-11 -> 58.00 ps. The greater state is the first at one edge and the
# second at the other.
test temperature-greater-side-state-both-orders {rise takes B=0, fall takes B=1} -body {
    set t [temp_table sweep sg13g2_xnor2_1 typ_1p20V_25C]
    list [regexp -line {^\| sg13g2_xnor2_1 \| A->Y \| rise \| tt \| 1.20 \| 60.00 \|$} $t] \
        [regexp -line {^\| sg13g2_xnor2_1 \| A->Y \| fall \| tt \| 1.20 \| 58.00 \|$} $t] \
        [regexp {side states B=0, B=1} $t]
} -result {1 1 1}

test temperature-missing-side-state-fails {records of B=1 only: B=0 has no record} -body {
    temp_table one-state sg13g2_xnor2_1 typ_1p20V_25C
} -returnCodes error -match glob -result {ALVOS-1104: *side state B=0: no record*}

test temperature-missing-records-file-fails {no typ_1p20V_27C folder in the fixtures} -body {
    temp_table sweep sg13g2_inv_1 typ_1p20V_27C
} -returnCodes error -match glob -result {ALVOS-802: records file *typ_1p20V_27C* is missing*}

test temperature-missing-point-fails {records at 0.039 pF and at 0.174 ns, none at the middle} -body {
    temp_table missing-point sg13g2_inv_1 typ_1p20V_25C
} -returnCodes error -match glob -result {ALVOS-1104: sg13g2_inv_1 at typ_1p20V_25C, arc A->Y rise, slew 0.3294 ns, load 0.0648 pF*no record at this point*}

test temperature-failed-point-fails {no-cross at the middle point gets no value} -body {
    temp_table failed sg13g2_inv_1 typ_1p20V_25C
} -returnCodes error -match glob -result {ALVOS-1104: *A->Y rise*the point failed (no-cross)*}

test temperature-garbled-record-fails {delay_s abc} -body {
    temp_table garbled sg13g2_inv_1 typ_1p20V_25C
} -returnCodes error -match glob -result {ALVOS-803: *delay_s 'abc' is not a number*}

# Slew 3.294001e-10 is (3.294001 - 3.294)/3.294 = 3.0e-7 off the kit's 3.294e-10, within
# 1e-6, so the same point. 3.294004e-10 is 4/3294000 = 1.21e-6 off, past it, so no point.
test temperature-slew-within-1e-6-matches {3.294001e-10 s reads as 3.294e-10 s: 45.12} -body {
    regexp -line {\| rise \| tt \| 1.20 \| 45.12 \|$} [temp_table near sg13g2_inv_1 typ_1p20V_25C]
} -result 1

test temperature-slew-past-1e-6-fails {3.294004e-10 s is another slew} -body {
    temp_table past sg13g2_inv_1 typ_1p20V_25C
} -returnCodes error -match glob -result {ALVOS-1104: *no record at this point*}

# The six shipped corners and -40, 27, 125 C at each shipped process and supply make 20
# corners in 6 rows. typ has 25 C shipped, slow and fast at 1.08 V .. 1.65 V do not.
test temperature-twenty-corners-six-rows {} -body {
    set g [alvos::report::corner_grid {typ_1p20V_25C typ_1p50V_25C slow_1p08V_125C
        slow_1p35V_125C fast_1p32V_m40C fast_1p65V_m40C typ_1p20V_m40C typ_1p20V_27C
        typ_1p20V_125C typ_1p50V_m40C typ_1p50V_27C typ_1p50V_125C slow_1p08V_m40C
        slow_1p08V_27C slow_1p35V_m40C slow_1p35V_27C fast_1p32V_27C fast_1p32V_125C
        fast_1p65V_27C fast_1p65V_125C}]
    list [dict get $g temps] [dict keys [dict get $g rows]] \
        [dict get $g rows {ss 1.08}]
} -result {{-40 25 27 125} {{tt 1.20} {tt 1.50} {ss 1.08} {ss 1.35} {ff 1.32} {ff 1.65}} {125 slow_1p08V_125C -40 slow_1p08V_m40C 27 slow_1p08V_27C}}

test temperature-corner-twice-fails {} -body {
    err_code { alvos::report::corner_grid {typ_1p20V_25C typ_1p20V_25C} }
} -result 1104

test temperature-unknown-option-fails {} -body {
    err_code { alvos::report::temperature -cells sg13g2_inv_1 -corner typ_1p20V_25C }
} -result 1104

# ---------------------------------------------------------------- study report sections

# One run's section over cells a and b, as the study writes it.
set section {
    {## Run: midpoints 1}
    {}
    {Cells: cell_a cell_b}
    {| cell_a | A->Y | 7: | 7: | 0 | pass |}
    {| cell_b | A->Y | 8: 0.1 | 7: | 1 | pass |}
    {| all | | 98 | 400 | 4.08 | | 40.0 | 0.100 | 9.0 |}
    {- 0.000%, 0.000 ps: rise_delay of cell_a A Y state - at slew 0.0186 ns, load 1 fF}
    {- cell_b A Y: failed}
}

test report-sections-split {two run headings give two sections} -body {
    set text "# Grid study at x\n\nMethod.\n\n[join $section \n]\n[join $section \n]\n"
    lmap sec [alvos::report::Sections $text] { llength $sec }
} -result {8 8}

test report-prune-keeps-other-cell {cell_b studied again: cell_a's rows stay, totals go} -body {
    set out [lindex [alvos::report::Prune $section cell_b {midpoints 2}] 0]
    list [lsearch -all -inline -glob $out "| *"] [lsearch -all -inline -glob $out "- *"] \
        [lsearch -inline -glob $out "Cells: *"] \
        [string match "Rows of cell_b were taken out: midpoints 2 *" \
            [lsearch -inline -glob $out "Rows of *"]]
} -result {{{| cell_a | A->Y | 7: | 7: | 0 | pass |}} {{- 0.000%, 0.000 ps: rise_delay of cell_a A Y state - at slew 0.0186 ns, load 1 fF}} {Cells: cell_a} 1}

test report-prune-other-order {cell_a studied again: cell_b's rows stay} -body {
    set out [lindex [alvos::report::Prune $section cell_a {midpoints 2}] 0]
    list [lsearch -all -inline -glob $out "| *"] [lsearch -inline -glob $out "Cells: *"]
} -result {{{| cell_b | A->Y | 8: 0.1 | 7: | 1 | pass |}} {Cells: cell_b}}

test report-prune-all-cells {a section whose cells were all studied again goes} -body {
    alvos::report::Prune $section {cell_b cell_a} {midpoints 2}
} -result {}

test report-prune-untouched {a section of other cells stays whole} -body {
    expr {[alvos::report::Prune $section cell_c {midpoints 2}] eq [list $section]}
} -result 1

test report-prune-no-cells-line-fails {a section without its Cells line is garbled} -body {
    alvos::report::Prune [lreplace $section 2 2] cell_a {midpoints 2}
} -returnCodes error -match glob -result {ALVOS-1206: *has no Cells line*}

# ---------------------------------------------------------------- signoff run report

# tests/cases/report/signoff.json is made up; an item lies past the 5% or 2 ps bar by the
# smaller of its two ratios to them. At c1: 95 ps inside 90..100 ps is 0; 110 ps is 10 ps
# past 100, +10%, min(10/5, 10/2) = 2; 96 against 100 ps is -4%, min(0.8, 2) = 0.8;
# -1.633 against -1.465 ps is -0.168 ps, -11.47%, min(2.29, 0.084) = 0.084. So 110 ps is
# furthest, read in either order. At c2: 80 against 100 ps is -20%, min(4, 10) = 4.
proc signoff_md {json} {
    set out [file join $::test_tmp signoff.md]
    alvos::report::signoff -json $json -run "made-up run" -out $out
    return [read_text $out]
}

test report-arc-distance-range {inside a range 0, past it from the nearest end} -body {
    list [alvos::report::arc_distance 95.0 {90.0 100.0}] \
        [alvos::report::arc_distance 110.0 {100.0 90.0}] \
        [alvos::report::arc_distance 80.0 {100.0}] \
        [lmap x [alvos::report::arc_distance -1.633 {-1.465}] { format %.3f $x }]
} -result {{0.0 0.0} {10.0 10.0} {-20.0 -20.0} {-11.468 -0.168}}

test report-signoff-corners {kit median, item counts and the furthest item per corner} -body {
    set text [signoff_md [file join $::test_dir cases report signoff.json]]
    list [regexp -line {^\| c1 \| 3\.46% \| 4 \| \+10\.00% \+10\.00 ps: x/c1/delay/A-Y/fall \(t2\) \|$} $text] \
        [regexp -line {^\| c2 \| not compared \| 2 \| -20\.00% -20\.00 ps: x/c2/delay/A-Y/rise \(t4\) \|$} $text] \
        [regexp -line {^\| liberty \| open \| 1 of 2 \| +\|$} $text] \
        [regexp -line {^- made-up:liberty:y/c2/present: y is not in the lib of corner c2$} $text] \
        [regexp -line {^Verdict: SIGNOFF OPEN made-up\.$} $text]
} -result {1 1 1 1 1}

# tests/cases/report/signoff-reversed.json holds the same items, c1's in reverse order.
test report-signoff-order {the furthest item is the same with the items reversed} -body {
    regexp -line {^\| c1 \|.*$} \
        [signoff_md [file join $::test_dir cases report signoff-reversed.json]] row
    set row
} -result {| c1 | 3.46% | 4 | +10.00% +10.00 ps: x/c1/delay/A-Y/fall (t2) |}

test report-signoff-missing-fails {no report.json} -body {
    err_code { signoff_md [file join $::test_tmp none.json] }
} -result 1105

test report-signoff-garbled-fails {a file that is no JSON} -body {
    set f [file join $::test_tmp garbled.json]
    write_text $f "not json, a \x7b never closed"
    err_code { signoff_md $f }
} -result 1105

test report-signoff-not-a-report-fails {JSON without the report's keys} -body {
    set f [file join $::test_tmp other.json]
    write_text $f {{"name": "x"}}
    err_result { signoff_md $f }
} -match glob -result {1105 {*has no verdict*}}

test report-markdown-alignment {the first LEFT columns left, the rest right} -body {
    split [alvos::report::markdown {{a b c} {1 2 3}} 2] \n
} -result {{| a | b | c |} |---|---|---:| {| 1 | 2 | 3 |}}

test report-grids-name-own {a corner's own file in any checkout reads grids/CORNER.tsv} -body {
    alvos::report::GridsName [file join elsewhere grids typ_1p20V_25C.tsv] typ_1p20V_25C
} -result grids/typ_1p20V_25C.tsv

test report-grids-name-scratch {a scratch grids file is named by its path from the root} -body {
    list [alvos::report::GridsName [file join $::alvos::root build trial typ_1p20V_25C.tsv] \
        typ_1p20V_25C] \
        [alvos::report::GridsName [file join $::alvos::root grids typ_1p50V_25C.tsv] \
        typ_1p20V_25C]
} -result {build/trial/typ_1p20V_25C.tsv grids/typ_1p50V_25C.tsv}

finish
