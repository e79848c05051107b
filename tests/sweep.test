source [file join [file dirname [file normalize [info script]]] common.tcl]

# The measure reader, the settle check (design review DR-8), the one retry of a failed
# point, and one swept point set against a second, hand-written ngspice deck.

proc err_code {script} {
    if {[catch {uplevel 1 $script} msg opts]} {
        return [lindex [dict get $opts -errorcode] 1]
    }
    return "no error: $msg"
}

# A build folder of this file's own, emptied by the case that needs it.
proc build_dir {name} {
    set dir [file join $::alvos_root build test-$name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

proc read_lines {file} {
    set fh [open $file r]
    set lines [split [string trimright [read $fh] \n] \n]
    close $fh
    return $lines
}

# ---------------------------------------------------------------- measure reader

test sweep-measure-failed {a failed meas and no value for d1_0 fails with 602 naming d1_0} -body {
    alvos::ngspice::measures "tw_0 = 3E-10\nmeas tran d1_0 trig v(A) val=0.6 rise=1\
        targ v(Y) val=0.6 fall=1 failed!\n" {tw_0 d1_0}
} -returnCodes error -match glob -result {ALVOS-602: ngspice printed no value for d1_0: meas tran d1_0*failed!}

test sweep-measure-garbled {a value that is no number fails with 602} -body {
    alvos::ngspice::measures "d1_0 = abc\n" {d1_0}
} -returnCodes error -match glob -result {ALVOS-602: ngspice result line 'd1_0 = abc' has no number for d1_0*}

test sweep-measure-values {values with their names; names not asked for are left out} -body {
    alvos::ngspice::measures "tw_0 = 3E-10\nd1_0  =  1.52e-10 targ= 2.5e-10\nx = 1\n" {tw_0 d1_0}
} -result {tw_0 3e-10 d1_0 1.52e-10}

# ---------------------------------------------------------------- settle check (DR-8)

# nand2_2 A -> Y with B = 1 is negative: the output falls first (rail 0 V) and then rises
# (rail 1.2 V). Settled means within 1 % of 1.2 V = 0.012 V of the rail.
set h [alvos::kit::header [alvos::kit::corner typ_1p20V_25C]]
set pt {pin A out Y state {B 1} sense negative_unate}
proc result {v1 v2} {
    set d [dict create #status 0 #message "" tw_0 3e-10 d1_0 1.5e-10 s1_0 2e-10 \
        v1_0 $v1 d2_0 1.2e-10 s2_0 2.5e-10 v2_0 $v2]
    alvos::sweep::arc_result $d 0 $::pt $::h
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
    alvos::sweep::arc_result {#status 0 #message "" tw_0 3e-10} 0 $pt $h
} no-cross

test sweep-result-garbled {a stored value that is no number fails with 602} {
    err_code { alvos::sweep::arc_result {#status 0 #message "" tw_0 3e-10 d1_0 abc} 0 $pt $h }
} 602

test sweep-result-ngspice-failed {a run that exited non-zero is a failed point with its message} {
    alvos::sweep::arc_result {#status 1 #message "Error: no such model"} 0 $pt $h
} {{ngspice: Error: no such model}}

# ---------------------------------------------------------------- one retry (DR-8)

# The fake ngspice (tests/cases/fake-ngspice) prints tw_K and a failed d1_K for every
# point: on the kit grid (-grids kit), each of inv_1's 7 slews x 7 loads = 49 points is no-cross in the first arc deck,
# all 49 go to one retry deck with edge spacing 4, and fail there. The pin-capacitance
# deck prints nothing: input A fails for both edges. Failed: 49 + 2 = 51.
test sweep-retry-once {a no-cross point runs once more at spacing 4, then fails} -setup {
    set build [build_dir sweep-retry]
    set count [file join $build ngspice-runs]
    set saved_path $::env(PATH)
    set ::env(PATH) [file join $::test_dir cases fake-ngspice]:$::env(PATH)
    set ::env(ALVOS_FAKE_COUNT) $count
    set alvos::deck::header ""
} -body {
    set failed [alvos::sweep::sweep -cells sg13g2_inv_1 -corner typ_1p20V_25C -jobs 1 \
        -build $build -grids kit]
    set records [read_lines [file join $build sweep typ_1p20V_25C sg13g2_inv_1.tsv]]
    set arc_failed [lsearch -all -inline -index 2 -exact $failed no-cross]
    list [lsort [read_lines $count]] [llength $failed] [llength $arc_failed] \
        [lindex $arc_failed 0] [lindex $records 0] [lindex $records 1] \
        [llength $records] [llength [lsearch -all -regexp $records {\t-\t-\tno-cross$}]]
} -cleanup {
    set ::env(PATH) $saved_path
    unset ::env(ALVOS_FAKE_COUNT)
    set alvos::deck::header ""
} -result [list {{arc 1} {arc 4} other} 51 49 \
    {sg13g2_inv_1 {A->Y - slew 1.86e-11 s load 1e-15 F} no-cross} \
    "cell\tpin\tout\ttiming_type\tout_edge\tside_state\tslew_s\tload_F\tdelay_s\ttransition_s\tstatus" \
    "sg13g2_inv_1\tA\tY\tcombinational\tfall\t-\t1.86e-11\t1e-15\t-\t-\tno-cross" 99 98]

# ---------------------------------------------------------------- a second simulation

# nand2_2 at typ_1p20V_25C, A rising with B = 1, Y falling, at the kit grid point slew
# 0.0966 ns = 9.66e-11 s and load 0.0468 pF = 4.68e-14 F (second value of the cell's
# index_2: 0.001 0.0468 0.078 ...). The hand-written deck tests/cases/nand2-point runs the
# same point with one transient and a fixed 1 ps step; the two delays agree within 0.5 %.
test sweep-nand2-second-simulation {a swept delay matches a hand-written single-point deck} -setup {
    set build [build_dir sweep-nand2]
    set alvos::deck::header ""
} -body {
    set failed [alvos::sweep::sweep -cells sg13g2_nand2_2 -corner typ_1p20V_25C -jobs 2 \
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
    set run [file join $build run own]
    file mkdir $run
    file copy [alvos::kit::path libs.tech ngspice .spiceinit] $run
    file copy [file join $::test_dir cases nand2-point nand2_2_A_fall.sp] \
        [file join $run deck.sp]
    set here [pwd]
    cd $run
    set rc [catch {exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp 2>@1} log]
    cd $here
    if {$rc} { error "own ngspice run failed: $log" }
    set own [dict get [alvos::ngspice::measures $log d_fall] d_fall]
    set err [rel_err [lindex $swept 0] $own]
    list $failed [lindex $loads 1] [lrange $swept 1 end] [expr {$err < 0.005 ? "within" : \
        "off by [format %.3f%% [expr {100 * $err}]]: swept [lindex $swept 0], own $own"}]
} -cleanup {
    set alvos::deck::header ""
} -result {{} 4.68e-14 {ok B=1} within}

test store-crash-not-done {a run that exited 1 is stored without done, so it runs again} -body {
    set b [file join $::alvos_root build test-store]
    file delete -force $b
    set text "* a deck text of this test only\n"
    alvos::sweep::store $b $text "Error: something broke" 1
    set dir [alvos::sweep::cache_dir $b [alvos::deck::hash $text]]
    list [file exists [file join $dir measure.tsv]] [file exists [file join $dir done]] \
        [alvos::sweep::cached $b $text]
} -cleanup {
    file delete -force [file join $::alvos_root build test-store]
} -result {1 0 {}}

cleanupTests
