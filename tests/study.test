# ------------------------------------------------------------------------------
# study.test: grid study loop on made-up tables, grids files
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

# One arc {c A Y} on a 2x2 kit grid: slews 0.1 and 0.4 ns, loads 1 and 16 fF.
proc arc {states {judged {}} {slews {1e-10 4e-10}} {loads {1e-15 1.6e-14}}} {
    dict create {c A Y} [dict create slews $slews loads $loads states $states judged $judged]
}

# A measure command from a function FN of {state slew load} -> delay in s; the transition
# is 50 ps everywhere and both output edges are alike.
proc by_fn {fn req store} {
    set out {}
    foreach q $req {
        lassign $q arc st s l
        set d [{*}$fn $st $s $l]
        dict set out $q [list ok $d 50e-12 $d 50e-12]
    }
    return $out
}

# 100 ps everywhere but at the load midpoint (0.1 ns, 8.5 fF), where it is D ps.
proc bump {d st s l} {
    expr {$s == 1e-10 && $l == 8.5e-15 ? $d * 1e-12 : 100e-12}
}

proc study {arcs fn args} {
    set r [alvos::study::loop $arcs [list by_fn $fn] {*}$args]
    return [dict get $r arcs {c A Y}]
}

# ---------------------------------------------------------------- half the bound

# The table interpolates 100 ps there; an error of p% against the direct run d is
# (d - 100) / d, so d = 100 / (1 - p): 2.51% gives 102.5745 ps (2.57 ps), 2.49% 102.5536 ps.
# The miss inserts sqrt(1 x 16) = 4 fF; then 2.5 and 10 fF read 100 ps and the loop ends.
test study-insert-at-2.51pct {2.51% and 2.57 ps miss half the bound: one insertion} -body {
    set r [study [arc -] [list bump [expr {100 / (1 - 0.0251)}]]]
    list [dict get $r verdict] [dict get $r rounds] [dict get $r loads]
} -result {pass 1 {1e-15 4e-15 1.6e-14}}

test study-none-at-2.49pct {2.49% is within half the bound: no insertion} -body {
    set r [study [arc -] [list bump [expr {100 / (1 - 0.0249)}]]]
    list [dict get $r verdict] [dict get $r rounds] [dict get $r loads]
} -result {pass 0 {1e-15 1.6e-14}}

# On a 20 ps table 1.01 ps is 1.01 / 21.01 = 4.8% (over 2.5%): a miss; 0.99 ps is not.
proc small {d st s l} { expr {$s == 1e-10 && $l == 8.5e-15 ? $d * 1e-12 : 20e-12} }

test study-insert-at-1.01ps {1.01 ps and 4.8% miss: one insertion} -body {
    dict get [study [arc -] {small 21.01}] rounds
} -result 1

test study-none-at-0.99ps {0.99 ps is within half the bound whatever the percentage} -body {
    dict get [study [arc -] {small 20.99}] rounds
} -result 0

# ---------------------------------------------------------------- a square-root bend

# The fit of the measured inv_1 falls,
# d = 0.5 + 59.06 sqrt(C + 1.3 fF) ps, plus 100 ps per ns of slew (linear, so bilinear
# holds in slew), on nand2_2's kit loads. Round 1 inserts sqrt(1 x 46.8) = 6.8411 fF into
# the first interval; round 2 sqrt(1 x 6.8411) = 2.6155 and sqrt(6.8411 x 46.8) = 17.893 fF;
# then every midpoint is within half the bound.
proc root {st s l} {
    expr {(0.5 + 59.06 * sqrt($l * 1e15 + 1.3) + 100 * $s * 1e9) * 1e-12}
}

