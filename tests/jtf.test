# ------------------------------------------------------------------------------
# jtf.test: jitter transfer functions, fit and ripple runs
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::build [file join $::alvos_root build]
set ::pi [expr {acos(-1)}]

# Check result at typ_1p20V_25C, made once
# The decks go to the project's cache, as CI's sweeps do, so a second run reads them.
proc check_result {} {
    if {![info exists ::result]} {
        set ::result [alvos::jtf::check -jobs [alvos::cli::cores] -build $::build]
    }
    return $::result
}

# Launch times k Tclk and values of a made-up sinusoid
proc sinusoid {n tclk f amplitude phase offset} {
    set times {}
    set values {}
    for {set k 0} {$k < $n} {incr k} {
        set t [expr {$k * $tclk}]
        lappend times $t
        lappend values [expr {$amplitude * sin(2 * $::pi * $f * $t + $phase) + $offset}]
    }
    return [list $times $values]
}

proc fitted {n tclk f amplitude} {
    lassign [sinusoid $n $tclk $f $amplitude 0.7 1e-12] times values
    return [dict get [alvos::jtf::fit $times $values $f] amplitude]
}

set ::tclk [expr {1 / 333e6}]

# ---------------------------------------------------------------- formulas

test jtf-hand-value {H0 4.5 ps/mV, td 5 ns, f 100 MHz, Tclk 1/333 MHz} -body {
    # |H| = 4.5 x sin(pi/2) / (pi/2) = 4.5 x 0.636620 = 2.8648 ps/mV
    # |Hperiod| = 2 x 2.8648 x |sin(pi x 100/333)| = 2 x 2.8648 x 0.809567 = 4.6385 ps/mV
    set h0 [alvos::units::sens 4.5p/mV]
    set hv [alvos::sens::ps_per_mv [alvos::jtf::h $h0 5e-9 100e6]]
    set pv [alvos::sens::ps_per_mv [alvos::jtf::hperiod $h0 5e-9 $::tclk 100e6]]
    list [expr {[rel_err $hv 2.8648] < 1e-3}] [expr {[rel_err $pv 4.6385] < 1e-3}] \
        [format %.4f $hv] [format %.4f $pv]
} -result {1 1 2.8648 4.6385}

test jtf-sinc {sinc(0) = 1, sinc(pi) = 0, sinc(pi/2) = 2/pi} -body {
    list [alvos::jtf::sinc 0] [expr {abs([alvos::jtf::sinc $::pi]) < 1e-15}] \
        [format %.6f [alvos::jtf::sinc [expr {$::pi / 2}]]]
} -result {1.0 1 0.636620}

test jtf-nulls-documented {5 ns and 333 MHz from 1 MHz to 1 GHz} -body {
    # |H|: k / 5 ns = 200 k MHz up to 1000; |Hperiod| adds k x 333 MHz = 333, 666, 999
    list [lmap f [alvos::jtf::nulls 5e-9 1e6 1e9] { format %.6g [expr {$f * 1e-6}] }] \
        [lmap f [alvos::jtf::period_nulls 5e-9 $::tclk 1e6 1e9] {
            format %.6g [expr {$f * 1e-6}] }]
} -result {{200 400 600 800 1000} {200 333 400 600 666 800 999 1000}}

test jtf-nulls-range-ends {a null on either end counts, one just outside does not} -body {
    # 1 / 5 ns = 200 MHz exactly; 200.001 MHz starts past it
    list [llength [alvos::jtf::nulls 5e-9 200e6 300e6]] \
        [llength [alvos::jtf::nulls 5e-9 200.001e6 300e6]] \
        [llength [alvos::jtf::nulls 5e-9 100e6 200e6]] \
        [llength [alvos::jtf::nulls 5e-9 100e6 199.999e6]]
} -result {1 0 1 0}

test jtf-grid {four points of a log grid from 1 MHz to 1 GHz are decades} -body {
    lmap f [alvos::jtf::grid 1e6 1e9 4] { format %.6g $f }
} -result {1e+06 1e+07 1e+08 1e+09}

test jtf-text {the table states its inputs and the nulls in range} -body {
    set in [alvos::jtf::inputs [dict create -delay 5n -h0 4.5p/mV -clk 333M \
        -f {1M 1G} -points 2]]
    set lines [split [alvos::jtf::text $in] \n]
    list [lindex $lines 0] [lrange [lindex $lines 2] 1 2] [lindex $lines end-1] \
        [lindex $lines end]
} -result {{jtf: td 5 ns, H0 4.5000 ps/mV, clock 333 MHz (Tclk 3.0030 ns), 2 frequencies from 1 to 1000 MHz} {4.4998 0.0849} {nulls of |H|: 200, 400, 600, 800, 1000 MHz} {nulls of |Hperiod|: 200, 333, 400, 600, 666, 800, 999, 1000 MHz}}

