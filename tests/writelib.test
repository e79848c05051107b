# ------------------------------------------------------------------------------
# writelib.test: Liberty written from sweep records
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Records of tests/cases/writelib/typ_1p20V_25C, a 2x2 grid: slews 1.86e-11 and
# 9.66e-11 s (0.0186 and 0.0966 ns), loads 1e-15 and 4.68e-14 F (0.001 and 0.0468 pF).
# Each file lists the slower slew first and, for the inverting cells, the fall record of
# each point before the rise, so neither order can come from the file.
set cases [file join $::test_dir cases writelib]
# The grids file that stands for a passing grid study of the fixture's 2x2 grid.
set grids [file join $cases grids typ_1p20V_25C.tsv]
set corner typ_1p20V_25C
set work [work_dir writelib]

# A copy of the fixture records under a new sweep folder NAME, for a case to edit.
proc variant {name {corner typ_1p20V_25C}} {
    set dir [file join $::work $name]
    file mkdir $dir
    file copy [file join $::cases typ_1p20V_25C] [file join $dir $corner]
    return $dir
}

# Does the line of fields FIELDS match MATCH {field value ...} under header HDR?
proc matches {hdr fields match} {
    foreach {k v} $match {
        if {[lindex $fields [lsearch -exact $hdr $k]] ne $v} { return 0 }
    }
    return 1
}

# Sets fields SET {field value ...} of every record of FILE that matches MATCH; returns
# how many lines changed, so a case can show it changed one.
proc edit {file match set} {
    set lines [read_lines $file]
    set hdr [split [lindex $lines 0] \t]
    set n 0
    set out [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        set f [split $line \t]
        if {[matches $hdr $f $match]} {
            foreach {k v} $set { lset f [lsearch -exact $hdr $k] $v }
            incr n
        }
        lappend out [join $f \t]
    }
    write_lines $file $out
    return $n
}

proc drop {file match} {
    set lines [read_lines $file]
    set hdr [split [lindex $lines 0] \t]
    set out [list [lindex $lines 0]]
    set n 0
    foreach line [lrange $lines 1 end] {
        if {[matches $hdr [split $line \t] $match]} { incr n; continue }
        lappend out $line
    }
    write_lines $file $out
    return $n
}

# The fixture's grids file relabelled as the grids of corner NAME
proc grids_at {name} {
    if {$name eq "typ_1p20V_25C"} { return $::grids }
    set g [file join $::work grids-$name.tsv]
    file mkdir $::work
    write_text $g [string map [list "each arc at typ_1p20V_25C" "each arc at $name"] \
        [read_text $::grids]]
    return $g
}

proc lib {cells {dir ""} {corner typ_1p20V_25C}} {
    if {$dir eq ""} { set dir $::cases }
    return [alvos::writelib::library -corner $corner -cells $cells -sweep $dir \
        -grids [grids_at [dict get [alvos::kit::corner $corner] name]]]
}

# The timing group of CELL's OUT related to PIN with condition WHEN.
proc timing {node cell out pin when} {
    set p [alvos::liberty::group [alvos::liberty::group $node cell $cell] pin $out]
    foreach t [alvos::liberty::groups $p timing] {
        if {[alvos::liberty::attr $t related_pin] eq $pin
                && [alvos::liberty::attr $t when ""] eq $when} { return $t }
    }
    error "no timing group $pin -> $out when '$when' in $cell"
}

proc tab {node cell out pin when type} {
    alvos::liberty::table [alvos::liberty::group [timing $node $cell $out $pin $when] $type]
}

proc values {node cell out pin when type} {
    dict get [tab $node $cell $out $pin $when $type] values
}

proc cell_names {node} {
    lmap c [alvos::liberty::groups $node cell] { lindex [dict get $c args] 0 }
}

set good [dict get [lib sg13g2_a21oi_1] node]
set a21 {sg13g2_a21oi_1 Y}

# ---------------------------------------------------------------- tables

test writelib-rise-record-to-cell-rise {rise delays of inv_1 land in cell_rise} -body {
    values $good sg13g2_inv_1 Y A "" cell_rise
} -result {{0.011 0.012} {0.013 0.014}} ;# 11..14 ps = 0.011..0.014 ns

test writelib-fall-record-to-cell-fall {fall delays land in cell_fall, not cell_rise} -body {
    values $good sg13g2_inv_1 Y A "" cell_fall
} -result {{0.031 0.032} {0.033 0.034}} ;# 31..34 ps

test writelib-transitions {rise and fall transitions land in their own tables} -body {
    list [values $good sg13g2_inv_1 Y A "" rise_transition] \
        [values $good sg13g2_inv_1 Y A "" fall_transition]
} -result {{{0.021 0.022} {0.023 0.024}} {{0.041 0.042} {0.043 0.044}}}

