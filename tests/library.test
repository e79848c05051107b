# ------------------------------------------------------------------------------
# library.test: committed library against a hand-written deck
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set lib [alvos::liberty::read [file join $::alvos_root lib alvos_typ_1p20V_25C.lib]]

# cell_rise at a grid point
# SLEW is in ns and LOAD in pF, as the table's index values.
proc table_at {cell out pin when slew load} {
    set p [alvos::liberty::group [alvos::liberty::group $::lib cell $cell] pin $out]
    foreach t [alvos::liberty::groups $p timing] {
        if {[alvos::liberty::attr $t related_pin] ne $pin
                || [alvos::liberty::attr $t when ""] ne $when} continue
        set tab [alvos::liberty::table [alvos::liberty::group $t cell_rise]]
        set i [lsearch -real [dict get $tab index_1] $slew]
        set j [lsearch -real [dict get $tab index_2] $load]
        if {$i < 0 || $j < 0} { error "$slew ns, $load pF is no grid point of $cell $pin" }
        return [lindex [dict get $tab values] $i $j]
    }
    error "no timing group $pin -> $out when '$when' in $cell"
}

# Own ngspice run of a deck
proc own_run {deck name} {
    set run [work_dir library-run]
    file copy [alvos::kit::path libs.tech ngspice .spiceinit] $run
    file copy $deck [file join $run deck.sp]
    set here [pwd]
    cd $run
    set rc [catch {exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp 2>@1} log]
    cd $here
    if {$rc} { error "own ngspice run failed: $log" }
    return [dict get [alvos::ngspice::measures $log $name] $name]
}

# xnor2_1 A->Y with B = 1 (when "B": Y follows A) at the kit grid point 0.0966 ns,
# 0.0234 pF: the hand deck tests/cases/xnor2-point runs A rising with B at vdd. The "B"
# table holds that delay within 0.5%; its twin "!B" (Y = !A, its cell_rise from A falling)
# does not.
test library-xnor2-when-B-own-run {the B=1 delay sits in the when "B" table, not in "!B"} -body {
    set own [expr {[own_run [file join $::test_dir cases xnor2-point xnor2_1_A_rise_B1.sp] \
        d_rise] * 1e9}]
    set b [table_at sg13g2_xnor2_1 Y A B 0.0966 0.0234]
    set nb [table_at sg13g2_xnor2_1 Y A !B 0.0966 0.0234]
    list [expr {[rel_err $b $own] < 0.005 ? "within" : "B table $b ns, own $own ns"}] \
        [expr {[rel_err $nb $own] > 0.005 ? "apart" : "!B table $nb ns equals own $own ns"}]
} -result {within apart}

# nand2_2 A->Y fall_transition at the worst midpoint of the typical study's check round,
# 0.030494 ns and 3.42278 fF (halfway between grid points on both axes). The committed
# table, interpolated there, must lie within half the arcs bar (2.5% or 1 ps) of the hand
# deck tests/cases/nand2-point/nand2_2_A_fall_midpoint.sp, run at a 0.1 ps step.
test library-nand2-worst-midpoint-own-run {the written table at its worst midpoint against a hand deck} -body {
    set own [own_run [file join $::test_dir cases nand2-point nand2_2_A_fall_midpoint.sp] \
        s_fall]
    set p [alvos::liberty::group [alvos::liberty::group $::lib cell sg13g2_nand2_2] pin Y]
    foreach t [alvos::liberty::groups $p timing] {
        if {[alvos::liberty::attr $t related_pin] eq "A" && [alvos::liberty::attr $t when ""] eq ""} {
            set tab [alvos::liberty::table [alvos::liberty::group $t fall_transition]]
        }
    }
    set got [expr {[alvos::table::lookup [dict get $tab index_1] [dict get $tab index_2] \
        [dict get $tab values] 0.030494 0.00342278] * 1e-9}]
    set ps [expr {abs($got - $own) * 1e12}]
    set pct [expr {100 * [rel_err $got $own]}]
    expr {$pct <= 2.5 || $ps <= 1.0 ? "within" : "table [format %.2f [expr {$got * 1e12}]] ps,\
        own [format %.2f [expr {$own * 1e12}]] ps"}
} -result within

