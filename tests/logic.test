# ------------------------------------------------------------------------------
# logic.test: Liberty functions, side states and planned groups
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace path ::alvos::logic

# ---------------------------------------------------------------- parse and eval

test logic-parse-inv {kit function "!(A)"} {
    parse "!(A)"
} {not {var A}}

test logic-parse-a21o {kit function "((A1*A2)+B1)"} {
    parse "((A1*A2)+B1)"
} {or {and {var A1} {var A2}} {var B1}}

test logic-parse-xor {kit function "(A^B)"} {
    parse "(A^B)"
} {xor {var A} {var B}}

test logic-parse-a21oi {kit function "!((A1*A2)+B1)"} {
    parse "!((A1*A2)+B1)"
} {not {or {and {var A1} {var A2}} {var B1}}}

test logic-parse-juxtaposition {a space is AND, ' inverts the term before it} {
    parse "A B'"
} {and {var A} {not {var B}}}

test logic-parse-alt-operators {& and | spell AND and OR} {
    parse "A&B|C"
} {or {and {var A} {var B}} {var C}}

# Liberty Reference Manual, function attribute: inversion, then XOR, then AND, then OR.
test logic-parse-xor-over-and {^ binds tighter than *} {
    parse "A*B^C"
} {and {var A} {xor {var B} {var C}}}

test logic-parse-and-over-or {* binds tighter than +} {
    parse "A+B*C"
} {or {var A} {and {var B} {var C}}}

test logic-parse-constants {0 and 1} {
    parse "A*1+0"
} {or {and {var A} {const 1}} {const 0}}

test logic-parse-garbage-operator {two operators in a row fail, naming the column} -body {
    parse "A+*B"
} -returnCodes error -match glob -result {ALVOS-301: *"A+\*B" at column 3*}

test logic-parse-garbage-open {unbalanced ( fails} -body {
    parse "(A*B"
} -returnCodes error -match glob -result {ALVOS-301: *"(A\*B" at column 5*}

test logic-parse-garbage-close {unbalanced ) fails} -body {
    parse "A*B)"
} -returnCodes error -match glob -result {ALVOS-301: *"A\*B)" at column 4*}

test logic-parse-garbage-char {a character outside the grammar fails} -body {
    parse "A\$B"
} -returnCodes error -match glob -result {ALVOS-301: *column 2*}

test logic-parse-garbage-empty {an empty expression fails} -body {
    parse ""
} -returnCodes error -match glob -result {ALVOS-301: *column 1*}

test logic-parse-garbage-name {a name starting with a digit fails} -body {
    parse "1A"
} -returnCodes error -match glob -result {ALVOS-301: *'1A'*}

# Truth table over PINS
proc truth {expr pins} {
    set ast [parse $expr]
    set out {}
    foreach s [alvos::logic::Assignments $pins] { lappend out [alvos::logic::eval $ast $s] }
    return $out
}

test logic-eval-inv {!(A) over A = 0, 1} {
    truth "!(A)" A
} {1 0}

test logic-eval-xor {A^B over AB = 00 01 10 11} {
    truth "A^B" {A B}
} {0 1 1 0}

test logic-eval-a21o {(A1*A2)+B1 over A1 A2 B1 = 000 .. 111} {
    truth "(A1*A2)+B1" {A1 A2 B1}
} {0 1 0 1 0 1 1 1}

test logic-eval-a21oi {!((A1*A2)+B1) over A1 A2 B1 = 000 .. 111} {
    truth "!((A1*A2)+B1)" {A1 A2 B1}
} {1 0 1 0 1 0 0 0}

test logic-eval-missing-pin {a pin without a value fails} -body {
    alvos::logic::eval [parse "A*B"] {A 1}
} -returnCodes error -match glob -result {ALVOS-302: pin B has no value*}

test logic-eval-bad-value {a value other than 0/1 fails} -body {
    alvos::logic::eval [parse "A"] {A 2}
} -returnCodes error -match glob -result {ALVOS-302: pin A has value '2'*}

test logic-vars-sorted-unique {vars are sorted, each once} {
    vars [parse "(S*B)+(!S*A)+B"]
} {A B S}

test logic-support-redundant {a pin that only appears is no support} {
    support "A*!A+B"
} {B}

test logic-equivalent-kit-when {kit when "(A1 * !A2)" equals "A1&!A2"} {
    equivalent "(A1 * !A2)" "A1&!A2"
} 1

