# ------------------------------------------------------------------------------
# kit.test: the kit's corners, cells and header
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Expected values are numbers of the installed kit

proc corner_row {c} {
    list [dict get $c name] [dict get $c process] [dict get $c vdd] [dict get $c temp]
}

test kit-nokit {a kit that is not installed fails with 401 and names the one ALVOS reads} -body {
    alvos::kit::check nokit
} -returnCodes error -match glob -result {ALVOS-401: kit 'nokit' is not on this machine*ihp-sg13g2*}

test kit-nokit-code {the error code is 401} {
    err_code { alvos::kit::check nokit }
} 401

test kit-check-ihp {the installed kit passes} {
    alvos::kit::check ihp-sg13g2
} ihp-sg13g2

# Six Liberty files. Process from the library name (typ -> tt, slow -> ss, fast -> ff),
# supply and temperature from operating_conditions.
test kit-corners-shipped {six corners with their process, supply and temperature} -body {
    lsort -index 0 [lmap c [alvos::kit::corners] { corner_row $c }]
} -result {{fast_1p32V_m40C ff 1.32 -40} {fast_1p65V_m40C ff 1.65 -40} {slow_1p08V_125C ss 1.08 125} {slow_1p35V_125C ss 1.35 125} {typ_1p20V_25C tt 1.2 25} {typ_1p50V_25C tt 1.5 25}}

test kit-corner-slow {slow_1p08V_125C is ss at 1.08 V and 125 C, shipped} -body {
    set c [alvos::kit::corner slow_1p08V_125C]
    list {*}[corner_row $c] [dict get $c shipped] [file tail [dict get $c lib]]
} -result {slow_1p08V_125C ss 1.08 125 1 sg13g2_stdcell_slow_1p08V_125C.lib}

# (1.2 + 1.5) / 2 = 1.35 V at tt, 25 C. The kit ships 1.35 V only as slow at 125 C.
test kit-corner-mid {mid is the midpoint of the two typical supplies} -body {
    set c [alvos::kit::corner mid]
    list {*}[corner_row $c] [dict get $c shipped]
} -result {typ_1p35V_25C tt 1.35 25.0 0}

# 1.197 - 1.196 = 1 mV apart, so two names. 1.20 is a whole 10 mV.
test kit-corner-name-1mV-apart {supplies 1 mV apart get different names} -body {
    lmap v {1.196 1.197 1.20} { alvos::kit::corner_name tt $v 25 }
} -result {typ_1p196V_25C typ_1p197V_25C typ_1p20V_25C}

test kit-corner-name-round-trip {a name with 1 mV digits reads back to its supply} -body {
    corner_row [alvos::kit::corner typ_1p196V_25C]
} -result {typ_1p196V_25C tt 1.196 25.0}

# Resolution 0.1 mV: 1.1961 V is on it, 1.19605 V is 0.05 mV below it.
test kit-corner-name-0p1mV {a supply at the 0.1 mV resolution keeps four digits} {
    alvos::kit::corner_name tt 1.1961 25
} typ_1p1961V_25C

test kit-corner-name-below-0p1mV {a supply with digits below 0.1 mV fails with 404} -body {
    alvos::kit::corner_name tt 1.19605 25
} -returnCodes error -match glob -result {ALVOS-404: supply 1.19605 V has digits below 0.1 mV*}

test kit-corner-unknown {a name that is neither shipped nor of the form fails with 402} {
    err_code { alvos::kit::corner nominal }
} 402

test kit-a21oi-pins {a21oi_1: inputs A1 A2 B1 and Y = !((A1*A2)+B1)} -body {
    set c [alvos::kit::cell sg13g2_a21oi_1]
    list [dict get $c inputs] [dict get $c outputs Y function] [dict get $c outputs Y three_state]
} -result {{A1 A2 B1} !((A1*A2)+B1) {}}

# LEF MACRO sg13g2_a21oi_1: SIZE 2.4 BY 3.78, 2.4 * 3.78 = 9.072 um^2.
test kit-a21oi-area {area from the LEF SIZE} -body {
    format %.6f [dict get [alvos::kit::cell sg13g2_a21oi_1] area]
} -result 9.072000

# B1 drives Y when A1*A2 = 0: three side states, each a when group, and a default group.
test kit-a21oi-b1-groups {B1 has a default group and three when groups} -body {
    set c [alvos::kit::cell sg13g2_a21oi_1]
    lsort [lmap g [dict get $c groups] {
        if {[dict get $g related_pin] ne "B1"} continue
        dict get $g when
    }]
} -result {{} {(!A1 * !A2)} {(!A1 * A2)} {(A1 * !A2)}}

