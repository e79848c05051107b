# ------------------------------------------------------------------------------
# sens.tcl: delay sensitivity to the supply, in ps/mV
# ------------------------------------------------------------------------------

namespace eval alvos::sens {
    # Supply of each label, in steps of dv from V0
    variable supplies {low -1 mid 0 high 1}
    # First window of a deck, before any transition is known
    variable tw_min 2e-9
    variable step_max 1e-12
    variable step_min 0.1e-12
}

# ---------------------------------------------------------------- figures

# s/V as ps/mV: 1 s/V = 1e12 ps / 1e3 mV
proc alvos::sens::ps_per_mv {x} {
    return [expr {$x * 1e9}]
}

# Positive when the delay grows as the supply drops
proc alvos::sens::quotient {v1 d1 v2 d2} {
    foreach x [list $v1 $d1 $v2 $d2] {
        if {![alvos::units::finite $x]} {
            alvos::err::raise 1404 "quotient: '$x' is not a number"
        }
    }
    if {$v1 == $v2} {
        alvos::err::raise 1404 "two delays at one supply, $v1 V, give no quotient; give two\
            different supplies"
    }
    return [expr {-($d2 - $d1) / double($v2 - $v1)}]
}

# Three-point central difference at V1, unequal spacing allowed, same sign as quotient
proc alvos::sens::central {v0 d0 v1 d1 v2 d2} {
    foreach x [list $v0 $d0 $v1 $d1 $v2 $d2] {
        if {![alvos::units::finite $x]} {
            alvos::err::raise 1404 "central: '$x' is not a number"
        }
    }
    set h0 [expr {double($v1 - $v0)}]
    set h1 [expr {double($v2 - $v1)}]
    if {$h0 <= 0 || $h1 <= 0} {
        alvos::err::raise 1404 "central: supplies $v0, $v1, $v2 V do not rise; give three\
            different supplies in rising order"
    }
    return [expr {-($h0 * $h0 * $d2 - $h1 * $h1 * $d0 + ($h1 * $h1 - $h0 * $h0) * $d1)
        / ($h0 * $h1 * ($h0 + $h1))}]
}

# ---------------------------------------------------------------- measured points

# Volts from 0.75, 0.75V or 750mV
proc alvos::sens::Volts {text} {
    set parts [alvos::units::split_number $text {V|mV|}]
    if {$parts eq ""} { return "" }
    lassign $parts mant exp suffix
    return [alvos::units::decimal $mant [expr {$exp + ($suffix eq "mV" ? -3 : 0)}]]
}

# Seconds from 8.96ns, 8.96n or 8960ps; a bare number has no unit and is refused
proc alvos::sens::Seconds {text} {
    set parts [alvos::units::split_number $text {fs|ps|ns|us|ms|s|f|p|n|u|m}]
    if {$parts eq ""} { return "" }
    lassign $parts mant exp suffix
    set scale [dict get {f -15 p -12 n -9 u -6 m -3 s 0} [string index $suffix 0]]
    return [alvos::units::decimal $mant [expr {$exp + $scale}]]
}

# Supply and delay pairs of FILE, rising in supply, in SI
proc alvos::sens::read_points {file} {
    set text [alvos::files::read $file 1404 "points file" "give a file of lines SUPPLY\
        DELAY, such as 0.79 8.31ns"]
    set pairs {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        set words [split [regsub -all {[\s,]+} $line " "] " "]
        # "8.31 ns": the unit as a word of its own
        if {[llength $words] == 3} {
            set words [list [lindex $words 0] [join [lrange $words 1 2] ""]]
        }
        lassign [expr {[llength $words] == 2 ? $words : {"" ""}}] vtext dtext
        set v [Volts $vtext]
        set d [Seconds $dtext]
        if {$v eq "" || $d eq "" || $v <= 0} {
            alvos::err::raise 1404 "$file:$n: '$line' is not SUPPLY DELAY; write the supply in\
                volts and the delay with its unit, as 0.79 8.31ns"
        }
        if {$d <= 0} {
            alvos::err::raise 1404 "$file:$n: '$line' gives a delay of $dtext, which is not\
                above zero; a path delay is positive, as 0.79 8.31ns"
        }
        lappend pairs [list $v $d]
    }
    if {[llength $pairs] < 2} {
        alvos::err::raise 1404 "$file holds [llength $pairs] point[expr {[llength $pairs] == 1
            ? "" : "s"}]; a sensitivity needs delays at two supplies or more"
    }
    set pairs [lsort -real -index 0 $pairs]
    foreach a [lrange $pairs 0 end-1] b [lrange $pairs 1 end] {
        if {[lindex $a 0] == [lindex $b 0]} {
            alvos::err::raise 1404 "$file holds two delays at [format %g [lindex $a 0]] V; give\
                each supply once"
        }
    }
    return $pairs
}

