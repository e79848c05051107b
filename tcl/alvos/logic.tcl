# ------------------------------------------------------------------------------
# logic.tcl: Liberty functions, side states and planned timing groups
# ------------------------------------------------------------------------------
# Precedence follows the Liberty Reference Manual, function attribute: "left to right, with
# inversion performed first, then XOR, then AND, then OR". The operators, tightest first:
#   NOT   ! prefix or ' postfix
#   XOR   ^
#   AND   *, & or juxtaposition
#   OR    + or |
# "A*B^C" is A*(B^C), and every binary operator groups from the left. Operands are the
# constants 0 and 1 and pin names [A-Za-z_][A-Za-z0-9_]*.
# A tree is a nested list: {var A}, {const 0}, {not X}, {and X Y}, {or X Y}, {xor X Y}. A
# state is a dict pin -> 0/1.

namespace eval alvos::logic {
    variable asts [dict create]
}

# ---------------------------------------------------------------- parse

proc alvos::logic::parse {expr} {
    set toks [Tokens $expr]
    set i 0
    set ast [ParseOr $expr $toks i]
    if {[lindex $toks $i 0] ne "end"} { Fail $expr [lindex $toks $i] }
    return $ast
}

# Parse cache
# Each expression string is parsed once, because plan and side_states evaluate the same
# few strings many times.
proc alvos::logic::Ast {expr} {
    variable asts
    if {![dict exists $asts $expr]} { dict set asts $expr [parse $expr] }
    return [dict get $asts $expr]
}

# Tokens {kind text position}
proc alvos::logic::Tokens {expr} {
    set toks {}
    set n [string length $expr]
    set p 0
    while {$p < $n} {
        set c [string index $expr $p]
        if {[string is space $c]} { incr p; continue }
        if {$c in {! ' * & + | ^ ( )}} {
            lappend toks [list $c $c $p]
            incr p
            continue
        }
        if {![regexp -start $p {\A[A-Za-z0-9_]+} $expr word]} {
            Fail $expr [list bad $c $p]
        }
        if {$word in {0 1}} {
            lappend toks [list const $word $p]
        } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $word]} {
            lappend toks [list name $word $p]
        } else {
            Fail $expr [list bad $word $p]
        }
        incr p [string length $word]
    }
    lappend toks [list end "end of expression" $n]
    return $toks
}

# Parse error at a token
proc alvos::logic::Fail {expr tok} {
    lassign $tok kind text pos
    alvos::err::raise 301 "cannot parse Liberty expression \"$expr\" at column\
        [expr {$pos + 1}] ('$text'); write it with ! ' * & + | ^ ( ) 0 1 and pin names"
}

proc alvos::logic::ParseOr {expr toks iVar} {
    upvar 1 $iVar i
    set left [ParseAnd $expr $toks i]
    while {[lindex $toks $i 0] in {+ |}} {
        incr i
        set left [list or $left [ParseAnd $expr $toks i]]
    }
    return $left
}