# Kit index values in SI: 0.0186 ns * 1e-9 = 1.86e-11 s, 0.3 pF * 1e-12 = 3e-13 F.
test kit-a21oi-grid {each group's own grid, in s and F} -body {
    set g [lindex [dict get [alvos::kit::cell sg13g2_a21oi_1] groups] 0]
    list [llength [dict get $g index_1]] [lindex [dict get $g index_1] 0] \
        [llength [dict get $g index_2]] [lindex [dict get $g index_2] end]
} -result {7 1.86e-11 7 3e-13}

test kit-nand2-ports {port order of the SPICE subcircuit} {
    alvos::kit::ports sg13g2_nand2_2
} {Y A B VDD VSS}

# Thresholds 50 / 100 = 0.5, 20 / 100 = 0.2, 80 / 100 = 0.8, derate 1, time_unit "1ns" =
# 1e-9 s, capacitive_load_unit (1, pf) = 1e-12 F.
test kit-header-typ {thresholds and units of typ_1p20V_25C} -body {
    set h [alvos::kit::header [alvos::kit::corner typ_1p20V_25C]]
    lmap a {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
        output_threshold_pct_fall slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
        slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall
        slew_derate_from_library time_unit_s cap_unit_F vdd temp} {
        format %g [dict get $h $a]
    }
} -result {0.5 0.5 0.5 0.5 0.2 0.8 0.2 0.8 1 1e-09 1e-12 1.2 25}

