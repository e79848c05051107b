# ------------------------------------------------------------------------------
# sens.test: supply sensitivity in ps/mV
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set points [file join $::test_dir cases sens-points]
set table2 [file join $::test_dir fixtures psij-table2.txt]
proc mv {x} { format %+.2f [alvos::sens::ps_per_mv $x] }

# ---------------------------------------------------------------- figures by hand

# End points: (8.96 - 7.72) ns / (0.84 - 0.75) V = 1.24 / 0.09 = 13.78 ns/V = +13.78 ps/mV.
# Central at 0.79 V, h0 = 40 mV, h1 = 50 mV:
#   (h0^2 d2 - h1^2 d0 + (h1^2 - h0^2) d1) / (h0 h1 (h0 + h1))
#   = (0.0016 x 7.72 - 0.0025 x 8.96 + 0.0009 x 8.31) / (0.04 x 0.05 x 0.09)
#   = (0.012352 - 0.0224 + 0.007479) / 0.00018 = -14.27 ns/V, so +14.27 ps/mV.
test sens-table2-hand-values {the paper's Table 2: +13.78 end points, +14.27 central at 0.79 V} -body {
    set f [alvos::sens::from_points [alvos::sens::read_points $table2]]
    lassign [dict get $f quotient] vlo vhi q
    lassign [lindex [dict get $f central] 0] vc c
    list $vlo $vhi [mv $q] $vc [mv $c] [llength [dict get $f central]]
} -result {0.75 0.84 +13.78 0.79 +14.27 1}

test sens-table2-printed {-points prints both figures with their supplies} -body {
    alvos::sens::points_text $table2
} -result "quotient 0.75 V to 0.84 V: +13.7778 ps/mV\ncentral difference at 0.79 V: +14.2722 ps/mV"

# 1 ps more delay at a 10 mV lower supply is +0.1 ps/mV, in either order of the points;
# a delay that shrinks as the supply drops is negative.
test sens-quotient-sign {positive when the delay grows as the supply drops, either order} -body {
    list [mv [alvos::sens::quotient 1.19 101e-12 1.2 100e-12]] \
        [mv [alvos::sens::quotient 1.2 100e-12 1.19 101e-12]] \
        [mv [alvos::sens::quotient 1.19 99e-12 1.2 100e-12]]
} -result {+0.10 +0.10 -0.10}

# d(v) = 10 - 4 v + 3 v^2 ns: d'(1) = -4 + 6 = 2 ns/V, so -2 ps/mV. At 0.9, 1, 1.2 V
# (h0 = 0.1, h1 = 0.2) the three-point formula is exact for a parabola.
test sens-central-unequal-spacing {exact on a parabola with unequal steps} -body {
    set d [lmap v {0.9 1.0 1.2} { expr {(10 - 4 * $v + 3 * $v * $v) * 1e-9} }]
    mv [alvos::sens::central 0.9 [lindex $d 0] 1.0 [lindex $d 1] 1.2 [lindex $d 2]]
} -result -2.00

# At 1.2 V with dv = 10 mV, delays 101, 100 and 99.2 ps: H0 = (101 - 100) / 10 = +0.1000
# ps/mV; central, equal steps: (101 - 99.2) / 20 = +0.0900 ps/mV; H0 is (0.1 - 0.09) / 0.09
# = +11.11 % from it.
test sens-figures-hand {H0, the central difference and their difference by hand} -body {
    set f [alvos::sens::figures 1.2 0.01 {low 101e-12 mid 100e-12 high 99.2e-12}]
    list [format %+.4f [alvos::sens::ps_per_mv [dict get $f h0]]] \
        [format %+.4f [alvos::sens::ps_per_mv [dict get $f central]]] \
        [format %+.2f [expr {100 * [dict get $f difference]}]]
} -result {+0.1000 +0.0900 +11.11}

