# ------------------------------------------------------------------------------
# power.test: internal energy and leakage against hand decks
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $::test_dir cases power]
set ::build [file join $::alvos_root build]
set ::typ [alvos::kit::corner typ_1p20V_25C]
set ::h [alvos::kit::header $::typ]

# One arc point run alone, its window started from a made-up transition TRP
# -> {measures result}: ngspice's raw measures and the point's result as the sweep reads it
proc alone {name cell pin out state sense slew load trp} {
    set kitcell [alvos::kit::cell $cell]
    set pt [dict create pin $pin out $out state $state sense $sense slew $slew load $load \
        ratio 1 first 1]
    set id [list $cell typ_1p20V_25C power $name]
    set decks [list [list $id $kitcell [list $pt] [list $trp] $::typ $::h]]
    set m [dict get [alvos::sweep::run $::build [alvos::sweep::arc_tasks $decks] \
        [alvos::cli::cores]] $id]
    return [list $m [alvos::sweep::arc_result $m 0 $pt $::h]]
}

proc nand2_rise {} {
    if {![info exists ::nand2_rise]} {
        set ::nand2_rise [alone nand2 sg13g2_nand2_1 A Y {B 1} negative_unate 1.86e-11 3e-13 2e-9]
    }
    return $::nand2_rise
}

proc buf_fall {} {
    if {![info exists ::buf_fall]} {
        set ::buf_fall [alone buf sg13g2_buf_1 A X {} positive_unate 2.5074e-9 1e-15 2e-11]
    }
    return $::buf_fall
}

# ---------------------------------------------------------------- definition

# Made-up figures at 1.2 V: VDD delivers 20 fC (q = -2e-14 C), so 24 fJ; the leakage before
# the edge, 100 pA over the 1 ns window from 20 ps, is 1.2 V x 1e-10 A x 1e-9 s = 1.2e-19 J;
# a 10 fF load that rose from 0 to 1.188 V (1% short) took 1e-14 x 1.2 x 1.188 = 1.4256e-14 J.
#   rise: 2.4e-14 - 1.2e-19 - 1.4256e-14 = 9.74388e-15 J
#   fall: 2.4e-14 - 1.2e-19 = 2.399988e-14 J, nothing subtracted for the load
test power-energy-by-hand {the load's charge is subtracted on a rise only, from v_end - v_start} -body {
    lmap edge {rise fall} {
        format %.6g [alvos::sweep::energy -2e-14 -1e-10 1.02e-9 0 1.188 1e-14 1.2 $edge]
    }
} -result {9.74388e-15 2.39999e-14}

# The same rise with v_end at the rail would subtract 1e-14 x 1.2 x 1.2 = 1.44e-14 J:
# 2.4e-14 - 1.2e-19 - 1.44e-14 = 9.59988e-15 J, lower by 1.44e-16 J than 1% short.
test power-energy-rail {an output that reached its rail subtracts C VDD^2} -body {
    format %.6g [alvos::sweep::energy -2e-14 -1e-10 1.02e-9 0 1.2 1e-14 1.2 rise]
} -result 9.59988e-15

proc energy_measures {args} {
    set m [dict create #status 0 #message "" tw_0 1e-9 e1_0 0 e2_0 0 \
        d1_0 2e-11 s1_0 3e-11 v1_0 0 d2_0 2.5e-11 s2_0 3.5e-11 v2_0 1.2 \
        q1_0 -1e-14 w1_0 1.2 u1_0 0 l1_0 -1e-10 p1_0 5e-10 \
        q2_0 -2e-14 w2_0 0 u2_0 1.2 l2_0 -1e-10 p2_0 5e-10]
    return [dict merge $m $args]
}
set ::inv_point [dict create pin A out Y state {} sense negative_unate slew 1e-11 load 1e-14]

# Made-up inv_1 point at 1.2 V, each window 5e-10 - 2e-11 = 4.8e-10 s long with a leakage of
# 1.2 x 1e-10 x 4.8e-10 = 5.76e-20 J: the fall (edge 1) 1.2e-14 - 5.76e-20 = 1.1999942e-14 J,
# the rise 2.4e-14 - 5.76e-20 - 1e-14 x 1.2 x 1.2 = 9.5999424e-15 J
test power-result-by-hand {a point's result carries both edges' energies after delay and transition} -body {
    lmap x [lrange [alvos::sweep::arc_result [energy_measures] 0 $::inv_point $::h] 5 6] {
        format %.6g $x
    }
} -result {1.19999e-14 9.59994e-15}

