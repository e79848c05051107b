# ------------------------------------------------------------------------------
# cli.test: the command line as a shell hands it over
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

# bash splits -cells {sg13g2_nand2_2 sg13g2_nor3_1} into "{sg13g2_nand2_2" and
# "sg13g2_nor3_1}"; joined back they are one list of two cells.
test cli-braced-list-split-by-shell {the words of a braced list make one list again} -body {
    set o [alvos::cli::options sweep [list -cells "{sg13g2_nand2_2" "sg13g2_nor3_1}" \
        -jobs 2] {-cells {} -jobs 1}]
    list [llength [dict get $o -cells]] [dict get $o -cells] [dict get $o -jobs]
} -result {2 {sg13g2_nand2_2 sg13g2_nor3_1} 2}

test cli-three-words {three words, the middle one bare} -body {
    alvos::cli::rejoin [list -temp "{-40" 27 "125}"]
} -result {-temp {-40 27 125}}

test cli-one-braced-word {a braced word the shell kept whole stays one list} -body {
    alvos::cli::rejoin [list -cells "{sg13g2_inv_1}"]
} -result {-cells {{sg13g2_inv_1}}}

test cli-unclosed-brace-fails {} -body {
    alvos::cli::rejoin [list -cells "\{sg13g2_inv_1" sg13g2_buf_1]
} -returnCodes error -match glob -result {ALVOS-1002: the brace of * is never closed*}

test cli-text-after-brace-fails {} -body {
    alvos::cli::rejoin [list -cells "{sg13g2_inv_1" "sg13g2_buf_1}x"]
} -returnCodes error -match glob -result {ALVOS-1002: * does not end where its brace closes*}

test cli-unknown-option-fails {} -body {
    alvos::cli::options sweep {-cell x} {-cells {}}
} -returnCodes error -match glob -result {ALVOS-1002: sweep: unknown option '-cell'*}

# ---------------------------------------------------------------- the typical session

# Runs ./alvos with ARGS as bash would hand them over; returns {exit code, stderr's first
# line}.
proc alvos_run {args} {
    set rc [catch {exec [info nameofexecutable] [file join $::alvos_root alvos] {*}$args} out opts]
    set code [expr {$rc ? [lindex [dict get $opts -errorcode] end] : 0}]
    return [list $code [lindex [split $out \n] 0]]
}

# Each line of the typical session, split as bash splits it (`->` quoted, as the README
# shows): the built commands run, the others stop on their pending row.

# The session's sweep line as bash hands it over: six cells at the twenty corners of
# `-corners shipped -temp {-40 27 125}` (their list: kit.test, kit-corner-set-brief-line).
test cli-session-sweep-corners {the session's sweep line parses into 6 cells and 20 corners} -body {
    set o [alvos::cli::options sweep [list -cells "{sg13g2_nand2_2" sg13g2_nor3_1 \
        sg13g2_a21oi_1 sg13g2_xnor2_1 sg13g2_mux2_1 "sg13g2_buf_8}" -corners shipped \
        -temp "{-40" 27 "125}"] {-cells {} -corners typ_1p20V_25C -temp {}}]
    list [llength [dict get $o -cells]] \
        [llength [alvos::kit::corner_set [dict get $o -corners] [dict get $o -temp]]]
} -result {6 20}

# The quoted arc reaches sens whole and its figures are printed, exit 0.
test cli-session-sens {the session's sens line runs} -body {
    set b [work_dir cli-sens]
    set out [exec [info nameofexecutable] [file join $::alvos_root alvos] sens \
        -arc sg13g2_a21oi_1/B1->Y -edge fall -jobs 1 -build $b]
    list [regexp -line {^sg13g2_a21oi_1 B1->Y at typ_1p20V_25C: output fall, input B1 rise} $out] \
        [regexp -line {^H0 = \(d\(1.19 V\) - d\(1.2 V\)\) / 10 mV = \+0\.\d{4} ps/mV$} $out]
} -result {1 1}

# The ring line runs in tests/ring.test (rows at the ten corners of its libraries); here
# it is parsed as bash hands it over.
test cli-session-ring {the session's ring line: 21 stages of nand2_2 at the six typical supplies} -body {
    set argv {-cell sg13g2_nand2_2 -stages 21 -vdd shipped}
    set o [alvos::cli::options ring $argv {-cell "" -stages "" -vdd "" -corner ""
        -corners "" -temp {}}]
    list [dict get $o -cell] [dict get $o -stages] \
        [lmap c [alvos::cli::WriteCorners $o $argv] { dict get $c name }]
} -result {sg13g2_nand2_2 21 {typ_1p08V_25C typ_1p20V_25C typ_1p32V_25C typ_1p35V_25C typ_1p50V_25C typ_1p65V_25C}}