test logic-equivalent-xor {A^B equals its sum of products} {
    equivalent "A^B" "(A*!B)+(!A*B)"
} 1

test logic-equivalent-differ {A*B differs from A+B} {
    equivalent "A*B" "A+B"
} 0

test logic-equivalent-union-vars {A equals A*(B+!B) over A, B} {
    equivalent "A" "A*(B+!B)"
} 1

# ---------------------------------------------------------------- side states and sense

test logic-side-a21oi-B1 {B1 of a21oi is heard for A1 A2 = 00, 01, 10} {
    side_states "!((A1*A2)+B1)" B1 {A1 A2 B1}
} {{A1 0 A2 0} {A1 0 A2 1} {A1 1 A2 0}}

test logic-side-nand2-A {A of nand2 has one state, B = 1} {
    side_states "!(A*B)" A {A B}
} {{B 1}}

test logic-sense-nand2-A {A of nand2 under B = 1 is negative_unate} {
    state_sense "!(A*B)" A {B 1}
} negative_unate

test logic-sense-xor-both {A of xor: positive under B = 0, negative under B = 1} {
    list [state_sense "A^B" A {B 0}] [state_sense "A^B" A {B 1}]
} {positive_unate negative_unate}

test logic-sense-not-side-state {a state under which the output holds fails} -body {
    state_sense "!(A*B)" A {B 0}
} -returnCodes error -match glob -result {ALVOS-304: *no side state*}

test logic-side-pin-not-input {a related pin outside the inputs fails} -body {
    side_states "!(A*B)" C {A B}
} -returnCodes error -match glob -result {ALVOS-303: pin 'C' is not among*}

test logic-side-unknown-pin {a function naming a pin outside the inputs fails} -body {
    side_states "!(A*B)" A {A}
} -returnCodes error -match glob -result {ALVOS-303: *names pin B*}

test logic-side-bad-option {an unknown option fails} -body {
    side_states "!(A*B)" A {A B} -threestate B
} -returnCodes error -match glob -result {ALVOS-309: *unknown option '-threestate'*}

test logic-timing-sense-unate {equal senses give that sense} {
    timing_sense {negative_unate negative_unate}
} negative_unate

test logic-timing-sense-mixed {mixed senses give non_unate, in both orders} {
    list [timing_sense {positive_unate negative_unate}] \
        [timing_sense {negative_unate positive_unate}]
} {non_unate non_unate}

test logic-timing-sense-empty {no sense fails} -body {
    timing_sense {}
} -returnCodes error -match glob -result {ALVOS-305:*}

test logic-timing-sense-garbled {a word that is no sense fails} -body {
    timing_sense {positive}
} -returnCodes error -match glob -result {ALVOS-305:*}

test logic-when-two {two pins, kit style} {
    when {A1 1 A2 0} {A1 A2}
} {(A1 * !A2)}

test logic-when-one {one pin bare, kit style of xor2_1} {
    list [when {B 0} B] [when {B 1} B]
} {!B B}

test logic-when-missing {a pin without a value fails} -body {
    when {A1 1} {A1 A2}
} -returnCodes error -match glob -result {ALVOS-306:*A2*}

# ---------------------------------------------------------------- plan

# Planned groups of one related pin
proc plan_of {cell pin} {
    set out {}
    foreach g [plan $cell] {
        if {[dict get $g related_pin] eq $pin} {
            lappend out [list [dict get $g timing_type] [dict get $g timing_sense] \
                [dict get $g when] [dict get $g states]]
        }
    }
    return $out
}

set ebufn {inputs {A TE_B} outputs {Z {function "A" three_state "TE_B"}}}

test logic-ebufn-A-side {A -> Z only with TE_B = 0} {
    side_states "A" A {A TE_B} -three_state "TE_B"
} {{TE_B 0}}

test logic-ebufn-plan-A {A -> Z: one combinational group, state TE_B = 0} {
    plan_of $ebufn A
} {{combinational positive_unate {} {{TE_B 0}}}}

test logic-ebufn-plan-TE_B {TE_B: enable negative_unate, disable positive_unate} {
    plan_of $ebufn TE_B
} {{three_state_enable negative_unate {} {{A 0} {A 1}}} {three_state_disable positive_unate {} {{A 0} {A 1}}}}

