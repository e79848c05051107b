# ------------------------------------------------------------------------------
# study.tcl: grid study loop, check rounds, costs
# ------------------------------------------------------------------------------
# The loop knows no ngspice: it asks a measure command for points, so that a test can
# hand it a function.

namespace eval alvos::study {
    # Count of study decks made in this process, for unique deck ids.
    variable deck_n 0
    # Costs of the study's decks: id -> {cpu ran}
    variable costs [dict create]
    # Greatest spread in percent between a grid point's loop run and its sweep run.
    variable repeat_pct 0.25
    # Table kinds by output edge and quantity (0 delay, 1 transition): Liberty's names.
    variable tables {rise {cell_rise rise_transition} fall {cell_fall fall_transition}}
}

# ---------------------------------------------------------------- bounds

# The arcs bar of the locked specification (signoff/alvos.limits.toml, [limits]
# arc_error_pct and arc_error_ps): a written table is within it at a point when its error
# is at most the percentage or at most the picoseconds.
proc alvos::study::bounds {{file ""}} {
    if {$file eq ""} { set file [file join $::alvos::root signoff alvos.limits.toml] }
    set text [alvos::files::read $file 1204 "limits file" "the study takes the arcs bar from\
        the locked specification, copy it from the lock"]
    set out {}
    foreach key {arc_error_pct arc_error_ps} {
        if {![regexp -line "^\\s*$key\\s*=\\s*(\\S+)\\s*$" $text -> v]
                || ![alvos::units::finite $v] || $v <= 0} {
            alvos::err::raise 1204 "$file has no positive $key; the study cannot take the\
                arcs bar from it"
        }
        lappend out [expr {double($v)}]
    }
    return $out
}

# A point misses half the bound when it is over half of both bars (2.5% and 1 ps for a
# bar of 5% or 2 ps): within either half it is within half the bound.
proc alvos::study::misses_half {pct ps bound_pct bound_ps} {
    expr {$pct > $bound_pct / 2.0 && $ps > $bound_ps / 2.0}
}

# How far past the bound a point lies, as the smaller of its two ratios to the bars: a
# point fails the bound when both ratios are over 1.
proc alvos::study::severity {pct ps bound_pct bound_ps} {
    expr {min($pct / $bound_pct, $ps / $bound_ps)}
}

# The worst of error records (as evaluate gives them): the greatest severity, then the
# greatest percentage, then the greatest picoseconds, then the first by its key, so that
# the order of the records never changes the pick.
proc alvos::study::worst {records bound_pct bound_ps} {
    set best ""
    foreach r $records {
        set k [list [severity [dict get $r pct] [dict get $r ps] $bound_pct $bound_ps] \
            [dict get $r pct] [dict get $r ps]]
        if {$best eq "" || [Greater $k [dict get $r key] $bk $bkey]} {
            set best $r
            set bk $k
            set bkey [dict get $r key]
        }
    }
    return $best
}

proc alvos::study::Greater {k key bk bkey} {
    foreach a $k b $bk {
        if {$a > $b} { return 1 }
        if {$a < $b} { return 0 }
    }
    return [expr {[string compare $key $bkey] < 0}]
}

# Loop limits and their defaults
proc alvos::study::limits {} {
    return {-rounds 6 -ratio 1.2 -bound_pct "" -bound_ps ""}
}

# ---------------------------------------------------------------- grids and points

# Index values are kept as they are written to decks and files, to 7 digits, so that a
# value computed twice is the same key.

proc alvos::study::geometric_mean {a b} { alvos::units::fmt [expr {sqrt($a * $b)}] }

# Grid points and interval midpoints of SLEWS x LOADS. Each midpoint is {kind i j slew
# load}: kind slew (slew interval i at load j), load (slew i, load interval j) or centre
# (slew interval i, load interval j).
proc alvos::study::grid_points {slews loads} {
    set out {}
    foreach s $slews {
        foreach l $loads { lappend out [list $s $l] }
    }
    return $out
}

proc alvos::study::midpoints {slews loads} {
    set ms [lmap x [alvos::table::midpoints $slews] { alvos::units::fmt $x }]
    set ml [lmap x [alvos::table::midpoints $loads] { alvos::units::fmt $x }]
    set out {}
    foreach s $ms i [lsearch -all $ms *] {
        foreach l $loads j [lsearch -all $loads *] { lappend out [list slew $i $j $s $l] }
    }
    foreach s $slews i [lsearch -all $slews *] {
        foreach l $ml j [lsearch -all $ml *] { lappend out [list load $i $j $s $l] }
    }
    foreach s $ms i [lsearch -all $ms *] {
        foreach l $ml j [lsearch -all $ml *] { lappend out [list centre $i $j $s $l] }
    }
    return $out
}

# ---------------------------------------------------------------- judging

# Value of quantity Q (0 delay, 1 transition) at output EDGE of a point result
# {status rise_delay rise_transition fall_delay fall_transition}.
proc alvos::study::Value {r edge q} {
    lindex $r [expr {($edge eq "rise" ? 1 : 3) + $q}]
}