test cli-session-jtf {the session's jtf line prints its table} -body {
    alvos_run jtf -delay 5n -h0 4.5p/mV -clk 333M -f "{1M" "1G}"
} -result {0 {jtf: td 5 ns, H0 4.5000 ps/mV, clock 333 MHz (Tclk 3.0030 ns), 200 frequencies from 1 to 1000 MHz}}

test cli-session-compare {the session's compare line stops on a build without records} -body {
    set dir [work_dir cli-compare]
    lassign [alvos_run compare -lib ihp-sg13g2 -report [file join $dir findings.txt] \
        -build $dir -inversion none] code line
    list $code [string match "ALVOS-802: *alvos sweep*" $line]
} -result {1 1}

# write-lib's corners: -vdd at the process and temperature of
# -corner, typ_1p20V_25C by default; mid is (1.2 + 1.5) / 2 = 1.35 V.
proc write_corners {args} {
    set o [alvos::cli::options write-lib $args {-cells {} -corners typ_1p20V_25C -temp {}
        -vdd "" -corner "" -out x}]
    lmap c [alvos::cli::WriteCorners $o $args] { dict get $c name }
}

test cli-session-write-lib-vdd {the session's line: -vdd mid is typ_1p35V_25C} -body {
    write_corners -vdd mid -out lib/alvos_mid.lib
} -result typ_1p35V_25C

test cli-write-lib-vdd-volts {a number at typ and 25 C, or at -corner's process and temperature} -body {
    list [write_corners -vdd 1.3] [write_corners -vdd 1.3 -corner slow_1p08V_125C]
} -result {typ_1p30V_25C slow_1p30V_125C}

test cli-write-lib-vdd-list {a list of supplies at -corner's process and temperature} -body {
    write_corners -vdd "{1.08" "1.35}" -corner slow_1p08V_125C
} -result {slow_1p08V_125C slow_1p35V_125C}

test cli-write-lib-vdd-list-garbled {a list with a word that is no supply fails} -body {
    err_code { write_corners -vdd {1.08 x} }
} -result 1002

# The kit's six supplies, 1.08 1.2 1.32 1.35 1.5 1.65 V, each at typ and 25 C.
test cli-write-lib-vdd-shipped {six supplies at -corner's process and temperature} -body {
    write_corners -vdd shipped
} -result {typ_1p08V_25C typ_1p20V_25C typ_1p32V_25C typ_1p35V_25C typ_1p50V_25C typ_1p65V_25C}

test cli-write-lib-locked-corners {-corners {shipped mid} is the seven locked corners} -body {
    lsort [write_corners -corners {shipped mid}]
} -result {fast_1p32V_m40C fast_1p65V_m40C slow_1p08V_125C slow_1p35V_125C typ_1p20V_25C typ_1p35V_25C typ_1p50V_25C}

test cli-write-lib-vdd-and-corners-fails {} -body {
    err_result { write_corners -vdd mid -corners shipped }
} -result {1002 {ALVOS-1002: -vdd and -corners both name corners; give one of them}}

test cli-write-lib-corner-without-vdd-fails {} -body {
    err_code { write_corners -corner typ_1p50V_25C }
} -result 1002

test cli-write-lib-vdd-word-fails {} -body {
    err_code { write_corners -vdd high }
} -result 1002

# Seven libraries cannot share one file name; nothing is swept before this is said.
test cli-write-lib-corners-one-out-fails {-out without CORNER for seven corners} -body {
    alvos_run write-lib -corners "{shipped" "mid}" -out [file join $::test_tmp one.lib]
} -match glob -result {1 {ALVOS-1002: -out * names one file and 7 corners are written*}}

# CI sample from signoff/alvos.toml
test cli-ci-sample {the five cells of signoff/alvos.toml's [library] table} -body {
    alvos::cli::ci_sample
} -result {sg13g2_inv_1 sg13g2_buf_1 sg13g2_nand2_1 sg13g2_xnor2_1 sg13g2_nand2_2}

test cli-ci-sample-garbled-fails {a name that is no cell in the list} -body {
    set f [file join $::test_tmp garbled.toml]
    write_lines $f {{[library]} {cells = ["sg13g2_inv_1", 3]}}
    err_result { alvos::cli::ci_sample $f }
} -match glob -result {1002 {*holds a name that is no sg13g2 cell*}}

test cli-ci-sample-missing-fails {no cells line under [library]} -body {
    set f [file join $::test_tmp nocells.toml]
    write_lines $f {{[library]} {} {[[corner]]} {cells = ["sg13g2_inv_1"]}}
    err_result { alvos::cli::ci_sample $f }
} -match glob -result {1002 {*has no cells line in its \[library\] table*}}