test study-sqrt-bend-two-rounds {two geometric rounds refine the first load interval} -body {
    set r [study [arc - {} {1e-10 4e-10} {1e-15 4.68e-14 7.8e-14 1.296e-13 2.16e-13 3.6e-13
        6e-13}] root]
    list [dict get $r verdict] [dict get $r rounds] [lrange [dict get $r loads] 0 4] \
        [lindex [alvos::study::added $r] 1]
} -result {pass 2 {1e-15 2.615541e-15 6.841053e-15 1.789305e-14 4.68e-14} {2.615541e-15 6.841053e-15 1.789305e-14}}

# ---------------------------------------------------------------- limits

# A step from 100 to 200 ps at 1.5 fF never resolves: the insertions close in on it,
# sqrt(1 x 16) = 4, sqrt(1 x 4) = 2, sqrt(1 x 2) = 1.414 and sqrt(1.414 x 2) = 1.682 fF,
# and the midpoint 1.548 fF still misses: 100 ps interpolated halfway to 200, so 150 ps
# against 200 (25%). 1.682 / 1.414 = 1.189 is within 1.2, so a fifth round is refused.
# The step does not depend on slew, so the centre at 1.548 fF misses alike, and the tie
# goes to the first key, "centre" before "load".
proc step {st s l} { expr {$l < 1.5e-15 ? 100e-12 : 200e-12} }

test study-step-stops-at-ratio {the interval 1.414..1.682 fF (ratio 1.189) is not split} -body {
    set r [study [arc -] step]
    set w [alvos::study::worst [dict get $r last] 5 2]
    list [dict get $r verdict] [dict get $r rounds] [lindex [alvos::study::added $r] 1] \
        [string match "*spans a ratio of 1.2 or less (index_2 1.414214e-15..1.681793e-15)" \
        [dict get $r why]] [dict get $w kind] [format %.4g [dict get $w load]]
} -result {fail 4 {1.414214e-15 1.681793e-15 2e-15 4e-15} 1 centre 1.548e-15}

# With -ratio 1.01 the step is refined by rounds alone: 1.5 fF lies in 1.414..1.682, then
# sqrt(1.414 x 1.682) = 1.542, sqrt(1.414 x 1.542) = 1.477 fF; a seventh round is not run.
test study-stops-after-six-rounds {a seventh round is not run; the arc fails with its error} -body {
    set r [study [arc -] step -ratio 1.01]
    list [dict get $r verdict] [dict get $r rounds] \
        [string match "*after 6 insertion rounds" [dict get $r why]]
} -result {fail 6 1}

# A load miss in 1 .. 1.19 fF is refused (1.19 <= 1.2); in 1 .. 1.21 fF it inserts
# sqrt(1 x 1.21) = 1.1 fF.
test study-ratio-just-within {an interval of ratio 1.19 is not split} -body {
    alvos::study::insertions [list [dict create kind load i 0 j 0]] {1e-10 2e-10} \
        {1e-15 1.19e-15} 1.2
} -result {{} {} {{index_2 1e-15..1.19e-15}}}

test study-ratio-just-past {an interval of ratio 1.21 is split at its geometric mean} -body {
    alvos::study::insertions [list [dict create kind load i 0 j 0]] {1e-10 2e-10} \
        {1e-15 1.21e-15} 1.2
} -result {{} 1.1e-15 {}}

# The fit of measured falls plus a 40 ps bend 4 fF wide at 25 fF, where nand2_2 A->Y
# bends between 17.9 and 46.8 fF: d = 0.5 + 59.06 sqrt(C + 1.3) + 40 tanh((C - 25) / 4) ps.
# It takes five insertions inside the kit interval 1 .. 46.8 fF (2.6, 6.8, 17.9, 22.8 and
# 28.9 fF) in four rounds and then passes; a cap of four in one kit interval refused the
# fifth.
proc bend {st s l} {
    set c [expr {$l * 1e15}]
    expr {(0.5 + 59.06 * sqrt($c + 1.3) + 40 * tanh(($c - 25.0) / 4)) * 1e-12}
}