# The value that table TABLE holds at a point: a side state's own, or for the default
# table the greatest of the states' (write-lib's default holds the slowest state point by
# point, each quantity apart).
proc alvos::study::TableValue {store states table s l edge q} {
    if {$table ne "default"} {
        return [Value [dict get $store $table [list $s $l]] $edge $q]
    }
    set v ""
    foreach st $states {
        set x [Value [dict get $store $st [list $s $l]] $edge $q]
        if {$v eq "" || $x > $v} { set v $x }
    }
    return $v
}

# Errors of every midpoint of every judged table of one arc: the tables are interpolated
# from GRIDSTORE's grid points and compared with MIDSTORE's direct runs (both dicts state
# -> {slew load} -> result). One record a table, edge, quantity and midpoint.
proc alvos::study::evaluate {spec slews loads gridstore midstore} {
    variable tables
    set mids [midpoints $slews $loads]
    set out {}
    foreach table [concat default [dict get $spec judged]] {
        foreach edge {rise fall} {
            foreach q {0 1} {
                set rows [lmap s $slews { lmap l $loads {
                    TableValue $gridstore [dict get $spec states] $table $s $l $edge $q } }]
                set name [lindex [dict get $tables $edge] $q]
                foreach m $mids {
                    lassign $m kind i j s l
                    set got [alvos::table::lookup $slews $loads $rows $s $l]
                    set want [TableValue $midstore [dict get $spec states] $table $s $l $edge $q]
                    lappend out [dict create table $table name $name kind $kind i $i j $j \
                        slew $s load $l got $got want $want \
                        pct [expr {100.0 * abs($got - $want) / abs($want)}] \
                        ps [expr {abs($got - $want) * 1e12}] \
                        key [list $table $name $kind $i $j]]
                }
            }
        }
    }
    return $out
}

# Index values to insert
# The geometric mean of each interval a slew or load midpoint missed in, on that axis;
# where only the centre of an interval pair missed, on both axes. An interval whose ends
# lie within RATIO of each other is not split again. -> {new_slews new_loads refused},
# refused naming each such interval.
proc alvos::study::insertions {misses slews loads ratio} {
    set si {}
    set li {}
    foreach m $misses {
        switch -- [dict get $m kind] {
            slew { lappend si [dict get $m i] }
            load { lappend li [dict get $m j] }
        }
    }
    set si [lsort -integer -unique $si]
    set li [lsort -integer -unique $li]
    set sc {}
    set lc {}
    foreach m $misses {
        if {[dict get $m kind] ne "centre"} continue
        if {[dict get $m i] ni $si && [dict get $m j] ni $li} {
            lappend sc [dict get $m i]
            lappend lc [dict get $m j]
        }
    }
    set out {}
    set refused {}
    foreach axis {index_1 index_2} index [list $slews $loads] \
            intervals [list [lsort -integer -unique [concat $si $sc]] \
            [lsort -integer -unique [concat $li $lc]]] {
        set add {}
        foreach i $intervals {
            set lo [lindex $index $i]
            set hi [lindex $index $i+1]
            if {$hi <= $ratio * $lo} {
                lappend refused "$axis $lo..$hi"
                continue
            }
            lappend add [geometric_mean $lo $hi]
        }
        lappend out [lsort -real $add]
    }
    lappend out [lsort -unique $refused]
    return $out
}

# ---------------------------------------------------------------- the loop