test sens-central-supplies-not-rising {three supplies out of order fail with 1404} -body {
    err_code { alvos::sens::central 1.0 1e-9 0.9 1e-9 1.2 1e-9 }
} -result 1404

test sens-quotient-one-supply {two delays at one supply fail with 1404} -body {
    err_code { alvos::sens::quotient 1.2 1e-9 1.2 2e-9 }
} -result 1404

test sens-figures-garbled {a nan or empty delay fails with 1404, not a figure} -body {
    list [err_code { alvos::sens::quotient 1.19 nan 1.2 1e-9 }] \
        [err_code { alvos::sens::central 1.19 1e-9 1.2 {} 1.21 1e-9 }]
} -result {1404 1404}

# ---------------------------------------------------------------- points files

# 750 mV and 8960 ps are 0.75 V and 8.96 ns: (8.96 - 7.72) / 0.09 = +13.78 ps/mV, no
# central difference with two points.
test sens-points-two {two points give the quotient alone; mV, ps and a unit word read} -body {
    alvos::sens::points_text [file join $points two.txt]
} -result "quotient 0.75 V to 0.84 V: +13.7778 ps/mV"

test sens-points-one {one point only fails with 1404} -body {
    alvos::sens::read_points [file join $points one.txt]
} -returnCodes error -match glob -result {ALVOS-1404: *holds 1 point; a sensitivity needs delays at two supplies or more}

test sens-points-equal-supplies {two delays at 0.79 V fail with 1404} -body {
    alvos::sens::read_points [file join $points equal.txt]
} -returnCodes error -match glob -result {ALVOS-1404: *holds two delays at 0.79 V; give each supply once}

test sens-points-bare-delay {a delay without its unit fails with 1404 naming the line} -body {
    alvos::sens::read_points [file join $points bare.txt]
} -returnCodes error -match glob -result {ALVOS-1404: *bare.txt:2: '0.75 8.96' is not SUPPLY DELAY*}

test sens-points-garbled {a header line fails with 1404 naming the line} -body {
    alvos::sens::read_points [file join $points garbled.txt]
} -returnCodes error -match glob -result {ALVOS-1404: *garbled.txt:3: 'supply delay' is not SUPPLY DELAY*}

test sens-points-missing {a missing file fails with 1404} -body {
    err_code { alvos::sens::read_points [file join $points none.txt] }
} -result 1404

# ---------------------------------------------------------------- arc, point, state

test sens-arc-parsed {CELL/PIN->OUT} -body {
    alvos::sens::parse_arc sg13g2_a21oi_1/B1->Y
} -result {sg13g2_a21oi_1 B1 Y}

test sens-arc-cut-by-shell {bash leaves 'B1-' of an unquoted ->Y: 1402 says to quote it} -body {
    alvos::sens::parse_arc sg13g2_a21oi_1/B1-
} -returnCodes error -match glob -result {ALVOS-1402: *quote the arc, as -arc 'CELL/PIN->OUT'}

test sens-arc-garbled {an arc without -> fails with 1402} -body {
    err_code { alvos::sens::parse_arc sg13g2_a21oi_1.B1.Y }
} -result 1402

# The kit's middle point is the same at every corner: 0.3294 ns and the fourth
# load of the arc's own index_2, 0.0648 pF for a21oi_1, 0.1296 pF for nand2_2.
test sens-kit-point {the fourth of seven of the arc's own kit index} -body {
    list [alvos::sens::kit_point sg13g2_a21oi_1 B1 Y] [alvos::sens::kit_point sg13g2_nand2_2 A Y]
} -result {{3.294e-10 6.48e-14} {3.294e-10 1.296e-13}}

# An index of loads from 0.001 to 0.2592 pF takes a load from 0.0005 to 0.5184 pF.
test sens-point-limits {just inside and just past twice beyond each end of the grid} -body {
    set loads {1e-15 2.592e-13}
    list [alvos::sens::check_point load 5e-16 $loads] [alvos::sens::check_point load 5.184e-13 $loads] \
        [err_code { alvos::sens::check_point load 4.99e-16 $loads }] \
        [err_code { alvos::sens::check_point load 5.19e-13 $loads }]
} -result {5e-16 5.184e-13 1403 1403}

