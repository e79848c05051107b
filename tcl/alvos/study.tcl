# The grid study (architecture section 6; DR-11, RV-1, RV-5, RV-11 to RV-14): a loop that
# refines each arc's grid until every interval midpoint of every table that is written
# lies within half the arcs bound of a direct run there, then a check round of the grid
# as the sweep runs it.
#
# The loop (`loop`) knows no ngspice: it asks a measure command for points, so that a test
# can hand it a function. `run` measures with ngspice, checks the final grid against the
# sweep itself, merges the grids file and writes the report.
#
# Errors: 1203 options, 1204 limits file, 1205 study input, 1206 report.

namespace eval alvos::study {
    # Count of study decks made in this process, for unique deck ids.
    variable deck_n 0
    # Table kinds by output edge and quantity (0 delay, 1 transition): Liberty's names.
    variable tables {rise {cell_rise rise_transition} fall {cell_fall fall_transition}}
}

# ---------------------------------------------------------------- bounds

# The arcs bar of the locked specification (signoff/alvos.limits.toml, [limits]
# arc_error_pct and arc_error_ps): a written table is within it at a point when its error
# is at most the percentage or at most the picoseconds.
proc alvos::study::bounds {{file ""}} {
    if {$file eq ""} { set file [file join $::alvos::root signoff alvos.limits.toml] }
    if {![file exists $file]} {
        alvos::err::raise 1204 "limits file $file is missing; the study takes the arcs bar\
            from the locked specification, copy it from the lock"
    }
    set fh [open $file r]
    set text [read $fh]
    close $fh
    set out {}
    foreach key {arc_error_pct arc_error_ps} {
        if {![regexp -line "^\\s*$key\\s*=\\s*(\\S+)\\s*$" $text -> v]
                || ![string is double -strict $v] || $v <= 0} {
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

# ---------------------------------------------------------------- grids and points

# Index values are kept as they are written to decks and files, to 7 digits, so that a
# value computed twice is the same key.
proc alvos::study::Key {x} { format %.7g $x }

proc alvos::study::gmean {a b} { Key [expr {sqrt($a * $b)}] }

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
    set ms [lmap x [alvos::table::midpoints $slews] { Key $x }]
    set ml [lmap x [alvos::table::midpoints $loads] { Key $x }]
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

# Index values to insert from the missed midpoints MISSES of one arc: the geometric mean
# of each interval a slew or load midpoint missed in, on that axis; where only the centre
# of an interval pair missed, on both axes. No kit interval takes more than PER_INTERVAL
# insertions in all. -> {new_slews new_loads refused}, refused naming each interval that
# had its count.
proc alvos::study::insertions {misses slews loads kit_slews kit_loads per_interval} {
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
    foreach axis {index_1 index_2} idx [list $slews $loads] kit [list $kit_slews $kit_loads] \
            ints [list [lsort -integer -unique [concat $si $sc]] [lsort -integer -unique [concat $li $lc]]] {
        set add {}
        foreach i $ints {
            set v [gmean [lindex $idx $i] [lindex $idx $i+1]]
            set k [alvos::table::bracket $kit $v]
            set lo [lindex $kit $k]
            set hi [lindex $kit $k+1]
            set inside 0
            foreach x [concat $idx $add] {
                if {$x > $lo && $x < $hi} { incr inside }
            }
            if {$inside >= $per_interval} {
                lappend refused "$axis [lindex $kit $k]..[lindex $kit $k+1]"
                continue
            }
            lappend add $v
        }
        lappend out [lsort -real $add]
    }
    lappend out [lsort -unique $refused]
    return $out
}

# ---------------------------------------------------------------- the loop

# The refinement loop over ARCS, a dict arc -> {slews LIST loads LIST states LIST judged
# LIST}: the kit's index values (as Key gives them), the side states (texts) of the arc,
# and those of them that get a table of their own (`when` groups). MEASURE is a command
# prefix called with a list of requests {arc state slew load} and the store measured so far
# (arc -> state -> {slew load} -> result); it returns request -> {status rise_delay
# rise_transition fall_delay fall_transition}, status ok or why the point failed.
#
# Options: -rounds (insertion rounds, 4), -per_interval (insertions in one kit interval,
# 4), -bound_pct and -bound_ps (the arcs bar; default from the locked limits).
# Returns {arcs RESULT store STORE}; RESULT is arc -> {slews loads kit_slews kit_loads
# rounds first last verdict why points}, where first and last are the error records of the
# kit grid and of the last evaluation, verdict pass or fail, why the reason of a fail, and
# points the requests made for the arc.
proc alvos::study::loop {arcs measure args} {
    set o [alvos::args::parse 1203 loop $args {-rounds 4 -per_interval 4 -bound_pct ""
        -bound_ps ""}]
    if {[dict get $o -bound_pct] eq "" || [dict get $o -bound_ps] eq ""} {
        lassign [bounds] bp bs
        if {[dict get $o -bound_pct] eq ""} { dict set o -bound_pct $bp }
        if {[dict get $o -bound_ps] eq ""} { dict set o -bound_ps $bs }
    }
    foreach key {-rounds -per_interval} {
        if {![string is integer -strict [dict get $o $key]] || [dict get $o $key] < 0} {
            alvos::err::raise 1203 "$key '[dict get $o $key]' is not a count"
        }
    }
    set bp [dict get $o -bound_pct]
    set bs [dict get $o -bound_ps]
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
        set slews [lmap x [dict get $spec slews] { Key $x }]
        set loads [lmap x [dict get $spec loads] { Key $x }]
        dict set res $arc [dict create slews $slews loads $loads kit_slews $slews \
            kit_loads $loads rounds 0 first {} last {} verdict open why "" points 0]
    }
    set store [dict create]
    set open [dict keys $res]
    while {[llength $open]} {
        # Grid points first, so that each midpoint's run can take its window from a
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
                $bp $bs] ? $x : [continue]} }]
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
                [dict get $r kit_slews] [dict get $r kit_loads] [dict get $o -per_interval]] \
                add_s add_l refused
            if {![llength $add_s] && ![llength $add_l]} {
                dict set res $arc verdict fail
                dict set res $arc why "[llength $misses] midpoints miss half the bound and\
                    every interval they lie in has had [dict get $o -per_interval]\
                    insertions ([join $refused {, }])"
                continue
            }
            foreach axis {slews loads} add [list $add_s $add_l] {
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

# ---------------------------------------------------------------- ngspice

# Arc specs of CELL for the loop, and its arc-states by arc and state text:
# {arcs {arc -> spec} states {arc -> state text -> arc-state}}. A state is judged on its
# own when the plan gives it a `when` group.
proc alvos::study::cell_arcs {cell corner} {
    set kc [alvos::kit::cell $cell -corner $corner]
    set inputs [dict get $kc inputs]
    set whens [dict create]
    foreach g [alvos::logic::plan $kc] {
        if {[dict get $g when] eq ""} continue
        foreach s [dict get $g states] {
            dict set whens [list $cell [dict get $g related_pin] [dict get $g out]] \
                [alvos::sweep::state_text $s $inputs] 1
        }
    }
    set arcs [dict create]
    set by [dict create]
    foreach as [alvos::sweep::arc_states $kc] {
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
    return [dict create kc $kc arcs $arcs states $by]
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
# one deck an arc-state. Deck ids {cell corner study N}; their cost stays in
# alvos::sweep::deck_cost.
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
        set trps {}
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
                    lappend trps [lindex $e 0]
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
                lappend decks [list $id [dict get $cells $cell kc] $cpts {} $corner_d $h]
                lappend order $id [lmap p $chain { list $arc $st {*}$p }]
            }
        }
        for {set k 0} {$k < [llength $solo]} {incr k $chunk} {
            set id [list $cell [dict get $corner_d name] study [incr deck_n]]
            lappend decks [list $id [dict get $cells $cell kc] \
                [lrange $solo $k [expr {$k + $chunk - 1}]] \
                [lrange $trps $k [expr {$k + $chunk - 1}]] $corner_d $h]
            lappend order $id [lrange $sreq $k [expr {$k + $chunk - 1}]]
        }
    }
    # The longest decks first, so that the pool does not end on one long deck.
    set decks [lsort -decreasing -command {apply {{a b} {
        expr {[llength [lindex $a 2]] - [llength [lindex $b 2]]}}}} $decks]
    set res [alvos::sweep::measure $build $decks $jobs puts]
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
    dict for {akey states} [alvos::writelib::Records $dir $corner $cell] {
        lassign $akey pin out_pin
        set arc [list $cell $pin $out_pin]
        dict for {st edges} $states {
            foreach edge {rise fall} {
                if {![dict exists $edges $edge]} continue
                dict for {s loads} [dict get $edges $edge] {
                    dict for {l v} $loads {
                        set p [list [Key $s] [Key $l]]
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

proc alvos::study::Ns {x} { format %.5g [expr {$x * 1e9}] }
proc alvos::study::Ff {x} { format %.5g [expr {$x * 1e15}] }
proc alvos::study::Pf {x} { format %.6g [expr {$x * 1e12}] }

# An error record as text: table, group, point, both values and the error.
proc alvos::study::Describe {r} {
    if {$r eq ""} { return "-" }
    format "%s %s slew %s ns load %s fF: table %.2f ps, ngspice %.2f ps, %+.2f%% %.2f ps" \
        [dict get $r name] [dict get $r table] [Ns [dict get $r slew]] \
        [Ff [dict get $r load]] [expr {[dict get $r got] * 1e12}] \
        [expr {[dict get $r want] * 1e12}] \
        [expr {100.0 * ([dict get $r got] - [dict get $r want]) / abs([dict get $r want])}] \
        [dict get $r ps]
}

# {decks cpu ran}: the decks whose id starts with PREFIX, their CPU seconds as recorded
# when each ran, and how many of them ran in this process rather than from the cache.
proc alvos::study::Cost {prefix} {
    set cpu 0.0
    set decks 0
    set ran 0
    dict for {id c} $alvos::sweep::deck_cost {
        if {[lrange $id 0 [llength $prefix]-1] ne $prefix} continue
        if {$c eq ""} {
            alvos::err::raise 1206 "deck [join $id { }] was read from a cache entry without\
                its CPU time; run the study with a fresh -build folder"
        }
        set cpu [expr {$cpu + $c}]
        incr decks
        incr ran [dict exists $alvos::sweep::deck_seconds $id]
    }
    return [list $decks $cpu $ran]
}

# `alvos midpoints`: the loop on ngspice for CELLS at CORNER, the check round on the sweep
# of the final grid, the grids file merged by arc (only the file given) and the report.
# Returns the arcs whose check failed.
proc alvos::study::run {args} {
    set o [alvos::args::parse 1203 midpoints $args {-cells {} -corner typ_1p20V_25C -jobs 2
        -build build -grids "" -report ""}]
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
    # A garbled grids file fails before any run, not after an hour of them.
    if {[file exists $gfile]} { alvos::grids::read $gfile }
    lassign [bounds] bp bs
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
    set alvos::sweep::deck_cost [dict create]
    set alvos::sweep::deck_seconds [dict create]
    set lr [loop $arcs [list alvos::study::ngspice_measure $ctx] -bound_pct $bp -bound_ps $bs]
    set res [dict get $lr arcs]
    set store [dict get $lr store]
    set study_cost [dict create]
    foreach cell $cells { dict set study_cost $cell [Cost [list $cell $corner study]] }
    # The check round judges the tables as write-lib writes them: from the sweep of the
    # final grid, one chain deck a cell, against the loop's direct runs at the midpoints.
    set lines [dict create]
    dict for {arc r} $res {
        dict set lines $arc [dict create index_1 [dict get $r slews] \
            index_2 [dict get $r loads] check fail worst "check round not run" run $runid]
    }
    set tmpgrids [file join $build study $corner.grids.tsv]
    file delete $tmpgrids
    alvos::grids::merge $tmpgrids $corner $lines
    set alvos::sweep::deck_cost [dict create]
    set sfailed [alvos::sweep::sweep -cells $cells -corners $corner -jobs $jobs -build $build \
        -grids $tmpgrids -progress puts]
    set sweep_cost [dict create]
    foreach cell $cells { dict set sweep_cost $cell [Cost [list $cell $corner arcs]] }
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
                set w [worst [dict get $r last] $bp $bs]
                dict set checks $arc [list fail "[dict get $r why]; worst [Describe $w]" $w]
                continue
            }
            set e [evaluate $spec [dict get $r slews] [dict get $r loads] \
                [dict get $sstore $arc] [dict get $store $arc]]
            set w [worst $e $bp $bs]
            set miss [llength [lmap x $e { expr {[misses_half [dict get $x pct] \
                [dict get $x ps] $bp $bs] ? 1 : [continue]} }]]
            dict set checks $arc [list [expr {$miss ? "fail" : "pass"}] \
                [expr {$miss ? "$miss midpoints miss half the bound on the swept grid;\
                worst [Describe $w]" : [Describe $w]}] $w $e]
            set second [Agreement $second $arc [dict get $sstore $arc] [dict get $store $arc] \
                [dict get $spec states] [dict get $r slews] [dict get $r loads]]
        }
    }
    dict for {arc c} $checks {
        dict set lines $arc check [lindex $c 0]
        dict set lines $arc worst [lindex $c 1]
    }
    alvos::grids::merge $gfile $corner $lines
    Report $report [dict create o $o runid $runid started $started corner $corner \
        res $res checks $checks study_cost $study_cost sweep_cost $sweep_cost \
        second $second bp $bp bs $bs gfile $gfile ctx $ctx sfailed $sfailed]
    puts "wrote $gfile and $report"
    return [lmap {arc c} $checks { expr {[lindex $c 0] eq "pass" ? [continue] : $arc} }]
}

# The greatest relative and the greatest absolute difference between the sweep's grid
# points and the loop's own runs of the same points (a second simulation of each, in
# another deck with another window): {{pct ps arc state slew load quantity} {...}}.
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

proc alvos::study::Report {file d} {
    dict with d {}
    set cells [dict get $o -cells]
    set L {}
    lappend L "# Grid study at $corner" ""
    lappend L "Run: \`alvos midpoints -corner $corner -cells {[join $cells { }]} -jobs\
        [dict get $o -jobs]\`, run id \"$runid\", [Minutes [expr {[clock seconds] - $started}]]\
        wall on this machine (decks found in the cache are not run again), with\
        [lindex [alvos::deck::ngspice_version] 0]. Grids file: grids/[file tail $gfile]\
        (merged by arc)." ""
    lappend L "Method (architecture section 6): from the kit's grid of each arc, every interval\
        midpoint of every table that write-lib writes (the default table, which holds the\
        slowest side state point by point, and each \`when\` state's own) in slew, in load and\
        in both is interpolated bilinearly and run directly in ngspice. The default table is\
        judged against the greatest of the states' direct runs there. Where a midpoint misses\
        half the arcs bar ([Num $bp]% and [Num $bs] ps, from signoff/alvos.limits.toml), the\
        geometric mean of its interval's ends is inserted on the axis that shows it (both\
        where only the centre misses); at most 4 insertion rounds and 4 insertions inside one\
        kit interval. Each round runs only points not run before. The check round judges the\
        final grid as the sweep runs it (one chain deck a cell, the deck write-lib uses)\
        against the loop's direct runs at every midpoint; an arc whose check misses is not\
        written." ""
    lappend L "## Arcs" ""
    lappend L "| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds |\
        check |"
    lappend L "|---|---|---|---|---:|---|"
    dict for {arc r} $res {
        lassign [added $r] as al
        lappend L "| [lindex $arc 0] | [lindex $arc 1]->[lindex $arc 2] |\
            [llength [dict get $r slews]]: [join [lmap x $as { Ns $x }] {, }] |\
            [llength [dict get $r loads]]: [join [lmap x $al { Pf $x }] {, }] |\
            [dict get $r rounds] | [lindex [dict get $checks $arc] 0] |"
    }
    lappend L "" "## Tables" ""
    lappend L "Worst midpoint error of each table on the kit's grid (first round) and in the\
        check round; the worst is the point furthest past the bar (the smaller of its two\
        ratios to 5% and 2 ps). Errors are table minus ngspice." ""
    lappend L "| cell | arc | group | table | kit grid | check round |"
    lappend L "|---|---|---|---|---|---|"
    dict for {arc r} $res {
        set c [dict get $checks $arc]
        set ce [expr {[llength $c] > 3 ? [lindex $c 3] : [dict get $r last]}]
        foreach table [concat default [dict get $ctx cells [lindex $arc 0] arcs $arc judged]] {
            foreach name {cell_rise rise_transition cell_fall fall_transition} {
                set sel [list table $table name $name]
                lappend L "| [lindex $arc 0] | [lindex $arc 1]->[lindex $arc 2] | $table |\
                    $name | [Short [worst [Pick [dict get $r first] $sel] $bp $bs]] |\
                    [Short [worst [Pick $ce $sel] $bp $bs]] |"
            }
        }
    }
    lappend L "" "## Cost" ""
    lappend L "Points are arc-state points (both output edges, a transient each). CPU seconds are\
        GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry\
        recorded them when it ran (so a study read back from the cache states the cost of\
        the runs behind it), summed; the study's decks and the final sweep's are counted\
        apart. The plan's budget for the study is 3 times the final grid's points, but the check\
        round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2\
        grid: 120 on 7 x 7 (2.45 times its 49 points), 573 on 14 x 15 (2.73 times 210), so\
        with the grid's own points no study can stay under 3.45 times." ""
    lappend L "| cell | arc-states | final grid points | study points | study / grid | study\
        decks | study CPU s | sweep CPU s |"
    lappend L "|---|---:|---:|---:|---:|---:|---:|---:|"
    set tg 0
    set tp 0
    set tc 0.0
    set ts 0.0
    foreach cell $cells {
        set g 0
        set p 0
        set n 0
        dict for {arc spec} [dict get $ctx cells $cell arcs] {
            set r [dict get $res $arc]
            set k [llength [dict get $spec states]]
            incr n $k
            incr g [expr {$k * [llength [dict get $r slews]] * [llength [dict get $r loads]]}]
            incr p [dict get $r points]
        }
        lassign [dict get $study_cost $cell] decks cpu
        lassign [dict get $sweep_cost $cell] - scpu
        lappend L [format "| %s | %d | %d | %d | %.2f | %d | %.1f | %.1f |" $cell $n $g $p \
            [expr {double($p) / $g}] $decks $cpu $scpu]
        incr tg $g
        incr tp $p
        set tc [expr {$tc + $cpu}]
        set ts [expr {$ts + $scpu}]
    }
    lappend L [format "| all | | %d | %d | %.2f | | %.1f | %.1f |" $tg $tp \
        [expr {double($tp) / $tg}] $tc $ts]
    set nd 0
    set nr 0
    foreach cost [concat [dict values $study_cost] [dict values $sweep_cost]] {
        lassign $cost d - r
        incr nd $d
        incr nr $r
    }
    lappend L "" "This run ran $nr of the $nd decks (study and final sweep) and read the other\
        [expr {$nd - $nr}] from the cache, where an earlier run of the same deck text left\
        them with their CPU seconds."
    lappend L "" "## Second simulation" ""
    if {$second eq ""} {
        lappend L "No arc reached the sweep: nothing to compare."
    } else {
        lappend L "Every grid point was run twice: in the loop (its own deck and window) and\
            in the final sweep (a chain deck). Greatest differences:"
        foreach d $second {
            lassign $d pct ps arc st s l what
            lappend L "- [format %.3f $pct]%, [format %.3f $ps] ps: $what of [join $arc { }]\
                state $st at slew [Ns $s] ns, load [Ff $l] fF"
        }
    }
    set out [lmap {arc c} $checks { expr {[lindex $c 0] eq "pass" ? [continue] :
        "- [join $arc { }]: [lindex $c 1]"} }]
    lappend L "" "## Left out" ""
    if {[llength $out]} {
        lappend L "Arcs whose check failed; their cells are not written at $corner:" "" {*}$out
    } else {
        lappend L "None: every arc's check round passed."
    }
    alvos::files::write $file "[join $L \n]\n" 1206 "report"
}

proc alvos::study::Num {x} { format %g $x }

proc alvos::study::Minutes {s} { format "%d min %02d s" [expr {$s / 60}] [expr {$s % 60}] }

# Records of LIST whose keys match the pairs of SEL.
proc alvos::study::Pick {list sel} {
    lmap r $list {
        foreach {k v} $sel {
            if {[dict get $r $k] ne $v} { set r "" ; break }
        }
        if {$r eq ""} continue
        set r
    }
}

proc alvos::study::Short {r} {
    if {$r eq ""} { return "-" }
    format "%+.2f%% %.2f ps at %s ns, %s fF" \
        [expr {100.0 * ([dict get $r got] - [dict get $r want]) / abs([dict get $r want])}] \
        [dict get $r ps] [Ns [dict get $r slew]] [Ff [dict get $r load]]
}