test study-bend-five-in-one-interval {five insertions in 1 .. 46.8 fF, then a pass} -body {
    set r [study [arc - {} {1e-10 4e-10} {1e-15 4.68e-14 7.8e-14}] bend]
    list [dict get $r verdict] [dict get $r rounds] [lindex [alvos::study::added $r] 1]
} -result {pass 4 {2.615541e-15 6.841053e-15 1.789305e-14 2.275489e-14 2.893777e-14}}

# ---------------------------------------------------------------- the default table

# Two side states that cross inside the load interval, both straight in load:
# B=0 100 -> 140 ps and B=1 140 -> 100 ps over 1..16 fF. Each state's table is exact; the
# default (the slower state point by point) holds 140 ps at both ends, while the direct
# runs give max(120, 120) = 120 ps at 8.5 fF: 16.7% off. Round 1 inserts 4 fF, round 2
# sqrt(4 x 16) = 8 fF; at 12 fF the default then reads 121.33 + (140 - 121.33) / 2 =
# 130.67 ps against 129.33 ps: 1.03%, within.
proc cross {st s l} {
    set x [expr {($l * 1e15 - 1) / 15.0}]
    expr {($st eq "B=0" ? 100 + 40 * $x : 140 - 40 * $x) * 1e-12}
}

test study-crossing-states-default-misses {the default table misses where neither state does, and the loop inserts there} -body {
    set r [study [arc {B=0 B=1} {B=0 B=1}] cross]
    set first [dict get $r first]
    set miss [lmap x $first { expr {[alvos::study::misses_half [dict get $x pct] \
        [dict get $x ps] 5 2] ? [dict get $x table] : [continue]} }]
    list [lsort -unique $miss] [dict get $r verdict] [dict get $r rounds] [dict get $r loads]
} -result {default pass 2 {1e-15 4e-15 8e-15 1.6e-14}}

# ---------------------------------------------------------------- the worst pick

# Two misses: 10% and 3 ps is past the bar by min(10/5, 3/2) = 1.5; 6% and 10 ps by
# min(6/5, 10/2) = 1.2. The first is the worse in either order.
test study-worst-either-order {two unequal misses give the same worst in both orders} -body {
    set a [dict create pct 10.0 ps 3.0 key a]
    set b [dict create pct 6.0 ps 10.0 key b]
    list [dict get [alvos::study::worst [list $a $b] 5 2] key] \
        [dict get [alvos::study::worst [list $b $a] 5 2] key]
} -result {a a}

test study-worst-tie-by-key {equal errors give the first key in either order} -body {
    set a [dict create pct 4.0 ps 3.0 key {default cell_rise load 0 1}]
    set b [dict create pct 4.0 ps 3.0 key {default cell_rise load 0 0}]
    list [dict get [alvos::study::worst [list $a $b] 5 2] key] \
        [dict get [alvos::study::worst [list $b $a] 5 2] key]
} -result {{default cell_rise load 0 0} {default cell_rise load 0 0}}

# A 2x3 grid has 1 x 3 slew midpoints, 2 x 2 load midpoints and 1 x 2 centres: 9.
test study-midpoint-count {every interval midpoint in slew, load and both} -body {
    set m [alvos::study::midpoints {1e-10 3e-10} {1e-15 3e-15 5e-15}]
    list [llength $m] [lsort -unique [lmap x $m { lindex $x 0 }]] [lindex $m end]
} -result {9 {centre load slew} {centre 0 1 2e-10 4e-15}}

# ---------------------------------------------------------------- windows of lone points

proc window {store s l} { lmap x [alvos::study::Estimate $store $s $l] { format %.4g $x } }