test jtf-text-no-null {a range below every null says so} -body {
    set in [alvos::jtf::inputs [dict create -delay 5n -h0 4.5 -clk 333M -f {1M 100M} \
        -points 3]]
    lrange [split [alvos::jtf::text $in] \n] end-1 end
} -result {{nulls of |H|: none in the range} {nulls of |Hperiod|: none in the range}}

test jtf-inputs-refused {zero, negative, reversed, unknown suffix, bad count, missing} -body {
    set good [dict create -delay 5n -h0 4.5p/mV -clk 333M -f {1M 1G} -points 200]
    lmap change {
        {-delay 0} {-delay -5n} {-clk 0} {-clk -333M} {-f {1G 1M}} {-f {1M 1M}}
        {-clk 333meg} {-delay 5x} {-h0 4.5ps/V} {-h0 0} {-f {1M}} {-points 1}
        {-points 2.5} {-points 100001} {-h0 ""}
    } { err_code { alvos::jtf::inputs [dict merge $good $change] } }
} -result {1601 1601 1601 1601 1601 1601 1601 1601 1601 1601 1601 1601 1601 1601 1601}

test jtf-inputs-limits {2 and 100000 points are taken} -body {
    set good [dict create -delay 5n -h0 4.5p/mV -clk 333M -f {1M 1G}]
    list [dict get [alvos::jtf::inputs [dict merge $good {-points 2}]] points] \
        [dict get [alvos::jtf::inputs [dict merge $good {-points 100000}]] points]
} -result {2 100000}

test jtf-cli {the formula table from the command line; -check takes no formula input} -body {
    list [alvos::cli::main {jtf -delay 5n -h0 4.5p/mV -clk 333M -f {1M 1G} -points 2}] \
        [err_code { alvos::cli::Dispatch {jtf -check -delay 5n} }] \
        [err_code { alvos::cli::Dispatch {jtf -check -check} }] \
        [err_code { alvos::cli::Dispatch {jtf -delay 5n -h0 4.5 -clk 333M -f {1M 1G}\
            -report x.md} }]
} -output {*nulls of |H|: 200, 400, 600, 800, 1000 MHz*} -match glob -result {0 1601 1601 1601}

# ---------------------------------------------------------------- fit

test jtf-fit-both-orders {3 ps and 5 ps sinusoids at 50 MHz, fitted in both orders} -body {
    set first [list [fitted 16 $::tclk 50e6 3e-12] [fitted 16 $::tclk 50e6 5e-12]]
    set second [list [fitted 16 $::tclk 50e6 5e-12] [fitted 16 $::tclk 50e6 3e-12]]
    lmap x [concat $first $second] { format %.6f [expr {$x * 1e12}] }
} -result {3.000000 5.000000 5.000000 3.000000}

test jtf-fit-edges {16 edges are fitted, 15 are refused} -body {
    list [format %.6f [expr {[fitted 16 $::tclk 50e6 3e-12] * 1e12}]] \
        [err_code { fitted 15 $::tclk 50e6 3e-12 }]
} -result {3.000000 1602}

test jtf-fit-span {16 edges over 1.01 ripple periods are fitted, over 0.99 refused} -body {
    # span = 15 Tclk f, so f = 1.01 / (15 Tclk) and 0.99 / (15 Tclk)
    list [format %.4f [expr {[fitted 16 $::tclk [expr {1.01 / (15 * $::tclk)}] 3e-12] * 1e12}]] \
        [err_code { fitted 16 $::tclk [expr {0.99 / (15 * $::tclk)}] 3e-12 }]
} -result {3.0000 1602}

