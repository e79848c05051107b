# ------------------------------------------------------------------------------
# sweep.test: measures, settle check, retry, cache and corners
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

# ---------------------------------------------------------------- measure reader

test sweep-measure-failed {a failed meas and no value for d1_0 fails with 602 naming d1_0} -body {
    alvos::ngspice::measures "tw_0 = 3E-10\nmeas tran d1_0 trig v(A) val=0.6 rise=1\
        targ v(Y) val=0.6 fall=1 failed!\n" {tw_0 d1_0}
} -returnCodes error -match glob -result {ALVOS-602: ngspice printed no value for d1_0: meas tran d1_0*failed!}

test sweep-measure-garbled {a value that is no number fails with 602} -body {
    alvos::ngspice::measures "d1_0 = abc\n" {d1_0}
} -returnCodes error -match glob -result {ALVOS-602: ngspice result line 'd1_0 = abc' has no number for d1_0*}

test sweep-measure-nan {a nan in a hand deck's result fails with 602, not a number read} -body {
    alvos::ngspice::measures "d1_0 = nan\n" {d1_0}
} -returnCodes error -match glob -result {ALVOS-602: ngspice result line 'd1_0 = nan' has no number*}

test sweep-measure-values {values with their names; names not asked for are left out} -body {
    alvos::ngspice::measures "tw_0 = 3E-10\nd1_0  =  1.52e-10 targ= 2.5e-10\nx = 1\n" {tw_0 d1_0}
} -result {tw_0 3e-10 d1_0 1.52e-10}

# ---------------------------------------------------------------- settle check

# nand2_2 A -> Y with B = 1 is negative: the output falls first (rail 0 V) and then rises
# (rail 1.2 V). Settled means within 1 % of 1.2 V = 0.012 V of the rail.
set h [alvos::kit::header [alvos::kit::corner typ_1p20V_25C]]
set pt {pin A out Y state {B 1} sense negative_unate load 1e-14}
# Delay and transition only; the energies that follow are power.test's.
proc result {v1 v2} {
    set d [dict create #status 0 #message "" tw_0 3e-10 e1_0 0 e2_0 0 d1_0 1.5e-10 \
        s1_0 2e-10 v1_0 $v1 d2_0 1.2e-10 s2_0 2.5e-10 v2_0 $v2 \
        q1_0 -1e-14 w1_0 1.2 u1_0 0 l1_0 -1e-10 p1_0 5.2e-10 \
        q2_0 -2e-14 w2_0 0 u2_0 1.2 l2_0 -1e-10 p2_0 5.2e-10]
    lrange [alvos::sweep::arc_result $d 0 $::pt $::h] 0 4
}

# s1 / derate = 2e-10 / 1 and s2 / derate = 2.5e-10 / 1.
test sweep-settled-inside {0.0119 V from each rail is settled} {
    result 0.0119 [expr {1.2 - 0.0119}]
} {ok 1.5e-10 2e-10 1.2e-10 2.5e-10}

test sweep-unsettled-first-edge {0.0121 V above 0 V before the second edge is unsettled} {
    result 0.0121 [expr {1.2 - 0.0119}]
} unsettled

test sweep-unsettled-second-edge {0.0121 V below 1.2 V at the end is unsettled} {
    result 0.0119 [expr {1.2 - 0.0121}]
} unsettled