test writelib-rows-slew-columns-load {index_1 slews are rows, index_2 loads columns} -body {
    set t [tab $good sg13g2_inv_1 Y A "" cell_rise]
    # slew 9.66e-11 s (row 2), load 1e-15 F (column 1): 13 ps
    list [dict get $t index_1] [dict get $t index_2] [lindex [dict get $t values] 1 0]
} -result {{0.0186 0.0966} {0.001 0.0468} 0.013}

test writelib-default-one-state {a default group with one side state is that state} -body {
    values $good {*}$a21 A1 "" cell_rise
} -result {{0.111 0.112} {0.113 0.114}}

# B1 cell_rise per state, ps, points (slew1,load1) (slew1,load2) (slew2,load1) (slew2,load2):
#   A1=0,A2=0: 100 205 310 402;  A1=0,A2=1: 101 200 312 405;  A1=1,A2=0: 102 203 305 401.
# Each pair of states has each member larger at some point.
test writelib-default-slowest-of-three {B1's default group: the slowest state point by point} -body {
    values $good {*}$a21 B1 "" cell_rise
} -result {{0.102 0.205} {0.312 0.405}} ;# max(100,101,102) max(205,200,203) max(310,312,305) max(402,405,401)

test writelib-when-own-state {a when group holds its own state} -body {
    list [values $good {*}$a21 B1 "(!A1 * A2)" cell_rise] \
        [values $good {*}$a21 B1 "(!A1 * !A2)" cell_rise] \
        [values $good {*}$a21 B1 "(A1 * !A2)" cell_rise]
} -result {{{0.101 0.2} {0.312 0.405}} {{0.1 0.205} {0.31 0.402}} {{0.102 0.203} {0.305 0.401}}}

test writelib-timing-attrs {related_pin, timing_sense, when; no timing_type for combinational} -body {
    set t [timing $good {*}$a21 B1 "(A1 * !A2)"]
    lmap e [dict get $t attrs] { lrange $e 0 2 }
} -result {{related_pin simple B1} {timing_sense simple negative_unate} {when simple {(A1 * !A2)}}}

test writelib-pin-capacitance {capacitance is the mean of rise and fall} -body {
    set p [alvos::liberty::group [alvos::liberty::group $good cell sg13g2_a21oi_1] pin B1]
    lmap a {direction capacitance rise_capacitance fall_capacitance} {
        alvos::liberty::attr $p $a
    }
} -result {input 0.0027 0.0029 0.0025} ;# (2.9 fF + 2.5 fF) / 2 = 2.7 fF = 0.0027 pF

test writelib-output-pin {output: direction, function, area from the kit} -body {
    set c [alvos::liberty::group $good cell sg13g2_a21oi_1]
    set p [alvos::liberty::group $c pin Y]
    list [alvos::liberty::attr $c area] [alvos::liberty::attr $p direction] \
        [alvos::liberty::attr $p function] [alvos::liberty::attr $p three_state none]
} -result {9.072 output !((A1*A2)+B1) none} ;# LEF SIZE 2.4 BY 3.78: 2.4 um * 3.78 um = 9.072 um^2

# ---------------------------------------------------------------- library

test writelib-inv-buf-always {inv_1 and buf_1 are written when LIST is only a21oi_1} -body {
    cell_names $good
} -result {sg13g2_inv_1 sg13g2_buf_1 sg13g2_a21oi_1}

test writelib-inv-buf-once {inv_1 and buf_1 first and once when LIST names them} -body {
    cell_names [dict get [lib {sg13g2_a21oi_1 sg13g2_buf_1}] node]
} -result {sg13g2_inv_1 sg13g2_buf_1 sg13g2_a21oi_1}

test writelib-comment-says-why {the library names its generator and why inv_1 and buf_1 are there} -body {
    alvos::liberty::attr $good comment
} -match glob -result {Generated by alvos write-lib (tcl/alvos/writelib.tcl)*do not edit it. sg13g2_inv_1 and sg13g2_buf_1 are always included: the ABC mapper of Yosys*inverter and a buffer}

test writelib-operating-conditions {named alvos_CORNER, default, process from nom_process} -body {
    set oc [alvos::liberty::group $good operating_conditions]
    list [dict get $good args] [dict get $oc args] \
        [lmap a {process temperature voltage} { alvos::liberty::attr $oc $a }] \
        [alvos::liberty::attr $good default_operating_conditions] \
        [alvos::liberty::attr $good time_unit] [alvos::liberty::attr $good capacitive_load_unit]
} -result {alvos_typ_1p20V_25C alvos_typ_1p20V_25C {1 25 1.2} alvos_typ_1p20V_25C 1ns {1 pf}}

test writelib-corner-mid {-corner mid writes typ_1p35V_25C at its own supply} -body {
    set n [dict get [lib sg13g2_a21oi_1 [variant mid typ_1p35V_25C] mid] node]
    list [dict get $n args] [alvos::liberty::attr $n nom_voltage] \
        [alvos::liberty::attr [alvos::liberty::group $n operating_conditions] voltage]
} -result {alvos_typ_1p35V_25C 1.35 1.35} ;# (1.2 V + 1.5 V) / 2 = 1.35 V