# AND, juxtaposition included
# A term that starts right after a term joins it by AND.
proc alvos::logic::ParseAnd {expr toks iVar} {
    upvar 1 $iVar i
    set left [ParseXor $expr $toks i]
    while 1 {
        set kind [lindex $toks $i 0]
        if {$kind in {* &}} {
            incr i
        } elseif {$kind ni {name const ! (}} {
            break
        }
        set left [list and $left [ParseXor $expr $toks i]]
    }
    return $left
}

proc alvos::logic::ParseXor {expr toks iVar} {
    upvar 1 $iVar i
    set left [ParseUnary $expr $toks i]
    while {[lindex $toks $i 0] eq "^"} {
        incr i
        set left [list xor $left [ParseUnary $expr $toks i]]
    }
    return $left
}

proc alvos::logic::ParseUnary {expr toks iVar} {
    upvar 1 $iVar i
    if {[lindex $toks $i 0] eq "!"} {
        incr i
        return [list not [ParseUnary $expr $toks i]]
    }
    set tok [lindex $toks $i]
    switch -- [lindex $tok 0] {
        name  { incr i; set ast [list var [lindex $tok 1]] }
        const { incr i; set ast [list const [lindex $tok 1]] }
        ( {
            incr i
            set ast [ParseOr $expr $toks i]
            if {[lindex $toks $i 0] ne ")"} { Fail $expr [lindex $toks $i] }
            incr i
        }
        default { Fail $expr $tok }
    }
    while {[lindex $toks $i 0] eq "'"} {
        incr i
        set ast [list not $ast]
    }
    return $ast
}

# ---------------------------------------------------------------- evaluate

# Value under a state
proc alvos::logic::eval {ast values} {
    dict for {pin v} $values {
        if {$v ni {0 1}} {
            alvos::err::raise 302 "pin $pin has value '$v'; give each pin 0 or 1"
        }
    }
    return [Value $ast $values]
}

proc alvos::logic::Value {ast values} {
    switch -- [lindex $ast 0] {
        var {
            set pin [lindex $ast 1]
            if {![dict exists $values $pin]} {
                alvos::err::raise 302 "pin $pin has no value in {$values}; give every pin\
                    of the expression 0 or 1"
            }
            return [dict get $values $pin]
        }
        const { return [lindex $ast 1] }
        not   { return [expr {![Value [lindex $ast 1] $values]}] }
        and   { return [expr {[Value [lindex $ast 1] $values] && [Value [lindex $ast 2] $values]}] }
        or    { return [expr {[Value [lindex $ast 1] $values] || [Value [lindex $ast 2] $values]}] }
        xor   { return [expr {[Value [lindex $ast 1] $values] ^ [Value [lindex $ast 2] $values]}] }
        default {
            alvos::err::raise 302 "'$ast' is no expression tree; build it with alvos::logic::parse"
        }
    }
}

# Pins named in a tree
proc alvos::logic::vars {ast} {
    switch -- [lindex $ast 0] {
        var   { return [list [lindex $ast 1]] }
        const { return {} }
        not   { return [vars [lindex $ast 1]] }
        and - or - xor {
            return [lsort -unique [concat [vars [lindex $ast 1]] [vars [lindex $ast 2]]]]
        }
        default {
            alvos::err::raise 302 "'$ast' is no expression tree; build it with alvos::logic::parse"
        }
    }
}

# Assignments in binary order
# The first pin is the most significant bit, and all zeros come first.
proc alvos::logic::Assignments {pins} {
    set n [llength $pins]
    set out {}
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set s [dict create]
        set bit [expr {$n - 1}]
        foreach pin $pins {
            dict set s $pin [expr {($k >> $bit) & 1}]
            incr bit -1
        }
        lappend out $s
    }
    return $out
}

# Pins the function depends on
# A pin that only appears, as A in "A*!A+B", is not one.
proc alvos::logic::support {expr} {
    set ast [Ast $expr]
    set names [vars $ast]
    set out {}
    foreach pin $names {
        set rest [lsearch -all -inline -exact -not $names $pin]
        foreach s [Assignments $rest] {
            if {[Value $ast [dict replace $s $pin 0]] != [Value $ast [dict replace $s $pin 1]]} {
                lappend out $pin
                break
            }
        }
    }
    return $out
}

# Equal truth tables
proc alvos::logic::equivalent {e1 e2} {
    set a1 [Ast $e1]
    set a2 [Ast $e2]
    foreach s [Assignments [lsort -unique [concat [vars $a1] [vars $a2]]]] {
        if {[Value $a1 $s] != [Value $a2 $s]} { return 0 }
    }
    return 1
}

# ---------------------------------------------------------------- side states and sense

# Dict value or default
proc alvos::logic::Opt {d key default} {
    if {[dict exists $d $key]} { return [dict get $d $key] }
    return $default
}

# Even-length list
proc alvos::logic::IsDict {x} {
    expr {[string is list $x] && [llength $x] % 2 == 0}
}

# Pins against the inputs
proc alvos::logic::CheckPins {func pin inputs {three_state ""}} {
    if {[llength [lsort -unique $inputs]] != [llength $inputs] || ![llength $inputs]} {
        alvos::err::raise 303 "inputs '$inputs' must be a list of distinct pin names"
    }
    if {$pin ni $inputs} {
        alvos::err::raise 303 "pin '$pin' is not among the inputs {$inputs}"
    }
    foreach expr [list $func $three_state] {
        if {$expr eq ""} continue
        foreach name [vars [Ast $expr]] {
            if {$name ni $inputs} {
                alvos::err::raise 303 "\"$expr\" names pin $name, not among the inputs\
                    {$inputs}; give every input pin of the cell"
            }
        }
    }
}

# Side states of a pin
proc alvos::logic::side_states {func pin inputs args} {
    set three_state [dict get [alvos::args::parse 309 side_states $args {-three_state ""}] -three_state]
    CheckPins $func $pin $inputs $three_state
    set f [Ast $func]
    set others [lsearch -all -inline -exact -not $inputs $pin]
    set states {}
    foreach s [Assignments $others] {
        set s0 [dict replace $s $pin 0]
        set s1 [dict replace $s $pin 1]
        if {[Value $f $s0] == [Value $f $s1]} continue
        # A floating output follows nothing and is no side state.
        if {$three_state ne ""} {
            set t [Ast $three_state]
            if {[Value $t $s0] || [Value $t $s1]} continue
        }
        lappend states $s
    }
    return $states
}

# Sense under one side state
proc alvos::logic::state_sense {func pin state} {
    if {[dict exists $state $pin]} {
        alvos::err::raise 304 "side state {$state} holds the related pin $pin; give the other\
            inputs only"
    }
    set f [Ast $func]
    set v0 [eval $f [dict replace $state $pin 0]]
    set v1 [eval $f [dict replace $state $pin 1]]
    if {$v0 == $v1} {
        alvos::err::raise 304 "\"$func\" does not follow $pin under {$state}; that is no\
            side state"
    }
    return [expr {$v1 ? "positive_unate" : "negative_unate"}]
}

# Sense over all side states
proc alvos::logic::timing_sense {senses} {
    if {![llength $senses]} {
        alvos::err::raise 305 "no senses given; a timing group needs at least one side state"
    }
    foreach s $senses {
        if {$s ni {positive_unate negative_unate non_unate}} {
            alvos::err::raise 305 "'$s' is no timing_sense; use positive_unate,\
                negative_unate or non_unate"
        }
    }
    if {[llength [lsort -unique $senses]] == 1} { return [lindex $senses 0] }
    return non_unate
}

# when condition in the kit's style
# One pin is written bare ("B", "!B") and several in parentheses joined by " * "
# ("(A1 * !A2)"), as in sg13g2_xor2_1 and sg13g2_a21oi_1 of the kit's Liberty.
proc alvos::logic::when {state vars} {
    if {![llength $vars]} {
        alvos::err::raise 306 "a when condition needs at least one pin"
    }
    set terms {}
    foreach v $vars {
        if {![dict exists $state $v] || [dict get $state $v] ni {0 1}} {
            alvos::err::raise 306 "state {$state} gives no 0/1 value for $v"
        }
        lappend terms [expr {[dict get $state $v] ? $v : "!$v"}]
    }
    if {[llength $terms] == 1} { return [lindex $terms 0] }
    return "([join $terms { * }])"
}

# ---------------------------------------------------------------- planned timing groups

# Pins of the when conditions
# An input other than PIN counts if flipping it changes the class of some assignment, the
# class being "none", "positive" or "negative". In sg13g2_mux2_1, A1 does not count for
# A0 (with S = 0 the output follows A0 whatever A1 is), while B counts for A of
# sg13g2_xor2_1 (it flips the sense) and A1, A2 count for B1 of sg13g2_a21oi_1 (they
# decide whether B1 is heard). Only pins of the function's own support can count.
proc alvos::logic::WhenPins {func pin inputs} {
    set f [Ast $func]
    set sup [support $func]
    set names [vars $f]
    set others {}
    foreach p $inputs {
        if {$p ne $pin && $p in $names} { lappend others $p }
    }
    set out {}
    foreach x $others {
        if {$x ni $sup} continue
        set rest [lsearch -all -inline -exact -not $others $x]
        foreach s [Assignments $rest] {
            set c0 [Class $f $pin [dict replace $s $x 0]]
            set c1 [Class $f $pin [dict replace $s $x 1]]
            if {$c0 ne $c1} { lappend out $x; break }
        }
    }
    return $out
}

# Class of an assignment
proc alvos::logic::Class {f pin s} {
    set v0 [Value $f [dict replace $s $pin 0]]
    set v1 [Value $f [dict replace $s $pin 1]]
    if {$v0 == $v1} { return none }
    return [expr {$v1 ? "positive" : "negative"}]
}

# Timing group record
proc alvos::logic::Group {pin out type sense when states} {
    dict create related_pin $pin out $out timing_type $type timing_sense $sense \
        when $when states $states
}

# Timing groups of a cell
# Groups come per output and per related pin in inputs order, the default group first,
# then the `when` groups, then the three-state groups.
proc alvos::logic::plan {cell} {
    # Cell description
    foreach key {inputs outputs} {
        if {![IsDict $cell] || ![dict exists $cell $key]} {
            alvos::err::raise 307 "cell description has no '$key'; give\
                {inputs {A ...} outputs {Y {function F three_state T}}}"
        }
    }

    # Cells with no arc to plan
    # The kit's own cells are named by what they are, where the planner would stop on an
    # internal pin (IQ of a flip-flop) or on a missing input.
    set name [Opt $cell name "the cell"]
    set sequential [Opt $cell sequential {}]
    if {[llength $sequential]} {
        alvos::err::raise 310 "$name is sequential (it has a [join $sequential {, }] group);\
            ALVOS characterises combinational cells only: leave it out"
    }
    set inputs [dict get $cell inputs]
    if {![llength $inputs] && [dict exists $cell name]} {
        alvos::err::raise 311 "$name has no input pin and so no timing arc (a tie, fill or\
            decap cell); there is nothing to characterise: leave it out"
    }

    set groups {}
    dict for {out spec} [dict get $cell outputs] {
        # Output function
        if {![IsDict $spec] || ![dict exists $spec function]
                || [dict get $spec function] eq ""} {
            alvos::err::raise 307 "output $out has no function; give {function F three_state T}"
        }
        set func [dict get $spec function]
        set three_state [Opt $spec three_state ""]
        if {![llength $inputs]} {
            alvos::err::raise 307 "cell description has no inputs; give {inputs {A ...} ...}"
        }
        CheckPins $func [lindex $inputs 0] $inputs $three_state
        set sup [support $func]

        foreach pin $inputs {
            if {$pin ni $sup} continue
            set states [side_states $func $pin $inputs -three_state $three_state]
            if {![llength $states]} {
                alvos::err::raise 307 "$pin -> $out: \"$func\" never follows $pin while\
                    three_state \"$three_state\" is false; no arc can be measured"
            }

            # Default group over all side states
            set senses {}
            foreach s $states { lappend senses [state_sense $func $pin $s] }
            lappend groups [Group $pin $out combinational [timing_sense $senses] "" $states]

            # Pins of the when conditions
            # A pin that holds one value over all side states tells no class apart and is
            # left out of `when`, as the kit writes B1 of sg13g2_a22oi_1: "(A1 * !A2)",
            # with B2 = 1 in every state.
            set wpins {}
            foreach x [WhenPins $func $pin $inputs] {
                set seen {}
                foreach s $states { lappend seen [dict get $s $x] }
                if {[llength [lsort -unique $seen]] > 1} { lappend wpins $x }
            }

            # One when group per class, in side-state order
            # A class is the states' values on these pins alone. Projecting onto every other
            # pin of the function would split A0 of sg13g2_mux2_1 by A1 into two `when`
            # groups the kit does not have.
            set classes [dict create]
            foreach s $states sense $senses {
                set key [dict values [dict filter $s script {k v} {expr {$k in $wpins}}]]
                dict lappend classes $key [list $s $sense]
            }
            if {[dict size $classes] < 2} continue
            dict for {key members} $classes {
                set cstates {}
                set csenses {}
                foreach m $members {
                    lassign $m s sense
                    lappend cstates $s
                    lappend csenses $sense
                }
                set w [when [lindex $cstates 0] $wpins]
                lappend groups [Group $pin $out combinational [timing_sense $csenses] $w $cstates]
            }
        }

        # Enable and disable groups per pin of three_state
        if {$three_state eq ""} continue
        foreach pin $inputs {
            if {$pin ni [support $three_state]} continue
            CheckPins $func $pin $inputs $three_state
            set t [Ast $three_state]
            set states {}
            set disable {}
            foreach s [Assignments [lsearch -all -inline -exact -not $inputs $pin]] {
                set t0 [Value $t [dict replace $s $pin 0]]
                set t1 [Value $t [dict replace $s $pin 1]]
                if {$t0 == $t1} continue
                lappend states $s
                # three_state true floats the output, so the edge of PIN that makes it true
                # disables and the other enables.
                lappend disable [expr {$t1 ? "positive_unate" : "negative_unate"}]
            }
            set enable [string map {positive_unate negative_unate negative_unate positive_unate} \
                $disable]
            lappend groups [Group $pin $out three_state_enable [timing_sense $enable] "" $states]
            lappend groups [Group $pin $out three_state_disable [timing_sense $disable] "" $states]
        }
    }
    return $groups
}

# ---------------------------------------------------------------- worst of two side states

# Larger of two delays
proc alvos::logic::slowest {a b} {
    foreach v [list $a $b] {
        if {![alvos::units::finite $v]} {
            alvos::err::raise 308 "slowest: '$v' is not a number"
        }
    }
    return [expr {$b > $a ? $b : $a}]
}

# Larger of two tables, value by value
proc alvos::logic::slowest_rows {r1 r2} {
    if {[llength $r1] != [llength $r2]} {
        alvos::err::raise 308 "slowest_rows: [llength $r1] rows against [llength $r2]; give\
            tables of one shape"
    }
    set out {}
    foreach row1 $r1 row2 $r2 {
        if {[llength $row1] != [llength $row2]} {
            alvos::err::raise 308 "slowest_rows: row {$row1} against {$row2}; give tables of\
                one shape"
        }
        set row {}
        foreach a $row1 b $row2 { lappend row [slowest $a $b] }
        lappend out $row
    }
    return $out
}