# End-point quotient and the central difference at each inner supply:
# {quotient {VLO VHI S} central {{V S} ...}}, S in s/V
proc alvos::sens::from_points {pairs} {
    lassign [lindex $pairs 0] vlo dlo
    lassign [lindex $pairs end] vhi dhi
    set out [dict create quotient [list $vlo $vhi [quotient $vlo $dlo $vhi $dhi]] central {}]
    for {set i 1} {$i < [llength $pairs] - 1} {incr i} {
        lassign [lindex $pairs $i-1] v0 d0
        lassign [lindex $pairs $i] v1 d1
        lassign [lindex $pairs $i+1] v2 d2
        dict lappend out central [list $v1 [central $v0 $d0 $v1 $d1 $v2 $d2]]
    }
    return $out
}

proc alvos::sens::points_text {file} {
    set f [from_points [read_points $file]]
    lassign [dict get $f quotient] vlo vhi s
    set lines [list [format "quotient %g V to %g V: %+.4f ps/mV" $vlo $vhi [ps_per_mv $s]]]
    foreach c [dict get $f central] {
        lassign $c v s
        lappend lines [format "central difference at %g V: %+.4f ps/mV" $v [ps_per_mv $s]]
    }
    return [join $lines \n]
}

# ---------------------------------------------------------------- arcs and points

# {cell pin out} of CELL/PIN->OUT
proc alvos::sens::parse_arc {text} {
    if {[string index $text end] eq "-"} {
        alvos::err::raise 1402 "arc '$text' ends in '-': unquoted, the shell reads '>OUT' as a\
            redirection into a file named OUT; quote the arc, as -arc 'CELL/PIN->OUT'"
    }
    if {![regexp {^(\w+)/(\w+)->(\w+)$} $text -> cell pin out]} {
        alvos::err::raise 1402 "arc '$text' is not CELL/PIN->OUT; write it as\
            'sg13g2_a21oi_1/B1->Y'"
    }
    return [list $cell $pin $out]
}

# The kit's middle index values {slew load} of an arc, the fourth of seven, from the
# typical corner's file: the same point at every corner
proc alvos::sens::kit_point {cell pin out} {
    set kitcell [alvos::kit::cell $cell -corner typ_1p20V_25C]
    return [alvos::kit::middle [alvos::sweep::kit_grid $kitcell $pin $out] $cell $pin $out]
}

# VALUE of WHAT against the arc's kit INDEX: refused more than twice beyond either end
proc alvos::sens::check_point {what value index} {
    set lo [lindex $index 0]
    set hi [lindex $index end]
    if {$value < $lo / 2.0 || $value > 2.0 * $hi} {
        alvos::err::raise 1403 "-$what [format %g $value] lies more than twice beyond the\
            arc's grid ([format %g $lo] .. [format %g $hi], SI); give a value from\
            [format %g [expr {$lo / 2.0}]] to [format %g [expr {2.0 * $hi}]]"
    }
    return $value
}

# Side states of CELL's arc PIN -> OUT: {text state sense} each, in plan order
proc alvos::sens::states {kitcell pin out} {
    set list {}
    foreach as [alvos::sweep::arc_states $kitcell] {
        if {[dict get $as pin] ne $pin || [dict get $as out] ne $out} continue
        lappend list [list [alvos::sweep::state_text [dict get $as state] \
            [dict get $kitcell inputs]] [dict get $as state] [dict get $as sense]]
    }
    if {![llength $list]} {
        set arcs [lsort -unique [lmap as [alvos::sweep::arc_states $kitcell] {
            string cat [dict get $as pin]->[dict get $as out]
        }]]
        alvos::err::raise 1402 "[dict get $kitcell name] has no arc $pin->$out; its arcs are\
            [join $arcs {, }]"
    }
    return $list
}

# The one state of STATES that WHEN names: its text (A1=0,A2=1) or a Liberty expression
# true in it alone ("!A1 & A2")
proc alvos::sens::pick_when {when states} {
    set texts [lmap s $states { lindex $s 0 }]
    set hits {}
    if {[string first = $when] >= 0} {
        set hits [lsearch -all -inline -index 0 -exact $states $when]
    } else {
        set ast [alvos::logic::parse $when]
        set pins [dict keys [lindex $states 0 1]]
        foreach name [alvos::logic::vars $ast] {
            if {$name ni $pins} {
                alvos::err::raise 1405 "-when '$when' names $name, which is no side input of\
                    the arc; name one of [join $texts {, }]"
            }
        }
        foreach s $states {
            if {[alvos::logic::eval $ast [lindex $s 1]]} { lappend hits $s }
        }
    }
    if {[llength $hits] != 1} {
        alvos::err::raise 1405 "-when '$when' names [llength $hits] of the arc's side states;\
            name one of [join $texts {, }]"
    }
    return [lindex $hits 0]
}