# Timing table of a group
# The KIND table of the timing group PIN->OUT with WHEN ("" for the group without when)
# in FILE.
proc timing_table {file cell out pin when kind} {
    set lib [alvos::liberty::read $file -cells $cell]
    set p [alvos::liberty::group [alvos::liberty::group $lib cell $cell] pin $out]
    foreach t [alvos::liberty::groups $p timing] {
        if {[alvos::liberty::attr $t related_pin] eq $pin
                && [alvos::liberty::attr $t when ""] eq $when} {
            return [alvos::liberty::table [alvos::liberty::group $t $kind]]
        }
    }
    error "no $pin->$out timing group with when \"$when\" in $cell"
}

# Written table at a midpoint
# The table of timing_table interpolated at SLEW ns and LOAD pF against OWN seconds of a
# hand deck: "within" half the arcs bar (2.5% or 1 ps), else both values and the error.
proc midpoint_verdict {file cell out pin when kind slew load own} {
    set tab [timing_table $file $cell $out $pin $when $kind]
    set got [expr {[alvos::table::lookup [dict get $tab index_1] [dict get $tab index_2] \
        [dict get $tab values] $slew $load] * 1e-9}]
    set ps [expr {abs($got - $own) * 1e12}]
    set pct [expr {100 * [rel_err $got $own]}]
    expr {$pct <= 2.5 || $ps <= 1.0 ? "within" : "table [format %.3f [expr {$got * 1e12}]] ps,\
        own [format %.3f [expr {$own * 1e12}]] ps, [format %.3f $pct]%"}
}

test library-midpoint-verdict-edge {half bar: 2.5% or 1 ps, either suffices} -body {
    set file [file join $::test_dir cases nor2b-point alvos_typ_1p35V_25C.lib]
    set tab [timing_table $file sg13g2_nor2b_1 Y B_N "" cell_fall]
    # table value T; own values that T lies 2.49% and 2.51% below
    set t [expr {[alvos::table::lookup [dict get $tab index_1] [dict get $tab index_2] \
        [dict get $tab values] 0.0576 0.0029186775] * 1e-9}]
    set near [expr {$t / (1 - 0.0249)}]
    set far [expr {$t / (1 - 0.0251)}]
    list [midpoint_verdict $file sg13g2_nor2b_1 Y B_N "" cell_fall 0.0576 0.0029186775 $near] \
        [string match table* [midpoint_verdict $file sg13g2_nor2b_1 Y B_N "" cell_fall 0.0576 \
        0.0029186775 $far]] [expr {($far - $t) * 1e12 > 1.0}]
} -result {within 1 1}

# fall_transition T = 15.6346 ps at the grid's first point: T + 0.99 ps is 0.99 / 16.6246
# = 5.955% off but within 1 ps; T + 1.01 ps is 1.01 / 16.6446 = 6.068% off and over 1 ps
test library-midpoint-verdict-picosecond-edge {the 1 ps half bar alone} -body {
    set file [file join $::test_dir cases nor2b-point alvos_typ_1p35V_25C.lib]
    lmap extra {0.99e-12 1.01e-12} {
        set v [midpoint_verdict $file sg13g2_nor2b_1 Y B_N "" fall_transition 0.0186 0.001 \
            [expr {15.6346e-12 + $extra}]]
        expr {$v eq "within" ? $v : [lindex $v end]}
    }
} -result {within 6.068%}

test library-midpoint-verdict-no-group {a missing timing group fails} -body {
    midpoint_verdict [file join $::test_dir cases nor2b-point alvos_typ_1p35V_25C.lib] \
        sg13g2_nor2b_1 Y NOKIT "" cell_fall 0.0576 0.0029186775 1e-10
} -returnCodes error -result {no NOKIT->Y timing group with when "" in sg13g2_nor2b_1}