# The refinement loop over ARCS, a dict arc -> {slews LIST loads LIST states LIST judged
# LIST}: the kit's index values (as alvos::units::fmt gives them), the side states (texts) of the arc,
# and those of them that get a table of their own (`when` groups). MEASURE is a command
# prefix called with a list of requests {arc state slew load} and the store measured so far
# (arc -> state -> {slew load} -> result); it returns request -> {status rise_delay
# rise_transition fall_delay fall_transition}, status ok or why the point failed.
#
# Options: -rounds (insertion rounds, 6), -ratio (an interval within it is not split,
# 1.2), -bound_pct and -bound_ps (the arcs bar; default from the locked limits).
# Returns {arcs RESULT store STORE}; RESULT is arc -> {slews loads kit_slews kit_loads
# rounds first last verdict why points}, where first and last are the error records of the
# kit grid and of the last evaluation, verdict pass or fail, why the reason of a fail, and
# points the requests made for the arc.
proc alvos::study::loop {arcs measure args} {
    set o [alvos::args::parse 1203 loop $args [limits]]
    if {[dict get $o -bound_pct] eq "" || [dict get $o -bound_ps] eq ""} {
        lassign [bounds] bound_pct bound_ps
        if {[dict get $o -bound_pct] eq ""} { dict set o -bound_pct $bound_pct }
        if {[dict get $o -bound_ps] eq ""} { dict set o -bound_ps $bound_ps }
    }
    set rounds [alvos::units::count [dict get $o -rounds]]
    if {$rounds eq ""} {
        alvos::err::raise 1203 "-rounds '[dict get $o -rounds]' is not a count in decimal digits"
    }
    dict set o -rounds $rounds
    if {![alvos::units::finite [dict get $o -ratio]] || [dict get $o -ratio] <= 1} {
        alvos::err::raise 1203 "-ratio '[dict get $o -ratio]' is no number over 1; an\
            interval whose ends lie within it is not split"
    }
    set bound_pct [dict get $o -bound_pct]
    set bound_ps [dict get $o -bound_ps]

    # Arcs on the kit's grid
    set res [dict create]
    dict for {arc spec} $arcs {
        foreach key {slews loads states judged} {
            if {![dict exists $spec $key]} {
                alvos::err::raise 1205 "arc [join $arc { }] has no $key"
            }
        }
        if {![llength [dict get $spec states]]} {
            alvos::err::raise 1205 "arc [join $arc { }] has no side state"
        }
        set slews [lmap x [dict get $spec slews] { alvos::units::fmt $x }]
        set loads [lmap x [dict get $spec loads] { alvos::units::fmt $x }]
        set start_slews $slews
        set start_loads $loads
        if {[dict exists $spec start_slews]} {
            set start_slews [lmap x [dict get $spec start_slews] { alvos::units::fmt $x }]
            set start_loads [lmap x [dict get $spec start_loads] { alvos::units::fmt $x }]
        }
        dict set res $arc [dict create slews $start_slews loads $start_loads \
            kit_slews $slews kit_loads $loads rounds 0 first {} last {} verdict open why "" \
            points 0]
    }

    # Rounds
    set store [dict create]
    set open [dict keys $res]
    while {[llength $open]} {
        # New points
        # Grid points go first, so that each midpoint's run can take its window from a
        # measured neighbour.
        foreach phase {grid mid} {
            set req {}
            foreach arc $open {
                set r [dict get $res $arc]
                set pts [expr {$phase eq "grid"
                    ? [grid_points [dict get $r slews] [dict get $r loads]]
                    : [lmap m [midpoints [dict get $r slews] [dict get $r loads]] {
                        lrange $m 3 4 }]}]
                foreach st [dict get $arcs $arc states] {
                    foreach p $pts {
                        if {![dict exists $store $arc $st $p]} {
                            lappend req [list $arc $st {*}$p]
                        }
                    }
                }
            }
            set req [lsort -unique $req]
            if {![llength $req]} continue
            set got [{*}$measure $req $store]
            foreach q $req {
                if {![dict exists $got $q]} {
                    alvos::err::raise 1205 "the measure command returned no result for\
                        [join $q { }]"
                }
                lassign $q arc st s l
                dict set store $arc $st [list $s $l] [dict get $got $q]
                dict set res $arc points [expr {[dict get $res $arc points] + 1}]
            }
        }

        # Verdicts and insertions
        set still {}
        foreach arc $open {
            set r [dict get $res $arc]
            set spec [dict get $arcs $arc]
            set failed [Failed [dict get $store $arc] [dict get $spec states] \
                [dict get $r slews] [dict get $r loads]]
            if {$failed ne ""} {
                dict set res $arc verdict fail
                dict set res $arc why $failed
                continue
            }
            set e [evaluate $spec [dict get $r slews] [dict get $r loads] \
                [dict get $store $arc] [dict get $store $arc]]
            if {[dict get $r first] eq ""} { dict set res $arc first $e }
            dict set res $arc last $e
            set misses [lmap x $e { expr {[misses_half [dict get $x pct] [dict get $x ps] \
                $bound_pct $bound_ps] ? $x : [continue]} }]
            if {![llength $misses]} {
                dict set res $arc verdict pass
                continue
            }
            if {[dict get $r rounds] >= [dict get $o -rounds]} {
                dict set res $arc verdict fail
                dict set res $arc why "[llength $misses] midpoints miss half the bound after\
                    [dict get $o -rounds] insertion rounds"
                continue
            }
            lassign [insertions $misses [dict get $r slews] [dict get $r loads] \
                [dict get $o -ratio]] add_slews add_loads refused
            if {![llength $add_slews] && ![llength $add_loads]} {
                dict set res $arc verdict fail
                dict set res $arc why "[llength $misses] midpoints miss half the bound and\
                    every interval they lie in spans a ratio of [dict get $o -ratio] or less\
                    ([join $refused {, }])"
                continue
            }
            foreach axis {slews loads} add [list $add_slews $add_loads] {
                foreach v $add { dict set res $arc $axis [alvos::table::insert \
                    [dict get $res $arc $axis] $v] }
            }
            dict set res $arc rounds [expr {[dict get $r rounds] + 1}]
            lappend still $arc
        }
        set open $still
    }
    return [dict create arcs $res store $store]
}

# The first failed point of an arc's grid or midpoints, as text, or "".
proc alvos::study::Failed {astore states slews loads} {
    set pts [concat [grid_points $slews $loads] \
        [lmap m [midpoints $slews $loads] { lrange $m 3 4 }]]
    foreach st $states {
        foreach p $pts {
            set r [dict get $astore $st $p]
            if {[lindex $r 0] ne "ok"} {
                return "$st slew [lindex $p 0] s load [lindex $p 1] F failed: [lindex $r 0]"
            }
        }
    }
    return ""
}