# A point at 6 fF takes its window from the measured point at the greatest load not above
# it, 4 fF (not 1 fF, nor 8 fF above it), whichever order the store holds them in: the
# greater of its transitions, 30 ps, scaled by 6 / 4 = 1.5 in the deck.
test study-estimate-greatest-load-below {the window comes from the greatest load not above} -body {
    set a [dict create {1e-10 1e-15} {ok 10e-12 20e-12 11e-12 21e-12} \
        {1e-10 4e-15} {ok 12e-12 30e-12 13e-12 25e-12} \
        {1e-10 8e-15} {ok 14e-12 40e-12 15e-12 41e-12}]
    set b [dict create {1e-10 8e-15} [dict get $a {1e-10 8e-15}] \
        {1e-10 4e-15} {ok 12e-12 25e-12 13e-12 30e-12} {1e-10 1e-15} [dict get $a {1e-10 1e-15}]]
    list [window $a 1e-10 6e-15] [window $b 1e-10 6e-15]
} -result {{3e-11 1.5} {3e-11 1.5}}

# At one load, the nearest slew in ratio: 0.2 ns is nearer 0.3 ns (x1.5) than 0.1 ns (x2).
test study-estimate-nearest-slew {at one load the slew nearest in ratio gives the window} -body {
    set a [dict create {1e-10 4e-15} {ok 0 20e-12 0 20e-12} {3e-10 4e-15} {ok 0 50e-12 0 50e-12}]
    set b [dict create {3e-10 4e-15} {ok 0 50e-12 0 50e-12} {1e-10 4e-15} {ok 0 20e-12 0 20e-12}]
    list [window $a 2e-10 4e-15] [window $b 2e-10 4e-15]
} -result {{5e-11 1} {5e-11 1}}

test study-estimate-none-below {no measured point at or below the load: no window, a chain deck} -body {
    alvos::study::Estimate [dict create {1e-10 4e-15} {ok 0 20e-12 0 20e-12}] 1e-10 1e-15
} -result {}

test study-estimate-skips-failed {a failed point gives no window} -body {
    window [dict create {1e-10 1e-15} {ok 0 20e-12 0 20e-12} {1e-10 4e-15} {no-cross}] \
        1e-10 6e-15
} -result {2e-11 6}

# The sweep and the loop differ by 1 ps on 100 ps (1%) at one point and by 2 ps on 400 ps
# (0.5%) at the other: the greatest relative difference is the first, the greatest in ps
# the second, in either order of the states.
test study-agreement-greatest-both-ways {greatest relative and absolute differences, apart} -body {
    set own [dict create s1 [dict create {1e-10 1e-15} {ok 100e-12 1 1 1}] \
        s2 [dict create {1e-10 1e-15} {ok 400e-12 1 1 1}]]
    set sweep [dict create s1 [dict create {1e-10 1e-15} {ok 101e-12 1 1 1}] \
        s2 [dict create {1e-10 1e-15} {ok 402e-12 1 1 1}]]
    set r {}
    foreach states {{s1 s2} {s2 s1}} {
        set a [alvos::study::Agreement "" arc $sweep $own $states 1e-10 1e-15]
        lappend r [lmap d $a { list [format %.2f [lindex $d 0]] [format %.2f [lindex $d 1]] \
            [lindex $d 3] }]
    }
    set r
} -result {{{1.00 1.00 s1} {0.50 2.00 s2}} {{1.00 1.00 s1} {0.50 2.00 s2}}}

# Repeatability bar of 0.25%: 100 ps in the loop against 100.251 ps in the sweep is
# 0.251% and fails the arc; 100.249 ps is 0.249% and passes.
proc spread_of {sweep_ps} {
    set own [dict create - [dict create {1e-10 1e-15} {ok 100e-12 1 1 1}]]
    set sweep [dict create - [dict create {1e-10 1e-15} \
        [list ok [expr {$sweep_ps * 1e-12}] 1 1 1]]]
    alvos::study::repeat_miss [alvos::study::Agreement "" {c A Y} $sweep $own - 1e-10 1e-15]
}