# Grids of another corner
# typ_1p20V_25C's grids carry typ_1p20V_25C's check verdicts: written at typ_1p50V_25C
# they would let xnor2_1 through on another corner's verdict. Refused before any run.
test cli-write-lib-grids-of-another-corner-fails {-grids of typ 1.2 V at typ 1.5 V} -body {
    set b [work_dir cli-foreign]
    list {*}[alvos_run write-lib -cells sg13g2_xnor2_1 -corners typ_1p50V_25C -jobs 1 \
        -build $b -grids [file join $::alvos_root grids typ_1p20V_25C.tsv] \
        -out [file join $b x.lib]] [file exists [file join $b sweep]]
} -match glob -result {1 {ALVOS-1002: -grids * holds the grids of typ_1p20V_25C, not of typ_1p50V_25C*} 0}

# A corner without its own study
# typ_1p30V_25C lies 0.02 V from the study at typ_1p32V_25C and 0.05 V from typ_1p35V_25C,
# so its sweep takes typ_1p32V_25C's grid and write-lib judges it by a check round at
# 1.3 V. Every cell written passed that round; none that failed is written.
test cli-write-lib-unstudied-corner {write-lib -vdd 1.3: check round on the nearest study's grid} -body {
    set b [work_dir cli-vdd13]
    set out [exec [info nameofexecutable] [file join $::alvos_root alvos] write-lib -vdd 1.3 \
        -cells sg13g2_inv_1 -jobs 2 -build $b -out [file join $b alvos_CORNER.lib] 2>@1]
    set verdicts [dict create]
    foreach line [read_lines [file join $b check typ_1p30V_25C.grids.tsv]] {
        set f [split $line \t]
        if {[string match sg13g2_* [lindex $f 0]]} { dict set verdicts [lindex $f 0] [lindex $f 5] }
    }
    set lib [read_text [file join $b alvos_typ_1p30V_25C.lib]]
    set written [lmap {c v} $verdicts { expr {[regexp "cell \\($c\\)" $lib] ? $c : [continue]} }]
    list [regexp -line {^  index values: the grid study of typ_1p32V_25C \(typ_1p32V_25C.tsv\), judged by a check round at typ_1p30V_25C$} $out] \
        [regexp {Index values: the grid study of typ_1p32V_25C} $lib] \
        [lsort [dict keys $verdicts]] \
        [lmap c $written { expr {[dict get $verdicts $c] eq "pass" ? [continue] : $c} }] \
        [lmap {c v} $verdicts { expr {$v eq "pass" && $c ni $written ? $c : [continue]} }]
} -result {1 1 {sg13g2_buf_1 sg13g2_inv_1} {} {}}

# The temperature table from the records of tests/cases/temperature/sweep (made-up values
# of report.test's cases), through the command line: -build names the folder that holds
# sweep/; -temp "" leaves out the default temperatures.
test cli-temperature-table-writes {three corners of inv_1 into one table} -body {
    set out [file join $::test_tmp temperature.md]
    set r [alvos_run temperature-table -cells sg13g2_inv_1 \
        -corners "{typ_1p20V_25C" typ_1p20V_m40C "slow_1p08V_125C}" -temp "" \
        -build [file join $::test_dir cases temperature] -run "the fixture" -out $out]
    list $r [regexp -line {^Run: the fixture$} [read_text $out]]
} -match glob -result {{0 {wrote *temperature.md}} 1}

# -out naming a folder is refused before the sweep starts (no ngspice run).
test cli-write-lib-out-folder {write-lib -out FOLDER fails at once with 804} -body {
    set dir [work_dir cli-out]
    alvos_run write-lib -jobs 1 -out $dir
} -match glob -result {1 {ALVOS-804: -out * is a folder; give a Liberty file name*}}

test cli-hist-folder {hist on a folder is 1102, not a Tcl trace} -body {
    alvos_run hist [work_dir cli-hist]
} -match glob -result {1 {ALVOS-1102: reference csv * is a folder; give the file itself}}

# A tree without one part of the package stops at load, naming the part.
test cli-missing-part-fails-at-load {a missing tcl/alvos/report.tcl is named at load} -body {
    set tree [work_dir tree]
    file copy [file join $::alvos_root alvos] [file join $::alvos_root tcl] $tree
    file delete [file join $tree tcl alvos report.tcl]
    set rc [catch {exec [info nameofexecutable] [file join $tree alvos] help} out opts]
    list $rc [lindex [split $out \n] 0]
} -match glob -result {1 {ALVOS-001: part report of the alvos package is missing (*/tree/tcl/alvos/report.tcl); the installation is incomplete, check out the tree again}}

finish