# The added index values of an arc result: {slews loads} not in the kit's grid.
proc alvos::study::added {r} {
    list [lmap x [dict get $r slews] { expr {$x in [dict get $r kit_slews] ? [continue] : $x} }] \
        [lmap x [dict get $r loads] { expr {$x in [dict get $r kit_loads] ? [continue] : $x} }]
}

# ---------------------------------------------------------------- scaled start

# VALUES, a grid over the kit index FROM, carried onto the kit index TO of another cell:
# each value keeps its place between the two kit values around it on a log scale, so a
# kit value lands on a kit value. -> list
proc alvos::study::scaled_index {values from to} {
    if {[llength $from] != [llength $to] || [llength $from] < 2} {
        alvos::err::raise 1208 "kit indexes of [llength $from] and [llength $to] values\
            cannot be mapped one onto the other; study the cell from the kit's grid"
    }
    set out {}
    foreach v $values {
        set i -1
        for {set k 0} {$k < [llength $from] - 1} {incr k} {
            if {$v >= [lindex $from $k] * (1 - 1e-6)
                    && $v <= [lindex $from $k+1] * (1 + 1e-6)} {
                set i $k
                break
            }
        }
        if {$i < 0} {
            alvos::err::raise 1208 "index value $v lies outside the kit's index\
                [lindex $from 0] .. [lindex $from end]; study the cell from the kit's grid"
        }
        lassign [lrange $from $i $i+1] a b
        lassign [lrange $to $i $i+1] a2 b2
        if {[alvos::grids::same_index [list $v] [list $a]]} {
            lappend out [alvos::units::fmt $a2]
        } elseif {[alvos::grids::same_index [list $v] [list $b]]} {
            lappend out [alvos::units::fmt $b2]
        } else {
            set t [expr {log($v / $a) / log($b / $a)}]
            lappend out [alvos::units::fmt [expr {$a2 * pow($b2 / $a2, $t)}]]
        }
    }
    return $out
}

# ARCS of the studied cells, each given the start grid of FROM's arc of the same pins: its
# final grid in the corner's grids file (or FILE), carried onto the arc's kit grid. FROM's
# arc must have passed its check round there. -> ARCS with start_slews and start_loads
proc alvos::study::scaled_start {arcs from corner {file ""}} {
    if {$file eq ""} { set file [alvos::grids::default_file $corner] }
    if {![file exists $file]} {
        alvos::err::raise 1208 "-from $from needs the grid study of $corner ($file), which\
            does not exist; study $from there first"
    }
    set lines [alvos::grids::read $file]
    set kit [dict get [cell_arcs $from $corner] arcs]
    dict for {arc spec} $arcs {
        set key [list $from {*}[lrange $arc 1 2]]
        if {![dict exists $lines $key] || ![dict exists $kit $key]} {
            alvos::err::raise 1208 "$from has no studied arc [lindex $arc 1]->[lindex $arc 2]\
                in $file to start [lindex $arc 0] from; name a studied cell of the same pins"
        }
        set line [dict get $lines $key]
        if {[dict get $line check] ne "pass"} {
            alvos::err::raise 1208 "$from [lindex $arc 1]->[lindex $arc 2] failed its check\
                round in $file; a failed grid is no start, study [lindex $arc 0] from the\
                kit's grid"
        }
        dict set arcs $arc start_slews [scaled_index [dict get $line index_1] \
            [dict get $kit $key slews] [dict get $spec slews]]
        dict set arcs $arc start_loads [scaled_index [dict get $line index_2] \
            [dict get $kit $key loads] [dict get $spec loads]]
    }
    return $arcs
}

# ---------------------------------------------------------------- ngspice

# Arc specs of CELL for the loop, and its arc-states by arc and state text:
# {arcs {arc -> spec} states {arc -> state text -> arc-state}}. A state is judged on its
# own when the planned timing groups give it a `when` group.
proc alvos::study::cell_arcs {cell corner} {
    set kitcell [alvos::kit::cell $cell -corner $corner]
    set inputs [dict get $kitcell inputs]
    set whens [dict create]
    foreach g [alvos::logic::plan $kitcell] {
        if {[dict get $g when] eq ""} continue
        foreach s [dict get $g states] {
            dict set whens [list $cell [dict get $g related_pin] [dict get $g out]] \
                [alvos::sweep::state_text $s $inputs] 1
        }
    }
    set arcs [dict create]
    set by [dict create]
    foreach as [alvos::sweep::arc_states $kitcell] {
        set arc [list $cell [dict get $as pin] [dict get $as out]]
        set st [alvos::sweep::state_text [dict get $as state] $inputs]
        dict set by $arc $st $as
        if {![dict exists $arcs $arc]} {
            dict set arcs $arc [dict create slews [dict get $as slews] \
                loads [dict get $as loads] states {} judged {}]
        }
        dict with arcs $arc {
            lappend states $st
            if {[dict exists $whens $arc $st]} { lappend judged $st }
        }
    }
    return [dict create kitcell $kitcell arcs $arcs states $by]
}