test writelib-units-text {1.2e-11 s is written 0.012 (ns), 4.68e-14 F 0.0468 (pF)} -body {
    set text [alvos::liberty::write $good]
    list [regexp {"0\.011, 0\.012"} $text] [regexp {index_2 \("0\.001, 0\.0468"\)} $text]
} -result {1 1}

test writelib-round-trip-one-template {the text parses; one lu_table_template for 2x2} -body {
    set back [alvos::liberty::parse [alvos::liberty::write $good] -file written.lib]
    set used {}
    foreach c [alvos::liberty::groups $back cell] {
        foreach p [alvos::liberty::groups $c pin] {
            foreach t [alvos::liberty::groups $p timing] {
                foreach g [dict get $t groups] { lappend used [dict get $g args] }
            }
        }
    }
    # inv_1 1 + buf_1 1 + a21oi_1 6 timing groups, 4 tables each: 32 tables
    list [lmap t [alvos::liberty::groups $back lu_table_template] { dict get $t args }] \
        [llength $used] [lsort -unique $used]
} -result {delay_template_2x2 32 delay_template_2x2}

test writelib-template-per-size {a 3x2 arc adds its own template with its indices} -body {
    set dir [variant three_slews]
    foreach kind {tsv power.tsv} {
        set f [file join $dir typ_1p20V_25C sg13g2_buf_1.$kind]
        set lines [read_lines $f]
        foreach line [lrange $lines 1 end] {
            if {[string match *\t9.66e-11\t* $line]} {
                lappend lines [string map {9.66e-11 1.74e-10} $line]
            }
        }
        write_lines $f $lines
    }
    # The grids file names buf_1's studied grid, now with three slews.
    set g [file join $dir grids.tsv]
    write_lines $g [lmap line [read_lines $::grids] {
        expr {[string match sg13g2_buf_1\t* $line]
            ? [string map {1.86e-11,9.66e-11 1.86e-11,9.66e-11,1.74e-10} $line] : $line} }]
    set n [dict get [alvos::writelib::library -corner $corner -cells sg13g2_a21oi_1 \
        -sweep $dir -grids $g] node]
    lmap t [alvos::liberty::groups $n lu_table_template] {
        list [dict get $t args] [alvos::liberty::attr $t index_1]
    }
} -result {{delay_template_2x2 {{0.0186, 0.0966}}} {delay_template_3x2 {{0.0186, 0.0966, 0.174}}}}

# ---------------------------------------------------------------- power

# The fixture's energy records are made up as each point's delay times 1e-5, so 1 ns of
# delay is 1e-14 J = 0.01 pJ in the energy unit of 1 V^2 x 1 pF: each written power value
# is its delay in ns over 100. Leakage is made up too: inv_1 20 and 40 pW, a21oi_1 10 to
# 80 pW over its eight states in order.
proc power_group {node cell out pin when} {
    set p [alvos::liberty::group [alvos::liberty::group $node cell $cell] pin $out]
    foreach t [alvos::liberty::groups $p internal_power] {
        if {[alvos::liberty::attr $t related_pin ""] eq $pin
                && [alvos::liberty::attr $t when ""] eq $when} { return $t }
    }
    error "no internal_power $pin -> $out when '$when' in $cell"
}

proc power_values {node cell out pin when type} {
    dict get [alvos::liberty::table [alvos::liberty::group \
        [power_group $node $cell $out $pin $when] $type]] values
}

test writelib-power-units {inv_1 rise energies of 1.1e-16 to 1.4e-16 J are 0.00011 to 0.00014 pJ} -body {
    power_values $good sg13g2_inv_1 Y A "" rise_power
} -result {{0.00011 0.00012} {0.00013 0.00014}}

test writelib-power-default-slowest {every internal_power group holds its timing group's delays over 100} -body {
    set out {}
    foreach pin {A1 A2 B1} {
        foreach t [alvos::liberty::groups [alvos::liberty::group [alvos::liberty::group \
                $good cell sg13g2_a21oi_1] pin Y] timing] {
            if {[alvos::liberty::attr $t related_pin] ne $pin} continue
            set when [alvos::liberty::attr $t when ""]
            foreach {delay energy} {cell_rise rise_power cell_fall fall_power} {
                set d [values $good sg13g2_a21oi_1 Y $pin $when $delay]
                set e [power_values $good sg13g2_a21oi_1 Y $pin $when $energy]
                foreach drow $d erow $e {
                    foreach x $drow y $erow {
                        if {abs($x / 100.0 - $y) > 1e-9} { lappend out "$pin '$when' $energy $x $y" }
                    }
                }
            }
        }
    }
    set out
} -result {}

