# ------------------------------------------------------------------------------
# ring.test: ring oscillator in ngspice and OpenSTA
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $::test_dir cases ring]
set ::build [file join $::alvos_root build]
set ::cell sg13g2_nand2_2

# The ten corners of the ring's libraries
set ::ten [alvos::kit::corner_set {shipped mid typ_1p08V_25C typ_1p32V_25C typ_1p65V_25C}]

# Libraries and rows of the 21-stage ring, made once
# The libraries are the ones CI writes (build/ring/CELL/alvos_CORNER.lib, judged by
# signoff/ring.toml); from the cache they cost a few seconds.
proc ring_rows {} {
    if {[info exists ::rows]} { return $::rows }
    set o [dict create -cells [list $::cell] -jobs [alvos::cli::cores] -build $::build \
        -grids "" -out [file join $::build ring $::cell alvos_CORNER.lib]]
    set libs [dict create]
    dict for {c w} [alvos::cli::write_libraries $o $::ten] {
        if {$::cell in [dict get $w left]} {
            error "write-lib left $::cell out of [dict get $w file]"
        }
        dict set libs $c [list [dict get $w file] ""]
    }
    set ::rows [alvos::ring::rows -cell $::cell -stages 21 -corners $::ten -libs $libs \
        -jobs [alvos::cli::cores] -build $::build]
    return $::rows
}

proc row_at {corner} {
    foreach r [ring_rows] {
        if {[dict get $r corner] eq $corner} { return $r }
    }
    error "no ring row at $corner"
}

# ---------------------------------------------------------------- stage

test ring-drive-nand2 {nand2_2 is driven on A with B high} -body {
    alvos::ring::drive [alvos::kit::cell sg13g2_nand2_2]
} -result {pin A out Y state {B 1}}

test ring-drive-nor2 {nor2_1 is driven on A with B low} -body {
    alvos::ring::drive [alvos::kit::cell sg13g2_nor2_1]
} -result {pin A out Y state {B 0}}

test ring-drive-xnor2 {xnor2_1 inverts A only with B low} -body {
    alvos::ring::drive [alvos::kit::cell sg13g2_xnor2_1]
} -result {pin A out Y state {B 0}}

test ring-refuse-buffer {a cell with no inverting arc is refused} -body {
    err_code { alvos::ring::drive [alvos::kit::cell sg13g2_buf_1] }
} -result 1502

test ring-refuse-stages {even, one, zero and no counts are refused} -body {
    lmap n {20 1 0 -3 2.5 x ""} { err_code { alvos::ring::check_stages $n } }
} -result {1501 1501 1501 1501 1501 1501 1501}

test ring-stages-three {three stages, the least ring, is taken} -body {
    alvos::ring::check_stages 3
} -result 3

test ring-deck-stages {five stages: ports in the kit's order (Y A B VDD VSS), r2 through Vq} -body {
    set kitcell [alvos::kit::cell sg13g2_nand2_2]
    set text [alvos::ring::deck $kitcell [alvos::kit::corner typ_1p20V_25C] \
        [alvos::kit::header [alvos::kit::corner typ_1p20V_25C]] 5 \
        [alvos::ring::drive $kitcell]]
    list [regexp -all -inline -line {^X\d .*$} $text] \
        [regexp -inline -line {^\.ic .*$} $text] [regexp -inline -line {^Vq .*$} $text]
} -result {{{X0 r1 r0 VDD VDD VSS sg13g2_nand2_2} {X1 r2 r1 VDD VDD VSS sg13g2_nand2_2} {X2 r3 q2 VDD VDD VSS sg13g2_nand2_2} {X3 r4 r3 VDD VDD VSS sg13g2_nand2_2} {X4 r0 r4 VDD VDD VSS sg13g2_nand2_2}} {{.ic v(r0)=0 v(r1)=1.2 v(r2)=0 v(r3)=1.2 v(r4)=0}} {{Vq r2 q2 0}}}