test logic-plan-enable-high {three_state "!EN": EN rising enables} {
    lmap g [plan_of {inputs {A EN} outputs {Z {function "A" three_state "!EN"}}} EN] {
        lrange $g 0 1
    }
} {{three_state_enable positive_unate} {three_state_disable negative_unate}}

test logic-plan-mux2-S {S of mux2: default non_unate, then one when group per state} {
    plan_of {inputs {A0 A1 S} outputs {X {function "(!S*A0)+(S*A1)"}}} S
} {{combinational non_unate {} {{A0 0 A1 1} {A0 1 A1 0}}} {combinational positive_unate {(!A0 * A1)} {{A0 0 A1 1}}} {combinational negative_unate {(A0 * !A1)} {{A0 1 A1 0}}}}

test logic-plan-no-function {an output without function fails} -body {
    plan {inputs {A} outputs {Y {three_state ""}}}
} -returnCodes error -match glob -result {ALVOS-307: output Y has no function*}

test logic-plan-always-floats {an output that floats for every state fails} -body {
    plan {inputs {A} outputs {Z {function "A" three_state "1"}}}
} -returnCodes error -match glob -result {ALVOS-307: A -> Z*}

test logic-plan-unknown-pin {a function naming a pin outside the inputs fails} -body {
    plan {inputs {A} outputs {Y {function "A*B"}}}
} -returnCodes error -match glob -result {ALVOS-303: *names pin B*}

test logic-plan-garbled-cell {a cell description that is no dict fails} -body {
    plan {inputs}
} -returnCodes error -match glob -result {ALVOS-307:*}

# ---------------------------------------------------------------- slowest

test logic-slowest-first-larger {slowest 2.0 1.0} {
    slowest 2.0 1.0
} 2.0

test logic-slowest-second-larger {slowest 1.0 2.0} {
    slowest 1.0 2.0
} 2.0

test logic-slowest-garbled {a delay that is no number fails} -body {
    slowest 1.0 x
} -returnCodes error -match glob -result {ALVOS-308:*'x'*}

test logic-slowest-rows-both-orders {each table holds one larger element} {
    list [slowest_rows {{1.0 4.0} {5.0 6.0}} {{3.0 2.0} {5.0 6.0}}] \
        [slowest_rows {{3.0 2.0} {5.0 6.0}} {{1.0 4.0} {5.0 6.0}}]
} {{{3.0 4.0} {5.0 6.0}} {{3.0 4.0} {5.0 6.0}}}

test logic-slowest-rows-short-row {rows of different length fail} -body {
    slowest_rows {{1.0 2.0}} {{1.0}}
} -returnCodes error -match glob -result {ALVOS-308:*one shape*}

test logic-slowest-rows-row-count {tables of different row count fail} -body {
    slowest_rows {{1.0} {2.0}} {{1.0}}
} -returnCodes error -match glob -result {ALVOS-308:*2 rows against 1*}

# ---------------------------------------------------------------- planned against the kit

# Kit's timing groups
# A small scan of the cell's Liberty text reads them, so that this file does not lean on
# liberty.tcl. A timing group without timing_type is combinational.
set kit_lib [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
    sg13g2_stdcell_typ_1p20V_25C.lib]

proc kit_text {} {
    if {![info exists ::kit_text]} {
        set ch [open $::kit_lib]
        set ::kit_text [read $ch]
        close $ch
    }
    return $::kit_text
}

# Index of the closing brace
proc block_end {text open} {
    set depth 0
    set i $open
    while {[regexp -start $i -indices {[{}]} $text at]} {
        set i [lindex $at 0]
        if {[string index $text $i] eq "\{"} { incr depth } else { incr depth -1 }
        if {$depth == 0} { return $i }
        incr i
    }
    error "unbalanced braces from offset $open"
}

# Groups matching RE, as {name body}
# RE ends at the group's opening brace and captures the name.
proc groups_of {text re} {
    set out {}
    foreach {all name} [regexp -all -indices -inline $re $text] {
        set open [lindex $all 1]
        set body [string range $text $open [block_end $text $open]]
        lappend out [string range $text {*}$name] $body
    }
    return $out
}

proc attr {body name} {
    if {[regexp "\\m$name\\s*:\\s*\"?(\[^\";\]*)\"?\\s*;" $body -> value]} {
        return [string trim $value]
    }
    return ""
}