# (20 + 40) / 2 = 30 pW; (10 + 20 + ... + 80) / 8 = 360 / 8 = 45 pW
test writelib-leakage-mean {cell_leakage_power is the mean of the states' leakage_power} -body {
    set inv [alvos::liberty::group $good cell sg13g2_inv_1]
    set a21 [alvos::liberty::group $good cell sg13g2_a21oi_1]
    list [alvos::liberty::attr $inv cell_leakage_power] \
        [lmap g [alvos::liberty::groups $inv leakage_power] {
            list [alvos::liberty::attr $g when] [alvos::liberty::attr $g value] }] \
        [alvos::liberty::attr $a21 cell_leakage_power] \
        [llength [alvos::liberty::groups $a21 leakage_power]]
} -result {30 {{!A 20} {A 40}} 45 8}

# a21oi_1's B1 is still only with A1 = A2 = 1: made-up records -1.3e-15 and -1.4e-15 J
# rising at 96.6 and 18.6 ps, 1.4e-15 and 1.5e-15 J falling, written by rising slew.
test writelib-pin-power {an input's energy in each state that leaves the output still} -body {
    set pin [alvos::liberty::group [alvos::liberty::group $good cell sg13g2_a21oi_1] pin B1]
    set g [alvos::liberty::group $pin internal_power]
    set a1 [alvos::liberty::group [alvos::liberty::group $good cell sg13g2_a21oi_1] pin A1]
    list [alvos::liberty::attr $g when] \
        [dict get [alvos::liberty::table [alvos::liberty::group $g rise_power]] values] \
        [dict get [alvos::liberty::table [alvos::liberty::group $g fall_power]] values] \
        [lmap x [alvos::liberty::groups $a1 internal_power] { alvos::liberty::attr $x when }]
} -result {{(A1 * A2)} {{-0.0014 -0.0013}} {{0.0015 0.0014}} {{(!A2 * !B1)} {(!A2 * B1)} {(A2 * B1)}}}

test writelib-power-templates {each power table names a power_lut_template of its own size} -body {
    set names [lmap t [alvos::liberty::groups $good power_lut_template] { dict get $t args }]
    list $names [lmap t [alvos::liberty::groups $good power_lut_template] {
        llength [alvos::liberty::attrs $t variable_2] }]
} -result {{power_template_2x2 power_template_2} {1 0}}

test writelib-power-missing {a missing energy, leakage or input-pin record leaves the cell out} -body {
    set out {}
    foreach {name file match} {energy sg13g2_a21oi_1.power.tsv {pin A1 out_edge rise slew_s 1.86e-11 load_F 1e-15}
            leakage sg13g2_a21oi_1.leakage.tsv {state A1=1,A2=1,B1=1}
            pin sg13g2_a21oi_1.pinpower.tsv {pin B1 edge fall slew_s 1.86e-11}} {
        set dir [variant power_$name]
        set n [drop [file join $dir typ_1p20V_25C $file] $match]
        lappend out $n [dict get [lib sg13g2_a21oi_1 $dir] left]
    }
    set out
} -result {1 {{sg13g2_a21oi_1 {{A1->Y A2=1,B1=0 rise slew 1.86e-11 s load 1e-15 F energy: no record}}}} 1 {{sg13g2_a21oi_1 {{leakage A1=1,A2=1,B1=1: no record}}}} 1 {{sg13g2_a21oi_1 {{pin B1 still at A1=1,A2=1 fall slew 1.86e-11 s: no energy record}}}}}

# Every rise line of B1's still state dropped: the fall lines name the slews, and each
# missing rise is a reason.
test writelib-pin-power-no-rise {an input's still state without any rise record leaves the cell out} -body {
    set dir [variant power_no_rise]
    set n [drop [file join $dir typ_1p20V_25C sg13g2_a21oi_1.pinpower.tsv] {pin B1 edge rise}]
    list $n [dict get [lib sg13g2_a21oi_1 $dir] left]
} -result {2 {{sg13g2_a21oi_1 {{pin B1 still at A1=1,A2=1 rise slew 1.86e-11 s: no energy record} {pin B1 still at A1=1,A2=1 rise slew 9.66e-11 s: no energy record}}}}}

test writelib-power-garbled {an energy that is no number fails} -body {
    set dir [variant power_garbled]
    edit [file join $dir typ_1p20V_25C sg13g2_inv_1.power.tsv] {out_edge rise slew_s 1.86e-11 load_F 1e-15} {energy_J x}
    err_code { lib {} $dir }
} -result 803

# ---------------------------------------------------------------- cells left out

test writelib-failed-record {a no-cross point leaves the cell out, named with arc and point} -body {
    set dir [variant failed]
    set n [edit [file join $dir typ_1p20V_25C sg13g2_a21oi_1.tsv] \
        {pin B1 side_state A1=0,A2=1 out_edge rise slew_s 9.66e-11 load_F 4.68e-14} \
        {delay_s - transition_s - status no-cross}]
    set r [lib sg13g2_a21oi_1 $dir]
    list $n [dict get $r left] [cell_names [dict get $r node]]
} -result {1 {{sg13g2_a21oi_1 {{B1->Y A1=0,A2=1 rise slew 9.66e-11 s load 4.68e-14 F: no-cross}}}} {sg13g2_inv_1 sg13g2_buf_1}}