# Input edge that gives output edge OUT_EDGE under SENSE
proc alvos::sens::in_edge {sense out_edge} {
    if {$sense eq "positive_unate"} { return $out_edge }
    return [expr {$out_edge eq "rise" ? "fall" : "rise"}]
}

# Points of one arc: each state and output edge at the three supplies
proc alvos::sens::points {pin out states edges v0 dv slew load} {
    variable supplies
    set pts {}
    foreach s $states {
        lassign $s text state sense
        foreach edge $edges {
            dict for {label step} $supplies {
                lappend pts [dict create pin $pin out $out state $state text $text \
                    sense $sense out_edge $edge in_edge [in_edge $sense $edge] \
                    label $label vdd [expr {$v0 + $step * $dv}] slew $slew load $load]
            }
        }
    }
    return $pts
}

# ---------------------------------------------------------------- deck

proc alvos::sens::Alter {name value} {
    alvos::deck::fill sens.sp alter [dict create NAME $name VALUE $value]
}

proc alvos::sens::alters {kitcell h pt} {
    set text [Alter vdd [alvos::units::fmt [dict get $pt vdd]]]
    foreach p [dict get $kitcell inputs] {
        if {$p eq [dict get $pt pin]} {
            lassign [expr {[dict get $pt in_edge] eq "rise" ? {0 1} : {1 0}}] f0 f1
        } else {
            set f0 [dict get $pt state $p]
            set f1 $f0
        }
        append text [Alter f0_$p $f0] [Alter f1_$p $f1]
    }
    append text [Alter ramp [alvos::units::fmt [alvos::sweep::ramp $h [dict get $pt slew] \
        [dict get $pt in_edge]]]]
    dict for {o -} [dict get $kitcell outputs] {
        append text [Alter cl_$o [alvos::units::fmt [expr {$o eq [dict get $pt out] ? [dict get $pt load] : 0}]]]
    }
    return [string trimright $text \n]
}

proc alvos::sens::label {kitcell pt} {
    format "%s->%s %s %s %s %s %s at %s V (%s) slew %s s load %s F" [dict get $pt pin] \
        [dict get $pt out] [dict get $pt text] [dict get $pt pin] [dict get $pt in_edge] \
        [dict get $pt out] [dict get $pt out_edge] [alvos::units::fmt [dict get $pt vdd]] \
        [dict get $pt label] [alvos::units::fmt [dict get $pt slew]] [alvos::units::fmt [dict get $pt load]]
}

# Deck of points PTS of one cell at one corner; SPACING scales every window
proc alvos::sens::deck {kitcell corner h pts spacing} {
    variable tw_min
    variable step_max
    variable step_min
    set f [alvos::sweep::common_fields sens.sp $kitcell $corner $h]
    set loads ""
    dict for {o -} [dict get $kitcell outputs] {
        append loads [alvos::deck::fill sens.sp load [dict create PIN $o]]
    }
    dict set f LOADS [string trimright $loads \n]
    set body ""
    set k 0
    foreach pt $pts {
        set v [dict get $pt vdd]
        set ie [dict get $pt in_edge]
        set oe [dict get $pt out_edge]
        set ramp [alvos::sweep::ramp $h [dict get $pt slew] $ie]
        set lo [expr {[dict get $h slew_lower_threshold_pct_$oe] * $v}]
        set hi [expr {[dict get $h slew_upper_threshold_pct_$oe] * $v}]
        append body [alvos::deck::fill sens.sp point [dict create K $k \
            LABEL [label $kitcell $pt] ALTERS [alters $kitcell $h $pt] \
            TW_MIN [alvos::units::fmt $tw_min] SPACING [alvos::units::fmt $spacing] RAMP [alvos::units::fmt $ramp] \
            TMAX [alvos::units::fmt [expr {max($step_min, min($step_max, $ramp / 40.0))}]] \
            COARSE [alvos::units::fmt [alvos::sweep::coarse_step $ramp]] \
            PIN [dict get $pt pin] OUT [dict get $pt out] \
            IN [alvos::units::fmt [expr {[dict get $h input_threshold_pct_$ie] * $v}]] IN_EDGE $ie \
            OUT_V [alvos::units::fmt [expr {[dict get $h output_threshold_pct_$oe] * $v}]] OUT_EDGE $oe \
            S_TRIG [alvos::units::fmt [expr {$oe eq "rise" ? $lo : $hi}]] \
            S_TARG [alvos::units::fmt [expr {$oe eq "rise" ? $hi : $lo}]]]]
        incr k
    }
    dict set f POINTS [string trimright $body \n]
    return [alvos::deck::fill sens.sp deck $f]
}