# nor2b_1 B_N->Y cell_fall at the worst check-round midpoint of the inverter, buffer,
# delay, NAND and NOR family's grid studies (any corner): typ_1p35V_25C, 0.0576 ns and
# 2.9187 fF, halfway between grid points on both axes. The study's direct run gave 65.82
# ps and its swept table 64.17 ps (-2.50%). The library beside the hand deck was written
# by `alvos write-lib -cells sg13g2_nor2b_1 -corners typ_1p35V_25C -out
# tests/cases/nor2b-point/alvos_typ_1p35V_25C.lib` from the records of the full library's
# sweep (signoff/full.toml), whose nor2b_1 it equals.
test library-family-worst-midpoint-own-run {the family's worst midpoint against a hand deck} -body {
    set own [own_run [file join $::test_dir cases nor2b-point nor2b_1_BN_fall_midpoint.sp] \
        d_fall]
    midpoint_verdict [file join $::test_dir cases nor2b-point alvos_typ_1p35V_25C.lib] \
        sg13g2_nor2b_1 Y B_N "" cell_fall 0.0576 0.0029186775 $own
} -result within

# or4_1 C->X rise_transition at the worst check-round midpoint of the AND, OR, XOR and
# mux2_2 family's grid studies (any corner): typ_1p20V_25C, 1.8852 ns and 2.9187 fF,
# halfway between grid points on both axes. The study's direct run gave 69.22 ps and its
# swept table 67.49 ps (-2.50%). The written table is the full library's
# (lib/full/alvos_typ_1p20V_25C.lib, signoff/full.toml).
test library-family2-worst-midpoint-own-run {the AND, OR, XOR and mux2_2 family's worst midpoint against a hand deck} -body {
    set own [own_run [file join $::test_dir cases or4-point or4_1_C_rise_midpoint.sp] s_rise]
    midpoint_verdict [file join $::alvos_root lib full alvos_typ_1p20V_25C.lib] \
        sg13g2_or4_1 X C "" rise_transition 1.8852 0.0029186775 $own
} -result within

# The two worst check-round midpoints of the AND-OR and OR-AND family's grid studies (any
# corner) tie at -2.49% in the study report: slow_1p35V_125C, 0.9519 ns and 17.02 fF,
# halfway between grid points on both axes, o21ai_1 A1->Y cell_fall (study 302.45 ps
# against 310.19 ps; A1 has one side state, so only the group without when) and a221oi_1
# B2->Y cell_fall in its when "(!A1 * A2)" table, the state A1=0, A2=1, B1=1, C1=0 (317.20
# against 325.31 ps; the table without when, the greatest of B2's three states at each
# grid point, gives 320.74 ps there). At the exact midpoint load the hand decks give
# 310.19 ps against o21ai_1's table 302.44 ps (-2.4984%) and 325.33 ps against
# a221oi_1's 317.20 ps (-2.5005%, 8.14 ps): the second is a listed miss. The library beside
# the hand decks was written by `alvos write-lib -cells "sg13g2_o21ai_1 sg13g2_a221oi_1"
# -corners slow_1p35V_125C -out tests/cases/and-or-point/alvos_CORNER.lib` from the
# records of the full library's sweep (signoff/full.toml), whose two cells it equals.
test library-family3-o21ai-worst-midpoint-own-run {o21ai_1 A1->Y cell_fall at the AND-OR family's worst midpoint against a hand deck} -body {
    set own [own_run [file join $::test_dir cases and-or-point o21ai_1_A1_fall_midpoint.sp] \
        d_fall]
    midpoint_verdict [file join $::test_dir cases and-or-point alvos_slow_1p35V_125C.lib] \
        sg13g2_o21ai_1 Y A1 "" cell_fall 0.9519 0.017019635 $own
} -result within

test library-family3-a221oi-worst-midpoint-own-run {a221oi_1 B2->Y cell_fall at the AND-OR family's worst midpoint against a hand deck} -body {
    set own [own_run [file join $::test_dir cases and-or-point a221oi_1_B2_fall_midpoint.sp] \
        d_fall]
    midpoint_verdict [file join $::test_dir cases and-or-point alvos_slow_1p35V_125C.lib] \
        sg13g2_a221oi_1 Y B2 "(!A1 * A2)" cell_fall 0.9519 0.017019635 $own
} -result within

finish