# A bare -load is in the kit's pF: inv_1's loads run to 0.3 pF, so 0.61 pF is
# past 2 x 0.3 = 0.6 pF; a bare -slew is in ns: 5.1 ns is past 2 x 2.5074 = 5.0148 ns.
test sens-bare-values-in-kit-units {-load 0.0468 is 46.8 fF; 0.61 pF and 5.1 ns refused} -body {
    set typ [alvos::kit::header [alvos::kit::corner typ_1p20V_25C]]
    set kc [alvos::kit::cell sg13g2_inv_1]
    list [alvos::sens::Point $kc A Y "" 0.0468 $typ] [alvos::sens::Point $kc A Y 46.8p "" $typ] \
        [err_code { alvos::sens::Point $kc A Y "" 0.61 $typ }] \
        [err_code { alvos::sens::Point $kc A Y 5.1 "" $typ }]
} -result {{3.294e-10 4.68e-14} {4.68e-11 6.48e-14} 1403 1403}

test sens-slowest-both-orders {two unequal states in both orders; the first on a tie} -body {
    list [alvos::sens::slowest {{A1=0 3.0e-10} {A1=1 3.1e-10}}] \
        [alvos::sens::slowest {{A1=1 3.1e-10} {A1=0 3.0e-10}}] \
        [alvos::sens::slowest {{A1=0 3.0e-10} {A1=1 3.0e-10}}]
} -result {A1=1 A1=1 A1=0}

test sens-slowest-garbled {a delay that is no number fails with 1405} -body {
    err_code { alvos::sens::slowest {{A1=0 3.0e-10} {A1=1 nan}} }
} -result 1405

set a21 [alvos::sens::states [alvos::kit::cell sg13g2_a21oi_1] B1 Y]

test sens-when-forms {a state by its text or by a Liberty expression true in it alone} -body {
    list [lindex [alvos::sens::pick_when A1=0,A2=1 $a21] 0] \
        [lindex [alvos::sens::pick_when {!A1 & A2} $a21] 0] \
        [lindex [alvos::sens::pick_when {(A1 * !A2)} $a21] 0]
} -result {A1=0,A2=1 A1=0,A2=1 A1=1,A2=0}