test kit-cell-unknown {an unknown cell fails with 403} -body {
    alvos::kit::cell sg13g2_nocell
} -returnCodes error -match glob -result {ALVOS-403: cell sg13g2_nocell is not in the kit's*}

# ---------------------------------------------------------------- cells the sweep cannot do

# dfrbp_1 used to stop with 303 on its internal pin IQ, and tiehi with a 307 that named no
# cell.
test kit-sequential-cell-named {a flip-flop is named sequential, out of scope} -body {
    alvos::logic::plan [alvos::kit::cell sg13g2_dfrbp_1]
} -returnCodes error -result {ALVOS-310: sg13g2_dfrbp_1 is sequential (it has a ff group); ALVOS characterises combinational cells only: leave it out}

test kit-tie-cell-named {a tie cell is named as having no timing arc} -body {
    alvos::logic::plan [alvos::kit::cell sg13g2_tiehi]
} -returnCodes error -result {ALVOS-311: sg13g2_tiehi has no input pin and so no timing arc (a tie, fill or decap cell); there is nothing to characterise: leave it out}

# ---------------------------------------------------------------- header ranges

# Check of a patched typical header
proc thresholds {entries} {
    set h [dict merge [alvos::kit::header [alvos::kit::corner typ_1p20V_25C]] $entries]
    set code [err_code { alvos::kit::CheckThresholds $h kit.lib }]
    expr {[string match "no error*" $code] ? "ok" : $code}
}

test kit-threshold-500-fails {a threshold of 500 % is refused} {
    thresholds {input_threshold_pct_rise 5.0}
} 405

test kit-threshold-just-inside {0.1 % and 99.9 % are percentages} {
    list [thresholds {slew_lower_threshold_pct_rise 0.001}] \
        [thresholds {slew_upper_threshold_pct_fall 0.999}]
} {ok ok}

test kit-threshold-at-ends-fails {0 % and 100 % are no thresholds} {
    list [thresholds {slew_lower_threshold_pct_rise 0.0}] \
        [thresholds {output_threshold_pct_fall 1.0}]
} {405 405}

test kit-slew-thresholds-swapped-fails {a lower slew threshold at or over its upper one} {
    list [thresholds {slew_lower_threshold_pct_fall 0.8 slew_upper_threshold_pct_fall 0.2}] \
        [thresholds {slew_lower_threshold_pct_rise 0.5 slew_upper_threshold_pct_rise 0.5}] \
        [thresholds {slew_lower_threshold_pct_rise 0.49 slew_upper_threshold_pct_rise 0.5}]
} {405 405 ok}

test kit-derate-range {derate 1 and 0.01 are taken; 1.01 and 0 are not} {
    list [thresholds {slew_derate_from_library 1.0}] [thresholds {slew_derate_from_library 0.01}] \
        [thresholds {slew_derate_from_library 1.01}] [thresholds {slew_derate_from_library 0.0}]
} {ok ok 405 405}

test kit-area-unknown {a cell without a LEF MACRO fails with 403} {
    err_code { alvos::kit::area sg13g2_nocell }
} 403

# ---------------------------------------------------------------- corner sets

proc names {cs} { lmap c $cs { dict get $c name } }

# -corners shipped -temp {-40 27 125}: the six shipped, then each shipped process and
# supply at the three temperatures, 6 x 3 = 18, less the four the kit ships
# (fast_1p32V_m40C, fast_1p65V_m40C, slow_1p08V_125C, slow_1p35V_125C), 6 + 18 - 4 = 20.
test kit-corner-set-brief-line {twenty distinct corners, the shipped ones once} {
    names [alvos::kit::corner_set shipped {-40 27 125}]
} {fast_1p32V_m40C fast_1p65V_m40C slow_1p08V_125C slow_1p35V_125C typ_1p20V_25C typ_1p50V_25C fast_1p32V_27C fast_1p32V_125C fast_1p65V_27C fast_1p65V_125C slow_1p08V_m40C slow_1p08V_27C slow_1p35V_m40C slow_1p35V_27C typ_1p20V_m40C typ_1p20V_27C typ_1p20V_125C typ_1p50V_m40C typ_1p50V_27C typ_1p50V_125C}

test kit-corner-set-once {a corner named twice and made again by -temp is one corner} {
    names [alvos::kit::corner_set {typ_1p20V_25C typ_1p20V_25C} {25 -40}]
} {typ_1p20V_25C typ_1p20V_m40C}

test kit-corner-set-mid {mid is typ_1p35V_25C, (1.2 + 1.5) / 2 = 1.35 V} {
    set c [lindex [alvos::kit::corner_set mid] 0]
    list [dict get $c name] [dict get $c process] [dict get $c vdd] [dict get $c temp] \
        [dict get $c shipped]
} {typ_1p35V_25C tt 1.35 25.0 0}

test kit-corner-set-temp-garbled-fails {} {
    err_code { alvos::kit::corner_set shipped {-40 warm} }
} 404

test kit-corner-set-empty-fails {} {
    err_code { alvos::kit::corner_set {} {25} }
} 402

test kit-corner-set-nokit-name-fails {a name of no process word} {
    err_code { alvos::kit::corner_set nokit_1p20V_25C }
} 402

# Model range limits (SG13G2 Process Specification, sections 1.2 and 2.1)
proc flagged {process vdd temp} {
    expr {[alvos::kit::extrapolation [alvos::kit::make $process $vdd $temp]] ne ""}
}
test kit-extrapolation-temperature-limits {125 and -40 C not flagged; 126 and -41 C flagged} {
    list [flagged tt 1.2 125] [flagged tt 1.2 126] [flagged tt 1.2 -40] [flagged tt 1.2 -41]
} {0 1 0 1}

test kit-extrapolation-supply-limit {1.65 V not flagged; 1.66 V flagged} {
    list [flagged ff 1.65 -40] [flagged ff 1.66 -40]
} {0 1}

test kit-extrapolation-says-why {both limits named with their source} {
    alvos::kit::extrapolation [alvos::kit::make ss 1.7 150]
} {extrapolation beyond the model range: temperature 150 C is outside the models' -40 to 125 C (SG13G2 Process Specification, section 1.2); supply 1.7 V is over the LV devices' 1.65 V (SG13G2 Process Specification, section 2.1)}

# ---------------------------------------------------------------- middle point

test kit-middle-is-fourth-of-seven {inv_1 A->Y: index_1 0.3294 ns, index_2 0.0648 pF, as the kit's Liberty holds} -body {
    set kc [alvos::kit::cell sg13g2_inv_1]
    alvos::kit::middle [alvos::sweep::kit_grid $kc A Y] sg13g2_inv_1 A Y
} -result {3.294e-10 6.48e-14}

test kit-middle-grid-of-six-fails {six index_1 values have no fourth of seven} -body {
    err_code { alvos::kit::middle {{1 2 3 4 5 6} {1 2 3 4 5 6 7}} c A Y }
} -result 406

test kit-middle-grid-of-eight-fails {eight index_2 values have no fourth of seven} -body {
    err_code { alvos::kit::middle {{1 2 3 4 5 6 7} {1 2 3 4 5 6 7 8}} c A Y }
} -result 406

finish