test study-repeat-just-past {0.251% between the loop and the sweep fails the arc} -body {
    spread_of 100.251
} -match glob -result {a grid point of the sweep differs from the loop's run by more than 0.25%: 0.251%, 0.251 ps: rise_delay of c A Y*}

test study-repeat-just-within {0.249% passes} -body {
    spread_of 100.249
} -result {}

# The sweep gives the first output edge first; the loop keeps rise before fall. An
# inverting state's first edge is its fall (input rising): 30 ps fall, 20 ps rise.
test study-result-edges-by-sense {a negative state's first edge is its fall} -body {
    list [alvos::study::Result {ok 30 3 20 2} [dict create sense negative_unate]] \
        [alvos::study::Result {ok 30 3 20 2} [dict create sense positive_unate]] \
        [alvos::study::Result {no-cross} [dict create sense positive_unate]]
} -result {{ok 20 2 30 3} {ok 30 3 20 2} no-cross}

# The sweep's records as the check round reads them: the fixture of tests/writelib.test
# gives inv_1 at 0.0966 ns, 1 fF a rise of 13 ps (transition 23 ps) and a fall of 33 ps
# (43 ps), listed fall first in the file.
test study-sweep-records-by-edge {records land rise first, fall second} -body {
    set st [alvos::study::SweepStore [file join $::test_dir cases writelib] typ_1p20V_25C \
        sg13g2_inv_1]
    dict get $st {sg13g2_inv_1 A Y} - {9.66e-11 1e-15}
} -result {ok 1.3e-11 2.3e-11 3.3e-11 4.3e-11}

# ---------------------------------------------------------------- bad inputs

test study-failed-point-fails-the-arc {a point that failed in ngspice fails its arc with the message} -body {
    set r [alvos::study::loop [arc -] {apply {{req store} {
        set out {}
        foreach q $req { dict set out $q [list "ngspice: timestep too small"] }
        return $out
    }}}]
    dict get $r arcs {c A Y} why
} -match glob -result {- slew 1e-10 s load 1e-15 F failed: ngspice: timestep too small}

test study-missing-result-fails {a measure command that returns nothing for a point is an error} -body {
    alvos::study::loop [arc -] {apply {{req store} { return {} }}}
} -returnCodes error -match glob -result {ALVOS-1205: the measure command returned no result*}

test study-no-state-fails {an arc without side states is an error} -body {
    alvos::study::loop [arc {}] {by_fn root}
} -returnCodes error -match glob -result {ALVOS-1205: *no side state}

test study-bad-option-fails {} -body {
    alvos::study::loop [arc -] {by_fn root} -rounds four
} -returnCodes error -match glob -result {ALVOS-1203: -rounds 'four' is not a count in decimal digits}

test study-ratio-one-fails {a ratio of 1 would split every interval for ever} -body {
    alvos::study::loop [arc -] {by_fn root} -ratio 1
} -returnCodes error -match glob -result {ALVOS-1203: -ratio '1' is no number over 1*}

test study-limits-missing-fails {the bar comes from the locked limits; without them the study stops} -body {
    alvos::study::bounds [file join $::test_dir cases study none.toml]
} -returnCodes error -match glob -result {ALVOS-1204: *missing*}

test study-limits-garbled-fails {} -body {
    alvos::study::bounds [makeFile "\[limits\]\narc_error_pct = five\narc_error_ps = 2\n" limits.toml]
} -returnCodes error -match glob -result {ALVOS-1204: *no positive arc_error_pct*}

test study-limits-read {5% and 2 ps from the locked limits file} -body {
    alvos::study::bounds
} -result {5.0 2.0}

# ---------------------------------------------------------------- the scaled start

# From the kit index {1 2 8} fF onto {1 3 6} fF, intervals of unequal ratios. 1.5 fF lies
# at t = ln 1.5 / ln 2 = 0.58496 of its interval, so 3^0.58496 = 1.90151 fF; 4 fF at
# t = ln 2 / ln 4 = 0.5 of the last interval, so 3 x 2^0.5 = 4.24264 fF.
proc fF {list} { lmap x $list { format %.6g [expr {$x * 1e15}] } }

test study-scaled-kit-on-kit {a kit value lands on the other cell's kit value} -body {
    fF [alvos::study::scaled_index {1e-15 2e-15 8e-15} {1e-15 2e-15 8e-15} {1e-15 3e-15 6e-15}]
} -result {1 3 6}

test study-scaled-first-interval {1.5 fF in 1..2 fF lands at 1.90151 fF} -body {
    fF [alvos::study::scaled_index {1.5e-15} {1e-15 2e-15 8e-15} {1e-15 3e-15 6e-15}]
} -result 1.90151

test study-scaled-last-interval {4 fF in 2..8 fF lands at 4.24264 fF} -body {
    fF [alvos::study::scaled_index {4e-15} {1e-15 2e-15 8e-15} {1e-15 3e-15 6e-15}]
} -result 4.24264

# inv_1's kit loads run 1, 23.4, 39 .. 300 fF and inv_4's 1, 93.6, 156 .. 1200 fF: past the
# first point four times inv_1's. inv_1's geometric midpoint sqrt(1 x 23.4) = 4.83735 fF
# lands at sqrt(1 x 93.6) = 9.67471 fF.
test study-scaled-inv-loads {inv_1's first-interval midpoint onto inv_4's kit grid} -body {
    fF [alvos::study::scaled_index {4.837355e-15 3e-13} \
        {1e-15 2.34e-14 3.9e-14 6.48e-14 1.08e-13 1.8e-13 3e-13} \
        {1e-15 9.36e-14 1.56e-13 2.592e-13 4.32e-13 7.2e-13 1.2e-12}]
} -result {9.67471 1200}

test study-scaled-outside-fails {a value past the kit's index is refused} -body {
    alvos::study::scaled_index {9e-15} {1e-15 2e-15 8e-15} {1e-15 3e-15 6e-15}
} -returnCodes error -match glob -result {ALVOS-1208: index value 9e-15 lies outside*}

test study-scaled-unequal-kits-fail {kit indexes of 3 and 2 values cannot be mapped} -body {
    alvos::study::scaled_index {1.5e-15} {1e-15 2e-15 8e-15} {1e-15 6e-15}
} -returnCodes error -match glob -result {ALVOS-1208: kit indexes of 3 and 2 values*}

# inv_1's committed grid at typ_1p20V_25C: 14 slews and 17 loads, every kit value kept.
test study-scaled-start-from-grids {inv_4 starts from inv_1's 14 x 17 final grid} -body {
    set arcs [dict get [alvos::study::cell_arcs sg13g2_inv_4 typ_1p20V_25C] arcs]
    set a [dict get [alvos::study::scaled_start $arcs sg13g2_inv_1 typ_1p20V_25C] \
        {sg13g2_inv_4 A Y}]
    list [llength [dict get $a start_slews]] [llength [dict get $a start_loads]] \
        [fF [lrange [dict get $a start_loads] end-1 end]]
} -result {14 17 {720 1200}}

test study-scaled-start-other-pins-fail {buf_1 has no A->Y to start an inverter from} -body {
    set arcs [dict get [alvos::study::cell_arcs sg13g2_inv_4 typ_1p20V_25C] arcs]
    alvos::study::scaled_start $arcs sg13g2_buf_1 typ_1p20V_25C
} -returnCodes error -match glob -result {ALVOS-1208: sg13g2_buf_1 has no studied arc A->Y*}

test study-scaled-loop-starts-there {the loop's first round runs the start grid} -body {
    set a [arc - {} {1e-10 4e-10} {1e-15 1.6e-14}]
    dict set a {c A Y} start_slews {1e-10 4e-10}
    dict set a {c A Y} start_loads {1e-15 4e-15 1.6e-14}
    set r [study $a root]
    list [dict get $r kit_loads] [lindex [dict get $r loads] 1]
} -result {{1e-15 1.6e-14} 4e-15}

# ---------------------------------------------------------------- the grids file

set gdir [makeDirectory grids]
proc grids_file {name lines {corner typ_1p20V_25C}} {
    set f [file join $::gdir $name]
    set fh [open $f w]
    puts $fh "# a grids file of this test, for each arc at $corner"
    puts $fh [join $alvos::grids::fields \t]
    foreach l $lines { puts $fh [join $l \t] }
    close $fh
    return $f
}
set inv {sg13g2_inv_1 A Y 1.86e-11,9.66e-11 1e-15,4.68e-14 pass - {run 1}}
set buf {sg13g2_buf_1 A X 1.86e-11,9.66e-11 1e-15,4.68e-14 fail {cell_rise 9%} {run 1}}

test study-scaled-start-unstudied-fails {a cell without a line in the grids file is no start} -body {
    set arcs [dict get [alvos::study::cell_arcs sg13g2_inv_4 typ_1p20V_25C] arcs]
    alvos::study::scaled_start $arcs sg13g2_inv_16 typ_1p20V_25C [grids_file u.tsv [list $inv]]
} -returnCodes error -match glob -result {ALVOS-1208: sg13g2_inv_16 has no studied arc A->Y*}

test study-scaled-start-failed-check-fails {buf_1's grid failed its check: no start for buf_4} -body {
    set arcs [dict get [alvos::study::cell_arcs sg13g2_buf_4 typ_1p20V_25C] arcs]
    alvos::study::scaled_start $arcs sg13g2_buf_1 typ_1p20V_25C [grids_file f.tsv [list $buf]]
} -returnCodes error -match glob -result {ALVOS-1208: sg13g2_buf_1 A->X failed its check round*}

test grids-read {one line an arc} -body {
    dict get [alvos::grids::read [grids_file a.tsv [list $inv $buf]]] {sg13g2_buf_1 A X}
} -result {index_1 {1.86e-11 9.66e-11} index_2 {1e-15 4.68e-14} check fail worst {cell_rise 9%} run {run 1}}

test grids-garbled-number-fails {a word for an index value} -body {
    alvos::grids::read [grids_file b.tsv [list [lreplace $inv 3 3 1.86e-11,abc]]]
} -returnCodes error -match glob -result {ALVOS-1202: *index_1_s holds 'abc'*}

test grids-garbled-check-fails {} -body {
    alvos::grids::read [grids_file c.tsv [list [lreplace $inv 5 5 ok]]]
} -returnCodes error -match glob -result {ALVOS-1202: *neither pass nor fail*}

test grids-falling-index-fails {} -body {
    alvos::grids::read [grids_file d.tsv [list [lreplace $inv 4 4 4.68e-14,1e-15]]]
} -returnCodes error -match glob -result {ALVOS-1202: *does not rise*}

test grids-missing-fails {a missing grids file says how to make one} -body {
    alvos::grids::read [file join $gdir none.tsv]
} -returnCodes error -match glob -result {ALVOS-1201: *missing; run `alvos midpoints`*}

test grids-sweep-missing-fails {the sweep stops on a missing grids file before any run} -body {
    alvos::sweep::sweep -cells sg13g2_inv_1 -grids [file join $gdir none.tsv]
} -returnCodes error -match glob -result {ALVOS-1201: *}

test grids-lacks-kit-value-fails {a line without one of the kit's index values is refused} -body {
    set line [dict get [alvos::grids::read [grids_file e.tsv [list $inv]]] {sg13g2_inv_1 A Y}]
    alvos::grids::with_kit $line {1.86e-11 9.66e-11 1.74e-10} {1e-15 4.68e-14} {sg13g2_inv_1 A Y}
} -returnCodes error -match glob -result {ALVOS-1202: *lacks the kit's index_1 value 1.74e-10*}

# A study of inv_1 alone replaces inv_1's line and keeps buf_1's.
test grids-merge-keeps-other-cells {merging one cell's lines keeps every other cell's} -body {
    set f [grids_file f.tsv [list $inv $buf]]
    alvos::grids::merge $f typ_1p20V_25C [dict create {sg13g2_inv_1 A Y} [dict create \
        index_1 {1.86e-11 4.238821e-11 9.66e-11} index_2 {1e-15 4.68e-14} check pass \
        worst - run {run 2}]]
    set g [alvos::grids::read $f]
    list [dict keys $g] [dict get $g {sg13g2_inv_1 A Y} index_1] \
        [dict get $g {sg13g2_buf_1 A X} run]
} -result {{{sg13g2_buf_1 A X} {sg13g2_inv_1 A Y}} {1.86e-11 4.238821e-11 9.66e-11} {run 1}}

test grids-merge-into-garbled-fails {a garbled file is not overwritten by a merge} -body {
    set f [grids_file g.tsv [list [lreplace $inv 5 5 maybe]]]
    alvos::grids::merge $f typ_1p20V_25C {}
} -returnCodes error -match glob -result {ALVOS-1202: *}

# ---------------------------------------------------------------- corner of a grids file

test grids-corner-of {the corner the header names} -body {
    alvos::grids::corner_of [grids_file h.tsv [list $inv] typ_1p50V_25C]
} -result typ_1p50V_25C

test grids-corner-missing-fails {a header without its corner is garbled} -body {
    set f [file join $gdir i.tsv]
    write_lines $f [list "# no corner here" [join $alvos::grids::fields \t] [join $inv \t]]
    alvos::grids::corner_of $f
} -returnCodes error -match glob -result {ALVOS-1202: *names no corner in its header*}

# A study at typ_1p50V_25C on a copy of typ_1p20V_25C's file would relabel it; refused
# before any run, the file left as it was.
test grids-study-of-another-corner-fails {midpoints refuses a grids file of another corner} -body {
    set f [grids_file j.tsv [list $inv]]
    set before [read_text $f]
    list [err_code {alvos::study::run -cells sg13g2_inv_1 -corner typ_1p50V_25C \
        -build [file join $gdir b] -grids $f -report [file join $gdir j.md]}] \
        [expr {[read_text $f] eq $before}] [file exists [file join $gdir b]]
} -result {1203 1 0}

# Nearest study of the process
# Studies at typ 1.2, 1.32 and 1.35 V and slow 1.08 V: typ 1.25 V is 0.05 V from 1.2 and
# 0.07 V from 1.32, so takes 1.2; typ 1.28 V is 0.08 and 0.04 V away, so takes 1.32.
proc source_of {process vdd temp} {
    set keep $::alvos::root
    set ::alvos::root [file join $::gdir studies]
    try {
        lassign [alvos::grids::source [alvos::kit::make $process $vdd $temp]] file
    } finally {
        set ::alvos::root $keep
    }
    return [file rootname [file tail $file]]
}
file mkdir [file join $gdir studies grids]
foreach c {typ_1p20V_25C typ_1p32V_25C typ_1p35V_25C slow_1p08V_125C} {
    write_lines [file join $gdir studies grids $c.tsv] {}
}

test grids-source-nearest-below {typ 1.25 V takes typ 1.2 V} -body {
    source_of tt 1.25 25
} -result typ_1p20V_25C

test grids-source-nearest-above {typ 1.28 V takes typ 1.32 V} -body {
    source_of tt 1.28 25
} -result typ_1p32V_25C

test grids-source-own-process {slow 1.2 V takes the slow study, not a nearer typical one} -body {
    source_of ss 1.2 125
} -result slow_1p08V_125C

test grids-source-own-study {a corner with its own study takes it} -body {
    source_of tt 1.32 25
} -result typ_1p32V_25C

test grids-source-foreign-name-fails {a file in grids/ not named after a corner} -body {
    write_lines [file join $gdir studies grids notes.tsv] {}
    try {
        err_code { source_of tt 1.25 25 }
    } finally {
        file delete [file join $gdir studies grids notes.tsv]
    }
} -result 1202

finish