test sens-when-unknown {a state the arc lacks fails with 1405 naming the states} -body {
    alvos::sens::pick_when A1=1,A2=1 $a21
} -returnCodes error -result {ALVOS-1405: -when 'A1=1,A2=1' names 0 of the arc's side states; name one of A1=0,A2=0, A1=0,A2=1, A1=1,A2=0}

test sens-when-two {an expression true in two states fails with 1405} -body {
    err_code { alvos::sens::pick_when !A1 $a21 }
} -result 1405

test sens-when-related-pin {an expression on the arc's own pin fails with 1405 naming it} -body {
    alvos::sens::pick_when {B1 & A1} $a21
} -returnCodes error -match glob -result {ALVOS-1405: -when 'B1 & A1' names B1, which is no side input of the arc*}

test sens-when-garbled {a garbled expression fails with the parser's 301} -body {
    err_code { alvos::sens::pick_when {A1 &} $a21 }
} -result 301

test sens-no-arc {a pin with no arc fails with 1402 naming the arcs} -body {
    alvos::sens::states [alvos::kit::cell sg13g2_a21oi_1] C1 Y
} -returnCodes error -result {ALVOS-1402: sg13g2_a21oi_1 has no arc C1->Y; its arcs are A1->Y, A2->Y, B1->Y}

# ---------------------------------------------------------------- deck

# A made-up header, every threshold apart from the others: derate 0.5, rise slews
# 10/90 %, fall slews 30/70 %, inputs 40 % (rise) and 60 % (fall), outputs 45 % (rise)
# and 55 % (fall). inv_1 A falls, Y rises, slew 100 ps, at 1.19, 1.2 and 1.21 V.
set h [alvos::kit::header [alvos::kit::corner typ_1p20V_25C]]
set made_up [dict merge $h {slew_derate_from_library 0.5
    slew_lower_threshold_pct_rise 0.1 slew_upper_threshold_pct_rise 0.9
    slew_lower_threshold_pct_fall 0.3 slew_upper_threshold_pct_fall 0.7
    input_threshold_pct_rise 0.4 input_threshold_pct_fall 0.6
    output_threshold_pct_rise 0.45 output_threshold_pct_fall 0.55}]
set inv_kc [alvos::kit::cell sg13g2_inv_1]
set inv_pts [alvos::sens::points A Y [alvos::sens::states $inv_kc A Y] rise 1.2 0.01 1e-10 1e-15]
proc inv_deck {} {
    alvos::sens::deck $::inv_kc [alvos::kit::corner typ_1p20V_25C] $::made_up $::inv_pts 1
}

# Input fall at 0.6 x 1.19 = 0.714 V to output rise at 0.45 x 1.19 = 0.5355 V; output
# rise from 0.1 x 1.19 = 0.119 V to 0.9 x 1.19 = 1.071 V. At 1.21 V: 0.726, 0.5445,
# 0.121 and 1.089 V.
test sens-deck-meas-lines {each supply's own thresholds, the input edge from the sense} -body {
    lmap line [regexp -all -inline -line {^meas tran [ds]_[02] .*$} [inv_deck]] {
        regsub {^meas tran } $line {}
    }
} -result {{d_0 trig v(A) val=0.714 fall=1 targ v(Y) val=0.5355 rise=1} {s_0 trig v(Y) val=0.119 rise=1 targ v(Y) val=1.071 rise=1} {d_2 trig v(A) val=0.726 fall=1 targ v(Y) val=0.5445 rise=1} {s_2 trig v(Y) val=0.121 rise=1 targ v(Y) val=1.089 rise=1}}

# The fall's 30..70 % part is 100 ps x 0.5 = 50 ps, so 0 to vdd takes 50 / 0.4 = 125 ps,
# at every supply; A starts high (f0 = 1) and ends low (f1 = 0); the measured step is
# 125 / 40 = 3.1 ps, held at 1 ps, and the coarse step max(10 ps, 125 / 20 = 6.25 ps) =
# 10 ps over the whole window.
test sens-deck-supplies-and-ramp {vdd of each point, the ramp and the levels} -body {
    set text [inv_deck]
    list [regexp -all -inline {alterparam vdd = \S+} $text] \
        [lsort -unique [regexp -all -inline {alterparam ramp = \S+} $text]] \
        [lsort -unique [regexp -all -inline {alterparam f[01]_A = \S+} $text]] \
        [lsort -unique [regexp -all -inline -line {^tran .*$} $text]] \
        [regexp -line {^\.options reltol=1e-5$} $text]
} -result {{{alterparam vdd = 1.19} {alterparam vdd = 1.2} {alterparam vdd = 1.21}} {{alterparam ramp = 1.25e-10}} {{alterparam f0_A = 1} {alterparam f1_A = 0}} {{tran 0.5p $&tlast 0 1e-12} {tran 0.5p $&tstop 0 1e-11}} 1}

# A measured 10..90 % rise of 60 ps is a transition of 60 / 0.5 = 120 ps; settled means
# within 1 % of 1.21 V = 0.0121 V of the rail.
test sens-result-settle-limits {settled just inside 1 %, unsettled just past it} -body {
    set pt [lindex $inv_pts 2]
    set m {#status 0 #message "" e1_0 0 d_0 2e-11 s_0 6e-11}
    list [alvos::sens::result [dict merge $m {v_0 1.1980}] 0 $pt $made_up] \
        [alvos::sens::result [dict merge $m {v_0 1.1978}] 0 $pt $made_up]
} -result {{ok 2e-11 1.2e-10} unsettled}

test sens-result-failures {no crossing, an aborted transient, a failed run, a short deck} -body {
    set pt [lindex $inv_pts 0]
    list [alvos::sens::result {#status 0 #message "" e1_0 0} 0 $pt $made_up] \
        [alvos::sens::result {#status 0 #message "" e1_0 0.5 #fail_0 {transient stopped\
            short: Timestep too small}} 0 $pt $made_up] \
        [alvos::sens::result {#status 1 #message {ngspice exited 1: Error}} 0 $pt $made_up] \
        [alvos::sens::result {#status 0 #message done} 0 $pt $made_up]
} -result {no-cross {{ngspice: transient stopped short: Timestep too small}} {{ngspice: ngspice exited 1: Error}} {{ngspice: no e1_0 line, the deck stopped before point 0: done}}}

test sens-range-beyond-model {1.65 V + 10 mV is past the LV devices' 1.65 V; 1.2 V is not} -body {
    list [alvos::sens::Range [alvos::kit::corner fast_1p65V_m40C] 0.01] \
        [alvos::sens::Range [alvos::kit::corner typ_1p20V_25C] 0.01]
} -result {{extrapolation beyond the model range: supply 1.66 V is over the LV devices' 1.65 V (SG13G2 Process Specification, section 2.1)} {}}

# ---------------------------------------------------------------- retry (fake ngspice)

# The stand-in fails point 0 at window factor 1: one retry deck at 4 runs it; with
# d = 20 ps + (1.2 V - v) x 100 ps/V, H0 = (21 - 20) ps / 10 mV = +0.10 ps/mV.
proc fake_sens {mode} {
    set b [work_dir fake-$mode]
    set saved $::env(PATH)
    set ::env(PATH) [file join $::test_dir cases sens-fake]:$saved
    set ::env(ALVOS_FAKE_COUNT) [file join $b runs]
    set ::env(ALVOS_FAKE_MODE) $mode
    set ::env(ALVOS_FAKE_EDGE) fall
    set alvos::deck::header ""
    try {
        set r [lindex [alvos::sens::sens -arcs {{sg13g2_nand2_2 A Y}} \
            -corners [alvos::kit::corner_set typ_1p20V_25C] -edges fall -jobs 1 -build $b] 0]
    } finally {
        set ::env(PATH) $saved
        unset ::env(ALVOS_FAKE_COUNT) ::env(ALVOS_FAKE_MODE) ::env(ALVOS_FAKE_EDGE)
        set alvos::deck::header ""
    }
    set h0 -
    if {[dict get $r status] eq "ok"} { set h0 [mv [dict get $r h0]] }
    list [dict get $r status] $h0 [read_text [file join $b runs]]
}

test sens-retry-once {a no-cross point runs once more at four times the window} -body {
    fake_sens once
} -result [list ok +0.10 "sens 1\nsens 4\n"]

test sens-retry-fails {a point that fails its retry has failed; no third run} -body {
    fake_sens always
} -result [list "no-cross at 1.19 V" - "sens 1\nsens 4\n"]

# ---------------------------------------------------------------- report

# Two results at one corner, differences -2 % and +3 %, in both orders: the greater size,
# +3 %, is the worst either way. H0 = 1e-10 s/V x 1e9 = +0.1000 ps/mV in the corner's
# column.
proc made_result {arc diff} {
    dict create corner typ_1p20V_25C cell sg13g2_inv_1 pin A out Y out_edge $arc v0 1.2 \
        dv 0.01 slew 3.294e-10 load 6.48e-14 picked slowest states - state - in_edge fall \
        candidates {} status ok range "" delays {low 1.01e-10 mid 1e-10 high 0.99e-10} \
        h0 1e-10 central 1e-10 difference $diff
}
test sens-report-worst-both-orders {the greatest difference in size, whichever comes first} -body {
    set a [made_result rise -0.02]
    set b [made_result fall 0.03]
    set out [lmap rs [list [list $a $b] [list $b $a]] {
        lindex [regexp -inline -line {^\| typ_1p20V_25C \| .*$} \
            [alvos::sens::report $rs typ_1p20V_25C "test"]] 0
    }]
    lappend out [lindex [regexp -inline -line {^\| sg13g2_inv_1 \| A->Y \| fall \| [^|]* \|$} \
        [alvos::sens::report [list $a $b] typ_1p20V_25C "test"]] 0]
} -result {{| typ_1p20V_25C | +3.00% | sg13g2_inv_1 A->Y fall |} {| typ_1p20V_25C | +3.00% | sg13g2_inv_1 A->Y fall |} {| sg13g2_inv_1 | A->Y | fall | +0.1000 |}}

# ---------------------------------------------------------------- command line

test sens-cli-no-mode {sens without -points, -arc or -cells fails with 1401} -body {
    err_result { alvos::cli::Dispatch {sens -dv 10m} }
} -result {1401 {ALVOS-1401: sens takes one of -points FILE, -arc CELL/PIN->OUT or -cells {..}}}

test sens-cli-two-modes {-arc and -cells together fail with 1401} -body {
    err_code { alvos::cli::Dispatch {sens -arc sg13g2_inv_1/A->Y -cells sg13g2_inv_1} }
} -result 1401

test sens-cli-when-with-cells {-when goes with -arc only} -body {
    err_code { alvos::cli::Dispatch {sens -cells sg13g2_inv_1 -when A=1} }
} -result 1401

test sens-cli-dv-range {-dv 0 and -dv over the supply fail with 1401} -body {
    list [err_code { alvos::cli::Dispatch {sens -arc sg13g2_inv_1/A->Y -dv 0} }] \
        [err_code { alvos::cli::Dispatch {sens -arc sg13g2_inv_1/A->Y -dv 1.3} }]
} -result {1401 1401}

test sens-cli-points {-points prints the Table 2 figures, exit 0} -body {
    set out [exec [info nameofexecutable] [file join $::alvos_root alvos] sens -points $table2]
    set out
} -result "quotient 0.75 V to 0.84 V: +13.7778 ps/mV\ncentral difference at 0.79 V: +14.2722 ps/mV"

# ---------------------------------------------------------------- ngspice

# nand2_2 A rising with B = 1, Y falling, slew 0.0966 ns, load 0.0468 pF, at
# typ_1p20V_25C. tests/cases/sens-point holds one hand-written deck a supply (1.19, 1.2,
# 1.21 V); each delay of sens's one deck equals its own deck's within 0.5 %, and H0 equals
# the own decks' (d(1.19) - d(1.2)) / 10 mV within 5 %, sign included: about +0.23 ps/mV.
test sens-nand2-second-simulation {one sens deck against three single-supply decks} -setup {
    set b [work_dir nand2]
    set alvos::deck::header ""
} -body {
    set r [lindex [alvos::sens::sens -arcs {{sg13g2_nand2_2 A Y}} \
        -corners [alvos::kit::corner_set typ_1p20V_25C] -edges fall -slew 0.0966 \
        -load 0.0468 -jobs 2 -build $b] 0]
    set own {}
    foreach tag {1p19V 1p20V 1p21V} label {low mid high} {
        set d [own_point $b [file join $::test_dir cases sens-point \
            nand2_2_A_fall_$tag.sp] d_fall]
        dict set own $label $d
    }
    set out [list [dict get $r status] [dict get $r state] [dict get $r in_edge]]
    foreach label {low mid high} {
        set e [rel_err [dict get $r delays $label] [dict get $own $label]]
        lappend out [expr {$e < 0.005 ? "within" : "off by [format %.3f%% [expr {100 * $e}]]"}]
    }
    # 1 s/V = 1e9 ps/mV: (d119 - d120) s / 0.01 V x 1e9
    set hand [expr {([dict get $own low] - [dict get $own mid]) / 0.01 * 1e9}]
    set h0 [alvos::sens::ps_per_mv [dict get $r h0]]
    lappend out [expr {$hand > 0 && abs($h0 - $hand) < 0.05 * $hand ? "H0 within 5% of\
        hand, positive" : "H0 $h0 ps/mV against hand $hand ps/mV"}]
} -cleanup {
    set alvos::deck::header ""
} -result {ok B=1 rise within within within {H0 within 5% of hand, positive}}

# The sens gate: H0 within 5 % of the central difference for every arc and output edge of
# the session's cells at typ_1p20V_25C.
test sens-session-gate {H0 within 5% of the central difference, every arc and edge} -setup {
    set b [work_dir gate]
    set alvos::deck::header ""
} -body {
    set arcs {}
    foreach cell $alvos::cli::session_cells {
        foreach as [alvos::sweep::arc_states [alvos::kit::cell $cell]] {
            set arc [list $cell [dict get $as pin] [dict get $as out]]
            if {$arc ni $arcs} { lappend arcs $arc }
        }
    }
    set rs [alvos::sens::sens -arcs $arcs -corners [alvos::kit::corner_set typ_1p20V_25C] \
        -jobs [alvos::cli::cores] -build $b]
    set misses {}
    foreach r $rs {
        if {[dict get $r status] ne "ok" || abs([dict get $r difference]) >= 0.05} {
            lappend misses [list [dict get $r cell] [dict get $r pin] [dict get $r out_edge] \
                [dict get $r status] [dict get $r difference]]
        }
    }
    list [llength $arcs] [llength $rs] $misses
} -cleanup {
    set alvos::deck::header ""
} -result {14 28 {}}

# At slow_1p08V_125C the same arc, at the same kit middle point as at typ,
# holds the bound and is more sensitive than at typ_1p20V_25C.
test sens-slow-corner {nand2_2 A->Y fall at slow_1p08V_125C: within 5%, above typ} -setup {
    set b [work_dir slow]
    set alvos::deck::header ""
} -body {
    set rs [alvos::sens::sens -arcs {{sg13g2_nand2_2 A Y}} \
        -corners [alvos::kit::corner_set {slow_1p08V_125C typ_1p20V_25C}] -edges fall \
        -jobs 2 -build $b]
    lassign $rs slow typ
    list [dict get $slow status] [lsort -unique [lmap r $rs { list [dict get $r slew] [dict get $r load] }]] \
        [expr {abs([dict get $slow difference]) < 0.05}] \
        [expr {[dict get $slow h0] > [dict get $typ h0] && [dict get $typ h0] > 0}]
} -cleanup {
    set alvos::deck::header ""
} -result {ok {{3.294e-10 1.296e-13}} 1 1}

# a21oi_1 B1->Y has three side states: the default is the one of greatest delay at V0,
# held at all three supplies; -when names another, and sens reports it.
test sens-when-a21oi {default the slowest at V0; -when holds the named state} -setup {
    set b [work_dir when]
    set alvos::deck::header ""
} -body {
    set c [alvos::kit::corner_set typ_1p20V_25C]
    set r [lindex [alvos::sens::sens -arcs {{sg13g2_a21oi_1 B1 Y}} -corners $c -edges fall \
        -jobs 2 -build $b] 0]
    set most [lindex [lsort -real -decreasing -index 1 [dict get $r candidates]] 0 0]
    set w [lindex [alvos::sens::sens -arcs {{sg13g2_a21oi_1 B1 Y}} -corners $c -edges fall \
        -when A1=0,A2=0 -jobs 2 -build $b] 0]
    list [llength [dict get $r candidates]] [expr {[dict get $r state] eq $most}] \
        [dict get $w state] [dict get $w picked] [dict get $w status]
} -cleanup {
    set alvos::deck::header ""
} -result {3 1 A1=0,A2=0 when ok}

finish