test jtf-fit-one-phase {f Tclk = 1: every launch sees one phase} -body {
    err_result { fitted 16 $::tclk 333e6 3e-12 }
} -match glob -result {1602 {*every launch sees one ripple phase (f Tclk = 1.0000*}}

test jtf-fit-alternate {f Tclk = 2.5: the launches see alternate phases} -body {
    err_result { fitted 16 $::tclk [expr {2.5 * 333e6}] 3e-12 }
} -match glob -result {1602 {*alternate ripple phases (f Tclk = 2.5000*}}

test jtf-fit-gram-limit {f Tclk 0.972 is fitted (Gram 0.114), 0.973 refused (under 0.1)} -body {
    lassign [sinusoid 16 $::tclk [expr {0.972 * 333e6}] 3e-12 0.7 0] times values
    set g [dict get [alvos::jtf::fit $times $values [expr {0.972 * 333e6}]] gram]
    list [format %.3f $g] [err_code { fitted 16 $::tclk [expr {0.973 * 333e6}] 3e-12 }]
} -result {0.114 1602}

test jtf-fit-even-phases {phases a quarter period apart give a Gram determinant of 1} -body {
    # f Tclk = 0.25 over 16 launches: sin and cos each sum their squares to 8 = n/2
    lassign [sinusoid 16 $::tclk [expr {0.25 * 333e6}] 3e-12 0 0] times values
    format %.6f [dict get [alvos::jtf::fit $times $values [expr {0.25 * 333e6}]] gram]
} -result 1.000000

test jtf-fit-garbled {a value that is no number, or unequal lists, is refused} -body {
    lassign [sinusoid 16 $::tclk 50e6 3e-12 0 0] times values
    list [err_code { alvos::jtf::fit $times [lreplace $values 3 3 x] 50e6 }] \
        [err_code { alvos::jtf::fit $times [lrange $values 1 end] 50e6 }] \
        [err_code { alvos::jtf::fit $times [lreplace $values 3 3 nan] 50e6 }]
} -result {1602 1602 1602}

test jtf-peak-to-peak {greatest less least, in both orders; fewer than 16 refused} -body {
    # 7 - (-2) = 9
    set v {1 7 -2 3 0 0 0 0 0 0 0 0 0 0 0 0}
    list [alvos::jtf::peak_to_peak $v] [alvos::jtf::peak_to_peak [lreverse $v]] \
        [err_code { alvos::jtf::peak_to_peak [lrange $v 1 end] }] \
        [err_code { alvos::jtf::peak_to_peak [lreplace $v 0 0 x] }]
} -result {9 9 1602 1602}

# ---------------------------------------------------------------- check parts

test jtf-stage-count {stage counts from the stage delay} -body {
    # inverter: 2 x round(5 / (2 x 0.063)) = 2 x round(39.68) = 80
    # buffer: round(2.4 / 0.389) = round(6.17) = 6; the least counts are 2 and 1
    list [alvos::jtf::stage_count 5e-9 63e-12 1] [alvos::jtf::stage_count 2.4e-9 389e-12 0] \
        [alvos::jtf::stage_count 1e-12 63e-12 1] [alvos::jtf::stage_count 1e-12 389e-12 0]
} -result {80 6 2 1}

test jtf-displacements {launches after the settling ones, edge and period forms} -body {
    # settle 4: index 4 (edge 5) starts the period form, the later edges are fitted.
    # Edge e: reference delay 100, rippled delay 100 + e x e; displacement e x e and
    # period form e x e - (e - 1) x (e - 1) = 2e - 1.
    set l0 {}; set o0 {}; set l1 {}; set o1 {}
    for {set e 1} {$e <= 8} {incr e} {
        lappend l0 [expr {10.0 * $e}]; lappend o0 [expr {10.0 * $e + 100}]
        lappend l1 [expr {10.0 * $e + 1}]; lappend o1 [expr {10.0 * $e + 101 + $e * $e}]
    }
    set d [alvos::jtf::displacements [list $l0 $o0] [list $l1 $o1]]
    list [dict get $d times] [dict get $d edge] [dict get $d period]
} -result {{60.0 70.0 80.0} {36.0 49.0 64.0} {11.0 13.0 15.0}}

test jtf-judge-bar {a lobe run 9% above the formula passes, 11% above fails} -body {
    # H0 4 ps/mV, td 2 ns, f 125 MHz: a |H| = 4 x 10 mV x |sinc(pi/4)| = 36.0 ps
    set figures [dict create h0 4e-9 td 2e-9]
    set f 125e6
    set out {}
    foreach scale {1.09 1.11 0.91 0.89} {
        set amp [expr {$scale * [alvos::jtf::h 4e-9 2e-9 $f] * 10e-3}]
        lassign [sinusoid 17 $::tclk $f $amp 0.3 0] times edge
        set period {}
        for {set k 1} {$k < 17} {incr k} {
            lappend period [expr {[lindex $edge $k] - [lindex $edge [expr {$k - 1}]]}]
        }
        set disp [dict create times [lrange $times 1 end] edge [lrange $edge 1 end] \
            period $period]
        set r [alvos::jtf::judge main lobe $f $figures $disp]
        lappend out [format %.2f [dict get $r edge_ratio]] [dict get $r verdict]
    }
    list [format %.2f [expr {[alvos::jtf::h 4e-9 2e-9 $f] * 10e-3 * 1e12}]] {*}$out
} -result {36.01 1.09 pass 1.11 FAIL 0.91 pass 0.89 FAIL}

test jtf-judge-period-null {peak-to-peak under a tenth of 2 H0 a passes, over fails} -body {
    # H0 4 ps/mV, a 10 mV: 2 H0 a = 80 ps, so the bar is 8 ps
    set figures [dict create h0 4e-9 td 5e-9]
    lmap pp {7.9e-12 8.1e-12} {
        set period [concat [list $pp] [lrepeat 15 0.0]]
        set disp [dict create times {} edge {} period $period]
        dict get [alvos::jtf::judge documented period_null 333e6 $figures $disp] verdict
    }
} -result {pass FAIL}

test jtf-chain-cell {a two-input cell is refused; an inverter and a buffer are taken} -body {
    list [err_code { alvos::jtf::chain_cell sg13g2_nand2_1 }] \
        [dict get [alvos::jtf::chain_cell sg13g2_inv_1] inverting] \
        [dict get [alvos::jtf::chain_cell sg13g2_dlygate4sd3_1] inverting]
} -result {1603 1 0}

test jtf-deck {an inverter chain: stages, clock sense, ripple source, measures} -body {
    set corner [alvos::kit::corner typ_1p20V_25C]
    set runs [alvos::jtf::ripple_run $corner 2e-9 50e6]
    set text [alvos::jtf::deck [alvos::jtf::chain_cell sg13g2_inv_1] $corner \
        [alvos::kit::header $corner] 4 test $runs]
    # 4 path stages, stage 0 and one load stage: X0 to X5, path output n5
    list [llength [regexp -all -inline -line {^X\d+ } $text]] \
        [regexp -line {^X0 n1 n0 VDD VSS sg13g2_inv_1$} $text] \
        [regexp -line {^VCK n0 0 PULSE\(1.2 0 } $text] \
        [regexp -line {^VDD VDD 0 SIN\(\{vdd\} \{ripple\} \{freq\}\)$} $text] \
        [regexp -line {^alterparam ripple = 0.01$} $text] \
        [regexp -line {^alterparam freq = 5e\+07$} $text] \
        [llength [regexp -all -inline -line {^meas tran oa_\d+ when v\(n5\)=0.6 rise=} $text]]
} -result {6 1 1 1 1 1 21}

# ---------------------------------------------------------------- ripple runs

test jtf-ripple-runs {main lobe within 10%, nulls under a tenth, documented td within 2%} -body {
    set r [check_result]
    puts [alvos::jtf::check_text $r]
    alvos::jtf::misses $r
} -match glob -output {*every check passed*} -result {}

test jtf-ripple-documented-chain {the documented chain's td is 5 ns within 2%} -body {
    set c [dict get [check_result] chains documented]
    list [dict get $c td_verdict] [expr {abs([dict get $c td] / 5e-9 - 1) <= 0.02}]
} -result {pass 1}

test jtf-ripple-second-simulation {td and H0 of each chain against its stage count times the calibration chain's} -body {
    # The calibration deck is a chain of 8 stages of its own. N x stage delay must give
    # the chain's td within 1% and N x stage H0 its H0 within 2%.
    set out {}
    dict for {name c} [dict get [check_result] chains] {
        set n [dict get $c stages]
        lappend out $name [expr {[rel_err [expr {$n * [dict get $c stage_delay]}] \
            [dict get $c td]] < 0.01}] [expr {[rel_err [expr {$n * [dict get $c stage_h0]}] \
            [dict get $c h0]] < 0.02}]
    }
    set out
} -result {main 1 1 documented 1 1 delay_cell 1 1}

test jtf-ripple-main-lobe {each main-lobe run, edge and period form, within 10%} -body {
    lmap r [dict get [check_result] rows] {
        if {[dict get $r chain] ne "main"} continue
        list [format %.2f [dict get $r f_td]] [expr {abs([dict get $r edge_ratio] - 1) <= 0.1}] \
            [expr {abs([dict get $r period_ratio] - 1) <= 0.1}]
    }
} -result {{0.10 1 1} {0.25 1 1} {0.50 1 1}}

test jtf-report {the report names its run and holds the method, chains, runs and verdict} -body {
    set text [alvos::jtf::check_report [check_result] "a test run"]
    list [string match "*Made by a test run.*" $text] \
        [llength [regexp -all -inline -line {^## \d\. } $text]] \
        [string match "*Every judged run passed.*" $text]
} -result {1 4 1}

finish
