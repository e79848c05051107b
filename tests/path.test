# ------------------------------------------------------------------------------
# path.test: timed paths in OpenSTA against ngspice
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $::test_dir cases path]
set ::build [file join $::alvos_root build]
set ::chain [file join $cases chain.v]
set ::spef [file join $cases chain.spef]
set ::seven [alvos::kit::corner_set {shipped mid}]

# Libraries of the chain's cells and the rows of every corner, made once
# The libraries are those `alvos path` writes by default (build/path/lib); the CI sample
# holds the chain's cells, so after CI's sweep they come from the cache.
proc path_libs {} {
    if {[info exists ::libs]} { return $::libs }
    set cells [alvos::path::cells [alvos::path::netlist $::chain] $::chain]
    set o [dict create -cells $cells -jobs [alvos::cli::cores] -build $::build -grids "" \
        -out [file join $::build path lib alvos_CORNER.lib]]
    set ::libs [dict create]
    dict for {c w} [alvos::cli::write_libraries $o $::seven] {
        if {[llength [dict get $w left]]} {
            error "write-lib left [dict get $w left] out of [dict get $w file]"
        }
        dict set ::libs $c [dict get $w file]
    }
    return $::libs
}

proc path_rows {} {
    if {[info exists ::rows]} { return $::rows }
    set start [clock milliseconds]
    set ::rows [alvos::path::rows -netlist $::chain -spef $::spef -corners $::seven \
        -libs [path_libs] -jobs [alvos::cli::cores] -build $::build]
    puts "path rows: [llength $::rows] paths at [llength $::seven] corners,\
        [expr {([clock milliseconds] - $start) / 1000}] s on [alvos::cli::cores] cores"
    puts [alvos::path::text $::rows]
    return $::rows
}

proc row_at {corner wires edge} {
    foreach r [path_rows] {
        if {[dict get $r corner] eq $corner && [dict get $r wires] eq $wires
                && [dict get $r launch_edge] eq $edge} { return $r }
    }
    error "no path row at $corner, wires $wires, $edge launch"
}

# ---------------------------------------------------------------- judging

# 1.1001 / 1.0 is 10.01% over, 0.8999 10.01% under; 1.0999 and 0.9001 are 9.99%
test path-judge-bar {10.01% apart fails and 9.99% passes, OpenSTA above and below} -body {
    lmap sta {1.1001e-10 1.0999e-10 0.8999e-10 0.9001e-10} {
        lindex [alvos::path::judge $sta 1e-10] 1
    }
} -result {0 1 0 1}

test path-judge-sign {the difference is OpenSTA less ngspice over ngspice: (1.05 - 1) / 1} -body {
    format %.4f [lindex [alvos::path::judge 1.05e-10 1e-10] 0]
} -result 0.0500

test path-judge-garbled {a delay that is no number, or no positive ngspice delay, fails} -body {
    list [err_code { alvos::path::judge nan 1e-10 }] [err_code { alvos::path::judge 1e-10 x }] \
        [err_code { alvos::path::judge 1e-10 0 }]
} -result {1810 1810 1810}

# Points in, u1/A, u1/Y, u2/A, u2/Y, out at 0, 0, 30, 31, 70, 72 ps in OpenSTA and
# 0, 0, 25, 26, 70, 71 ps in ngspice: stage u1 spans 0 to 30 against 0 to 25 (5 ps
# apart), u2 runs to the end, 30 to 72 against 25 to 71 (4 ps apart).
proc stage_points {arrivals} {
    lmap pin {in u1/A u1/Y u2/A u2/Y out} edge {rise rise fall fall rise rise} a $arrivals {
        list $pin $edge [expr {$a * 1e-12}] 20e-12
    }
}