# The starting transition of a point run on its own: the greater output transition of
# the measured point of the same arc-state at the greatest load not above LOAD (the
# nearest slew of those), scaled by the load ratio in the deck. -> {trp ratio}, or {} when
# no such point was measured.
proc alvos::study::Estimate {sstore s l} {
    set best ""
    foreach p [dict keys $sstore] {
        lassign $p ps pl
        set r [dict get $sstore $p]
        if {[lindex $r 0] ne "ok" || $pl > $l} continue
        set k [list $pl [expr {-abs(log($ps / $s))}]]
        if {$best eq "" || [lindex $k 0] > [lindex $bk 0]
                || ([lindex $k 0] == [lindex $bk 0] && [lindex $k 1] > [lindex $bk 1])} {
            set best $p
            set bk $k
            set br $r
        }
    }
    if {$best eq ""} { return {} }
    return [list [expr {max([lindex $br 2], [lindex $br 4])}] [expr {$l / [lindex $best 1]}]]
}

# The loop's measure command on ngspice. CTX: {corner_d h build jobs cells} with cells
# cell -> cell_arcs. Points with a measured neighbour run in decks of at most CHUNK points,
# each with its own window; the others (the kit grid of the first round) run as chains,
# one deck an arc-state. Deck ids {cell corner study N}; their costs are added to the
# study's costs.
proc alvos::study::ngspice_measure {ctx req store} {
    variable deck_n
    set chunk 40
    dict with ctx {}
    set groups [dict create]
    foreach q $req {
        lassign $q arc st s l
        dict lappend groups [list $arc $st] [list $s $l]
    }
    set decks {}
    set order {}
    foreach {cell -} [dict get $cells] {
        set solo {}
        set transitions {}
        set sreq {}
        dict for {as_key pts} $groups {
            lassign $as_key arc st
            if {[lindex $arc 0] ne $cell} continue
            set as [dict get $cells $cell states $arc $st]
            set sstore [expr {[dict exists $store $arc $st] ? [dict get $store $arc $st] : {}}]
            set chain {}
            foreach p [lsort -index 0 -real [lsort -index 1 -real $pts]] {
                lassign $p s l
                set e [Estimate $sstore $s $l]
                if {[llength $e]} {
                    lappend solo [dict merge $as [dict create slew $s load $l \
                        ratio [lindex $e 1] first 1]]
                    lappend transitions [lindex $e 0]
                    lappend sreq [list $arc $st $s $l]
                } else {
                    lappend chain $p
                }
            }
            if {[llength $chain]} {
                set cpts {}
                set prev ""
                foreach p $chain {
                    lassign $p s l
                    set first [expr {$prev eq "" || [lindex $prev 0] != $s}]
                    set ratio [expr {$first ? 1.0 : $l / [lindex $prev 1]}]
                    lappend cpts [dict merge $as [dict create slew $s load $l ratio $ratio \
                        first $first]]
                    set prev $p
                }
                set id [list $cell [dict get $corner_d name] study [incr deck_n]]
                lappend decks [list $id [dict get $cells $cell kitcell] $cpts {} $corner_d $h]
                lappend order $id [lmap p $chain { list $arc $st {*}$p }]
            }
        }
        for {set k 0} {$k < [llength $solo]} {incr k $chunk} {
            set id [list $cell [dict get $corner_d name] study [incr deck_n]]
            lappend decks [list $id [dict get $cells $cell kitcell] \
                [lrange $solo $k [expr {$k + $chunk - 1}]] \
                [lrange $transitions $k [expr {$k + $chunk - 1}]] $corner_d $h]
            lappend order $id [lrange $sreq $k [expr {$k + $chunk - 1}]]
        }
    }
    # The longest decks first, so that the pool does not end on one long deck.
    set decks [lsort -decreasing -command {apply {{a b} {
        expr {[llength [lindex $a 2]] - [llength [lindex $b 2]]}}}} $decks]
    variable costs
    set res [alvos::sweep::measure $build $decks $jobs puts deck_costs]
    set costs [dict merge $costs $deck_costs]
    set out [dict create]
    foreach {id qs} $order {
        foreach q $qs r [dict get $res $id] {
            lassign $q arc st
            set cell [lindex $arc 0]
            dict set out $q [Result $r [dict get $cells $cell states $arc $st]]
        }
    }
    return $out
}

# A sweep result {ok d1 s1 d2 s2} (first and second output edge) as the loop's
# {ok rise_delay rise_transition fall_delay fall_transition}; a failure keeps its status.
proc alvos::study::Result {r as} {
    if {[lindex $r 0] ne "ok"} { return [list [lindex $r 0]] }
    lassign $r - d1 s1 d2 s2
    if {[lindex [alvos::sweep::edges $as] 0] eq "rise"} {
        return [list ok $d1 $s1 $d2 $s2]
    }
    return [list ok $d2 $s2 $d1 $s1]
}

# ---------------------------------------------------------------- the study command