test power-measure-missing {a missing or garbled energy measure fails the point} -body {
    list [lindex [alvos::sweep::arc_result [dict remove [energy_measures] q2_0] 0 \
        $::inv_point $::h] 0] \
        [lindex [alvos::sweep::arc_result [energy_measures u1_0 x] 0 $::inv_point $::h] 0]
} -result {{ngspice: no energy measure q2_0 of edge 2: } {ngspice: no energy measure u1_0 of edge 1: }}

test power-unsettled-no-energy {an unsettled point has no energy and fails as for delay} -body {
    alvos::sweep::arc_result [energy_measures v2_0 1.0] 0 $::inv_point $::h
} -result unsettled

# ---------------------------------------------------------------- against 60 ns decks

# nand2_1 A->Y rise at 0.0186 ns and 0.3 pF settles within 1% well after its input ramp,
# so the window runs to that crossing; subtracting C VDD^2 instead would give about a
# quarter of the energy.
test power-nand2-rise-60ns {nand2_1 A->Y rise at 0.0186 ns and 0.3 pF within 1% of its deck integrated to 60 ns} -body {
    lassign [nand2_rise] m r
    set own [own_point [work_dir nand2-60ns] [file join $cases nand2_1_A_rise.sp] energy_0]
    set e [lindex $r 6]
    list [lindex $r 0] [expr {[rel_err $e $own] <= 0.01 ? "within" : "$e against $own"}]
} -result {ok within}

# buf_1 A->X fall at 2.5074 ns and 1 fF: the output has fallen by about 2.45 ns while the
# input ramp of 2.5074 / 0.6 = 4.179 ns runs to 4.199 ns; the window must end there.
test power-buf-fall-60ns {buf_1 A->X fall at 2.5074 ns and 1 fF within 1% of its deck integrated to 60 ns} -body {
    lassign [buf_fall] m r
    set own [own_point [work_dir buf-60ns] [file join $cases buf_1_A_fall.sp] energy_0]
    set e [lindex $r 6]
    list [lindex $r 0] [expr {[rel_err $e $own] <= 0.01 ? "within" : "$e against $own"}]
} -result {ok within}

test power-window-ends {the window ends at the ramp's end (buf_1) or the 1% settle (nand2_1), the later} -body {
    lassign [buf_fall] mb
    lassign [nand2_rise] mn
    list [format %.4g [dict get $mb p2_0]] \
        [expr {[dict get $mn p2_0] > 20e-12 + 3.1e-11 ? "settle" : "ramp"}] \
        [expr {abs([dict get $mn p2_0] / [dict get $mn y2_0] - 1) < 1e-5 ? "at y2" : "not at y2"}]
} -result {4.199e-09 settle {at y2}}

# ---------------------------------------------------------------- leakage

test power-leakage-by-hand {every state of nand2_1 within 1% of an op by hand} -body {
    set failed [alvos::sweep::sweep -cells sg13g2_nand2_1 -corners typ_1p20V_25C \
        -jobs [alvos::cli::cores] -build $::build]
    if {[llength $failed]} { error "sweep failed: $failed" }
    set recs [alvos::records::leakages [file join $::build sweep] typ_1p20V_25C sg13g2_nand2_1]
    set own [own_points [work_dir leakage] [file join $::cases nand2_1_leakage.sp] \
        {leak_0 leak_1 leak_2 leak_3}]
    set out {}
    foreach st {A=0,B=0 A=0,B=1 A=1,B=0 A=1,B=1} k {0 1 2 3} {
        lassign [dict get $recs $st] status w
        lappend out [expr {$status eq "ok" && [rel_err $w [dict get $own leak_$k]] <= 0.01
            ? "within" : "$st $status $w against [dict get $own leak_$k]"}]
    }
    set out
} -result {within within within within}