test writelib-missing-point {a point missing from the grid leaves the cell out} -body {
    set dir [variant missing_point]
    set n [drop [file join $dir typ_1p20V_25C sg13g2_a21oi_1.tsv] \
        {pin A2 out_edge fall slew_s 1.86e-11 load_F 1e-15}]
    list $n [dict get [lib sg13g2_a21oi_1 $dir] left]
} -result {1 {{sg13g2_a21oi_1 {{A2->Y A1=1,B1=0 fall slew 1.86e-11 s load 1e-15 F: no record}}}}}

test writelib-missing-state {a side state without records leaves the cell out} -body {
    set dir [variant missing_state]
    set n [drop [file join $dir typ_1p20V_25C sg13g2_a21oi_1.tsv] {side_state A1=1,A2=0}]
    list $n [dict get [lib sg13g2_a21oi_1 $dir] left]
} -result {8 {{sg13g2_a21oi_1 {{B1->Y A1=1,A2=0: no record}}}}} ;# 2 slews x 2 loads x 2 edges

test writelib-pincap-missing {a pin without a capacitance record leaves the cell out} -body {
    set dir [variant pincap_missing]
    set n [drop [file join $dir typ_1p20V_25C sg13g2_a21oi_1.pincap.tsv] {pin B1 edge fall}]
    list $n [dict get [lib sg13g2_a21oi_1 $dir] left]
} -result {1 {{sg13g2_a21oi_1 {{pin B1 fall capacitance: no record}}}}}

test writelib-pincap-failed {a failed capacitance record leaves the cell out} -body {
    set dir [variant pincap_failed]
    edit [file join $dir typ_1p20V_25C sg13g2_a21oi_1.pincap.tsv] {pin A2 edge rise} \
        {cap_F - status {ngspice: timestep too small}}
    dict get [lib sg13g2_a21oi_1 $dir] left
} -result {{sg13g2_a21oi_1 {{pin A2 rise capacitance: ngspice: timestep too small}}}}

# ABC cannot map without an inverter and a buffer, so no library stands without them.
test writelib-no-library-without-buf {a failed buf_1 record fails the library with 803} -body {
    set dir [variant buf_failed]
    edit [file join $dir typ_1p20V_25C sg13g2_buf_1.pincap.tsv] {pin A edge rise} \
        {cap_F - status {ngspice: timestep too small}}
    lib sg13g2_a21oi_1 $dir
} -returnCodes error -match glob -result {ALVOS-805: sg13g2_buf_1 cannot be written*timestep too small}

test writelib-no-library-without-inv {inv_1 missing from the grids file fails with 805} -body {
    set g [file join $work grids-no-inv.tsv]
    file mkdir $work
    write_lines $g [lsearch -all -inline -not [read_lines $::grids] sg13g2_inv_1\t*]
    alvos::writelib::library -corner $corner -cells {} -sweep $cases -grids $g
} -returnCodes error -match glob -result {ALVOS-805: sg13g2_inv_1 *A->Y: no grid study at typ_1p20V_25C*}

# The fixture's grids relabelled as typ_1p50V_25C's: their verdicts are not this corner's.
test writelib-grids-of-another-corner-fails {verdicts of typ 1.5 V at typ 1.2 V are refused} -body {
    set g [file join $work grids-other.tsv]
    file mkdir $work
    write_text $g [string map {"each arc at typ_1p20V_25C" "each arc at typ_1p50V_25C"} \
        [read_text $::grids]]
    alvos::writelib::library -corner $corner -cells {} -sweep $cases -grids $g
} -returnCodes error -match glob -result {ALVOS-806: grids file * holds the check verdicts of typ_1p50V_25C, not of typ_1p20V_25C*}