proc kit_cell {cell} {
    set text [kit_text]
    set at [string first "cell ($cell)" $text]
    if {$at < 0} { error "$cell not in $::kit_lib" }
    set open [string first "\{" $text $at]
    set body [string range $text $open [block_end $text $open]]
    set inputs {}
    set outputs {}
    set groups {}
    foreach {pin pbody} [groups_of $body {\mpin\s*\(\s*([A-Za-z0-9_]+)\s*\)\s*\{}] {
        switch -- [attr $pbody direction] {
            input { lappend inputs $pin }
            output {
                dict set outputs $pin [dict create function [attr $pbody function] \
                    three_state [attr $pbody three_state]]
                foreach {- tbody} [groups_of $pbody {\mtiming\s*\(()\s*\)\s*\{}] {
                    set rp [attr $tbody related_pin]
                    if {$rp eq ""} { error "$cell $pin: timing group without related_pin" }
                    set type [attr $tbody timing_type]
                    if {$type eq ""} { set type combinational }
                    lappend groups [list $rp $pin $type [attr $tbody when] \
                        [attr $tbody timing_sense]]
                }
            }
            default { error "$cell $pin: no direction read" }
        }
    }
    if {![llength $groups]} { error "$cell: no timing group read" }
    set leakage [lmap {- lbody} [groups_of $body {\mleakage_power\s*\(()\s*\)\s*\{}] {
        attr $lbody when }]
    list inputs $inputs outputs $outputs groups $groups leakage $leakage
}

proc same_when {w1 w2} {
    if {$w1 eq "" || $w2 eq ""} { return [expr {$w1 eq $w2}] }
    equivalent $w1 $w2
}

# Planned groups against the kit's
# The result lists the groups without a match on the other side, and is {} when equal.
proc plan_vs_kit {cell} {
    set k [kit_cell $cell]
    set planned [lmap g [plan [dict filter $k key inputs outputs]] {
        list [dict get $g related_pin] [dict get $g out] [dict get $g timing_type] \
            [dict get $g when]
    }]
    unmatched $planned [lmap kg [dict get $k groups] { lrange $kg 0 3 }] same_group
}

# Same pins, timing type and when
proc same_group {a b} {
    expr {[lrange $a 0 2] eq [lrange $b 0 2] && [same_when [lindex $a 3] [lindex $b 3]]}
}

# Planned items against the kit's, each matched once
# {planned P} for each of PLANNED and {kit K} for each of KIT left without a match by
# the command SAME, called with a kit item and a planned one.
proc unmatched {planned kit same} {
    set out {}
    foreach p $planned {
        set hit [lsearch -exact [lmap kg $kit { {*}$same $kg $p }] 1]
        if {$hit < 0} {
            lappend out [list planned $p]
        } else {
            set kit [lreplace $kit $hit $hit]
        }
    }
    foreach kg $kit { lappend out [list kit $kg] }
    return $out
}

# Planned timing_sense of each group against the kit's group of the same pins and when:
# {related_pin planned kit} for each group whose senses differ.
proc sense_vs_kit {cell} {
    set k [kit_cell $cell]
    set out {}
    foreach g [plan [dict filter $k key inputs outputs]] {
        foreach kg [dict get $k groups] {
            if {[lindex $kg 0] eq [dict get $g related_pin] && [lindex $kg 1] eq [dict get $g out]
                    && [same_when [lindex $kg 3] [dict get $g when]]
                    && [lindex $kg 4] ne [dict get $g timing_sense]} {
                lappend out [list [dict get $g related_pin] [dict get $g timing_sense] \
                    [lindex $kg 4]]
            }
        }
    }
    return $out
}

foreach cell {sg13g2_inv_1 sg13g2_buf_1 sg13g2_nand2_2 sg13g2_a21oi_1 sg13g2_mux2_1
        sg13g2_ebufn_2} {
    test logic-plan-kit-[string range $cell 7 end] "planned groups of $cell equal the kit's" {
        plan_vs_kit $cell
    } {}
}

# Leakage states against the kit's
# Each kit `when`, which may name the output ("A&!Y"), is read as the input assignments it
# holds; a planned state matches a kit group that holds it alone. The result lists the
# unmatched on each side, and is {} when equal.
proc leakage_vs_kit {cell} {
    set k [kit_cell $cell]
    set inputs [dict get $k inputs]
    set held {}
    foreach w [dict get $k leakage] {
        set ast [alvos::logic::parse $w]
        set in {}
        foreach s [alvos::logic::Assignments $inputs] {
            set values $s
            dict for {out o} [dict get $k outputs] {
                dict set values $out [alvos::logic::eval [alvos::logic::parse \
                    [dict get $o function]] $s]
            }
            if {[alvos::logic::eval $ast $values]} { lappend in $s }
        }
        lappend held [list $w $in]
    }
    set unmatched {}
    foreach s [alvos::sweep::leakage_states [dict create inputs $inputs]] {
        set hit [lsearch -exact -index 1 $held [list $s]]
        if {$hit < 0} {
            lappend unmatched [list planned [alvos::sweep::state_text $s $inputs]]
        } else {
            set held [lreplace $held $hit $hit]
        }
    }
    foreach h $held { lappend unmatched [list kit [lindex $h 0]] }
    return $unmatched
}

# The family of inverters, buffers, delay cells, NAND and NOR: the same groups and the
# same leakage states as the kit, but in nor3_2 (as in nor3_1), whose kit group "B&C" holds
# both values of A.
set family {sg13g2_inv_2 sg13g2_inv_4 sg13g2_inv_8 sg13g2_inv_16 sg13g2_buf_2 sg13g2_buf_4
    sg13g2_buf_16 sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1
    sg13g2_nand2b_1 sg13g2_nand2b_2 sg13g2_nand3_1 sg13g2_nand3b_1 sg13g2_nand4_1
    sg13g2_nor2_2 sg13g2_nor2b_1 sg13g2_nor2b_2 sg13g2_nor3_2 sg13g2_nor4_1 sg13g2_nor4_2}
set merged {{planned A=0,B=1,C=1} {planned A=1,B=1,C=1} {kit B&C}}
foreach cell $family {
    test logic-plan-kit-[string range $cell 7 end] "planned groups of $cell equal the kit's" {
        plan_vs_kit $cell
    } {}
}
# nand2b and nor2b drive Y from A_N (B_N) through an inner inverter: positive unate there,
# negative from the other inputs, as in the kit.
test logic-sense-nand2b {A_N->Y positive, B->Y negative} -body {
    list [lmap g [plan [dict filter [kit_cell sg13g2_nand2b_1] key inputs outputs]] {
        list [dict get $g related_pin] [dict get $g timing_sense] }] [sense_vs_kit sg13g2_nand2b_1]
} -result {{{A_N positive_unate} {B negative_unate}} {}}

test logic-sense-nor2b {A->Y negative, B_N->Y positive} -body {
    list [lmap g [plan [dict filter [kit_cell sg13g2_nor2b_1] key inputs outputs]] {
        list [dict get $g related_pin] [dict get $g timing_sense] }] [sense_vs_kit sg13g2_nor2b_1]
} -result {{{A negative_unate} {B_N positive_unate}} {}}

foreach cell $family {
    test logic-sense-kit-[string range $cell 7 end] "timing_sense of $cell as the kit's" {
        sense_vs_kit $cell
    } {}
}

foreach cell [list sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor3_1 {*}$family] {
    set expected [expr {$cell in {sg13g2_nor3_1 sg13g2_nor3_2} ? $merged : {}}]
    test logic-leakage-kit-[string range $cell 7 end] "leakage states of $cell against the kit's" {
        leakage_vs_kit $cell
    } $expected
}

# The AND, OR, XOR and mux2_2 family: the same groups, senses and leakage states as the kit.
set family2 {sg13g2_and2_1 sg13g2_and2_2 sg13g2_and3_1 sg13g2_and3_2 sg13g2_and4_1
    sg13g2_and4_2 sg13g2_or2_1 sg13g2_or2_2 sg13g2_or3_1 sg13g2_or3_2 sg13g2_or4_1
    sg13g2_or4_2 sg13g2_xor2_1 sg13g2_mux2_2}
foreach cell $family2 {
    test logic-plan-kit-[string range $cell 7 end] "planned groups of $cell equal the kit's" {
        plan_vs_kit $cell
    } {}
    test logic-sense-kit-[string range $cell 7 end] "timing_sense of $cell as the kit's" {
        sense_vs_kit $cell
    } {}
    test logic-leakage-kit-[string range $cell 7 end] "leakage states of $cell equal the kit's" {
        leakage_vs_kit $cell
    } {}
}

# Side states a `when` holds
# The states of PIN -> OUT under which WHEN is true; a kit `when` may name the constants
# of the state ("(A2 * !B1 * B2 * !C1)" in a221oi_1), a planned one names only the pins
# that vary. A when that names PIN itself fails: no side state sets it.
proc when_states {k pin out when} {
    set o [dict get $k outputs $out]
    set inputs [dict get $k inputs]
    if {$pin in [alvos::logic::support $when]} {
        error "when \"$when\" of $pin -> $out names $pin"
    }
    set ast [alvos::logic::parse $when]
    set held {}
    foreach s [side_states [dict get $o function] $pin $inputs \
            -three_state [dict get $o three_state]] {
        if {[alvos::logic::eval $ast [dict replace $s $pin 0]]} {
            lappend held [alvos::sweep::state_text $s $inputs]
        }
    }
    return $held
}

# Planned when groups against the kit's, by the side states each holds
# The result lists each group without a match as {side pin out timing_type states}, and
# is {} when both sides hold the same sets.
proc states_vs_kit {cell} {
    set k [kit_cell $cell]
    set kit {}
    foreach kg [dict get $k groups] {
        lassign $kg pin out type when
        if {$when eq ""} continue
        lappend kit [list $pin $out $type [when_states $k $pin $out $when]]
    }
    set planned {}
    foreach g [plan [dict filter $k key inputs outputs]] {
        if {[dict get $g when] eq ""} continue
        lappend planned [list [dict get $g related_pin] [dict get $g out] \
            [dict get $g timing_type] [when_states $k [dict get $g related_pin] \
            [dict get $g out] [dict get $g when]]]
    }
    lmap u [unmatched $planned $kit same_states] { list [lindex $u 0] {*}[lindex $u 1] }
}

proc same_states {a b} { expr {$a eq $b} }

test logic-when-states-constants {a221oi_1's kit when "(A2 * !B1 * B2 * !C1)" holds one A1 state} {
    when_states [kit_cell sg13g2_a221oi_1] A1 Y "(A2 * !B1 * B2 * !C1)"
} {A2=1,B1=0,B2=1,C1=0}

test logic-when-states-partial {a22oi_1's kit when "(A2 * B1)" on A1 holds the one state with B2=0} {
    when_states [kit_cell sg13g2_a22oi_1] A1 Y "(A2 * B1)"
} {A2=1,B1=1,B2=0}

test logic-states-vs-kit-equal {xor2_1's four states on each pin are the kit's} {
    states_vs_kit sg13g2_xor2_1
} {}

test logic-when-states-names-pin {a when that names its own related pin fails} -body {
    when_states [kit_cell sg13g2_a22oi_1] A1 Y "(A1 * B1)"
} -returnCodes error -result {when "(A1 * B1)" of A1 -> Y names A1}

test logic-when-states-garbled {a when that does not parse fails} -body {
    when_states [kit_cell sg13g2_a22oi_1] A1 Y "(A2 * * B1)"
} -returnCodes error -match glob -result {ALVOS-*}

# The AND-OR and OR-AND family
# The groups' senses and the leakage states but a221oi_1's equal the kit's; the when
# groups differ as listed, by the side states they hold. a221oi_1's A1, A2, B1 and B2
# groups hold the kit's states, spelled with the constants; a21oi_2 equals the kit.
set family3 {sg13g2_a21o_1 sg13g2_a21o_2 sg13g2_a21oi_2 sg13g2_o21ai_1 sg13g2_a22oi_1
    sg13g2_a221oi_1}
set a21o {{kit A1 X combinational A2=1,B1=0} {kit A2 X combinational A1=1,B1=0}}
set expected_states [dict create sg13g2_a21o_1 $a21o sg13g2_a21o_2 $a21o sg13g2_a21oi_2 {} \
    sg13g2_o21ai_1 {{planned B1 Y combinational A1=1,A2=0}
        {planned B1 Y combinational A1=1,A2=1}} \
    sg13g2_a22oi_1 {{planned A1 Y combinational A2=1,B1=0,B2=0}
        {planned A1 Y combinational A2=1,B1=0,B2=1}
        {planned A2 Y combinational A1=1,B1=0,B2=0}
        {planned A2 Y combinational A1=1,B1=0,B2=1}
        {planned B1 Y combinational A1=0,A2=0,B2=1}
        {planned B2 Y combinational A1=0,A2=0,B1=1}} \
    sg13g2_a221oi_1 {{planned C1 Y combinational A1=0,A2=1,B1=0,B2=1}
        {planned C1 Y combinational A1=0,A2=1,B1=1,B2=0}
        {planned C1 Y combinational A1=1,A2=0,B1=0,B2=1}
        {planned C1 Y combinational A1=1,A2=0,B1=1,B2=0}}]
# Six of a221oi_1's leakage states with C1=0 and Y=1 (2^5 = 32 planned,
# 27 kit groups): the kit holds them in one group.
set a221oi_leakage {{planned A1=0,A2=0,B1=0,B2=1,C1=0} {planned A1=0,A2=0,B1=1,B2=0,C1=0}
    {planned A1=0,A2=1,B1=0,B2=0,C1=0} {planned A1=0,A2=1,B1=0,B2=1,C1=0}
    {planned A1=1,A2=0,B1=0,B2=0,C1=0} {planned A1=1,A2=0,B1=0,B2=1,C1=0}
    {kit A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+!A1&!A2&B1&!B2&!C1+!A1&!B1&B2&!C1}}
foreach cell $family3 {
    test logic-states-kit-[string range $cell 7 end] "when groups of $cell against the kit's, by state" \
        {states_vs_kit $cell} [list {*}[dict get $expected_states $cell]]
    test logic-sense-kit-[string range $cell 7 end] "timing_sense of $cell as the kit's" {
        sense_vs_kit $cell
    } {}
    test logic-leakage-kit-[string range $cell 7 end] "leakage states of $cell against the kit's" \
        {leakage_vs_kit $cell} [list {*}[expr {$cell eq "sg13g2_a221oi_1" ? $a221oi_leakage : {}}]]
}

# mux4_1
# X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0). The data pins' groups, the senses and the
# leakage states equal the kit's. S0 and S1 differ: the planner writes one group a side
# state, 16 on each (the two data pins the select chooses between differ, the other two
# and the other select take any value: 2 x 2 x 4 = 16); the kit writes four of three pins
# ("(!A0 * A1 * !S1)"), each holding the four planned states that differ only in the two
# data pins the arc does not pass.
proc select_groups {cell pin} {
    set planned {}
    set kit {}
    foreach u [states_vs_kit $cell] {
        lassign $u side p out type states
        if {$p ne $pin} continue
        if {$side eq "planned"} { lappend planned {*}$states } else { lappend kit $states }
    }
    # pins that vary within each kit group
    set free {}
    foreach g $kit {
        set vary {}
        foreach s $g {
            foreach pair [split $s ,] {
                lassign [split $pair =] n v
                dict lappend values $n $v
            }
        }
        dict for {n vs} $values { if {[llength [lsort -unique $vs]] > 1} { lappend vary $n } }
        unset values
        lappend free $vary
    }
    list [llength $planned] [llength $kit] [lsort -unique $free] \
        [expr {[lsort $planned] eq [lsort [concat {*}$kit]] ? "same states" : "states differ"}]
}

test logic-states-kit-mux4_1-data {mux4_1's data pins' when groups equal the kit's} {
    lmap u [states_vs_kit sg13g2_mux4_1] {
        expr {[lindex $u 1] in {S0 S1} ? [continue] : $u}
    }
} {}

test logic-states-kit-mux4_1-S0 {S0: 16 planned states, the kit's 4 groups hold them four each} {
    select_groups sg13g2_mux4_1 S0
} {16 4 {{A0 A1} {A2 A3}} {same states}}

test logic-states-kit-mux4_1-S1 {S1: 16 planned states, the kit's 4 groups hold them four each} {
    select_groups sg13g2_mux4_1 S1
} {16 4 {{A0 A2} {A1 A3}} {same states}}

test logic-sense-kit-mux4_1 {timing_sense of mux4_1 as the kit's} {
    sense_vs_kit sg13g2_mux4_1
} {}

test logic-leakage-kit-mux4_1 {leakage states of mux4_1 equal the kit's} {
    leakage_vs_kit sg13g2_mux4_1
} {}

test logic-kit-scan-a21oi {the scan reads the kit's B1 when groups of a21oi_1} {
    lsort [lmap g [dict get [kit_cell sg13g2_a21oi_1] groups] {
        if {[lindex $g 0] ne "B1"} continue
        lindex $g 3
    }]
} {{} {(!A1 * !A2)} {(!A1 * A2)} {(A1 * !A2)}}

finish