# nand2_1 A with B = 0 leaves Y high; the sweep's still point at 0.0966 ns, each edge from
# the DC state before it, against a hand deck of the same edges and windows.
test power-still-pin-second-simulation {nand2_1 A's rise and fall energy with B = 0 within 1% of a hand deck} -body {
    set recs [alvos::records::pin_powers [file join $::build sweep] typ_1p20V_25C sg13g2_nand2_1]
    set own [own_points [work_dir still] [file join $::cases nand2_1_A_still.sp] {rise_0 fall_0}]
    lmap edge {rise fall} {
        lassign [dict get $recs A B=0 $edge 9.66e-11] status e
        set o [dict get $own ${edge}_0]
        expr {$status eq "ok" && abs($e - $o) <= 0.01 * abs($o) ? "within" : "$edge $status $e against $o"}
    }
} -result {within within}

# ---------------------------------------------------------------- report_power

set ::lib [file join $::alvos_root lib alvos_typ_1p20V_25C.lib]

# OpenSTA's report_power over NETLIST (top TOP) with the input activity of 0.2 a 10 ns
# clock; any line besides the banner and the report fails. -> the report's lines
proc report_power {netlist top extra} {
    if {[auto_execok sta] eq ""} { error "sta (OpenSTA) is not on PATH; install it" }
    set d [work_dir power-$top]
    set script [write_lines [file join $d power.tcl] [concat [list "read_liberty {$::lib}" \
        "read_verilog {$netlist}" "link_design $top" "create_clock -name clk -period 10" \
        "set_input_transition 0.0186 \[all_inputs\]" \
        "set_power_activity -input -activity 0.2"] $extra [list exit]]]
    set log [exec sta -no_init -no_splash -exit $script 2>@1]
    foreach line [split $log \n] {
        if {[regexp -nocase {warning|error} $line]} { error "OpenSTA: $line" }
    }
    return [split $log \n]
}

test power-report-power-design {the Yosys test design: internal, switching and leakage power above zero, no warning} -body {
    set m [alvos::yosys::map -lib $::lib -design [file join $::test_dir cases yosys small.v] \
        -top small -work [work_dir power-map]]
    set lines [report_power [dict get $m netlist] small {"report_power -digits 6"}]
    set total [lsearch -inline -regexp $lines {^Total\s}]
    lassign $total - internal switching leakage sum
    list [expr {$internal > 0}] [expr {$switching > 0}] [expr {$leakage > 0}] \
        [expr {abs($internal + $switching + $leakage - $sum) <= 1e-6 * $sum}]
} -result {1 1 1 1}

# inv_1 at 0.0186 ns and 0.001 pF, the first point of its tables. The input toggles 0.2
# times a 10 ns cycle, 2e7 times a second, and so does the output, rising 1e7 times and
# falling 1e7 times a second:
#   internal = 1e7 /s x (rise_power + fall_power) pJ x 1e-12 J/pJ
#   switching = 0.5 x 1e-15 F x 1.2^2 V^2 x 2e7 /s = 1.44e-8 W
# A unit off by 1000 or a factor of 2 in the rate misses by far more than 1%.
test power-report-power-by-hand {one inv_1: OpenSTA's internal and switching power by hand} -body {
    set cell [alvos::liberty::group [alvos::liberty::read $::lib -cells sg13g2_inv_1] cell \
        sg13g2_inv_1]
    set g [alvos::liberty::group [alvos::liberty::group $cell pin Y] internal_power]
    set rise [lindex [dict get [alvos::liberty::table [alvos::liberty::group $g rise_power]] values] 0 0]
    set fall [lindex [dict get [alvos::liberty::table [alvos::liberty::group $g fall_power]] values] 0 0]
    set lines [report_power [file join $::cases one_inv.v] one_inv \
        {"set_load 0.001 [get_ports y]" "report_power -instances [get_cells u1] -digits 6"}]
    set row [lsearch -inline -regexp $lines {\su1$}]
    lassign $row internal switching
    set hand [expr {1e7 * ($rise + $fall) * 1e-12}]
    list [expr {[rel_err $internal $hand] <= 0.01 ? "within" : "$internal against $hand"}] \
        [expr {[rel_err $switching 1.44e-8] <= 0.01 ? "within" : "$switching against 1.44e-8"}]
} -result {within within}

finish