# Sweep records of CELL (write-lib's reader) as arc -> state -> {slew load} -> result,
# the loop's form.
proc alvos::study::SweepStore {dir corner cell} {
    set out [dict create]
    dict for {akey states} [alvos::records::arcs $dir $corner $cell] {
        lassign $akey pin out_pin
        set arc [list $cell $pin $out_pin]
        dict for {st edges} $states {
            foreach edge {rise fall} {
                if {![dict exists $edges $edge]} continue
                dict for {s loads} [dict get $edges $edge] {
                    dict for {l v} $loads {
                        set p [list [alvos::units::fmt $s] [alvos::units::fmt $l]]
                        set r [expr {[dict exists $out $arc $st $p]
                            ? [dict get $out $arc $st $p] : [list ok 0 0 0 0]}]
                        if {[lindex $v 0] ne "ok"} {
                            set r [list [lindex $v 0]]
                        } elseif {[lindex $r 0] eq "ok"} {
                            set base [expr {$edge eq "rise" ? 1 : 3}]
                            lset r $base [lindex $v 1]
                            lset r [expr {$base + 1}] [lindex $v 2]
                        }
                        dict set out $arc $st $p $r
                    }
                }
            }
        }
    }
    return $out
}

proc alvos::study::nanoseconds {x} { format %.5g [expr {$x * 1e9}] }
proc alvos::study::femtofarads {x} { format %.5g [expr {$x * 1e15}] }
proc alvos::study::picofarads {x} { format %.6g [expr {$x * 1e12}] }

# An error record as text: table, group, point, both values and the error.
proc alvos::study::Describe {r} {
    if {$r eq ""} { return "-" }
    format "%s %s slew %s ns load %s fF: table %.2f ps, ngspice %.2f ps, %+.2f%% %.2f ps" \
        [dict get $r name] [dict get $r table] [nanoseconds [dict get $r slew]] \
        [femtofarads [dict get $r load]] [expr {[dict get $r got] * 1e12}] \
        [expr {[dict get $r want] * 1e12}] \
        [expr {100.0 * ([dict get $r got] - [dict get $r want]) / abs([dict get $r want])}] \
        [dict get $r ps]
}

# Cost of the decks whose id starts with PREFIX
# {decks cpu ran}: their count, their CPU seconds as recorded when each ran, and how many
# of them ran in this process rather than from the cache. COSTS: id -> {cpu ran}.
proc alvos::study::Cost {costs prefix} {
    set cpu 0.0
    set decks 0
    set ran 0
    dict for {id cost} $costs {
        lassign $cost c r
        if {[lrange $id 0 [llength $prefix]-1] ne $prefix} continue
        if {$c eq ""} {
            alvos::err::raise 1206 "deck [join $id { }] was read from a cache entry without\
                its CPU time; run the study with a fresh -build folder"
        }
        set cpu [expr {$cpu + $c}]
        incr decks
        incr ran $r
    }
    return [list $decks $cpu $ran]
}