test sweep-result-no-d1 {a point without d1 is no-cross} {
    alvos::sweep::arc_result {#status 0 #message "" tw_0 3e-10 e1_0 0 e2_0 0} 0 $pt $h
} no-cross

test sweep-result-aborted {a point whose transient ngspice aborted fails with its line} {
    alvos::sweep::arc_result {#status 0 #message "" tw_0 3e-10 e1_0 0.4 e2_0 0
        #fail_0 {transient stopped short: doAnalyses: TRAN: Timestep too small}} 0 $pt $h
} {{ngspice: transient stopped short: doAnalyses: TRAN: Timestep too small}}

test sweep-result-no-e2 {a clean run that never reached the point's second edge fails} {
    alvos::sweep::arc_result {#status 0 #message "x" tw_0 3e-10 e1_0 0} 0 $pt $h
} {{ngspice: no e2_0 line, the deck stopped before point 0: x}}

test sweep-result-garbled {a stored value that is no number fails with 602} {
    err_code { alvos::sweep::arc_result {#status 0 #message "" tw_0 3e-10 e1_0 0 e2_0 0
        d1_0 abc} 0 $pt $h }
} 602

test sweep-result-ngspice-failed {a run that exited non-zero is a failed point with its message} {
    alvos::sweep::arc_result {#status 1 #message "Error: no such model"} 0 $pt $h
} {{ngspice: Error: no such model}}

# ---------------------------------------------------------------- retries

# The fake ngspice (tests/cases/fake-ngspice) prints tw_K and a failed d1_K for every
# point. On the kit grid, each of inv_1's 7 slews x 7 loads = 49 points is no-cross in the
# first arc deck; all 49 go to one retry deck with edge spacing 4, then to one with 16, and
# fail there. The pin-capacitance deck prints nothing, so input A fails for both edges and
# each of the two leakage states fails. Failed: 49 + 2 + 2 = 53.
test sweep-retry-twice {a no-cross point runs again at spacing 4 and 16, then fails} -setup {
    set build [work_dir sweep-retry]
    set count [file join $build ngspice-runs]
    set saved_path $::env(PATH)
    set ::env(PATH) [file join $::test_dir cases fake-ngspice]:$::env(PATH)
    set ::env(ALVOS_FAKE_COUNT) $count
    set ::env(ALVOS_FAKE_MODE) no-cross
    set alvos::deck::header ""
} -body {
    set failed [alvos::sweep::sweep -cells sg13g2_inv_1 -corners typ_1p20V_25C -jobs 1 \
        -build $build -grids kit]
    set records [read_lines [file join $build sweep typ_1p20V_25C sg13g2_inv_1.tsv]]
    set arc_failed [lsearch -all -inline -index 2 -exact $failed no-cross]
    list [lsort [read_lines $count]] [llength $failed] [llength $arc_failed] \
        [lindex $arc_failed 0] {*}[lrange $records 0 4] \
        [llength $records] [llength [lsearch -all -regexp $records {\t-\t-\tno-cross$}]]
} -cleanup {
    set ::env(PATH) $saved_path
    unset ::env(ALVOS_FAKE_COUNT) ::env(ALVOS_FAKE_MODE)
    set alvos::deck::header ""
} -result [list {{arc 1} {arc 16} {arc 4} other} 53 49 \
    {sg13g2_inv_1 {typ_1p20V_25C A->Y - slew 1.86e-11 s load 1e-15 F} no-cross} \
    "# alvos sweep records of sg13g2_inv_1 at typ_1p20V_25C" \
    "# corner typ_1p20V_25C: process tt, supply 1.2 V, temperature 25 C" \
    "# grid: the kit's own (-grids kit)" \
    "cell\tpin\tout\ttiming_type\tout_edge\tside_state\tslew_s\tload_F\tdelay_s\ttransition_s\tstatus" \
    "sg13g2_inv_1\tA\tY\tcombinational\tfall\t-\t1.86e-11\t1e-15\t-\t-\tno-cross" \
    [expr {3 + 1 + 98}] 98]

# The fake answers no-cross at spacings 1 and 4 and as inv_1 at 16: every one of the 49
# points runs three times and passes at the last, and nothing fails.
test sweep-retry-second-passes {a point that fails at 4 x the window is measured at 16 x} -setup {
    set build [work_dir sweep-retry-wide]
    set count [file join $build ngspice-runs]
    set saved_path $::env(PATH)
    set ::env(PATH) [file join $::test_dir cases fake-ngspice]:$::env(PATH)
    set ::env(ALVOS_FAKE_COUNT) $count
    set ::env(ALVOS_FAKE_MODE) wide
    set alvos::deck::header ""
} -body {
    set failed [alvos::sweep::sweep -cells sg13g2_inv_1 -corners typ_1p20V_25C -jobs 1 \
        -build $build -grids kit]
    set records [read_lines [file join $build sweep typ_1p20V_25C sg13g2_inv_1.tsv]]
    list [lsort [read_lines $count]] [llength $failed] \
        [llength [lsearch -all -regexp $records {\tok$}]]
} -cleanup {
    set ::env(PATH) $saved_path
    unset ::env(ALVOS_FAKE_COUNT) ::env(ALVOS_FAKE_MODE)
    set alvos::deck::header ""
} -result {{{arc 1} {arc 16} {arc 4} other} 0 98}

# A chain at one slew, loads 1, 2, 4 and 8 fF, then a new slew at 1 and 2 fF. Points 0, 2
# and 4 passed with transitions {10 12}, {20 25} and {30 30} ps; 1, 3, 5 failed. Point 1
# takes 12 ps at 2 / 1 = 2, point 3 takes 25 ps at 8 / 4 = 2, point 5 takes 30 ps at 2 / 1.
proc chain_pt {load first} { dict create load $load ratio 1.0 first $first }
set chain [list [chain_pt 1e-15 1] [chain_pt 2e-15 0] [chain_pt 4e-15 0] [chain_pt 8e-15 0] \
    [chain_pt 1e-15 1] [chain_pt 2e-15 0]]
set chain_rs {{ok 1 10e-12 1 12e-12} {unsettled} {ok 1 20e-12 1 25e-12} {no-cross}
    {ok 1 30e-12 1 30e-12} {unsettled}}
proc rechained {rs failed {given 0}} {
    lmap x [alvos::sweep::Rechained $::chain $given $rs [lmap j $failed {
        list $j [lindex $::chain $j] 0 }]] {
        lassign $x j pt tr
        list $j [format %g [dict get $pt ratio]] [format %g [expr {$tr * 1e12}]]
    }
}

test sweep-rechained-from-passed {each failed point takes the last passed transition before it} -body {
    rechained $chain_rs {1 3 5}
} -result {{1 2 12} {3 2 25} {5 2 30}}

test sweep-rechained-new-slew {a point with no passed point before it in its chain keeps its own} -body {
    rechained [lreplace $chain_rs 4 4 {no-cross}] {1 3 4 5}
} -result {{1 2 12} {3 2 25} {4 1 0} {5 1 0}}

test sweep-rechained-given {points of a deck of given transitions keep theirs} -body {
    rechained $chain_rs {1 3} 1
} -result {{1 1 0} {3 1 0}}

# ---------------------------------------------------------------- a second simulation

# nand2_2 at typ_1p20V_25C, A rising with B = 1, Y falling, at the kit grid point slew
# 0.0966 ns = 9.66e-11 s and load 0.0468 pF = 4.68e-14 F (second value of the cell's
# index_2: 0.001 0.0468 0.078 ...). The hand-written deck tests/cases/nand2-point runs the
# same point with one transient and a fixed 1 ps step. The two delays must agree within
# 0.5 %.
test sweep-nand2-second-simulation {a swept delay matches a hand-written single-point deck} -setup {
    set build [work_dir sweep-nand2]
    set alvos::deck::header ""
} -body {
    set failed [alvos::sweep::sweep -cells sg13g2_nand2_2 -corners typ_1p20V_25C -jobs 2 \
        -build $build -grids kit]
    set kc [alvos::kit::cell sg13g2_nand2_2]
    set loads [dict get [lindex [dict get $kc groups] 0] index_2]
    set swept ""
    foreach line [read_lines [file join $build sweep typ_1p20V_25C sg13g2_nand2_2.tsv]] {
        lassign [split $line \t] cell pin out type edge state slew load delay tr status
        if {$pin eq "A" && $edge eq "fall" && $slew eq "9.66e-11" && $load eq "4.68e-14"} {
            lappend swept $delay $status $state
        }
    }
    set own [own_point $build [file join $::test_dir cases nand2-point nand2_2_A_fall.sp] \
        d_fall]
    set err [rel_err [lindex $swept 0] $own]
    list $failed [lindex $loads 1] [lrange $swept 1 end] [expr {$err < 0.005 ? "within" : \
        "off by [format %.3f%% [expr {100 * $err}]]: swept [lindex $swept 0], own $own"}]
} -cleanup {
    set alvos::deck::header ""
} -result {{} 4.68e-14 {ok B=1} within}

# ---------------------------------------------------------------- corners

# Swept inv_1 delay at one point
proc swept_point {build corner edge} {
    foreach line [read_lines [file join $build sweep $corner sg13g2_inv_1.tsv]] {
        lassign [split $line \t] cell pin out type e state slew load delay tr status
        if {$e eq $edge && $slew eq "9.66e-11" && $load eq "2.34e-14" && $status eq "ok"} {
            return $delay
        }
    }
    error "no ok $edge record of slew 9.66e-11 s, load 2.34e-14 F at $corner"
}

# One sweep of the two end corners of the kit's range and of one -temp corner the kit does
# not ship. At each, one point (Y falling at slow_1p08V_125C and typ_1p20V_m40C, Y rising
# at fast_1p65V_m40C) must equal a hand-written single-point deck at that corner (mos_ss at
# 125 C and 1.08 V, mos_ff at -40 C and 1.65 V, mos_tt at -40 C and 1.2 V) within 0.5 %.
# The end corners' delays differ about threefold, so a deck run at another corner's
# models, supply or temperature misses by far more.
test sweep-corners-second-simulation {points at slow_1p08V_125C, fast_1p65V_m40C and typ_1p20V_m40C match own decks} -setup {
    set build [work_dir sweep-corners]
    set alvos::deck::header ""
} -body {
    set failed [alvos::sweep::sweep -cells sg13g2_inv_1 \
        -corners {slow_1p08V_125C fast_1p65V_m40C typ_1p20V_25C} -temp -40 -jobs 2 \
        -build $build -grids kit]
    set out [list $failed]
    foreach corner {slow_1p08V_125C fast_1p65V_m40C typ_1p20V_m40C} edge {fall rise fall} \
            file {inv_1_slow_1p08V_125C_Y_fall.sp inv_1_fast_1p65V_m40C_Y_rise.sp
                inv_1_typ_1p20V_m40C_Y_fall.sp} {
        set swept [swept_point $build $corner $edge]
        set own [own_point $build [file join $::test_dir cases corner-point $file] d_point]
        set err [rel_err $swept $own]
        lappend out [expr {$err < 0.005 ? "within" : "off by [format %.3f%% [expr {100 * $err}]]:\
            swept $swept, own $own"}]
    }
    set out
} -cleanup {
    set alvos::deck::header ""
} -result {{} within within within}

# Slow corner deck text
test sweep-deck-slow-corner-text {mos_ss, .temp 125, vdd=1.08} -body {
    # Run in a proc frame so that the file-level h and kc, which later cases use, are kept.
    set text [apply {{} {
        set cd [alvos::kit::corner slow_1p08V_125C]
        set kc [alvos::kit::cell sg13g2_inv_1 -corner slow_1p08V_125C]
        set pts [alvos::sweep::points [lindex [alvos::sweep::arc_states $kc] 0] \
            {9.66e-11} {2.34e-14}]
        alvos::sweep::arc_deck $kc $cd [alvos::kit::header $cd] $pts 1
    }}]
    list [regexp -line {^\.lib cornerMOSlv\.lib mos_ss$} $text] \
        [regexp -line {^\.temp 125(\.0)?$} $text] [regexp -line {^\.param vdd=1\.08 } $text]
} -result {1 1 1}

# At -temp 126 C every line the sweep prints of that corner (its grid, its range, its two
# decks) and each of its records files name the extrapolation, and the 25 C corner never
# does. The fake ngspice answers as an inv_1 at 1.2 V, which both corners are.
test sweep-extrapolated-corner-says-so {126 C flagged in every printed line and record, 25 C not} -setup {
    set b [work_dir extrapolated]
    set saved $::env(PATH)
    set ::env(PATH) [file join $::test_dir cases fake-ngspice]:$saved
    set ::env(ALVOS_FAKE_COUNT) [file join $b runs]
    set ::env(ALVOS_FAKE_MODE) ok
    set alvos::deck::header ""
} -body {
    set ::lines {}
    set failed [alvos::sweep::sweep -cells sg13g2_inv_1 -corners typ_1p20V_25C -temp 126 \
        -jobs 1 -build $b -grids kit -progress [list lappend ::lines]]
    set hot [lsearch -all -inline $::lines *typ_1p20V_126C*]
    set cool [lsearch -all -inline $::lines *typ_1p20V_25C*]
    set rec [read_lines [file join $b sweep typ_1p20V_126C sg13g2_inv_1.tsv]]
    set cap [read_lines [file join $b sweep typ_1p20V_126C sg13g2_inv_1.pincap.tsv]]
    list $failed [llength $hot] \
        [llength [lsearch -all -inline -not $hot *extrapolation\ beyond\ the\ model\ range*]] \
        [llength [lsearch -all -inline $cool *extrapolation*]] \
        [llength [lsearch -all $rec "# extrapolation beyond the model range: temperature 126 C*"]] \
        [llength [lsearch -all $cap "# extrapolation beyond the model range: temperature 126 C*"]] \
        [lindex $::lines end]
} -cleanup {
    set ::env(PATH) $saved
    unset ::env(ALVOS_FAKE_COUNT) ::env(ALVOS_FAKE_MODE)
    set alvos::deck::header ""
} -result {{} 4 0 0 1 1 {sweep: 4 decks run, 0 cached, 0 failed (2 corners, 1 cells)}}

# A second sweep of the same corners finds all four decks (an arc and a pin-capacitance
# deck per corner) in the cache.
test sweep-count-cached {0 run, 4 cached} -setup {
    set b [work_dir counted]
    set saved $::env(PATH)
    set ::env(PATH) [file join $::test_dir cases fake-ngspice]:$saved
    set ::env(ALVOS_FAKE_COUNT) [file join $b runs]
    set ::env(ALVOS_FAKE_MODE) ok
    set alvos::deck::header ""
} -body {
    foreach round {1 2} {
        set ::lines {}
        alvos::sweep::sweep -cells sg13g2_inv_1 -corners typ_1p20V_25C -temp 27 -jobs 2 \
            -build $b -grids kit -progress [list lappend ::lines]
    }
    list [llength [read_lines [file join $b runs]]] [lindex $::lines end]
} -cleanup {
    set ::env(PATH) $saved
    unset ::env(ALVOS_FAKE_COUNT) ::env(ALVOS_FAKE_MODE)
    set alvos::deck::header ""
} -result {4 {sweep: 0 decks run, 4 cached, 0 failed (2 corners, 1 cells)}}

# Progress line deck names
test sweep-deck-name {arc deck: cell corner; others say what they are} -body {
    list [alvos::sweep::deck_name {sg13g2_a21oi_1 typ_1p20V_m40C arcs}] \
        [alvos::sweep::deck_name {sg13g2_a21oi_1 typ_1p20V_m40C pincap}] \
        [alvos::sweep::deck_name {sg13g2_a21oi_1 typ_1p20V_m40C arcs retry}] \
        [alvos::sweep::deck_name {sg13g2_a21oi_1 typ_1p20V_m40C study 4}]
} -result {{sg13g2_a21oi_1 typ_1p20V_m40C} {sg13g2_a21oi_1 typ_1p20V_m40C pin capacitance} {sg13g2_a21oi_1 typ_1p20V_m40C retry} {sg13g2_a21oi_1 typ_1p20V_m40C study 4}}

test sweep-one-grids-file-many-corners-fails {-grids FILE with two corners} -body {
    err_code {alvos::sweep::sweep -cells sg13g2_inv_1 -corners {typ_1p20V_25C mid} \
        -grids [file join $::alvos_root grids typ_1p20V_25C.tsv]}
} -result 901

# Grid a corner sweeps: its own where it is locked, else the study of its process
# nearest in supply, then temperature. A -temp corner takes the study at its supply;
# fast_1p20V_27C has no fast study at 1.2 V, and fast_1p32V_m40C is 0.12 V away where
# fast_1p65V_m40C is 0.45 V.
test sweep-grid-source {own, same process and supply, nearest of the process} -body {
    lmap n {slow_1p35V_125C typ_1p35V_25C slow_1p35V_m40C typ_1p35V_m40C fast_1p20V_27C} {
        lassign [alvos::grids::source [alvos::kit::corner $n]] f why
        list [file tail $f] [lindex $why 0]
    }
} -result {{slow_1p35V_125C.tsv its} {typ_1p35V_25C.tsv its} {slow_1p35V_125C.tsv the} {typ_1p35V_25C.tsv the} {fast_1p32V_m40C.tsv the}}

# ---------------------------------------------------------------- what the cache keeps

# Fake sweep of inv_1 (49 points)
proc fake_sweep {mode build} {
    set saved $::env(PATH)
    set ::env(PATH) [file join $::test_dir cases fake-ngspice]:$saved
    file delete [file join $build runs-$mode]
    set ::env(ALVOS_FAKE_COUNT) [file join $build runs-$mode]
    set ::env(ALVOS_FAKE_MODE) $mode
    set alvos::deck::header ""
    try {
        set failed [alvos::sweep::sweep -cells sg13g2_inv_1 -corners typ_1p20V_25C -jobs 2 \
            -build $build -grids kit]
    } finally {
        set ::env(PATH) $saved
        unset ::env(ALVOS_FAKE_COUNT) ::env(ALVOS_FAKE_MODE)
        set alvos::deck::header ""
    }
    set runs [expr {[file exists [file join $build runs-$mode]]
        ? [llength [read_lines [file join $build runs-$mode]]] : 0}]
    return [list $runs $failed]
}

# Count per failure status
proc statuses {failed} {
    set n [dict create]
    foreach f $failed { dict incr n [lindex $f 2] }
    return $n
}

# Exit 1: both decks (arc, pin capacitance) fail, 49 points + 2 pin edges + 2 leakage
# states = 53, and are not cached. The good run after them runs both decks again (2 runs) and nothing fails.
test sweep-exit1-not-cached {a run that exited 1 fails its points and runs again} -body {
    set b [work_dir exit1]
    lassign [fake_sweep exit1 $b] runs1 failed1
    lassign [fake_sweep ok $b] runs2 failed2
    list $runs1 [statuses $failed1] $runs2 [llength $failed2]
} -result {2 {{ngspice: ngspice exited 1: Error: fake failure of this run} 53} 2 0}

# GNU time passes on a child killed by SIGKILL as status 128 + 9.
test sweep-killed-not-cached {a killed ngspice fails its points and runs again} -body {
    set b [work_dir killed]
    lassign [fake_sweep killed $b] runs1 failed1
    lassign [fake_sweep ok $b] runs2 failed2
    list $runs1 [dict keys [statuses $failed1]] [llength $failed1] $runs2 [llength $failed2]
} -match glob -result {2 {{ngspice: ngspice ended by signal 9: *}} 53 2 0}

# A nan in the arc deck fails its 49 points with the line (the pin deck is fine). On the
# good run the arc deck runs again and the pin deck is read from the cache, 1 run.
test sweep-nan-not-cached {a nan result fails the deck's points with its line, uncached} -body {
    set b [work_dir nan]
    lassign [fake_sweep nan $b] runs1 failed1
    lassign [fake_sweep ok $b] runs2 failed2
    list $runs1 [statuses $failed1] $runs2 [llength $failed2]
} -result {2 {{ngspice: ngspice printed 'd1_0 = nan', which is no finite number} 49} 1 0}

# The deck's garbage fails all it holds: both pin edges and the two leakage states.
test sweep-garbage-pincap-not-cached {garbage in the pin deck fails both pin edges, uncached} -body {
    set b [work_dir garbage]
    lassign [fake_sweep garbage $b] runs1 failed1
    lassign [fake_sweep ok $b] runs2 failed2
    list $runs1 [statuses $failed1] $runs2 [llength $failed2]
} -result {2 {{ngspice: ngspice printed 'qr_0 = garbage', which is no finite number} 4} 1 0}

# Point 0's transient stops short. That point fails with ngspice's line and is not retried
# (one arc run and one pin run, no run at spacing 4). The run is clean, so it is cached
# with the failure, and the second sweep runs nothing and fails the same point.
test sweep-aborted-transient-fails-cached {an aborted transient fails its point, no retry} -body {
    set b [work_dir abort]
    lassign [fake_sweep abort $b] runs1 failed1
    lassign [fake_sweep abort $b] runs2 failed2
    list $runs1 $failed1 $runs2 [expr {$failed2 eq $failed1}]
} -result {2 {{sg13g2_inv_1 {typ_1p20V_25C A->Y - slew 1.86e-11 s load 1e-15 F} {ngspice: transient stopped short: doAnalyses: TRAN:  Timestep too small; time = 1e-14, timestep = 1e-25: trouble with fake-instance}}} 0 1}

test store-crash-not-done {a run that exited 1 leaves no cache entry at all} -body {
    set b [work_dir store]
    set text "* a deck text of this test only\n"
    set d [alvos::sweep::store $b $text "Error: something broke" 1]
    set dir [alvos::sweep::cache_dir $b [alvos::deck::hash $text]]
    list [dict get $d #status] [dict get $d #message] [file exists $dir] \
        [alvos::sweep::cached $b $text]
} -result {1 {ngspice exited 1: Error: something broke} 0 {}}

test cache-done-without-measure-fails {a cache entry with done but no measure.tsv is 904} -body {
    set b [work_dir cache-no-measure]
    set text "* a deck text of this test only\n"
    alvos::sweep::store $b $text "x_0 = 7" 0
    file delete [file join [alvos::sweep::cache_dir $b [alvos::deck::hash $text]] measure.tsv]
    alvos::sweep::cached $b $text
} -returnCodes error -match glob -result {ALVOS-904: cache entry * is missing; its folder * holds done without it: delete the folder and run again}

# Abort lines go to the short transients in order. Points 1 and 3 stop, each with its own
# line, and a clean end (e = 0 or a rounding of 1e-16) is no abort.
test outcome-aborts-in-order {the n-th abort line goes to the n-th short transient} -body {
    set log "tw_0 = 1\ne1_0 = 0\ntw_1 = 1\ne1_1 = 0.5\ntw_2 = 1\ne1_2 = 2.22045e-16\n"
    append log "tw_3 = 1\ne1_3 = 0.9\n" "one\n\ntran simulation(s) aborted\n"
    append log "two\ntran simulation(s) aborted\n"
    dict get [alvos::ngspice::outcome $log 0] fails
} -result {1 {transient stopped short: one} 3 {transient stopped short: two}}

test outcome-inf-not-clean {an inf result makes the run unclean} -body {
    dict get [alvos::ngspice::outcome "d1_0 = inf\n" 0] status
} -result -3

# ---------------------------------------------------------------- the chain's window

# buf_1 A->X at slew 18.6 ps, loads 50 fF then 100 fF (ratio 2), one ngspice run. The
# second point's window is 8 x 2 = 16 times the greater transition of the first point.
# buf_1's first output edge rises and its second falls. An earlier deck read the first
# edge's transition from a plot already gone and so took the second alone.
test sweep-chain-window-from-greater-transition {tw of point 1 is 16 x max(s1_0, s2_0)} -body {
    set b [work_dir chain]
    set kc [alvos::kit::cell sg13g2_buf_1]
    set corner [alvos::kit::corner typ_1p20V_25C]
    set as [dict create pin A out X state {} sense positive_unate]
    set pts [alvos::sweep::points $as {1.86e-11} {5e-14 1e-13}]
    set text [alvos::sweep::arc_deck $kc $corner $h $pts 1]
    set alvos::deck::header ""
    set d [dict get [alvos::sweep::run $b [list [list chain $text]] 1] chain]
    set s1 [dict get $d s1_0]
    set s2 [dict get $d s2_0]
    set want [expr {16 * max($s1, $s2)}]
    list [expr {$s1 > $s2 ? "rise slower" : "fall slower"}] \
        [expr {[rel_err [dict get $d tw_1] $want] < 1e-5 ? "16 x max" : \
            "tw_1 [dict get $d tw_1], 16 x max $want, 16 x s2 [expr {16 * $s2}]"}]
} -result {{rise slower} {16 x max}}

# ---------------------------------------------------------------- repeatability

# inv_1 A->Y at slew 0.4594 ns and 10.64 fF, a grid point of the typical study, run twice:
# third in the sweep's chain over 1, 4.84 and 10.64 fF, and alone as the loop runs it,
# its window taken from a made-up 400 ps transition at 4.84 fF (a window and a start
# unlike the chain's). The step follows each run's own coarse transient, so the four
# values and the two edges' energies must agree within 0.25%; the first studies' deck gave
# up to 0.76%.
test sweep-loop-and-chain-agree {one point in the loop's deck and in the sweep's chain} -body {
    set b [work_dir repeat]
    set kitcell [alvos::kit::cell sg13g2_inv_1]
    set corner [alvos::kit::corner typ_1p20V_25C]
    set as [dict create pin A out Y state {} sense negative_unate]
    set chain [alvos::sweep::points $as {4.594339e-10} {1e-15 4.837355e-15 1.063927e-14}]
    set alone [list [dict merge $as [dict create slew 4.594339e-10 load 1.063927e-14 \
        ratio [expr {1.063927e-14 / 4.837355e-15}] first 1]]]
    set res [alvos::sweep::measure $b [list [list chain $kitcell $chain {} $corner $h] \
        [list alone $kitcell $alone {4e-10} $corner $h]] 2 {}]
    set a [lrange [lindex [dict get $res chain] 2] 1 end]
    set c [lrange [lindex [dict get $res alone] 0] 1 end]
    lmap x $a y $c { expr {[rel_err $x $y] <= 0.0025 ? "within" : "$x against $y"} }
} -result {within within within within within within}

# ---------------------------------------------------------------- two sweeps, one build

# Two processes sweep five inverters at once with the fake ngspice (ok mode, every deck
# done in milliseconds), four rounds in four builds, and write the same cache entries and
# record files. With fixed temporary names 4 of 60 decks failed to rename, and this case
# failed 1 of 3 runs with one build. Each process must end with no failed point and no
# error.
test sweep-two-at-once {two sweeps on one build both end whole} -body {
    set b [work_dir two]
    set script [write_text [file join $b child.tcl] [string map [list @ROOT@ $::alvos_root \
        @B@ $b] {
        lappend auto_path [file join {@ROOT@} tcl]
        package require alvos
        set f {}
        foreach round {1 2 3 4} {
            lappend f {*}[alvos::sweep::sweep -cells {sg13g2_inv_1 sg13g2_inv_2 sg13g2_inv_4
                sg13g2_inv_8 sg13g2_inv_16} -corners typ_1p20V_25C -jobs 4 \
                -build [file join {@B@} $round] -grids kit]
        }
        puts "failed [llength $f]"
    }]]
    set saved $::env(PATH)
    set ::env(PATH) [file join $::test_dir cases fake-ngspice]:$saved
    set ::env(ALVOS_FAKE_COUNT) [file join $b runs]
    set ::env(ALVOS_FAKE_MODE) ok
    set p1 [open "|[list [info nameofexecutable] $script] 2>@1" r]
    set p2 [open "|[list [info nameofexecutable] $script] 2>@1" r]
    set out [list [read $p1] [read $p2]]
    lappend out [catch {close $p1}] [catch {close $p2}]
} -cleanup {
    set ::env(PATH) $saved
    unset ::env(ALVOS_FAKE_COUNT) ::env(ALVOS_FAKE_MODE)
} -result [list "failed 0\n" "failed 0\n" 0 0]

# A build folder that cannot be made is 601 naming the folder, not a Tcl trace.
test sweep-build-under-file {-build under a file fails with 601} -body {
    set f [write_text [file join [work_dir build-file] plain] "a file\n"]
    alvos::sweep::sweep -cells sg13g2_inv_1 -build [file join $f b] -grids kit
} -returnCodes error -match glob -result {ALVOS-601: cannot make run folder */plain/b/run/*-w01: *; give -build a folder you can write}

# ---------------------------------------------------------------- thresholds and derate

# Made-up header with every threshold apart from the kit's 50/50 and 20/80 and from each
# other: derate 0.5, rise slews 10/90 %, fall slews 30/70 %, inputs 40 % (rise) and 60 %
# (fall), outputs 45 % (rise) and 55 % (fall), at vdd 1.2 V. inv_1 runs at slew 100 ps,
# and its input rises first and its output falls first.
set made_up [dict merge $h {slew_derate_from_library 0.5
    slew_lower_threshold_pct_rise 0.1 slew_upper_threshold_pct_rise 0.9
    slew_lower_threshold_pct_fall 0.3 slew_upper_threshold_pct_fall 0.7
    input_threshold_pct_rise 0.4 input_threshold_pct_fall 0.6
    output_threshold_pct_rise 0.45 output_threshold_pct_fall 0.55}]
set inv_kc [alvos::kit::cell sg13g2_inv_1]
set inv_pt [dict create pin A out Y state {} sense negative_unate slew 1e-10 load 1e-15 \
    ratio 1.0 first 1]
proc made_up_deck {} {
    alvos::sweep::arc_deck $::inv_kc [alvos::kit::corner typ_1p20V_25C] $::made_up \
        [list $::inv_pt] 1
}

# Full ramps: the rise's 10..90 % part is 100 ps x 0.5 = 50 ps, so 0 to vdd takes
# 50 / 0.8 = 62.5 ps. The fall's 30..70 % part is also 50 ps, so 50 / 0.4 = 125 ps.
test sweep-made-up-ramps {ramp times from the derate and each edge's own slew thresholds} -body {
    regexp -all -inline {alterparam ramp = \S+} [made_up_deck]
} -result {{alterparam ramp = 6.25e-11} {alterparam ramp = 1.25e-10}}

# d1: input rise at 0.4 x 1.2 = 0.48 V to output fall at 0.55 x 1.2 = 0.66 V.
# s1: output fall from 0.7 x 1.2 = 0.84 V to 0.3 x 1.2 = 0.36 V.
# d2: input fall at 0.6 x 1.2 = 0.72 V to output rise at 0.45 x 1.2 = 0.54 V.
# s2: output rise from 0.1 x 1.2 = 0.12 V to 0.9 x 1.2 = 1.08 V.
test sweep-made-up-meas-lines {each meas line at its own threshold and edge} -body {
    lmap line [regexp -all -inline -line {^meas tran [ds][12]_0 .*$} [made_up_deck]] {
        regsub {^meas tran } $line {}
    }
} -result {{d1_0 trig v(A) val=0.48 rise=1 targ v(Y) val=0.66 fall=1} {s1_0 trig v(Y) val=0.84 fall=1 targ v(Y) val=0.36 fall=1} {d2_0 trig v(A) val=0.72 fall=1 targ v(Y) val=0.54 rise=1} {s2_0 trig v(Y) val=0.12 rise=1 targ v(Y) val=1.08 rise=1}}

# A measured 30..70 % fall of 50 ps is a table transition of 50 / 0.5 = 100 ps; a measured
# 10..90 % rise of 60 ps is 120 ps. Delays are not derated.
test sweep-made-up-transitions {measured transitions are divided by the derate} -body {
    lrange [alvos::sweep::arc_result {#status 0 #message "" tw_0 3e-10 e1_0 0 e2_0 0 d1_0 2e-11
        s1_0 5e-11 v1_0 0 d2_0 3e-11 s2_0 6e-11 v2_0 1.2 q1_0 -1e-15 w1_0 1.2 u1_0 0
        l1_0 -1e-11 p1_0 1e-10 q2_0 -1e-15 w2_0 0 u2_0 1.2 l2_0 -1e-11 p2_0 1e-10} 0 \
        $inv_pt $made_up] 0 4
} -result {ok 2e-11 1e-10 3e-11 1.2e-10}

finish