test path-worst-stage-by-hand {the stage of the largest difference, in both orders} -body {
    set a [alvos::path::worst_stage [stage_points {0 0 30 31 70 72}] \
        [lmap t {0 0 25 26 70 71} { expr {$t * 1e-12} }]]
    set b [alvos::path::worst_stage [stage_points {0 0 25 26 70 74}] \
        [lmap t {0 0 25 26 68 68} { expr {$t * 1e-12} }]]
    list [lindex $a 0] [format %.0f [expr {[lindex $a 1] * 1e12}]] \
        [format %.0f [expr {[lindex $a 2] * 1e12}]] [lindex $b 0] \
        [format %.0f [expr {[lindex $b 1] * 1e12}]] [format %.0f [expr {[lindex $b 2] * 1e12}]]
} -result {u1 30 25 u2 49 43}

test path-stages {stages pair each instance's input and output point} -body {
    lmap s [alvos::path::stages [stage_points {0 0 30 31 70 72}]] {
        list [dict get $s instance] [dict get $s in] [dict get $s out_edge]
    }
} -result {{u1 A fall} {u2 A rise}}

# Thresholds of a made-up header: input 40% rise, output 60% fall, of 1.0 V
test path-levels {the start and stage inputs at the input threshold, outputs and end at the output} -body {
    set h {vdd 1.0 input_threshold_pct_rise 0.4 input_threshold_pct_fall 0.45
        output_threshold_pct_rise 0.55 output_threshold_pct_fall 0.6}
    alvos::path::levels [lrange [stage_points {0 0 30 31 70 72}] 0 2] $h
} -result {0.4 0.4 0.6}

# ---------------------------------------------------------------- ngspice figures

proc path_measures {args} {
    set m [dict create #status 0 #message "" ta_0 100e-12 va_0 0 vb_0 1.2 \
        ta_1 101e-12 va_1 0 vb_1 1.2 ta_2 140e-12 va_2 1.2 vb_2 0]
    return [dict merge $m $args]
}

set ::three [list {in rise 0 1e-10} {u1/A rise 0 1e-10} {u1/Y fall 3e-11 2e-11}]
set ::header {vdd 1.2 input_threshold_pct_rise 0.5 input_threshold_pct_fall 0.5
    output_threshold_pct_rise 0.5 output_threshold_pct_fall 0.5}

test path-figures-by-hand {the path delay is the last crossing less the first: 140 - 100 ps} -body {
    format %.1f [expr {1e12 * [dict get [alvos::path::figures [path_measures] $::three \
        $::header test] delay]}]
} -result 40.0

test path-figures-edge {a stage output that rises where the STA path falls fails naming the stage} -body {
    err_result { alvos::path::figures [path_measures va_2 0.1 vb_2 1.1] $::three $::header test }
} -result {1808 {ALVOS-1808: path test: stage u1: u1/Y rises in ngspice (0.1 V at t = 0, 1.1 V at the end) where the STA path falls; a side input holds another state than the path needs}}

test path-figures-still {a point that never passes its threshold fails} -body {
    err_code { alvos::path::figures [path_measures va_2 1.2 vb_2 1.1] $::three $::header test }
} -result 1808