test writelib-missing-file {a missing records file fails with 802 and says to sweep} -body {
    lib sg13g2_nor2_1
} -returnCodes error -match glob -result {ALVOS-802: records file *typ_1p20V_25C*sg13g2_nor2_1.tsv is missing; run `alvos sweep*}

# Error 802 advised `-corners`, an option that does not exist: the command it advises now
# parses as the CLI's own sweep options.
test writelib-missing-file-advice-parses {the sweep line 802 advises is a valid sweep} -body {
    catch {lib sg13g2_nor2_1} msg
    regexp {run `alvos sweep (.*)` first} $msg -> advice
    dict keys [alvos::cli::options sweep $advice {-cells {} -corners "" -temp {} -jobs 1
        -build build -grids ""}]
} -result {-cells -corners -temp -jobs -build -grids}

test writelib-missing-pincap-file {a missing pin capacitance file fails with 802} -body {
    set dir [variant no_pincap]
    file delete [file join $dir typ_1p20V_25C sg13g2_a21oi_1.pincap.tsv]
    err_code { lib sg13g2_a21oi_1 $dir }
} -result 802

# ---------------------------------------------------------------- garbled records

test writelib-garbled-header {a header that is not the record fields} -body {
    set dir [variant bad_header]
    set f [file join $dir typ_1p20V_25C sg13g2_inv_1.tsv]
    write_lines $f [lreplace [read_lines $f] 0 0 "cell\tpin"]
    err_code { lib {} $dir }
} -result 803

test writelib-garbled-fields {a line with a field short} -body {
    set dir [variant short_line]
    set f [file join $dir typ_1p20V_25C sg13g2_inv_1.tsv]
    set lines [read_lines $f]
    write_lines $f [lreplace $lines 3 3 [join [lrange [split [lindex $lines 3] \t] 0 end-1] \t]]
    err_code { lib {} $dir }
} -result 803

test writelib-garbled-number {a delay that is not a number} -body {
    set dir [variant bad_number]
    edit [file join $dir typ_1p20V_25C sg13g2_inv_1.tsv] {out_edge rise slew_s 1.86e-11 \
        load_F 1e-15} {delay_s 1.1e-11x}
    lib {} $dir
} -returnCodes error -match glob -result {ALVOS-803: *sg13g2_inv_1.tsv:*: delay_s '1.1e-11x' is not a number*}

test writelib-garbled-edge {an out_edge that is neither rise nor fall} -body {
    set dir [variant bad_edge]
    edit [file join $dir typ_1p20V_25C sg13g2_inv_1.tsv] {out_edge rise slew_s 1.86e-11 \
        load_F 1e-15} {out_edge up}
    err_code { lib {} $dir }
} -result 803

test writelib-duplicate-record {two records of one point} -body {
    set dir [variant duplicate]
    set f [file join $dir typ_1p20V_25C sg13g2_inv_1.tsv]
    set lines [read_lines $f]
    write_lines $f [linsert $lines 1 [lindex $lines 1]]
    err_code { lib {} $dir }
} -result 803

test writelib-unplanned-state {a side state the planner does not give} -body {
    set dir [variant unplanned]
    edit [file join $dir typ_1p20V_25C sg13g2_a21oi_1.tsv] {pin B1 side_state A1=1,A2=0} \
        {side_state A1=1,A2=1}
    err_code { lib sg13g2_a21oi_1 $dir }
} -result 803

test writelib-unknown-option {an unknown option} -body {
    err_code { alvos::writelib::library -corner typ_1p20V_25C -cells {} -sweep x -grid kit }
} -result 801

test writelib-missing-option {an option left out} -body {
    err_code { alvos::writelib::write -corner typ_1p20V_25C -cells {} -sweep $cases }
} -result 801

# ---------------------------------------------------------------- write

test writelib-write-file {write puts the library in FILE, no .tmp left, none left out} -body {
    set out [file join $work out good.lib]
    set left [alvos::writelib::write -corner $corner -cells sg13g2_a21oi_1 -sweep $cases \
        -grids $grids -out $out]
    list $left [file exists $out] [glob -nocomplain -directory [file dirname $out] *.tmp] \
        [cell_names [alvos::liberty::read $out]]
} -result {{} 1 {} {sg13g2_inv_1 sg13g2_buf_1 sg13g2_a21oi_1}}

test writelib-write-left-out {write names the cell left out on stderr and returns it} -body {
    set dir [variant write_failed]
    edit [file join $dir typ_1p20V_25C sg13g2_a21oi_1.tsv] \
        {pin A1 out_edge fall slew_s 1.86e-11 load_F 1e-15} {delay_s - transition_s - \
        status unsettled}
    set out [file join $work out failed.lib]
    list [alvos::writelib::write -corner $corner -cells sg13g2_a21oi_1 -sweep $dir \
        -grids $grids -out $out] \
        [cell_names [alvos::liberty::read $out]]
} -errorOutput "sg13g2_a21oi_1 left out of [file join $work out failed.lib]:\n  A1->Y\
    A2=1,B1=0 fall slew 1.86e-11 s load 1e-15 F: unsettled\n" \
    -result {sg13g2_a21oi_1 {sg13g2_inv_1 sg13g2_buf_1}}

# inv_1's first point fails on a later sweep; write to the same file stops with 805
# and the good library written before stands under the name, byte for byte, with no
# temporary file beside it.
test writelib-failed-inv-keeps-good-file {a library without inv_1 leaves the good file} -body {
    set out [file join $work keep good.lib]
    alvos::writelib::write -corner $corner -cells sg13g2_a21oi_1 -sweep $cases \
        -grids $grids -out $out
    set before [read_text $out]
    set dir [variant inv_fails]
    edit [file join $dir typ_1p20V_25C sg13g2_inv_1.tsv] {slew_s 1.86e-11 load_F 1e-15} \
        {delay_s - transition_s - status {ngspice: transient stopped short: x}}
    set code [err_code { alvos::writelib::write -corner $corner -cells sg13g2_a21oi_1 \
        -sweep $dir -grids $grids -out $out }]
    list $code [expr {[read_text $out] eq $before}] \
        [glob -nocomplain -directory [file dirname $out] *.tmp]
} -result {805 1 {}}

# The mid corner's library: 1.35 V at the typical process and
# 25 C, a library the kit does not ship. The fixture records stand in for its sweep.
test writelib-mid-header {nom_voltage 1.35, nom_temperature 25, operating_conditions, name} -body {
    set dir [variant mid typ_1p35V_25C]
    set r [alvos::writelib::library -corner typ_1p35V_25C -cells {sg13g2_inv_1 sg13g2_buf_1} \
        -sweep $dir -grids [grids_at typ_1p35V_25C]]
    set text [alvos::liberty::write [dict get $r node]]
    list [regexp -line {^library \(alvos_typ_1p35V_25C\) \{$} $text] \
        [regexp -line {^\s*nom_voltage : 1\.35;$} $text] \
        [regexp -line {^\s*nom_temperature : 25;$} $text] \
        [regexp {operating_conditions \(alvos_typ_1p35V_25C\) \{\s*process : [^;]+;\s*temperature : 25;\s*voltage : 1\.35;} $text] \
        [regexp -line {^\s*default_operating_conditions : alvos_typ_1p35V_25C;$} $text] \
        [regexp {The kit ships no library at typ_1p35V_25C} $text] \
        [regexp {extrapolation} $text]
} -result {1 1 1 1 1 1 0}

# A library beyond the models' range says so in its comment.
test writelib-extrapolated-comment {126 C: named an extrapolation} -body {
    set dir [variant hot typ_1p20V_126C]
    set r [alvos::writelib::library -corner typ_1p20V_126C -cells {sg13g2_inv_1 sg13g2_buf_1} \
        -sweep $dir -grids [grids_at typ_1p20V_126C]]
    regexp {typ_1p20V_126C is an extrapolation beyond the model range: temperature 126 C} \
        [alvos::liberty::write [dict get $r node]]
} -result 1

# Records opened by the sweep's note lines read as before.
test writelib-records-with-notes {# lines before the field names are skipped} -body {
    set dir [variant notes]
    set f [file join $dir typ_1p20V_25C sg13g2_inv_1.tsv]
    write_lines $f [concat {{# alvos sweep records of sg13g2_inv_1 at typ_1p20V_25C}
        {# grid: x}} [read_lines $f]]
    dict size [alvos::records::arcs $dir typ_1p20V_25C sg13g2_inv_1]
} -result 1

test writelib-out-folder-fails {-out naming a folder fails with 804 before any writing} -body {
    set out [file join $work out-folder]
    file mkdir $out
    alvos::writelib::write -corner $corner -cells {} -sweep $cases -grids $grids -out $out
} -returnCodes error -match glob -result {ALVOS-804: -out */out-folder is a folder; give a Liberty file name, such as */out-folder/alvos_typ_1p20V_25C.lib}

test writelib-out-under-file-fails {-out under a file fails with 804} -body {
    set file [write_text [file join $work plain.txt] "a file\n"]
    alvos::writelib::write -corner $corner -cells {} -sweep $cases -grids $grids \
        -out [file join $file sub x.lib]
} -returnCodes error -match glob -result {ALVOS-804: -out */plain.txt/sub/x.lib lies under */plain.txt, which is a file; give a path in a folder}

# ---------------------------------------------------------------- the grid study's verdict

# A copy of the fixture's grids file with the lines of CELL edited by string map MAP.
proc grids_variant {name cell map} {
    file mkdir $::work
    set g [file join $::work $name.tsv]
    write_lines $g [lmap line [read_lines $::grids] {
        expr {[string match $cell\t* $line] ? [string map $map $line] : $line} }]
    return $g
}

test writelib-check-failed-left-out {an arc whose check round failed leaves its cell out, with the worst error} -body {
    set g [grids_variant failed_check sg13g2_a21oi_1 {pass\t- fail\tcell_rise\ 9.1%}]
    dict get [alvos::writelib::library -corner $corner -cells sg13g2_a21oi_1 -sweep $cases \
        -grids $g] left
} -result {{sg13g2_a21oi_1 {{A1->Y: failed the check round of the grid study (test fixture): cell_rise 9.1%} {A2->Y: failed the check round of the grid study (test fixture): cell_rise 9.1%} {B1->Y: failed the check round of the grid study (test fixture): cell_rise 9.1%}}}}

test writelib-other-grid-left-out {records swept on another grid than the studied one leave the cell out} -body {
    set g [grids_variant other_grid sg13g2_a21oi_1 {1e-15,4.68e-14 1e-15,2e-14,4.68e-14}]
    set left [dict get [alvos::writelib::library -corner $corner -cells sg13g2_a21oi_1 \
        -sweep $cases -grids $g] left]
    string match "*A1->Y: the records' grid (2 x 2) is not the studied one*(2 x 3)*" $left
} -result 1

test writelib-missing-grids-fails {} -body {
    alvos::writelib::library -corner $corner -cells {} -sweep $cases \
        -grids [file join $work none.tsv]
} -returnCodes error -match glob -result {ALVOS-1201: *missing*}

# ---------------------------------------------------------------- limits

# The fixture's grid ends at 0.0966 ns and 0.0468 pF: every output's max_capacitance and
# the library defaults are those values, in the kit's units.
test writelib-limits-from-grid {max_capacitance and the library defaults are the grid's ends} -body {
    set y [alvos::liberty::group [alvos::liberty::group $good cell sg13g2_inv_1] pin Y]
    list [alvos::liberty::attr $y max_capacitance] \
        [alvos::liberty::attr $good default_max_transition] \
        [alvos::liberty::attr $good default_max_capacitance]
} -result {0.0468 0.0966 0.0468}

# The least end over the cells, with the greater one first (buf_1 to 0.174 ns and 0.078 pF)
# and then second (inv_1 so): the defaults stay 0.0966 ns and 0.0468 pF either way, while
# the longer cell's own max_capacitance is its own 0.078 pF.
proc longer {cell} {
    set dir [variant longer_$cell]
    foreach kind {tsv power.tsv} {
        set f [file join $dir typ_1p20V_25C $cell.$kind]
        set lines [read_lines $f]
        foreach line [lrange $lines 1 end] {
            if {[string match *\t9.66e-11\t4.68e-14\t* $line]} {
                lappend lines [string map {9.66e-11 1.74e-10 4.68e-14 7.8e-14} $line]
                lappend lines [string map {4.68e-14 7.8e-14} $line]
                lappend lines [string map {9.66e-11 1.74e-10} $line]
            } elseif {[string match *\t9.66e-11\t1e-15\t* $line]} {
                lappend lines [string map {9.66e-11 1.74e-10} $line]
            } elseif {[string match *\t1.86e-11\t4.68e-14\t* $line]} {
                lappend lines [string map {4.68e-14 7.8e-14} $line]
            }
        }
        write_lines $f $lines
    }
    set g [grids_variant longer_$cell $cell {1.86e-11,9.66e-11 1.86e-11,9.66e-11,1.74e-10
        1e-15,4.68e-14 1e-15,4.68e-14,7.8e-14}]
    set n [dict get [alvos::writelib::library -corner $::corner -cells {} -sweep $dir \
        -grids $g] node]
    set out [expr {$cell eq "sg13g2_buf_1" ? "X" : "Y"}]
    list [alvos::liberty::attr [alvos::liberty::group [alvos::liberty::group $n cell $cell] \
        pin $out] max_capacitance] [alvos::liberty::attr $n default_max_transition] \
        [alvos::liberty::attr $n default_max_capacitance]
}

test writelib-limits-least-second {the greater grid written second} -body {
    longer sg13g2_buf_1
} -result {0.078 0.0966 0.0468}

test writelib-limits-least-first {the greater grid written first} -body {
    longer sg13g2_inv_1
} -result {0.078 0.0966 0.0468}

# OpenSTA reports a load past the characterised grid: inv_1 driving 0.1 pF against its
# max_capacitance of 0.0468 pF is short by 0.1 - 0.0468 = 0.0532 pF.
test writelib-sta-max-capacitance {OpenSTA flags a load past max_capacitance} -body {
    if {[auto_execok sta] eq ""} { error "sta (OpenSTA) is not on PATH; install it" }
    set out [file join $work out limits.lib]
    alvos::writelib::write -corner $corner -cells {} -sweep $cases -grids $grids -out $out
    set v [file join $work out top.v]
    write_lines $v [list "module top (a, y);" "input a;" "output y;" \
        "sg13g2_inv_1 u1 (.A(a), .Y(y));" "endmodule"]
    set script [file join $work out cap.tcl]
    write_lines $script [list "read_liberty {$out}" "read_verilog {$v}" "link_design top" \
        "set_load 0.1 \[get_ports y\]" "report_check_types -max_capacitance -violators -digits 4" exit]
    set log [exec sta -no_init -no_splash -exit $script 2>@1]
    list [regexp {0\.0468} $log] [regexp {0\.1000} $log] [regexp -- {-0\.0532} $log] \
        [regexp {VIOLATED} $log]
} -result {1 1 1 1}

# A check that cannot run fails: without sta on PATH this case fails.
test writelib-sta-reads {OpenSTA reads the written library without a warning} -body {
    if {[auto_execok sta] eq ""} { error "sta (OpenSTA) is not on PATH; install it" }
    set out [file join $work out sta.lib]
    alvos::writelib::write -corner $corner -cells sg13g2_a21oi_1 -sweep $cases -grids $grids \
        -out $out
    set script [file join $work out read.tcl]
    write_lines $script [list "read_liberty {$out}" \
        {puts "cells [llength [get_lib_cells */*]]"} exit]
    set log [exec sta -no_init -no_splash -exit $script 2>@1]
    list [regexp -nocase {warning|error} $log] [regexp -inline {cells \d+} $log]
} -result {0 {{cells 3}}}

file delete -force $work
finish