# `alvos midpoints`: the loop on ngspice for CELLS at CORNER, the check round on the sweep
# of the final grid, the grids file merged by arc (only the file given) and the report.
# Returns the arcs whose check failed.
proc alvos::study::run {args} {
    variable repeat_pct
    set o [alvos::args::parse 1203 midpoints $args {-cells {} -corner typ_1p20V_25C -jobs 2
        -build build -grids "" -report "" -rounds 6 -ratio 1.2 -from ""}]
    set corner_d [alvos::kit::corner [dict get $o -corner]]
    set corner [dict get $corner_d name]
    set cells [dict get $o -cells]
    if {![llength $cells]} { alvos::err::raise 1203 "-cells is empty; name at least one cell" }
    set build [dict get $o -build]
    set jobs [dict get $o -jobs]
    set gfile [expr {[dict get $o -grids] eq "" ? [alvos::grids::default_file $corner]
        : [dict get $o -grids]}]
    set report [expr {[dict get $o -report] eq ""
        ? [file join $::alvos::root reports midpoints-$corner.md] : [dict get $o -report]}]

    # Garbled or foreign grids file
    # Checked before any run, not after an hour of them.
    if {[file exists $gfile]} {
        alvos::grids::read $gfile
        set held [alvos::grids::corner_of $gfile]
        if {$held ne $corner} {
            alvos::err::raise 1203 "grids file $gfile holds the grids of $held, not of\
                $corner; give $corner's own file ([alvos::grids::default_file $corner]) or a\
                new one"
        }
    }

    # Loop
    lassign [bounds] bound_pct bound_ps
    set h [alvos::kit::header $corner_d]
    set started [clock seconds]
    set runid "midpoints [clock format $started -format {%Y-%m-%d %H:%M} -gmt 1] UTC"
    set ctx [dict create corner_d $corner_d h $h build $build jobs $jobs cells {}]
    set arcs [dict create]
    foreach cell $cells {
        set c [cell_arcs $cell $corner]
        dict set ctx cells $cell $c
        set arcs [dict merge $arcs [dict get $c arcs]]
    }
    if {[dict get $o -from] ne ""} {
        set arcs [scaled_start $arcs [dict get $o -from] $corner]
    }
    variable costs [dict create]
    set loop_result [loop $arcs [list alvos::study::ngspice_measure $ctx] \
        -bound_pct $bound_pct -bound_ps $bound_ps -rounds [dict get $o -rounds] \
        -ratio [dict get $o -ratio]]
    set res [dict get $loop_result arcs]
    set store [dict get $loop_result store]
    set study_cost [dict create]
    foreach cell $cells { dict set study_cost $cell [Cost $costs [list $cell $corner study]] }

    # Sweep of the final grid
    # The check round judges the tables as write-lib writes them, from one chain deck a
    # cell, against the loop's direct runs at the midpoints.
    set lines [dict create]
    dict for {arc r} $res {
        dict set lines $arc [dict create index_1 [dict get $r slews] \
            index_2 [dict get $r loads] check fail worst "check round not run" run $runid]
    }
    set tmpgrids [file join $build study $corner.grids.tsv]
    file delete $tmpgrids
    alvos::grids::merge $tmpgrids $corner $lines
    set sfailed [alvos::sweep::sweep -cells $cells -corners $corner -jobs $jobs -build $build \
        -grids $tmpgrids -progress puts -costs swept]
    set sweep_cost [dict create]
    foreach cell $cells { dict set sweep_cost $cell [Cost $swept [list $cell $corner arcs]] }

    # Check round
    set second ""
    set checks [dict create]
    foreach cell $cells {
        set bad [lsearch -all -inline -index 0 $sfailed $cell]
        set sstore [expr {[llength $bad] ? {} : [SweepStore [file join $build sweep] $corner $cell]}]
        dict for {arc spec} [dict get $ctx cells $cell arcs] {
            set r [dict get $res $arc]
            if {[llength $bad]} {
                dict set checks $arc [list fail "sweep failed: [join [lindex $bad 0] { }]" {}]
                continue
            }
            if {[dict get $r verdict] ne "pass"} {
                set w [worst [dict get $r last] $bound_pct $bound_ps]
                dict set checks $arc [list fail "[dict get $r why]; worst [Describe $w]" $w]
                continue
            }
            set e [evaluate $spec [dict get $r slews] [dict get $r loads] \
                [dict get $sstore $arc] [dict get $store $arc]]
            set w [worst $e $bound_pct $bound_ps]
            set miss [llength [lmap x $e { expr {[misses_half [dict get $x pct] \
                [dict get $x ps] $bound_pct $bound_ps] ? 1 : [continue]} }]]
            set agree [Agreement "" $arc [dict get $sstore $arc] [dict get $store $arc] \
                [dict get $spec states] [dict get $r slews] [dict get $r loads]]
            set second [Greatest $second $agree]
            set spread [repeat_miss $agree]
            if {$spread ne ""} {
                dict set checks $arc [list fail $spread $w $e]
                continue
            }
            dict set checks $arc [list [expr {$miss ? "fail" : "pass"}] \
                [expr {$miss ? "$miss midpoints miss half the bound on the swept grid;\
                worst [Describe $w]" : [Describe $w]}] $w $e]
        }
    }

    # Grids file and report
    dict for {arc c} $checks {
        dict set lines $arc check [lindex $c 0]
        dict set lines $arc worst [lindex $c 1]
    }
    alvos::grids::merge $gfile $corner $lines
    alvos::report::study $report [dict create o $o runid $runid started $started \
        corner $corner res $res checks $checks study_cost $study_cost \
        sweep_cost $sweep_cost second $second bound_pct $bound_pct bound_ps $bound_ps \
        gfile $gfile ctx $ctx sfailed $sfailed]
    puts "wrote $gfile and $report"
    return [lmap {arc c} $checks { expr {[lindex $c 0] eq "pass" ? [continue] : $arc} }]
}