test path-figures-missing {a missing voltage or crossing, or a failed run, fails} -body {
    list [err_code { alvos::path::figures [dict remove [path_measures] vb_1] $::three \
        $::header test }] \
        [err_code { alvos::path::figures [dict remove [path_measures] ta_2] $::three \
        $::header test }] \
        [err_code { alvos::path::figures [path_measures #status 1 #message "ngspice exited\
        1"] $::three $::header test }]
} -result {1807 1807 1807}

# ---------------------------------------------------------------- deck edits

set ::deck {* Path from in ^ to out v
.include "models.sp"
.include "path_1.subckt"
.tran 1e-13 4e-10

.print tran v(in) v(u1/A)
+ v(u1/Y)

v1 in 0 pwl(
+0.000e+00 0.000e+00
+)
.subckt stage1 in u1/A
R1 in u1/A 1.000e-04
R2 in u1/B 2.000e+01
.ends
.end
}

test path-edit-deck {includes, .print and 1e-4 ohm links are edited, SPEF resistors kept} -body {
    set c [alvos::kit::corner typ_1p20V_25C]
    lassign [alvos::path::edit $::deck $::three $c $::header models.sp path_1.subckt] \
        text stop edits
    set lines [split $text \n]
    list $stop $edits [lsearch -all -inline -regexp $lines {^\.(lib|include|temp)}] \
        [lsearch -all -inline -regexp $lines {^\.meas .*_2 }] \
        [lsearch -all -inline -regexp $lines {^R}] [llength [lsearch -all $lines {+*}]]
} -result {4e-10 {includes 2 print 1 links 1 end 1} {{.lib cornerMOSlv.lib mos_tt} {.temp 25} {.include sg13g2_stdcell.spice}} {{.meas tran ta_2 when v(u1/Y)=0.6 fall=1} {.meas tran va_2 find v(u1/Y) at=0} {.meas tran vb_2 find v(u1/Y) at=3.996e-10}} {{R1 in u1/A 1} {R2 in u1/B 2.000e+01}} 2}

test path-edit-unknown {a deck without its includes, .tran, .print or .end fails} -body {
    set c [alvos::kit::corner typ_1p20V_25C]
    lmap {from to} [list {.include "path_1.subckt"} "" {.tran 1e-13 4e-10} "" \
            {.print tran v(in) v(u1/A)} "* no print" ".end\n" "* no end\n"] {
        err_code { alvos::path::edit [string map [list $from $to] $::deck] $::three $c \
            $::header models.sp path_1.subckt }
    }
} -result {1807 1807 1807 1807}

test path-stub {the stub holds only the kit cells' .subckt and .ends lines} -body {
    alvos::path::stub {sg13g2_inv_1 sg13g2_xnor2_1}
} -result {.subckt sg13g2_inv_1 Y A VDD VSS
.ends sg13g2_inv_1
.subckt sg13g2_xnor2_1 Y A B VDD VSS
.ends sg13g2_xnor2_1
}

# ---------------------------------------------------------------- netlist and side states

test path-netlist-chain {chain.v: its ports and instances} -body {
    set n [alvos::path::netlist $::chain]
    list [dict get $n top] [dict get $n inputs] [dict get $n outputs] \
        [dict size [dict get $n instances]] [dict get $n instances s3] \
        [alvos::path::cells $n $::chain]
} -result {chain {in b2 a3 b4} out 10 {cell sg13g2_xnor2_1 pins {A a3 B n2 Y n3}} {sg13g2_buf_1 sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nand2_2 sg13g2_xnor2_1}}

test path-netlist-refused {a missing file, positional pins, two modules, no output port fail} -body {
    set d [work_dir netlists]
    lmap text [list "" "module m (a, y); input a; output y;\n  sg13g2_inv_1 u (a, y);\nendmodule\n" \
            "module m (a); input a; endmodule\nmodule n (a); input a; endmodule\n" \
            "module m (a); input a;\n  sg13g2_inv_1 u (.A(a), .Y());\nendmodule\n"] {
        set f [file join $d m.v]
        if {$text ne ""} { write_text $f $text }
        err_code { alvos::path::netlist $f }
    }
} -result {1802 1802 1802 1802}

test path-netlist-nokit {a cell that is no kit cell (nokit_inv) is refused} -body {
    set f [write_text [file join [work_dir nokit] m.v] "module m (a, y); input a; output y;\n\
        nokit_inv u (.A(a), .Y(y));\nendmodule\n"]
    err_result { alvos::path::cells [alvos::path::netlist $f] $f }
} -result [list 1802 "ALVOS-1802: netlist [file join $::test_tmp nokit m.v]: instance u is of nokit_inv, which is no cell of sg13g2_stdcell; give a netlist of the kit's cells"]

test path-library-lacks-cell {a library without a netlist cell is refused} -body {
    err_code { alvos::path::check_library [file join $::alvos_root lib alvos_typ_1p20V_25C.lib] \
        {sg13g2_inv_1 sg13g2_nor2_1} }
} -result 1804

# Stage u1 of sg13g2_a22oi_1 from A1 falling to Y rising: A2 = 1 and B1, B2 not both 1,
# three negative-unate states; OpenSTA's `when` delays pick the slowest.
proc a22_edges {d00 d01 d10} {
    list [list u1 A1 Y (!B1*!B2) negative_unate fall rise $d00 $d00] \
        [list u1 A1 Y (!B1*B2) negative_unate fall rise $d01 $d01] \
        [list u1 A1 Y (B1*!B2) negative_unate fall rise $d10 $d10]
}
set ::a22 [dict create cell sg13g2_a22oi_1 pins {A1 x A2 p B1 q B2 r Y y}]
set ::a22_stage [dict create instance u1 in A1 in_edge fall out Y out_edge rise]

test path-side-slowest {the slowest when group picks the state, in both orders} -body {
    set k [alvos::kit::cell sg13g2_a22oi_1]
    lmap e [list [a22_edges 0.10 0.12 0.11] [a22_edges 0.12 0.10 0.11] [a22_edges 0.10 0.11 0.12] {}] {
        alvos::sweep::state_text [dict get [alvos::path::side_state $::a22_stage $::a22 $k $e] \
            state] {A1 A2 B1 B2}
    }
} -result {A2=1,B1=0,B2=1 A2=1,B1=0,B2=0 A2=1,B1=1,B2=0 A2=1,B1=0,B2=0}

test path-side-tie {a side pin tied in the netlist narrows the states; a false tie fails} -body {
    set k [alvos::kit::cell sg13g2_a22oi_1]
    set tied [dict set ::a22 pins B2 1'b1]
    set s [alvos::path::side_state $::a22_stage $tied $k [a22_edges 0.12 0.10 0.11]]
    set false [dict set ::a22 pins A2 1'b0]
    list [alvos::sweep::state_text [dict get $s state] {A1 A2 B1 B2}] [dict get $s ties] \
        [err_code { alvos::path::side_state $::a22_stage $false $k {} }]
} -result {A2=1,B1=0,B2=1 {B2 1} 1806}

# The falling launch of chain.v needs B = 1 at s2 and A = 0 at s3; one port for both fails.
test path-side-port-twice {one port wanted at 1 and 0 by two stages fails} -body {
    set text [string map {.A(a3) .A(b2)} [read_text $::chain]]
    set f [write_text [file join [work_dir shared-port] chain.v] $text]
    set path [dict create launch fall edges {} points [list {in fall 0 1e-10} \
        {s1/A fall 0 1e-10} {s1/Y rise 1e-11 1e-11} {s2/A rise 1e-11 1e-11} \
        {s2/Y fall 2e-11 1e-11} {s3/B fall 2e-11 1e-11} {s3/Y rise 3e-11 1e-11} \
        {out rise 3e-11 1e-11}]]
    err_code { alvos::path::sides $path [alvos::path::netlist $f] $f }
} -result 1806

# ---------------------------------------------------------------- OpenSTA lines

test path-sta-warning {any OpenSTA warning or stray line fails with its line} -body {
    list [err_result { alvos::path::sta_lines "OpenSTA 3.1.0 GITDIR\nWarning: chain.spef line 3,\
        unknown field." test }] [alvos::path::sta_lines "OpenSTA 3.1.0 GITDIR\npath_path 1 rise\n" test]
} -result {{1805 {ALVOS-1805: OpenSTA, test: Warning: chain.spef line 3, unknown field.; fix what the line names}} {{path_path 1 rise}}}

test path-sta-garbled {a point whose arrival is no number fails} -body {
    err_code { alvos::path::paths {{path_path 1 rise} {path_point 1 in rise nan 0.1}} }
} -result 1805

# ---------------------------------------------------------------- SDF

# One unate group, u1 A -> Y: rise 0.1 ns, fall 0.2 ns; and a disabled one, written as 0
set ::edges {{u1 A Y {} negative_unate rise fall 0.200000 0.200000}
    {u1 A Y {} negative_unate fall rise 0.100000 0.100000}
    {u1 B Y B negative_unate rise fall 0.3 0.3} {u1 B Y B negative_unate fall rise 0.3 0.3}}

# 0.1001% of 0.1 ns is 0.0001001 ns; the IOPATH's rise value is 0.1001001 against 0.1
test path-iopath-bar {an IOPATH 0.1001% off its arc misses, 0.0999% off passes} -body {
    set out {}
    foreach rise {0.1001001 0.1000999} {
        lassign [alvos::path::check_iopaths [list [list u1 A Y $rise $rise 0.2 0.2] \
            {u1 B Y 0 0 0 0}] $::edges {{u1 B Y B}}] worst misses
        lappend out [format %.4f%% [expr {100 * $worst}]] [llength $misses]
    }
    set out
} -result {0.1001% 1 0.0999% 0}

test path-iopath-swapped {a rise and fall swapped, a disabled group with a delay, a group without its line} -body {
    set a [lindex [alvos::path::check_iopaths {{u1 A Y 0.2 0.2 0.1 0.1} {u1 B Y 0 0 0 0}} \
        $::edges {{u1 B Y B}}] 1]
    set b [lindex [alvos::path::check_iopaths {{u1 A Y 0.1 0.1 0.2 0.2} {u1 B Y 0.3 0.3 0.3 0.3}} \
        $::edges {{u1 B Y B}}] 1]
    set c [lindex [alvos::path::check_iopaths {{u1 A Y 0.1 0.1 0.2 0.2}} $::edges {}] 1]
    list [llength $a] [llength $b] [llength $c]
} -result {2 1 1}

# A non_unate group's IOPATH holds one value an output edge, which may be either input
# edge's arc: 0.12 ns matches the fall-to-rise arc, whichever order the arcs come in.
test path-iopath-non-unate {the nearest arc of a non_unate group is taken, in both orders} -body {
    set arcs {{u2 B Y {} non_unate rise rise 0.10 0.10} {u2 B Y {} non_unate fall rise 0.12 0.12}
        {u2 B Y {} non_unate rise fall 0.2 0.2}}
    set swapped [list [lindex $arcs 1] [lindex $arcs 0] [lindex $arcs 2]]
    lmap e [list $arcs $swapped] {
        alvos::path::check_iopaths {{u2 B Y 0.12 0.12 0.2 0.2}} $e {}
    }
} -result {{0.0 {}} {0.0 {}}}

test path-iopath-read {IOPATH lines of two triples and of one, garbled and missing files fail} -body {
    set d [work_dir sdf]
    set f [write_text [file join $d a.sdf] "(DELAYFILE\n (CELL\n  (INSTANCE s3)\n  (DELAY\n\
        (ABSOLUTE\n    (IOPATH A Y (0.087473::0.087473) (0.093243::0.093243))\n\
        (IOPATH B Y (0.000000::0.000000))\n   )\n  )\n )\n)\n"]
    set g [write_text [file join $d b.sdf] "(INSTANCE s3)\n(IOPATH A Y (0.08::) (0.09::0.09))\n"]
    list [alvos::path::iopaths $f] [err_code { alvos::path::iopaths $g }] \
        [err_code { alvos::path::iopaths [file join $d none.sdf] }]
} -result {{{s3 A Y 0.087473 0.087473 0.093243 0.093243} {s3 B Y 0.000000 0.000000 0.000000 0.000000}} 1811 1811}

# ---------------------------------------------------------------- command line

test path-cli-refused {-paths 0, no -netlist, a missing netlist or SPEF, refused before any run} -body {
    list [err_code { alvos::cli::Dispatch [list path -netlist $::chain -paths 0] }] \
        [err_code { alvos::cli::Dispatch {path} }] \
        [err_code { alvos::cli::Dispatch [list path -netlist [file join $::test_tmp none.v]] }] \
        [err_code { alvos::cli::Dispatch [list path -netlist $::chain -spef \
            [file join $::test_tmp none.spef]] }]
} -result {1801 1801 1802 1803}

test path-cli-library-corner {-lib of another corner is refused} -body {
    err_code { alvos::cli::Dispatch [list path -netlist $::chain -corner typ_1p50V_25C \
        -lib [file join $::alvos_root lib alvos_typ_1p20V_25C.lib]] }
} -result 1804

# ---------------------------------------------------------------- OpenSTA against ngspice

test path-opensta-within-10pct {OpenSTA through ALVOS within 10% of the write_path_spice deck, seven corners, both launches, with and without the SPEF} -body {
    set out {}
    foreach r [path_rows] {
        set name "[dict get $r corner] [dict get $r wires] [dict get $r launch_edge]"
        if {[dict get $r status] ne "ok"} {
            lappend out "$name: [dict get $r status]"
        } elseif {![dict get $r ok]} {
            lappend out "$name [format %+.2f%% [expr {100 * [dict get $r diff]}]]"
        }
    }
    list [llength [path_rows]] $out
} -result {28 {}}

test path-side-states {the planner's side ports: B = 1 at s2 and s4, A = 1 at s3 rising, 0 falling} -body {
    lmap e {rise fall} { dict get [row_at typ_1p20V_25C none $e] cases }
} -result {{b2 1 a3 1 b4 1} {b2 1 a3 0 b4 1}}

test path-deck-edits {the deck of each path was edited in its includes, .print and .end, and its 11 links without a SPEF} -body {
    lsort -unique [lmap r [path_rows] { list [dict get $r wires] [dict get $r edits] }]
} -result {{chain.spef {includes 2 print 1 links 0 end 1}} {none {includes 2 print 1 links 11 end 1}}}

test path-sdf-iopaths {every IOPATH of every SDF equals OpenSTA's delay of its arc within 0.1%} -body {
    set out {}
    foreach r [path_rows] {
        if {[dict get $r iopath_worst] > 0.001 || [llength [dict get $r iopath_misses]]} {
            lappend out "[dict get $r corner] [dict get $r wires]: [dict get $r iopath_misses]"
        }
    }
    set out
} -result {}

# path.sp of tests/cases/path: the same chain and wires, the planner's side values
test path-second-simulation {path.sp within 1% of the write_path_spice deck with the SPEF, both launches, typ_1p20V_25C} -body {
    set m [own_points [work_dir second] [file join $::test_dir cases path path.sp] \
        {tin_0 tout_0 tin_1 tout_1}]
    set out {}
    foreach edge {rise fall} k {0 1} {
        set own [expr {[dict get $m tout_$k] - [dict get $m tin_$k]}]
        set e [rel_err $own [dict get [row_at typ_1p20V_25C chain.spef $edge] spice]]
        if {$e > 0.01} { lappend out "$edge [format %.3f%% [expr {100 * $e}]]" }
    }
    set out
} -result {}

# chain-loose.v drives s3's A through an inverter from a3, so s3/A is no port and
# write_path_spice ties it low: on the rising launch OpenSTA's path has s3/Y rising
# (A = 1) and ngspice makes it fall.
test path-edge-check {a stage given the other side state fails with that stage named} -body {
    set rows [alvos::path::rows -netlist [file join $cases chain-loose.v] \
        -corners [list [alvos::kit::corner typ_1p20V_25C]] \
        -libs [dict filter [path_libs] key typ_1p20V_25C] -jobs [alvos::cli::cores] \
        -build $::build]
    lmap r $rows {
        list [dict get $r launch_edge] [dict get $r loose] \
            [regexp {^ALVOS-1808: .*: stage s3: s3/Y falls in ngspice} [dict get $r status]]
    }
} -result {{rise s3/A 1} {fall s3/A 0}}

finish