# ---------------------------------------------------------------- runs

# Point K of measure dict M: {ok delay transition}, or its failure
proc alvos::sens::result {m k pt h} {
    if {[dict get $m #status] != 0} {
        return [list "ngspice: [dict get $m #message]"]
    }
    if {[dict exists $m #fail_$k]} {
        return [list "ngspice: [dict get $m #fail_$k]"]
    }
    if {![dict exists $m e1_$k]} {
        return [list "ngspice: no e1_$k line, the deck stopped before point $k:\
            [dict get $m #message]"]
    }
    foreach n {d s v} {
        if {![dict exists $m ${n}_$k]} { return [list no-cross] }
        set value [dict get $m ${n}_$k]
        if {![alvos::units::finite $value]} {
            alvos::err::raise 602 "ngspice result ${n}_$k = '$value' is no number; the\
                measure or the deck is broken"
        }
        set $n $value
    }
    set vdd [dict get $pt vdd]
    set rail [expr {[dict get $pt out_edge] eq "rise" ? $vdd : 0.0}]
    if {abs($v - $rail) > 0.01 * $vdd} { return [list unsettled] }
    return [list ok $d [expr {$s / [dict get $h slew_derate_from_library]}]]
}

# Runs DECKS {id kitcell corner h pts}; a no-cross or unsettled point runs once more with
# four times the window. -> id -> one result a point
proc alvos::sens::run {build decks jobs progress} {
    set tasks [lmap dk $decks {
        lassign $dk id kitcell cd h pts
        list $id [deck $kitcell $cd $h $pts 1]
    }]
    set res [alvos::sweep::run $build $tasks $jobs $progress]
    set out [dict create]
    set retry {}
    set again [dict create]
    foreach dk $decks {
        lassign $dk id kitcell cd h pts
        set rs {}
        set idx {}
        set rpts {}
        set k 0
        foreach pt $pts {
            set r [result [dict get $res $id] $k $pt $h]
            if {[lindex $r 0] in {no-cross unsettled}} {
                lappend idx $k
                lappend rpts $pt
            }
            lappend rs $r
            incr k
        }
        dict set out $id $rs
        if {[llength $rpts]} {
            set rid [list {*}$id retry]
            lappend retry [list $rid [deck $kitcell $cd $h $rpts 4]]
            dict set again $id [list $rid $idx $rpts $h]
        }
    }
    if {![llength $retry]} { return $out }
    set res [alvos::sweep::run $build $retry $jobs $progress]
    dict for {id v} $again {
        lassign $v rid idx rpts h
        set rs [dict get $out $id]
        set k 0
        foreach j $idx pt $rpts {
            lset rs $j [result [dict get $res $rid] $k $pt $h]
            incr k
        }
        dict set out $id $rs
    }
    return $out
}

# The state of greatest delay at V0 among CANDIDATES {text delay}; the first on a tie
proc alvos::sens::slowest {candidates} {
    if {![llength $candidates]} {
        alvos::err::raise 1405 "slowest: no side state given"
    }
    set best ""
    foreach c $candidates {
        lassign $c text delay
        if {![alvos::units::finite $delay]} {
            alvos::err::raise 1405 "slowest: delay '$delay' of $text is not a number"
        }
        if {$best eq "" || $delay > $most} {
            set best $text
            set most $delay
        }
    }
    return $best
}

# H0, the central difference and their relative difference from three labelled delays
proc alvos::sens::figures {v0 dv delays} {
    variable supplies
    foreach {label step} $supplies {
        set v($label) [expr {$v0 + $step * $dv}]
        set d($label) [dict get $delays $label]
    }
    set h0 [quotient $v(low) $d(low) $v(mid) $d(mid)]
    set c [central $v(low) $d(low) $v(mid) $d(mid) $v(high) $d(high)]
    return [dict create h0 $h0 central $c \
        difference [expr {$c == 0 ? "" : ($h0 - $c) / abs($c)}]]
}

# ---------------------------------------------------------------- sens

# Sensitivity of each arc of ARCS {cell pin out} and each output edge of EDGES at each
# corner of CORNERS (dicts). One deck a cell and corner. -> one result dict each
proc alvos::sens::sens {args} {
    set o [alvos::args::parse 1401 sens $args {-arcs {} -corners {} -edges {rise fall}
        -when "" -slew "" -load "" -dv 10m -jobs 2 -build build -progress {}}]
    foreach key {arcs corners edges when slew load dv jobs build progress} {
        set $key [dict get $o -$key]
    }
    foreach e $edges {
        if {$e ni {rise fall}} {
            alvos::err::raise 1401 "-edge '$e' is neither rise nor fall"
        }
    }
    if {$when ne "" && [llength $arcs] != 1} {
        alvos::err::raise 1401 "-when names a side state of one arc; give it with -arc"
    }
    set dv [alvos::units::si $dv]
    set typ [alvos::kit::header [alvos::kit::corner typ_1p20V_25C]]
    set decks {}
    set plans {}
    foreach cd $corners {
        set cname [dict get $cd name]
        set v0 [dict get $cd vdd]
        if {$dv <= 0 || $dv >= $v0} {
            alvos::err::raise 1401 "-dv [format %g $dv] V must lie between 0 and the supply\
                [format %g $v0] V of $cname"
        }
        set h [alvos::kit::header $cd]
        set bycell [dict create]
        foreach arc $arcs {
            lassign $arc cell pin out
            dict lappend bycell $cell [list $pin $out]
        }
        dict for {cell pairs} $bycell {
            set kitcell [alvos::kit::cell $cell -corner $cname]
            set pts {}
            foreach pair $pairs {
                lassign $pair pin out
                set states [states $kitcell $pin $out]
                if {$when ne ""} { set states [list [pick_when $when $states]] }
                lassign [Point $kitcell $pin $out $slew $load $typ] s l
                set first [llength $pts]
                lappend pts {*}[points $pin $out $states $edges $v0 $dv $s $l]
                lappend plans [dict create corner $cd cell $cell pin $pin out $out \
                    states $states id [list $cell $cname sens] first $first \
                    slew $s load $l dv $dv picked [expr {$when eq "" ? "slowest" : "when"}]]
            }
            lappend decks [list [list $cell $cname sens] $kitcell $cd $h $pts]
        }
    }
    set res [run $build $decks $jobs $progress]
    set out {}
    foreach p $plans {
        foreach e $edges {
            lappend out [Collect $p $e $edges [dict get $res [dict get $p id]]]
        }
    }
    return $out
}

# Slew and load of an arc: given (the kit's units bare, else SI) or the kit's middle
proc alvos::sens::Point {kitcell pin out slew load typ} {
    lassign [alvos::sweep::kit_grid $kitcell $pin $out] slews loads
    lassign [kit_point [dict get $kitcell name] $pin $out] s l
    if {$slew ne ""} {
        set s [check_point slew [alvos::units::quantity $slew -unit \
            [dict get $typ time_unit_s]] $slews]
    }
    if {$load ne ""} {
        set l [check_point load [alvos::units::quantity $load -unit \
            [dict get $typ cap_unit_F]] $loads]
    }
    return [list $s $l]
}

# Result of plan P for output edge EDGE from its deck's results RS
proc alvos::sens::Collect {p edge edges rs} {
    variable supplies
    set cd [dict get $p corner]
    set v0 [dict get $cd vdd]
    set dv [dict get $p dv]
    set nl [dict size $supplies]
    set r [dict create corner [dict get $cd name] cell [dict get $p cell] \
        pin [dict get $p pin] out [dict get $p out] out_edge $edge v0 $v0 dv $dv \
        slew [dict get $p slew] load [dict get $p load] picked [dict get $p picked] \
        states [lmap s [dict get $p states] { lindex $s 0 }] status ok \
        range [Range $cd $dv]]
    # Deck order: states, then edges, then supplies
    set base [expr {[dict get $p first] + [lsearch $edges $edge] * $nl}]
    set stride [expr {[llength $edges] * $nl}]
    set mid [lsearch [dict keys $supplies] mid]
    set cands {}
    set i 0
    foreach s [dict get $p states] {
        set rr [lindex $rs [expr {$base + $i * $stride + $mid}]]
        if {[lindex $rr 0] ne "ok"} {
            return [dict merge $r [dict create state [lindex $s 0] in_edge \
                [in_edge [lindex $s 2] $edge] status "[lindex $rr 0] at\
                [alvos::units::fmt $v0] V, side state [lindex $s 0]"]]
        }
        lappend cands [list [lindex $s 0] [lindex $rr 1]]
        incr i
    }
    set text [slowest $cands]
    set i [lsearch -index 0 [dict get $p states] $text]
    dict set r state $text
    dict set r candidates $cands
    dict set r in_edge [in_edge [lindex [dict get $p states] $i 2] $edge]
    set delays [dict create]
    set l 0
    foreach {label step} $supplies {
        set rr [lindex $rs [expr {$base + $i * $stride + $l}]]
        if {[lindex $rr 0] ne "ok"} {
            return [dict set r status "[lindex $rr 0] at\
                [alvos::units::fmt [expr {$v0 + $step * $dv}]] V"]
        }
        dict set delays $label [lindex $rr 1]
        incr l
    }
    dict set r delays $delays
    return [dict merge $r [figures $v0 $dv $delays]]
}

# Why a supply of the three lies beyond the models' range, or ""
proc alvos::sens::Range {cd dv} {
    variable supplies
    set why {}
    foreach {label step} $supplies {
        set c [dict replace $cd vdd [expr {[dict get $cd vdd] + $step * $dv}]]
        set x [alvos::kit::extrapolation $c]
        if {$x ne "" && $x ni $why} { lappend why $x }
    }
    return [join $why "; "]
}

# ---------------------------------------------------------------- text

proc alvos::sens::Ps {x} { format %.3f [expr {$x * 1e12}] }
proc alvos::sens::Mv {x} { format %+.4f [ps_per_mv $x] }
proc alvos::sens::Pct {x} {
    if {$x eq ""} { return - }
    return [format %+.2f [expr {100 * $x}]]
}

# The state as printed: its text and how it was chosen
proc alvos::sens::StateText {r} {
    if {[dict get $r picked] eq "when"} { return "[dict get $r state] (-when)" }
    if {[llength [dict get $r states]] == 1} { return "[dict get $r state] (the only one)" }
    set each [lmap c [dict get $r candidates] {
        string cat [lindex $c 0] " " [Ps [lindex $c 1]] " ps"
    }]
    return "[dict get $r state], the slowest at [alvos::units::fmt [dict get $r v0]] V of\
        [join $each {, }]"
}

# One result as a block: the point, the three delays, H0 and the central difference
proc alvos::sens::arc_text {r} {
    set v0 [dict get $r v0]
    set dv [dict get $r dv]
    set lines [list "[dict get $r cell] [dict get $r pin]->[dict get $r out] at\
        [dict get $r corner]: output [dict get $r out_edge], input [dict get $r pin]\
        [dict get $r in_edge], side state [StateText $r]"]
    lappend lines "slew [format %g [expr {[dict get $r slew] * 1e9}]] ns, load [format %g \
        [expr {[dict get $r load] * 1e12}]] pF, dv [format %g [expr {$dv * 1e3}]] mV"
    if {[dict get $r range] ne ""} { lappend lines [dict get $r range] }
    if {[dict get $r status] ne "ok"} {
        lappend lines "failed: [dict get $r status]"
        return [join $lines \n]
    }
    lappend lines [format "%-12s %s" "supply (V)" "delay (ps)"]
    variable supplies
    foreach {label step} $supplies {
        lappend lines [format "%-12s %s" [alvos::units::fmt [expr {$v0 + $step * $dv}]] \
            [Ps [dict get $r delays $label]]]
    }
    lappend lines "H0 = (d([alvos::units::fmt [expr {$v0 - $dv}]] V) - d([alvos::units::fmt $v0] V)) /\
        [format %g [expr {$dv * 1e3}]] mV = [Mv [dict get $r h0]] ps/mV"
    lappend lines "central difference at [alvos::units::fmt $v0] V = [Mv [dict get $r central]] ps/mV\
        (H0 [Pct [dict get $r difference]]% from it)"
    return [join $lines \n]
}

# Table rows of RESULTS, one an arc and output edge: {header row ...}
proc alvos::sens::rows {results} {
    set rows [list {corner cell arc edge state input slew/ns load/pF d(V0-dv)/ps d(V0)/ps
        d(V0+dv)/ps H0/(ps/mV) central/(ps/mV) H0-central/%}]
    foreach r $results {
        set row [list [dict get $r corner] [dict get $r cell] \
            [dict get $r pin]->[dict get $r out] [dict get $r out_edge] [dict get $r state] \
            "[dict get $r pin] [dict get $r in_edge]" \
            [format %g [expr {[dict get $r slew] * 1e9}]] \
            [format %g [expr {[dict get $r load] * 1e12}]]]
        if {[dict get $r status] ne "ok"} {
            lappend row "failed: [dict get $r status]"
        } else {
            foreach label {low mid high} { lappend row [Ps [dict get $r delays $label]] }
            lappend row [Mv [dict get $r h0]] [Mv [dict get $r central]] \
                [Pct [dict get $r difference]]
        }
        lappend rows $row
    }
    return $rows
}

# ---------------------------------------------------------------- report

# One line a corner whose supplies run beyond the models' range
proc alvos::sens::range_notes {results} {
    set notes {}
    foreach r $results {
        set note "[dict get $r corner]: [dict get $r range]."
        if {[dict get $r range] ne "" && $note ni $notes} { lappend notes $note }
    }
    return $notes
}

# Markdown of RESULTS (corners of CORNERS in order) for the session's report
proc alvos::sens::report {results corners run} {
    set lines [list "# Supply sensitivity of the session's cells" ""]
    lappend lines "Generated by `alvos sens -cells .. -out FILE` (tcl/alvos/sens.tcl) from its own\
        ngspice runs; regenerate it, do not edit it." ""
    set point "the kit's middle index values (the fourth slew and the fourth load of the\
        arc's own index_1 and index_2), the same point at every corner"
    foreach r $results {
        if {[kit_point [dict get $r cell] [dict get $r pin] [dict get $r out]]
                ne [list [dict get $r slew] [dict get $r load]]} {
            set point "the slew and load given by -slew and -load"
        }
    }
    set dv [format %g [expr {[dict get [lindex $results 0] dv] * 1e3}]]
    lappend lines "## 1. Method" ""
    lappend lines "H0 is (d(V0 - dv) - d(V0)) / dv in ps/mV, positive when the delay grows as\
        the supply drops (PSIJ correlation paper, section IV, Table 1), with V0 the\
        corner's supply and dv = $dv mV. Each arc and output edge is run at $point, in\
        one ngspice deck a cell and corner (templates/sens.sp: reltol 1e-5, a step of 1 ps\
        or less). The side state is the slowest at V0 and is held, with its input edge,\
        at all three supplies. The central difference is the three-point derivative at\
        V0." ""
    lappend lines "Run: $run." ""
    lappend lines "## 2. Sensitivity at each corner" ""
    lappend lines "The table gives H0 in ps/mV of each arc and output edge at each corner's\
        supply; a failed point is marked failed." ""
    set head [concat {cell arc edge} $corners]
    lappend lines "| [join $head { | }] |" "|---|---|---|[string repeat ---:| [llength $corners]]"
    set keys {}
    set by [dict create]
    foreach r $results {
        set key [list [dict get $r cell] [dict get $r pin]->[dict get $r out] \
            [dict get $r out_edge]]
        if {$key ni $keys} { lappend keys $key }
        set h0 failed
        if {[dict get $r status] eq "ok"} { set h0 [Mv [dict get $r h0]] }
        dict set by $key [dict get $r corner] $h0
    }
    foreach key $keys {
        set row $key
        foreach c $corners {
            set cell -
            if {[dict exists $by $key $c]} { set cell [dict get $by $key $c] }
            lappend row $cell
        }
        lappend lines "| [join $row { | }] |"
    }
    lappend lines "" "## 3. H0 against the central difference" ""
    lappend lines "The table gives, at each corner, the greatest difference between H0 and\
        the central difference, relative to the central difference, and where it lies;\
        5% is the bound tests/sens.test holds at typ_1p20V_25C." ""
    lappend lines "| corner | greatest difference | arc and edge |" "|---|---:|---|"
    foreach c $corners {
        set worst ""
        foreach r $results {
            if {[dict get $r corner] ne $c || [dict get $r status] ne "ok"} continue
            set x [dict get $r difference]
            if {$worst eq "" || abs($x) > abs([lindex $worst 0])} {
                set worst [list $x "[dict get $r cell] [dict get $r pin]->[dict get $r out]\
                    [dict get $r out_edge]"]
            }
        }
        if {$worst eq ""} {
            lappend lines "| $c | - | no point ran |"
        } else {
            lappend lines "| $c | [Pct [lindex $worst 0]]% | [lindex $worst 1] |"
        }
    }
    set notes [range_notes $results]
    if {[llength $notes]} { lappend lines "" "Supplies run beyond the models' range:" "" }
    foreach n $notes { lappend lines "- $n" }
    set full [lmap r $results {
        if {[dict get $r corner] ne "typ_1p20V_25C"} continue
        set r
    }]
    if {[llength $full]} {
        lappend lines "" "## 4. typ_1p20V_25C in full" ""
        lappend lines "The table gives the side state, the input edge, the point and the\
            three delays behind each figure at typ_1p20V_25C (1.19, 1.2 and 1.21 V)." ""
        set rows [rows $full]
        set head [lrange [lindex $rows 0] 1 end]
        lappend lines "| [join $head { | }] |" "|[string repeat ---| 5][string repeat ---:| 8]"
        foreach row [lrange $rows 1 end] { lappend lines "| [join [lrange $row 1 end] { | }] |" }
    }
    return "[join $lines \n]\n"
}

# ---------------------------------------------------------------- command

# `alvos sens` with options O: -points, -arc or -cells. -> exit code
proc alvos::sens::command {o} {
    set modes [lmap k {-points -arc -cells} {
        if {[dict get $o $k] eq ""} continue
        set k
    }]
    if {[llength $modes] != 1} {
        alvos::err::raise 1401 "sens takes one of -points FILE, -arc CELL/PIN->OUT or\
            -cells {..}[expr {[llength $modes] ? ", not [join $modes { and }]" : ""}]"
    }
    set mode [lindex $modes 0]
    if {$mode eq "-points"} {
        puts [points_text [dict get $o -points]]
        return 0
    }
    set edges [expr {[dict get $o -edge] eq "" ? {rise fall} : [list [dict get $o -edge]]}]
    set common [list -edges $edges -slew [dict get $o -slew] -load [dict get $o -load] \
        -dv [dict get $o -dv] -jobs [dict get $o -jobs] -build [dict get $o -build] \
        -progress puts]
    if {$mode eq "-arc"} {
        foreach k {-corners -temp -out} {
            if {[dict get $o $k] ne ""} {
                alvos::err::raise 1401 "-arc runs one corner (-corner); $k goes with -cells"
            }
        }
        set corner [expr {[dict get $o -corner] eq "" ? "typ_1p20V_25C" : [dict get $o -corner]}]
        set results [sens -arcs [list [parse_arc [dict get $o -arc]]] \
            -corners [alvos::kit::corner_set [list $corner]] -when [dict get $o -when] \
            {*}$common]
        puts [join [lmap r $results { arc_text $r }] \n\n]
        return [Failed $results]
    }
    foreach k {-corner -when} {
        if {[dict get $o $k] ne ""} {
            alvos::err::raise 1401 "$k goes with -arc; with -cells give -corners"
        }
    }
    if {[dict get $o -out] ne ""} {
        alvos::files::check_out [dict get $o -out] 1406 "sens -out" "a report file name" \
            [file join [dict get $o -out] sens.md]
    }
    set names [expr {[dict get $o -corners] eq "" ? "typ_1p20V_25C" : [dict get $o -corners]}]
    set corner_list [alvos::kit::corner_set $names [dict get $o -temp]]
    # "{a b}" quoted whole is one word holding a list
    set cells [concat {*}[dict get $o -cells]]
    set arcs {}
    foreach cell $cells {
        set kitcell [alvos::kit::cell $cell]
        foreach as [alvos::sweep::arc_states $kitcell] {
            set arc [list $cell [dict get $as pin] [dict get $as out]]
            if {$arc ni $arcs} { lappend arcs $arc }
        }
    }
    set started [clock seconds]
    set results [sens -arcs $arcs -corners $corner_list {*}$common]
    puts [alvos::report::columns [rows $results]]
    foreach note [range_notes $results] { puts $note }
    if {[dict get $o -out] ne ""} {
        set run "`alvos sens -cells {[join $cells { }]} -corners\
            [expr {[llength $names] > 1 ? "{[join $names { }]}" : $names}][expr {[llength [dict get $o -temp]] ? " -temp\
            {[join [dict get $o -temp] { }]}" : ""}] -dv [dict get $o -dv]`, started\
            [clock format $started -format {%Y-%m-%d %H:%M} -gmt 1] UTC,\
            [expr {[clock seconds] - $started}] s on [dict get $o -jobs] workers,\
            [dict get $alvos::sweep::tally run] decks run and\
            [dict get $alvos::sweep::tally cached] found in the cache"
        alvos::files::write [dict get $o -out] \
            [report $results [lmap c $corner_list { dict get $c name }] $run] 1406 "sens report"
        puts "wrote [dict get $o -out]"
    }
    return [Failed $results]
}

# Names each failed result on stderr; 1 if any
proc alvos::sens::Failed {results} {
    set n 0
    foreach r $results {
        if {[dict get $r status] eq "ok"} continue
        incr n
        puts stderr "ALVOS-1407: [dict get $r cell] [dict get $r pin]->[dict get $r out]\
            [dict get $r out_edge] at [dict get $r corner] failed: [dict get $r status]; no\
            sensitivity is given for it"
    }
    return [expr {$n > 0}]
}