# Check round at a corner without a study of its own
# Every midpoint of each arc's swept grid (GRIDS, another corner's study) is run directly
# at CORNER and judged against the sweep's tables there. The verdicts go to OUT, a grids
# file of CORNER that write-lib then reads. -> OUT
proc alvos::study::check {args} {
    set o [alvos::args::parse 1203 check $args {-jobs 2} {-cells -corner -build -grids -out}]
    set corner_d [alvos::kit::corner [dict get $o -corner]]
    set corner [dict get $corner_d name]
    set gfile [dict get $o -grids]
    set held [alvos::grids::corner_of $gfile]
    set grids [alvos::grids::read $gfile]
    lassign [bounds] bound_pct bound_ps
    set runid "check round at $corner on the grid of $held,\
        [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC"
    set ctx [dict create corner_d $corner_d h [alvos::kit::header $corner_d] \
        build [dict get $o -build] jobs [dict get $o -jobs] cells {}]

    # midpoints of every swept grid
    set store [dict create]
    set grid [dict create]
    set req {}
    foreach cell [dict get $o -cells] {
        set c [cell_arcs $cell $corner]
        dict set ctx cells $cell $c
        set swept [SweepStore [file join [dict get $o -build] sweep] $corner $cell]
        dict for {arc spec} [dict get $c arcs] {
            set key [list $cell [lindex $arc 1] [lindex $arc 2]]
            lassign [expr {[dict exists $grids $key]
                ? [alvos::grids::with_kit [dict get $grids $key] [dict get $spec slews] \
                    [dict get $spec loads] $key]
                : [list [dict get $spec slews] [dict get $spec loads]]}] slews loads
            set slews [lmap x $slews { alvos::units::fmt $x }]
            set loads [lmap x $loads { alvos::units::fmt $x }]
            dict set grid $arc [list $slews $loads]
            dict set store $arc [dict get $swept $arc]
            foreach st [dict get $spec states] {
                foreach m [midpoints $slews $loads] {
                    lappend req [list $arc $st {*}[lrange $m 3 4]]
                }
            }
        }
    }
    set req [lsort -unique $req]
    set got [ngspice_measure $ctx $req $store]

    # verdict of each arc
    set direct [dict create]
    foreach q $req {
        lassign $q arc st s l
        dict set direct $arc $st [list $s $l] [dict get $got $q]
    }
    set lines [dict create]
    dict for {arc slews_loads} $grid {
        lassign $slews_loads slews loads
        set spec [dict get $ctx cells [lindex $arc 0] arcs $arc]
        set both [dict create]
        foreach st [dict get $spec states] {
            dict set both $st [dict merge [dict get $store $arc $st] \
                [dict get $direct $arc $st]]
        }
        set bad [Failed $both [dict get $spec states] $slews $loads]
        if {$bad ne ""} {
            set verdict fail
            set worst $bad
        } else {
            set e [evaluate $spec $slews $loads [dict get $store $arc] [dict get $direct $arc]]
            set w [worst $e $bound_pct $bound_ps]
            set miss [llength [lmap x $e { expr {[misses_half [dict get $x pct] \
                [dict get $x ps] $bound_pct $bound_ps] ? 1 : [continue]} }]]
            set verdict [expr {$miss ? "fail" : "pass"}]
            set worst [expr {$miss ? "$miss midpoints miss half the bound; worst\
                [Describe $w]" : [Describe $w]}]
        }
        dict set lines [list [lindex $arc 0] [lindex $arc 1] [lindex $arc 2]] [dict create \
            index_1 $slews index_2 $loads check $verdict worst $worst run $runid]
    }
    file delete [dict get $o -out]
    alvos::grids::merge [dict get $o -out] $corner $lines check
    return [dict get $o -out]
}

# Loop against sweep at the grid points
# The greatest relative and the greatest absolute difference between the sweep's grid
# points and the loop's own runs of the same points, each in another deck:
# {{pct ps arc state slew load quantity} {...}}.
proc alvos::study::Agreement {best arc sweep own states slews loads} {
    if {$best eq ""} { set best {{} {}} }
    foreach st $states {
        foreach p [grid_points $slews $loads] {
            set a [dict get $sweep $st $p]
            set b [dict get $own $st $p]
            foreach k {1 2 3 4} what {rise_delay rise_transition fall_delay fall_transition} {
                set ps [expr {abs([lindex $a $k] - [lindex $b $k]) * 1e12}]
                set d [list [expr {$ps * 1e-10 / abs([lindex $b $k])}] $ps $arc $st {*}$p $what]
                foreach n {0 1} {
                    if {[lindex $best $n] eq "" || [lindex $d $n] > [lindex $best $n $n]} {
                        lset best $n $d
                    }
                }
            }
        }
    }
    return $best
}

# Repeatability verdict of an Agreement result: "" within the bar, else why not
proc alvos::study::repeat_miss {agree} {
    variable repeat_pct
    set spread [lindex $agree 0 0]
    if {$spread <= $repeat_pct} { return "" }
    return "a grid point of the sweep differs from the loop's run by more than\
        $repeat_pct%: [spread [lindex $agree 0]]"
}

# The greater of two Agreement results, each figure apart
proc alvos::study::Greatest {a b} {
    if {$a eq ""} { return $b }
    if {$b eq ""} { return $a }
    foreach n {0 1} {
        if {[lindex $b $n $n] > [lindex $a $n $n]} { lset a $n [lindex $b $n] }
    }
    return $a
}

proc alvos::study::spread {d} {
    lassign $d pct ps arc st s l what
    return "[format %.3f $pct]%, [format %.3f $ps] ps: $what of [join $arc { }] state $st at\
        slew [nanoseconds $s] ns, load [femtofarads $l] fF"
}

# Records of LIST whose keys match the pairs of SEL
proc alvos::study::pick {list sel} {
    lmap r $list {
        foreach {k v} $sel {
            if {[dict get $r $k] ne $v} { set r "" ; break }
        }
        if {$r eq ""} continue
        set r
    }
}

# Signed error of a record, short
proc alvos::study::short {r} {
    if {$r eq ""} { return "-" }
    format "%+.2f%% %.2f ps at %s ns, %s fF" \
        [expr {100.0 * ([dict get $r got] - [dict get $r want]) / abs([dict get $r want])}] \
        [dict get $r ps] [nanoseconds [dict get $r slew]] [femtofarads [dict get $r load]]
}