test ring-deck-counts {period from rise 5 to rise 15 of r0, thresholds of the kit header} -body {
    set kitcell [alvos::kit::cell sg13g2_nand2_2]
    set c [alvos::kit::corner typ_1p20V_25C]
    set text [alvos::ring::deck $kitcell $c [alvos::kit::header $c] 21 \
        [alvos::ring::drive $kitcell]]
    regexp -all -inline -line {^meas tran t[ab]_0 .*$} $text
} -result {{meas tran ta_0 when v(r0)=0.6 rise=5} {meas tran tb_0 when v(r0)=0.6 rise=15}}

test ring-verilog {three stages opened from in to out, B tied high} -body {
    set kitcell [alvos::kit::cell sg13g2_nand2_2]
    alvos::ring::verilog $kitcell [alvos::ring::drive $kitcell] 3
} -result {// ring_chain: 3 stages of sg13g2_nand2_2, the ring opened, written by alvos ring
module ring_chain (in, out);
  input in;
  output out;
  wire n1, n2;
  sg13g2_nand2_2 u0 (.A(in), .B(1'b1), .Y(n1));
  sg13g2_nand2_2 u1 (.A(n1), .B(1'b1), .Y(n2));
  sg13g2_nand2_2 u2 (.A(n2), .B(1'b1), .Y(out));
endmodule
}

# ---------------------------------------------------------------- ngspice figures

# A run's measures, as the cache hands them back
proc ring_measures {args} {
    set m [dict create #status 0 #message "" e1_0 0 ta_0 1e-9 tb_0 2.5e-9 hi_0 3e-9 \
        ho_0 3.04e-9 li_0 4e-9 lo_0 4.03e-9 sf_0 2.9e-11 sr_0 2.3e-11 qr_0 7.2e-15 \
        qf_0 -7.8e-15]
    return [dict merge $m $args]
}

test ring-figures-by-hand {period (2.5 - 1) ns / 10 = 150 ps; tphl 40 ps; caps 7.2 fC / 1.2 V = 6 fF, 7.8 / 1.2 = 6.5 fF} -body {
    set h {vdd 1.2 slew_derate_from_library 1.0}
    set f [alvos::ring::figures [ring_measures] $h test]
    lmap k {period tplh tphl cap_rise cap_fall} { format %.4g [dict get $f $k] }
} -result {1.5e-10 3e-11 4e-11 6e-15 6.5e-15}

test ring-figures-derate {transitions are divided by the derate: 29 ps / 0.5 = 58 ps} -body {
    set f [alvos::ring::figures [ring_measures] {vdd 1.2 slew_derate_from_library 0.5} test]
    format %.4g [dict get $f fall_transition]
} -result 5.8e-11

test ring-figures-missing {a ring that never rose fifteen times fails} -body {
    err_code { alvos::ring::figures [dict remove [ring_measures] tb_0] {vdd 1.2} test }
} -result 1506

test ring-figures-failed-run {a run that exited non-zero fails with its line} -body {
    err_result { alvos::ring::figures [ring_measures #status 1 #message "ngspice exited 1:\
        Error: no such model"] {vdd 1.2} test }
} -result {1506 {ALVOS-1506: ring test: ngspice exited 1: Error: no such model; read ngspice's line}}

test ring-figures-short {a transient stopped short fails} -body {
    err_code { alvos::ring::figures [ring_measures e1_0 0.3] \
        {vdd 1.2 slew_derate_from_library 1.0} test }
} -result 1506

test ring-figures-negative {a charge of the wrong sign fails} -body {
    err_code { alvos::ring::figures [ring_measures qr_0 -7.2e-15] \
        {vdd 1.2 slew_derate_from_library 1.0} test }
} -result 1506

# ---------------------------------------------------------------- OpenSTA output

set ::sta_log {OpenSTA 3.1.0 GITDIR-NOT Copyright (c) 2026, Parallax Software, Inc.
License GPLv3: GNU GPL version 3 <http://gnu.org/licenses/gpl.html>

This is free software, and you are free to change and redistribute it
under certain conditions; type `show_copying' for details. 
This program comes with ABSOLUTELY NO WARRANTY; for details type `show_warranty'.
ring_period = 1.447548
ring_rise_arrival = 0.727
ring_fall_arrival = 0.720548
ring_input_rise = 0.021978
ring_input_fall = 0.029455
ring_output_rise = 0.021978
ring_output_fall = 0.029455
}

test ring-sta-figures {figures in ns read as s} -body {
    set f [alvos::ring::sta_figures $::sta_log lib]
    list [format %.7g [dict get $f ring_period]] [format %.5g [dict get $f ring_input_fall]]
} -result {1.447548e-09 2.9455e-11}

test ring-sta-warning {any OpenSTA warning fails with its line} -body {
    err_result { alvos::ring::sta_figures "$::sta_log\nWarning: lib.lib line 12, default_max_transition is 0.0." lib }
} -result {1505 {ALVOS-1505: OpenSTA, timing the ring through lib: Warning: lib.lib line 12, default_max_transition is 0.0.; fix what the line names}}

test ring-sta-missing {a figure OpenSTA did not print fails} -body {
    err_code { alvos::ring::sta_figures [string map {"ring_period = 1.447548\n" ""} \
        $::sta_log] lib }
} -result 1505

test ring-sta-garbled {a figure that is no number fails} -body {
    err_code { alvos::ring::sta_figures [string map {1.447548 nan} $::sta_log] lib }
} -result 1505

test ring-sta-no-library {a library that is missing fails before OpenSTA} -body {
    set kitcell [alvos::kit::cell sg13g2_nand2_2]
    err_code { alvos::ring::sta [file join [work_dir sta-none] none.lib] $kitcell \
        [alvos::ring::drive $kitcell] 3 {rise 6e-15 fall 6e-15} [work_dir sta-none-run] }
} -result 1504

# ---------------------------------------------------------------- lookups

test ring-tables-when {the group whose when holds is read: !B for B=0, B for B=1} -body {
    set f [file join $cases when.lib]
    set a [alvos::ring::tables $f sg13g2_xnor2_1 {pin A out Y state {B 0}}]
    set b [alvos::ring::tables $f sg13g2_xnor2_1 {pin A out Y state {B 1}}]
    list [format %.4g [lindex [dict get $a cell_rise] 2 0 0]] \
        [format %.4g [lindex [dict get $b cell_rise] 2 0 0]] \
        [format %.4g [dict get $a cap_rise]] [format %.4g [dict get $a cap_fall]]
} -result {1.6e-11 1.16e-10 6.2e-15 5.8e-15}

test ring-tables-missing-cell {a library without the cell fails} -body {
    err_code { alvos::ring::tables [file join $cases when.lib] sg13g2_nand2_2 \
        {pin A out Y state {B 1}} }
} -result 1504

# Hand values on when.lib's !B tables (slews 10 and 30 ps, loads 2 and 10 fF), loads
# 6 fF both ways (u = 0.5), input rise at 20 ps (t = 0.5), three stages:
#   1 fall: delay (20 + 36 + 24 + 44) / 4 = 31; transition (12 + 28 + 16 + 36) / 4 = 23
#   2 rise at 23 ps, t = 0.65: delay .175*16 + .325*22 + .175*32 + .325*40 = 28.55;
#     transition .175*10 + .325*14 + .175*26 + .325*30 = 20.6
#   3 fall at 20.6 ps, t = 0.53: delay .235*20 + .265*24 + .235*36 + .265*44 = 31.18;
#     transition .235*12 + .265*16 + .235*28 + .265*36 = 23.18
# delay 31 + 28.55 + 31.18 = 90.73 ps
test ring-chain-by-hand {three stages off the grid in both axes, in the last interval} -body {
    set t [alvos::ring::tables [file join $cases when.lib] sg13g2_xnor2_1 \
        {pin A out Y state {B 0}}]
    lmap x [alvos::ring::chain $t 3 rise 20e-12 {rise 6e-15 fall 6e-15}] {
        format %.2f [expr {$x * 1e12}]
    }
} -result {90.73 23.18}

# Below the grid, as OpenSTA extends it: slew 0 gives t = -0.5, load 6 fF u = 0.5,
#   1.5*.5*20 - .5*.5*24 + 1.5*.5*36 - .5*.5*44 = 15 - 6 + 27 - 11 = 25 ps
test ring-chain-extends {a slew below the grid extends the first interval} -body {
    set t [alvos::ring::tables [file join $cases when.lib] sg13g2_xnor2_1 \
        {pin A out Y state {B 0}}]
    format %.2f [expr {1e12 * [lindex [alvos::ring::chain $t 1 rise 0 \
        {rise 6e-15 fall 6e-15}] 0]}]
} -result 25.00

# Rise and fall loads must reach the stage whose output has that edge. Loads 2 fF
# rising (u = 0), 10 fF falling (u = 1), one stage, input rise at 10 ps (t = 0): the
# output falls, cell_fall at (10 ps, 10 fF) = 36 ps; input fall: cell_rise at
# (10 ps, 2 fF) = 16 ps. Swapped, they would give 20 and 32 ps.
test ring-chain-load-edges {a rising output takes the rise load, a falling one the fall load} -body {
    set t [alvos::ring::tables [file join $cases when.lib] sg13g2_xnor2_1 \
        {pin A out Y state {B 0}}]
    set loads {rise 2e-15 fall 10e-15}
    lmap e {rise fall} {
        format %.2f [expr {1e12 * [lindex [alvos::ring::chain $t 1 $e 10e-12 $loads] 0]}]
    }
} -result {36.00 16.00}

# ---------------------------------------------------------------- measured file

test ring-measured-read {supplies in V, frequencies with their units} -body {
    set f [write_text [file join [work_dir measured] m.txt] \
        "# made for the test\n1.2 712MHz\n1.5V 0.9GHz\n1.08 650M\n"]
    set m [alvos::ring::read_measured $f]
    dict map {k v} $m { format %.6g $v }
} -result {1.2000 7.12e+08 1.5000 9e+08 1.0800 6.5e+08}

test ring-measured-garbled {a line without a frequency unit or value fails} -body {
    set d [work_dir measured-bad]
    lmap text {"1.2\n" "1.2 712 MHz\n" "1.2 fast\n" "x 712MHz\n" "1.2 -5MHz\n" "# nothing\n"} {
        err_code { alvos::ring::read_measured [write_text [file join $d m.txt] $text] }
    }
} -result {1503 1503 1503 1503 1503 1503}

test ring-measured-twice {a supply given twice fails} -body {
    err_code { alvos::ring::read_measured [write_text [file join [work_dir m2] m.txt] \
        "1.2 712MHz\n1.20 713MHz\n"] }
} -result 1503

test ring-measured-missing {a missing file fails} -body {
    err_code { alvos::ring::read_measured [file join [work_dir m3] none.txt] }
} -result 1503

# ---------------------------------------------------------------- command line

test ring-cli-even {an even count is refused before any run} -body {
    err_code { alvos::cli::Dispatch {ring -cell sg13g2_nand2_2 -stages 20} }
} -result 1501

test ring-cli-one {one stage is refused} -body {
    err_code { alvos::cli::Dispatch {ring -cell sg13g2_nand2_2 -stages 1} }
} -result 1501

test ring-cli-buffer {a non-inverting cell is refused} -body {
    err_code { alvos::cli::Dispatch {ring -cell sg13g2_buf_1 -stages 21} }
} -result 1502

test ring-cli-not-in-kit {a cell not in the kit's library is refused} -body {
    err_code { alvos::cli::Dispatch {ring -cell sg13g2_nokit_1 -stages 21} }
} -result 403

test ring-cli-no-library {a supply with no library under -lib is refused before any run} -body {
    set d [work_dir no-lib]
    err_code { alvos::cli::Dispatch [list ring -cell sg13g2_nand2_2 -stages 21 -vdd 1.2 \
        -lib [file join $d alvos_CORNER.lib] -build [file join $d b]] }
} -result 1504

test ring-cli-measured-garbled {a garbled -measured file is refused before any run} -body {
    set d [work_dir cli-measured]
    err_code { alvos::cli::Dispatch [list ring -cell sg13g2_nand2_2 -stages 21 -vdd 1.2 \
        -measured [write_text [file join $d m.txt] "1.2 fast\n"] -build [file join $d b]] }
} -result 1503

test ring-cli-measured-other-supply {a measured supply the ring does not run is refused} -body {
    set d [work_dir cli-measured-other]
    err_code { alvos::cli::Dispatch [list ring -cell sg13g2_nand2_2 -stages 21 -vdd 1.2 \
        -measured [write_text [file join $d m.txt] "1.3 700MHz\n"] -build [file join $d b]] }
} -result 1503

test ring-cli-report-unwritable {a -report under a missing folder is refused before any run} -body {
    set d [work_dir cli-report]
    err_code { alvos::cli::Dispatch [list ring -cell sg13g2_nand2_2 -stages 21 -vdd 1.2 \
        -report [file join $d none r.md] -build [file join $d b]] }
} -result 1508

# ---------------------------------------------------------------- notes

test ring-note-extrapolation {a supply over 1.65 V is flagged} -body {
    set c [alvos::kit::make tt 1.8 25]
    set row [dict create corner [dict get $c name] cell x lib f.lib \
        range [alvos::kit::extrapolation $c]]
    string match "typ_1p80V_25C: extrapolation beyond the model range: supply 1.8 V*" \
        [lindex [alvos::ring::notes [list $row]] 0]
} -result 1

test ring-note-no-library {a supply without a library says OpenSTA cannot time it} -body {
    set row [dict create corner typ_1p08V_25C cell sg13g2_nand2_2 lib "" range "" \
        lib_error "write-lib left it out"]
    alvos::ring::notes [list $row]
} -result {{typ_1p08V_25C: OpenSTA cannot time this supply, because ALVOS wrote no library of sg13g2_nand2_2 there (write-lib left it out).}}

# ---------------------------------------------------------------- ngspice runs

# Pair of stages off at both counts: 19/5 = 3.80 or 23/9 = 2.56
test ring-ngspice-stage-ratio {periods of 21 and 7 stages at typ_1p20V_25C stand at 3.00 within 3%} -body {
    set c [alvos::kit::corner typ_1p20V_25C]
    lassign [alvos::ring::simulate -cell $::cell -runs [list [list $c 21] [list $c 7]] \
        -jobs 2 -build $::build] r21 r7
    set ratio [expr {[dict get $r21 period] / [dict get $r7 period]}]
    expr {abs($ratio - 3.0) / 3.0 < 0.03 ? "ok" : "ratio [format %.4f $ratio]"}
} -result ok

test ring-ngspice-period-sum {each period equals 21 (tplh + tphl) of its own run within 2%} -body {
    lmap r [ring_rows] {
        set e [expr {([dict get $r period] - 21 * ([dict get $r tplh] + [dict get $r tphl]))
            / [dict get $r period]}]
        expr {abs($e) < 0.02 ? [continue] : "[dict get $r corner] [format %+.2f%% [expr {100 * $e}]]"}
    }
} -result {}

# The accuracy gate
test ring-opensta-within-10pct {OpenSTA through ALVOS's library within 10% of ngspice at all ten corners} -body {
    lmap r [ring_rows] {
        set e [alvos::ring::difference $r sta]
        expr {abs($e) < 0.10 ? [continue] : "[dict get $r corner] [format %+.2f%% [expr {100 * $e}]]"}
    }
} -result {}

test ring-opensta-own-lookups {OpenSTA's period equals 21 lookups a edge in the written tables within 1%} -body {
    set kitcell [alvos::kit::cell $::cell]
    set drive [alvos::ring::drive $kitcell]
    lmap r [ring_rows] {
        set t [alvos::ring::tables [dict get $r lib] $::cell $drive]
        set s [dict get $r sta_figures]
        set own [dict get [alvos::ring::chain_period $t 21 \
            [dict create rise [dict get $s ring_input_rise] fall [dict get $s ring_input_fall]] \
            [dict create rise [dict get $t cap_rise] fall [dict get $t cap_fall]]] period]
        set e [expr {($own - [dict get $r sta]) / [dict get $r sta]}]
        expr {abs($e) < 0.01 ? [continue] : "[dict get $r corner] [format %+.3f%% [expr {100 * $e}]]"}
    }
} -result {}

# Second deck of the stage load at typ_1p20V_25C, run once
proc loaded_stage {} {
    if {[info exists ::loaded_stage]} { return $::loaded_stage }
    set r [row_at typ_1p20V_25C]
    set d [work_dir loaded-stage]
    set load [expr {([dict get $r cap_rise] + [dict get $r cap_fall]) / 2}]
    set deck [write_text [file join $d stage.sp] [string map \
        [list {{CLOAD}} [alvos::units::fmt $load]] [read_text [file join $::test_dir cases \
        ring nand2_2_loaded_stage.sp]]]]
    set ::loaded_stage [own_points $d $deck {d_fall d_rise q_rise q_fall}]
    return $::loaded_stage
}

# The stage load is the charge into a driven input per swing over the supply. A second
# deck (cases/ring/nand2_2_loaded_stage.sp) shapes a stage's input with two stages as
# the ring does and measures the charge into that stage's input; it must equal the
# ring's within 1% (a factor of 2 or a swapped edge is far outside).
test ring-stage-load-charge {the ring's stage load against the charge of a second deck within 1%} -body {
    set r [row_at typ_1p20V_25C]
    set m [loaded_stage]
    set rise [expr {[dict get $m q_rise] / 1.2}]
    set fall [expr {-[dict get $m q_fall] / 1.2}]
    list [expr {[rel_err [dict get $r cap_rise] $rise] < 0.01}] \
        [expr {[rel_err [dict get $r cap_fall] $fall] < 0.01}]
} -result {1 1}

# The same deck's stage drives a capacitor of the ring's stage load, and its delays must
# equal the ring stage's within 5%: half the load would move them by about -8%, twice
# the load by +55% (runs of this deck at 3.3 and 13.3 fF).
test ring-stage-load-delay {a stage loaded by the ring's stage load has the ring stage's delays within 5%} -body {
    set r [row_at typ_1p20V_25C]
    set m [loaded_stage]
    set out {}
    foreach {ring own} {tphl d_fall tplh d_rise} {
        set e [expr {([dict get $m $own] - [dict get $r $ring]) / [dict get $r $ring]}]
        if {abs($e) >= 0.05} { lappend out "$ring [format %+.1f%% [expr {100 * $e}]]" }
    }
    set out
} -result {}

# ---------------------------------------------------------------- measured columns

test ring-measured-ratio {frequencies made as ngspice's times 0.9 read 0.90} -body {
    set rows [lmap r [ring_rows] {
        expr {[dict get $r process] eq "tt" ? $r : [continue]}
    }]
    set m [alvos::ring::read_measured [file join $cases measured-0p9.txt]]
    set cols [alvos::ring::period_columns $rows $m]
    lsort -unique [lmap line [lrange $cols 1 end] { lindex $line end }]
} -result 0.90

finish
