# ------------------------------------------------------------------------------
# sweep.tcl: arc and pin-capacitance decks, cache, records
# ------------------------------------------------------------------------------

namespace eval alvos::sweep {
    # The least edge spacing after a ramp, before any transition has been measured: the
    # first load of each slew is the smallest of the grid, whose output edges are short.
    variable tw_min 300e-12
    # The input edge's start, t1 of arc.sp and pincap.sp
    variable edge_start 20e-12
    # Settling window of the pin-capacitance deck after each ramp.
    variable pincap_window 2e-9
    # Window factors of the retries, in turn
    # The window comes from the transition before a point, which says nothing of a delay
    # cell's nanoseconds: dlygate4sd3_1 at slow_1p35V_125C, 18.6 ps and 64.8 fF, lay 0.14
    # mV short of its 1% band at the end of 4 x 300 ps.
    variable retry_spacings {4 16}
    variable results [dict create]
    # Decks of this process's runs found in the cache and run, for the sweep's last line.
    variable tally {cached 0 run 0}
    variable range_marks [dict create]
}


# "A1=0,A2=1", or "-" for an arc with no side inputs, in the cell's input order.
proc alvos::sweep::state_text {state inputs} {
    set parts {}
    foreach p $inputs {
        if {[dict exists $state $p]} { lappend parts "$p=[dict get $state $p]" }
    }
    return [expr {[llength $parts] ? [join $parts ,] : "-"}]
}

# The kit's grid of the arc RELATED_PIN -> OUT: its default group's index_1 and index_2.
proc alvos::sweep::kit_grid {kitcell pin out} {
    foreach g [dict get $kitcell groups] {
        if {[dict get $g related_pin] eq $pin && [dict get $g out] eq $out
                && [dict get $g when] eq "" && [llength [dict get $g index_2]]} {
            return [list [dict get $g index_1] [dict get $g index_2]]
        }
    }
    foreach g [dict get $kitcell groups] {
        if {[dict get $g related_pin] eq $pin && [dict get $g out] eq $out
                && [llength [dict get $g index_2]]} {
            return [list [dict get $g index_1] [dict get $g index_2]]
        }
    }
    alvos::err::raise 902 "[dict get $kitcell name] has no kit table $pin -> $out to take\
        its grid from"
}

# Arc-states of a cell: one dict per (related pin, output, side state) of its default
# groups, with the state's own sense and the kit grid.
proc alvos::sweep::arc_states {kitcell} {
    set list {}
    foreach g [alvos::logic::plan $kitcell] {
        if {[dict get $g timing_type] ne "combinational"} {
            alvos::err::raise 902 "[dict get $kitcell name]: [dict get $g timing_type] arcs\
                are not measured yet (brief:three-state-disable-measure); leave the cell out"
        }
        if {[dict get $g when] ne ""} continue
        set pin [dict get $g related_pin]
        set out [dict get $g out]
        set func [dict get $kitcell outputs $out function]
        lassign [kit_grid $kitcell $pin $out] slews loads
        foreach s [dict get $g states] {
            lappend list [dict create pin $pin out $out state $s \
                sense [alvos::logic::state_sense $func $pin $s] \
                slews $slews loads $loads]
        }
    }
    return $list
}

# Points of one arc-state over SLEWS x LOADS: slews outer, loads rising, so that each
# point's window follows from the transition at the load before it.
proc alvos::sweep::points {as slews loads} {
    set pts {}
    foreach slew $slews {
        set prev ""
        foreach load [lsort -real $loads] {
            set ratio [expr {$prev eq "" ? 1.0 : $load / $prev}]
            lappend pts [dict merge $as [dict create slew $slew load $load ratio $ratio \
                first [expr {$prev eq ""}]]]
            set prev $load
        }
    }
    return $pts
}

# The grid of arc-state AS at a corner: the arc's line of GRIDS (alvos::grids::read), which
# holds the kit's index values and those the grid study added, else the kit's own.
proc alvos::sweep::arc_grid {as cell grids} {
    set key [list $cell [dict get $as pin] [dict get $as out]]
    if {![dict exists $grids $key]} {
        return [list [dict get $as slews] [dict get $as loads]]
    }
    return [alvos::grids::with_kit [dict get $grids $key] [dict get $as slews] \
        [dict get $as loads] $key]
}

# ---------------------------------------------------------------- decks

proc alvos::sweep::common_fields {tpl kitcell corner h} {
    set params ""
    set sources ""
    foreach p [dict get $kitcell inputs] {
        append params [alvos::deck::fill $tpl param [dict create PIN $p]]
        append sources [alvos::deck::fill $tpl source [dict create PIN $p]]
    }
    return [dict create CELL [dict get $kitcell name] CORNER [dict get $corner name] \
        HASHES [alvos::deck::header] PROCESS mos_[dict get $corner process] \
        TEMP [dict get $corner temp] VDD [dict get $corner vdd] \
        PARAMS [string trimright $params \n] SOURCES [string trimright $sources \n] \
        PORTS [alvos::kit::ports [dict get $kitcell name]]]
}

# Full 0-to-vdd ramp time whose lower-to-upper part is SLEW times the derate.
proc alvos::sweep::ramp {h slew edge} {
    set span [expr {[dict get $h slew_upper_threshold_pct_$edge]
        - [dict get $h slew_lower_threshold_pct_$edge]}]
    return [expr {$slew * [dict get $h slew_derate_from_library] / $span}]
}

proc alvos::sweep::alters {tpl kitcell h pt} {
    set vdd [dict get $h vdd]
    set text ""
    foreach p [dict get $kitcell inputs] {
        if {$p eq [dict get $pt pin]} {
            set v0 0
            set v1 $vdd
        } else {
            set v0 [expr {[dict get $pt state $p] ? $vdd : 0}]
            set v1 $v0
        }
        append text [alvos::deck::fill $tpl alter [dict create NAME v0_$p VALUE $v0]]
        append text [alvos::deck::fill $tpl alter [dict create NAME v1_$p VALUE $v1]]
    }
    foreach {name value} [list ramp_r [ramp $h [dict get $pt slew] rise] \
            ramp_f [ramp $h [dict get $pt slew] fall]] {
        append text [alvos::deck::fill $tpl alter [dict create NAME $name VALUE [alvos::units::fmt $value]]]
    }
    if {[dict exists $pt load]} {
        dict for {o -} [dict get $kitcell outputs] {
            set cl [expr {$o eq [dict get $pt out] ? [dict get $pt load] : 0}]
            append text [alvos::deck::fill $tpl alter [dict create NAME cl_$o VALUE [alvos::units::fmt $cl]]]
        }
    }
    return [string trimright $text \n]
}

# alterparam lines of arc point PT for its edge N (1: the related pin from 0 to vdd; 2:
# back, from the DC state at vdd). The side inputs and loads are set once, for edge 1;
# alterparam values hold for the rest of the deck until set again.
proc alvos::sweep::arc_alters {kitcell h pt n} {
    set vdd [dict get $h vdd]
    set text ""
    foreach p [dict get $kitcell inputs] {
        if {$p eq [dict get $pt pin]} {
            lassign [expr {$n == 1 ? [list 0 $vdd] : [list $vdd 0]}] v0 v1
        } elseif {$n == 1} {
            set v0 [expr {[dict get $pt state $p] ? $vdd : 0}]
            set v1 $v0
        } else {
            continue
        }
        append text [alvos::deck::fill arc.sp alter [dict create NAME v0_$p VALUE $v0]]
        append text [alvos::deck::fill arc.sp alter [dict create NAME v1_$p VALUE $v1]]
    }
    set edge [expr {$n == 1 ? "rise" : "fall"}]
    append text [alvos::deck::fill arc.sp alter [dict create NAME ramp \
        VALUE [alvos::units::fmt [ramp $h [dict get $pt slew] $edge]]]]
    if {$n == 1} {
        dict for {o -} [dict get $kitcell outputs] {
            set cl [expr {$o eq [dict get $pt out] ? [dict get $pt load] : 0}]
            append text [alvos::deck::fill arc.sp alter [dict create NAME cl_$o VALUE [alvos::units::fmt $cl]]]
        }
    }
    return [string trimright $text \n]
}

# Output edges of a point: the input rises first, so a positive state's output rises
# first and a negative one's falls.
proc alvos::sweep::edges {pt} {
    switch -- [dict get $pt sense] {
        positive_unate { return {rise fall} }
        negative_unate { return {fall rise} }
    }
    alvos::err::raise 902 "side state of [dict get $pt pin] -> [dict get $pt out] has sense\
        '[dict get $pt sense]'; a state is positive_unate or negative_unate"
}

# Coarse run step
# The coarse run only finds the transition that sets the measured run's step, so its
# own step follows the ramp alone.
proc alvos::sweep::coarse_step {ramp} { expr {max(10e-12, $ramp / 20.0)} }

proc alvos::sweep::arc_deck {kitcell corner h pts spacing {transitions {}}} {
    set f [common_fields arc.sp $kitcell $corner $h]
    set loads ""
    dict for {o -} [dict get $kitcell outputs] {
        append loads [alvos::deck::fill arc.sp load [dict create PIN $o]]
    }
    dict set f LOADS [string trimright $loads \n]
    set vdd [dict get $h vdd]
    set body ""
    set k 0
    foreach pt $pts {
        if {[dict get $pt first] || [llength $transitions]} {
            set trp [expr {[llength $transitions] ? [lindex $transitions $k] : 0}]
            append body [alvos::deck::fill arc.sp arc [dict create \
                ARC "[dict get $pt pin]->[dict get $pt out] [state_text [dict get $pt state] \
                [dict get $kitcell inputs]] slew [alvos::units::fmt [dict get $pt slew]]" TRP [alvos::units::fmt $trp]]]
        }
        lassign [edges $pt] e1 e2
        set rr [ramp $h [dict get $pt slew] rise]
        set rf [ramp $h [dict get $pt slew] fall]
        set lo1 [expr {[dict get $h slew_lower_threshold_pct_$e1] * $vdd}]
        set hi1 [expr {[dict get $h slew_upper_threshold_pct_$e1] * $vdd}]
        set lo2 [expr {[dict get $h slew_lower_threshold_pct_$e2] * $vdd}]
        set hi2 [expr {[dict get $h slew_upper_threshold_pct_$e2] * $vdd}]
        append body [alvos::deck::fill arc.sp point [dict create \
            K $k LABEL [label $kitcell $pt] ALTERS [arc_alters $kitcell $h $pt 1] \
            ALTERS2 [arc_alters $kitcell $h $pt 2] \
            LOAD_RATIO [alvos::units::fmt [dict get $pt ratio]] TW_MIN [alvos::units::fmt $alvos::sweep::tw_min] \
            SPACING [alvos::units::fmt $spacing] RAMP_R [alvos::units::fmt $rr] RAMP_F [alvos::units::fmt $rf] \
            COARSE_R [alvos::units::fmt [coarse_step $rr]] COARSE_F [alvos::units::fmt [coarse_step $rf]] \
            PIN [dict get $pt pin] OUT [dict get $pt out] \
            IN1 [alvos::units::fmt [expr {[dict get $h input_threshold_pct_rise] * $vdd}]] IN1_EDGE rise \
            IN2 [alvos::units::fmt [expr {[dict get $h input_threshold_pct_fall] * $vdd}]] IN2_EDGE fall \
            OUT1 [alvos::units::fmt [expr {[dict get $h output_threshold_pct_$e1] * $vdd}]] OUT1_EDGE $e1 \
            OUT2 [alvos::units::fmt [expr {[dict get $h output_threshold_pct_$e2] * $vdd}]] OUT2_EDGE $e2 \
            S1_TRIG [alvos::units::fmt [expr {$e1 eq "rise" ? $lo1 : $hi1}]] \
            S1_TARG [alvos::units::fmt [expr {$e1 eq "rise" ? $hi1 : $lo1}]] \
            S2_TRIG [alvos::units::fmt [expr {$e2 eq "rise" ? $lo2 : $hi2}]] \
            S2_TARG [alvos::units::fmt [expr {$e2 eq "rise" ? $hi2 : $lo2}]] \
            SETTLE1 [Settled $e1 $vdd] SETTLE2 [Settled $e2 $vdd]]]
        incr k
    }
    dict set f POINTS [string trimright $body \n]
    return [alvos::deck::fill arc.sp deck $f]
}

# Output level within 1% of the rail of EDGE
proc alvos::sweep::Settled {edge vdd} {
    return [alvos::units::fmt [expr {$edge eq "rise" ? 0.99 * $vdd : 0.01 * $vdd}]]
}

proc alvos::sweep::label {kitcell pt} {
    set text "[dict get $pt pin]->[dict get $pt out]\
        [state_text [dict get $pt state] [dict get $kitcell inputs]]\
        slew [alvos::units::fmt [dict get $pt slew]] s"
    if {[dict exists $pt load]} { append text " load [alvos::units::fmt [dict get $pt load]] F" }
    return $text
}

# Pin capacitance points: each input at the first side state of its first arc, at the
# middle slew of its grid.
proc alvos::sweep::pincap_points {kitcell arcstates} {
    set pts {}
    foreach p [dict get $kitcell inputs] {
        set as [lsearch -inline -index 1 $arcstates $p]
        if {$as eq ""} {
            alvos::err::raise 902 "[dict get $kitcell name]: input $p has no arc to take a\
                side state from"
        }
        set slews [dict get $as slews]
        lappend pts [dict create pin $p out [dict get $as out] state [dict get $as state] \
            slew [lindex $slews [expr {[llength $slews] / 2}]]]
    }
    return $pts
}

# Still points: each input in each state of the other inputs that leaves every output
# where it is (nand2_1 A with B = 0), at each slew of the input's arc grid
proc alvos::sweep::still_points {kitcell arcstates refined} {
    set cell [dict get $kitcell name]
    set inputs [dict get $kitcell inputs]
    set funcs {}
    dict for {o spec} [dict get $kitcell outputs] {
        lappend funcs [alvos::logic::parse [dict get $spec function]]
    }
    set pts {}
    foreach p $inputs {
        set as [lsearch -inline -index 1 $arcstates $p]
        if {$as eq ""} continue
        set slews [lindex [arc_grid $as $cell $refined] 0]
        foreach state [alvos::logic::Assignments [lsearch -all -inline -exact -not $inputs $p]] {
            set still 1
            foreach f $funcs {
                if {[alvos::logic::eval $f [dict replace $state $p 0]]
                        != [alvos::logic::eval $f [dict replace $state $p 1]]} { set still 0 }
            }
            if {!$still} continue
            foreach slew $slews {
                lappend pts [dict create pin $p state $state slew $slew]
            }
        }
    }
    return $pts
}

# Input states of a cell for its leakage, every assignment of its inputs
proc alvos::sweep::leakage_states {kitcell} {
    return [alvos::logic::Assignments [dict get $kitcell inputs]]
}

# Ends of a still point's rise and fall windows, each the ramp and the settling window
# after the edge's start
proc alvos::sweep::still_ends {h pt} {
    variable pincap_window
    variable edge_start
    return [list [expr {$edge_start + [ramp $h [dict get $pt slew] rise] + $pincap_window}] \
        [expr {$edge_start + [ramp $h [dict get $pt slew] fall] + $pincap_window}]]
}

proc alvos::sweep::still_label {kitcell pt} {
    return "[dict get $pt pin] still at\
        [state_text [dict get $pt state] [dict get $kitcell inputs]]\
        slew [alvos::units::fmt [dict get $pt slew]] s"
}

# Pin-capacitance deck, with the still points and leakage states
proc alvos::sweep::pincap_deck {kitcell corner h pts {still {}} {states {}}} {
    variable pincap_window
    set f [common_fields pincap.sp $kitcell $corner $h]
    set body ""
    set k 0
    foreach pt $pts {
        set rr [ramp $h [dict get $pt slew] rise]
        set rf [ramp $h [dict get $pt slew] fall]
        set t2 [expr {20e-12 + $rr + $pincap_window}]
        set tmax [expr {min(10e-12, max(0.5e-12, min($rr, $rf) / 40))}]
        append body [alvos::deck::fill pincap.sp point [dict create K $k \
            LABEL [label $kitcell $pt] ALTERS [alters pincap.sp $kitcell $h $pt] \
            T2 [alvos::units::fmt $t2] TSTOP [alvos::units::fmt [expr {$t2 + $rf + $pincap_window}]] TMAX [alvos::units::fmt $tmax] \
            PIN [dict get $pt pin]]]
        incr k
    }
    foreach pt $still {
        set rr [ramp $h [dict get $pt slew] rise]
        set rf [ramp $h [dict get $pt slew] fall]
        lassign [still_ends $h $pt] end_r end_f
        set tmax [expr {min(10e-12, max(0.5e-12, min($rr, $rf) / 40))}]
        set fall ""
        foreach {name value} [list v0_[dict get $pt pin] [dict get $h vdd] \
                v1_[dict get $pt pin] 0 ramp_r [alvos::units::fmt $rf]] {
            append fall [alvos::deck::fill pincap.sp alter [dict create NAME $name VALUE $value]]
        }
        append body [alvos::deck::fill pincap.sp still [dict create K $k \
            LABEL [still_label $kitcell $pt] ALTERS [alters pincap.sp $kitcell $h $pt] \
            ALTERS_FALL [string trimright $fall \n] \
            END_R [alvos::units::fmt $end_r] END_F [alvos::units::fmt $end_f] \
            TSTOP_R [alvos::units::fmt [expr {$end_r + 10e-12}]] \
            TSTOP_F [alvos::units::fmt [expr {$end_f + 10e-12}]] \
            TMAX [alvos::units::fmt $tmax]]]
        incr k
    }
    set j 0
    set vdd [dict get $h vdd]
    foreach state $states {
        set alters ""
        foreach p [dict get $kitcell inputs] {
            set v [expr {[dict get $state $p] ? $vdd : 0}]
            foreach name [list v0_$p v1_$p] {
                append alters [alvos::deck::fill pincap.sp alter [dict create NAME $name VALUE $v]]
            }
        }
        append body [alvos::deck::fill pincap.sp leakage [dict create K $j \
            STATE [state_text $state [dict get $kitcell inputs]] \
            ALTERS [string trimright $alters \n]]]
        incr j
    }
    dict set f POINTS [string trimright $body \n]
    return [alvos::deck::fill pincap.sp deck $f]
}

# ---------------------------------------------------------------- cache and runs

proc alvos::sweep::cache_dir {build hash} {
    return [file join $build cache [string range $hash 0 1] $hash]
}

# measure.tsv of a cached deck as a dict: its results, #status, #message, #fail_K for each
# point whose transient ngspice aborted, and #cpu; "" when the deck is not cached.
proc alvos::sweep::cached {build text} {
    set dir [cache_dir $build [alvos::deck::hash $text]]
    if {![file exists [file join $dir done]]} { return "" }
    set data [alvos::files::read [file join $dir measure.tsv] 904 "cache entry" \
        "its folder $dir holds done without it: delete the folder and run again"]

    # Results as stored
    # done holds the sha256 of measure.tsv, so a value changed after the run is never used.
    set stored [string trim [alvos::files::read [file join $dir done] 904 "cache entry" \
        "delete the folder $dir and run again"]]
    if {$stored ne [alvos::deck::hash $data]} {
        alvos::err::raise 904 "cache entry $dir: measure.tsv does not match the hash in its\
            done file[expr {$stored eq "" ? " (none: an entry of an older ALVOS)" : ""}], so\
            it was changed after the run; delete the folder $dir and run again"
    }
    set d [dict create]
    foreach line [split [string trimright $data \n] \n] {
        set fields [split $line \t]
        if {[llength $fields] != 2} {
            alvos::err::raise 904 "cache entry $dir/measure.tsv has a garbled line\
                '$line'; delete the folder"
        }
        dict set d {*}$fields
    }
    foreach key {#status #message} {
        if {![dict exists $d $key]} {
            alvos::err::raise 904 "cache entry $dir/measure.tsv lacks $key; delete the folder"
        }
    }
    return $d
}

# The result dict of a run (as `cached` reads it back) from ngspice's LOG and exit STATUS.
# Only a clean run (alvos::ngspice::outcome) is stored, with the CPU seconds it took (#cpu,
# so that a study read back from the cache still states its cost); `done`, holding the
# sha256 of measure.tsv, is written last, after measure.tsv stands whole under its own
# name. Any other run leaves no entry, so the next sweep runs it again.
proc alvos::sweep::store {build text log status {cpu ""}} {
    set o [alvos::ngspice::outcome $log $status]
    set d [dict get $o values]
    dict set d #status [dict get $o status]
    dict set d #message [string map {\t " " \n " "} [dict get $o message]]
    dict for {k line} [dict get $o fails] {
        dict set d #fail_$k [string map {\t " " \n " "} $line]
    }
    if {$cpu ne ""} { dict set d #cpu $cpu }
    if {[dict get $o status] != 0} { return $d }
    set dir [cache_dir $build [alvos::deck::hash $text]]
    set tsv ""
    dict for {k v} $d { append tsv "$k\t$v\n" }
    alvos::files::write [file join $dir deck.sp] $text 904 "cache entry"
    alvos::files::write [file join $dir measure.tsv] $tsv 904 "cache entry"
    alvos::files::write [file join $dir done] "[alvos::deck::hash $tsv]\n" 904 "cache entry"
    return $d
}

# Runs the decks of TASKS {id text} that the cache lacks; returns id -> measure dict, each
# with its cost: #cpu (CPU seconds, "" from an older cache entry) and #ran (1 when run
# here, 0 when read from the cache). The decks run and cached are added to the tally.
proc alvos::sweep::run {build tasks jobs {progress {}}} {
    variable results [dict create]
    variable texts [dict create]
    variable tally
    set torun {}
    foreach t $tasks {
        lassign $t id text
        set d [cached $build $text]
        if {$d ne ""} {
            dict set results $id [dict set d #ran 0]
        } else {
            lappend torun $t
            dict set texts $id $text
        }
    }
    dict incr tally cached [expr {[llength $tasks] - [llength $torun]}]
    dict incr tally run [llength $torun]
    variable started [clock milliseconds]
    variable total [llength $torun]
    variable count 0
    variable progress_cb $progress
    alvos::ngspice::run_all $build $torun $jobs [list alvos::sweep::Finished $build]
    return $results
}

# Costs of run results: id -> {cpu ran}
proc alvos::sweep::costs {results} {
    set out [dict create]
    dict for {id d} $results {
        dict set out $id [list [expr {[dict exists $d #cpu] ? [dict get $d #cpu] : ""}] \
            [dict get $d #ran]]
    }
    return $out
}

proc alvos::sweep::Finished {build id log status} {
    variable results
    variable texts
    variable count
    variable total
    variable started
    variable progress_cb
    set s [alvos::ngspice::elapsed $id]
    set cpu [expr {$status >= 0 ? [alvos::ngspice::cpu_seconds $id] : ""}]
    set d [store $build [dict get $texts $id] $log $status $cpu]
    dict set results $id [dict set d #ran 1]
    incr count
    if {$progress_cb ne ""} {
        {*}$progress_cb [format {[%d/%d] %s %.0f s%s} $count $total [deck_name $id] $s \
            [range_mark [lindex $id 1]]]
    }
}

# A deck id as a progress line names it: "sg13g2_a21oi_1 typ_1p20V_m40C" for a cell's arc
# deck, with what else it is after that (pin capacitance, retry, study round).
proc alvos::sweep::deck_name {id} {
    set rest [lrange $id 2 end]
    if {[lindex $rest 0] eq "arcs"} { set rest [lrange $rest 1 end] }
    if {[lindex $rest 0] eq "pincap"} { lset rest 0 "pin capacitance" }
    return [join [concat [lrange $id 0 1] $rest] " "]
}

# ", extrapolation beyond the model range" for a corner beyond it, else "": every line a
# sweep prints of such a corner says so (the reason stands in its first line and records).
proc alvos::sweep::range_mark {cname} {
    variable range_marks
    if {![dict exists $range_marks $cname]} {
        set c [alvos::kit::corner $cname]
        dict set range_marks $cname [expr {[alvos::kit::extrapolation $c] eq ""
            ? "" : ", extrapolation beyond the model range"}]
    }
    return [dict get $range_marks $cname]
}

# ---------------------------------------------------------------- reading results

# Status and numbers of arc point K from measure dict D: {status d1 s1 d2 s2}. A failed
# run or an aborted transient fails the point with ngspice's line; only a clean run whose
# transients ran their span and give no crossing is no-cross.
proc alvos::sweep::arc_result {d k pt h} {
    if {[dict get $d #status] != 0} {
        return [list "ngspice: [dict get $d #message]"]
    }
    if {[dict exists $d #fail_$k]} {
        return [list "ngspice: [dict get $d #fail_$k]"]
    }
    foreach n {tw e1 e2} {
        if {![dict exists $d ${n}_$k]} {
            return [list "ngspice: no ${n}_$k line, the deck stopped before point $k:\
                [dict get $d #message]"]
        }
    }
    set vals {}
    foreach n {d1 s1 v1 d2 s2 v2} {
        if {![dict exists $d ${n}_$k]} { return [list no-cross] }
        set v [dict get $d ${n}_$k]
        if {![alvos::units::finite $v]} {
            alvos::err::raise 602 "ngspice result ${n}_$k = '$v' is no number; the measure\
                or the deck is broken"
        }
        dict set vals $n $v
    }
    set vdd [dict get $h vdd]
    lassign [edges $pt] e1 e2
    set rail1 [expr {$e1 eq "rise" ? $vdd : 0.0}]
    set rail2 [expr {$e2 eq "rise" ? $vdd : 0.0}]
    if {abs([dict get $vals v1] - $rail1) > 0.01 * $vdd
            || abs([dict get $vals v2] - $rail2) > 0.01 * $vdd} {
        return [list unsettled]
    }
    set derate [dict get $h slew_derate_from_library]
    set energy {}
    foreach n {1 2} edge [list $e1 $e2] {
        set m {}
        foreach x {q w u l p} {
            if {![dict exists $d $x${n}_$k] || ![alvos::units::finite [dict get $d $x${n}_$k]]} {
                return [list "ngspice: no energy measure $x${n}_$k of edge $n:\
                    [dict get $d #message]"]
            }
            lappend m [dict get $d $x${n}_$k]
        }
        lassign $m q w u l p
        lappend energy [energy $q $l $p $w $u [dict get $pt load] $vdd $edge]
    }
    return [list ok [dict get $vals d1] [expr {[dict get $vals s1] / $derate}] \
        [dict get $vals d2] [expr {[dict get $vals s2] / $derate}] {*}$energy]
}

# Internal energy of one output edge, in J
# VDD's charge Q over the window from the input edge's start to T_END (ngspice's source
# current is negative where VDD delivers), less the leakage current I_LEAK of the DC state
# before the edge over the window, less on an output rise the charge the load took from
# VDD within the window, C VDD (v_end - v_start). A fall takes its load's charge from the
# load, so nothing is subtracted there.
proc alvos::sweep::energy {q i_leak t_end v_start v_end load vdd edge} {
    variable edge_start
    set e [expr {-$vdd * $q + $vdd * $i_leak * ($t_end - $edge_start)}]
    if {$edge eq "rise"} {
        set e [expr {$e - $load * $vdd * ($v_end - $v_start)}]
    }
    return $e
}

# ---------------------------------------------------------------- measuring points

# Arc decks with their retries
# DECKS: {id kitcell points transitions corner header} each. With no transitions a deck
# is a chain, each point's window taken from the transition at the load before it at the
# same slew; else each point starts from its own transition, scaled by its load ratio. A
# no-cross or unsettled point runs again in one retry deck per deck at each factor of
# retry_spacings in turn, four and then sixteen times the window, while it still fails
# so; what fails at the last has failed. COSTS_VAR gets id -> {cpu ran} of every deck.
# Returns id -> one result a point, as arc_result gives it.
proc alvos::sweep::measure {build decks jobs progress {costs_var ""}} {
    if {$costs_var ne ""} { upvar 1 $costs_var costs }
    set res [run $build [arc_tasks $decks] $jobs $progress]
    set costs [costs $res]
    return [settle $build $decks $res $jobs $progress costs]
}

# {id text} of each arc deck of DECKS, for `run`.
proc alvos::sweep::arc_tasks {decks} {
    set tasks {}
    foreach dk $decks {
        lassign $dk id kitcell pts transitions corner_d h
        lappend tasks [list $id [arc_deck $kitcell $corner_d $h $pts 1 $transitions]]
    }
    return $tasks
}

# The points of DECKS from their runs RES (id -> measure dict), after the retries. The
# first retry deck of a deck is {ID retry}, a later one {ID retry FACTOR}. A later retry
# takes each point's window from the points of its chain that passed before it.
proc alvos::sweep::settle {build decks res jobs progress {costs_var ""}} {
    variable retry_spacings
    if {$costs_var ne ""} { upvar 1 $costs_var costs } else { set costs [dict create] }
    set out [dict create]
    set headers [dict create]
    set decks_by [dict create]
    # Points to run again: id -> {index point transition} each
    set again [dict create]
    foreach dk $decks {
        lassign $dk id kitcell pts transitions corner_d h
        dict set headers $id [list $kitcell $corner_d $h]
        dict set decks_by $id [list $pts [expr {[llength $transitions] > 0}]]
        set d [dict get $res $id]
        set rs {}
        set prev_tr 0
        set j 0
        foreach pt $pts {
            set r [arc_result $d $j $pt $h]
            if {[dict get $pt first]} { set prev_tr 0 }
            if {[lindex $r 0] in {no-cross unsettled}} {
                # Only a measure that saw too short a window runs again. A crashed run
                # keeps its message.
                dict lappend again $id [list $j $pt [expr {[llength $transitions]
                    ? [lindex $transitions $j] : $prev_tr}]]
            } elseif {[lindex $r 0] eq "ok"} {
                set prev_tr [expr {max([lindex $r 2], [lindex $r 4])}]
            }
            lappend rs $r
            incr j
        }
        dict set out $id $rs
    }
    set n 0
    foreach spacing $retry_spacings {
        if {![dict size $again]} break
        set retry {}
        dict for {id list} $again {
            lassign [dict get $headers $id] kitcell corner_d h
            set rid [expr {$n ? [list {*}$id retry $spacing] : [list {*}$id retry]}]
            lappend retry [list $rid [arc_deck $kitcell $corner_d $h \
                [lmap x $list { lindex $x 1 }] $spacing [lmap x $list { lindex $x 2 }]]]
        }
        set res [run $build $retry $jobs $progress]
        set costs [dict merge $costs [costs $res]]
        set still [dict create]
        foreach task $retry {
            set rid [lindex $task 0]
            set id [lrange $rid 0 end-[expr {$n ? 2 : 1}]]
            set d [dict get $res $rid]
            set rs [dict get $out $id]
            set k 0
            foreach x [dict get $again $id] {
                lassign $x j pt tr
                set r [arc_result $d $k $pt [lindex [dict get $headers $id] 2]]
                lset rs $j $r
                if {[lindex $r 0] in {no-cross unsettled}} { dict lappend still $id $x }
                incr k
            }
            dict set out $id $rs
        }
        set again [dict create]
        dict for {id list} $still {
            dict set again $id [Rechained [lindex [dict get $decks_by $id] 0] \
                [lindex [dict get $decks_by $id] 1] [dict get $out $id] $list]
        }
        incr n
    }
    return $out
}

# Failed points LIST ({index point transition} each) of a chain deck of points PTS, with
# results RS so far, each given the transition of the nearest point before it in its chain
# that has now passed, scaled by the ratio of the two loads. A point of a deck of given
# transitions, or with no such point before it, keeps its own. -> list
proc alvos::sweep::Rechained {pts given rs list} {
    if {$given} { return $list }
    set known [dict create]
    set prev_tr 0
    set prev_load ""
    set j 0
    foreach pt $pts r $rs {
        if {[dict get $pt first]} {
            set prev_tr 0
            set prev_load ""
        }
        if {[lindex $r 0] eq "ok"} {
            set prev_tr [expr {max([lindex $r 2], [lindex $r 4])}]
            set prev_load [dict get $pt load]
        } elseif {$prev_load ne ""} {
            dict set known $j [list [dict replace $pt ratio \
                [expr {[dict get $pt load] / $prev_load}]] $prev_tr]
        }
        incr j
    }
    return [lmap x $list {
        lassign $x j pt tr
        expr {[dict exists $known $j] ? [list $j {*}[dict get $known $j]] : $x}
    }]
}

# ---------------------------------------------------------------- the sweep

# Points of CELLS at a corner: cell -> {kitcell pts cpts}, the kit view, the arc points over
# each arc's grid (GRIDS, as alvos::grids::read gives it, or {} for the kit's own) and the
# pin-capacitance points.
proc alvos::sweep::plan {cells corner refined} {
    set plan [dict create]
    foreach cell $cells {
        set kitcell [alvos::kit::cell $cell -corner $corner]
        set pts {}
        set states [arc_states $kitcell]
        foreach as $states {
            lassign [arc_grid $as $cell $refined] slews loads
            lappend pts {*}[points $as $slews $loads]
        }
        dict set plan $cell [dict create kitcell $kitcell pts $pts \
            cpts [pincap_points $kitcell $states] \
            spts [still_points $kitcell $states $refined] lstates [leakage_states $kitcell]]
    }
    return $plan
}

# Leading and trailing fields of a point's two record rows: {e1 e2 head tail}
proc alvos::sweep::RowKeys {cell kitcell pt} {
    lassign [edges $pt] e1 e2
    set st [state_text [dict get $pt state] [dict get $kitcell inputs]]
    set head [list $cell [dict get $pt pin] [dict get $pt out] combinational]
    set tail [list $st [alvos::units::fmt [dict get $pt slew]] [alvos::units::fmt [dict get $pt load]]]
    return [list $e1 $e2 $head $tail]
}

# Record rows of one cell's arc points PTS with results RES (measure's): two rows a point,
# one an output edge. Failed points are appended to the caller's FAILED_VAR.
proc alvos::sweep::arc_rows {cell kitcell pts res failed_var {cname ""}} {
    upvar 1 $failed_var failed
    set rows {}
    foreach pt $pts r $res {
        lassign [RowKeys $cell $kitcell $pt] e1 e2 head tail
        if {[lindex $r 0] eq "ok"} {
            lassign $r - d1 s1 d2 s2
            lappend rows [concat $head $e1 $tail [alvos::units::fmt $d1] [alvos::units::fmt $s1] ok]
            lappend rows [concat $head $e2 $tail [alvos::units::fmt $d2] [alvos::units::fmt $s2] ok]
        } else {
            set status [lindex $r 0]
            lappend failed [list $cell [string trim "$cname [label $kitcell $pt]"] $status]
            lappend rows [concat $head $e1 $tail - - [list $status]]
            lappend rows [concat $head $e2 $tail - - [list $status]]
        }
    }
    return $rows
}

# Energy rows of the same points, keyed as arc_rows keys delays; a failed point keeps its
# status and has no energy (arc_rows has named it).
proc alvos::sweep::power_rows {cell kitcell pts res} {
    set rows {}
    foreach pt $pts r $res {
        lassign [RowKeys $cell $kitcell $pt] e1 e2 head tail
        if {[lindex $r 0] eq "ok"} {
            lassign $r - - - - - n1 n2
            lappend rows [concat $head $e1 $tail [alvos::units::fmt $n1] ok]
            lappend rows [concat $head $e2 $tail [alvos::units::fmt $n2] ok]
        } else {
            lappend rows [concat $head $e1 $tail - [list [lindex $r 0]]]
            lappend rows [concat $head $e2 $tail - [list [lindex $r 0]]]
        }
    }
    return $rows
}

# Pin capacitance rows of one cell from its deck's result dict D: the charge into the pin
# over each input edge over vdd. Failed points are appended to FAILED_VAR.
proc alvos::sweep::pincap_rows {cell kitcell cpts d h failed_var {cname ""}} {
    upvar 1 $failed_var failed
    set rows {}
    set k 0
    foreach pt $cpts {
        foreach edge {rise fall} q {qr qf} {
            set status ""
            if {[dict get $d #status] != 0} {
                set status "ngspice: [dict get $d #message]"
            } elseif {[dict exists $d #fail_$k]} {
                set status "ngspice: [dict get $d #fail_$k]"
            } elseif {![dict exists $d ${q}_$k]} {
                set status "ngspice: no ${q}_$k: [dict get $d #message]"
            }
            if {$status ne ""} {
                lappend failed [list $cell [string trim "$cname [label $kitcell $pt] pin\
                    capacitance $edge"] $status]
                lappend rows [list $cell [dict get $pt pin] $edge - $status]
                continue
            }
            set c [expr {abs([dict get $d ${q}_$k]) / [dict get $h vdd]}]
            lappend rows [list $cell [dict get $pt pin] $edge [alvos::units::fmt $c] ok]
        }
        incr k
    }
    return $rows
}

# Status of a pin-capacitance deck's point K from its result dict D, "" when it ran
proc alvos::sweep::PincapStatus {d k names} {
    if {[dict get $d #status] != 0} { return "ngspice: [dict get $d #message]" }
    if {[dict exists $d #fail_$k]} { return "ngspice: [dict get $d #fail_$k]" }
    foreach n $names {
        if {![dict exists $d ${n}_$k] || ![alvos::units::finite [dict get $d ${n}_$k]]} {
            return "ngspice: no ${n}_$k: [dict get $d #message]"
        }
    }
    return ""
}

# Input-pin energy rows of the still points SPTS, which follow the FIRST capacitance
# points in the deck: the rise and the fall energy of each, VDD's supply energy less the
# leakage of the DC state before the edge over the window.
proc alvos::sweep::still_rows {cell kitcell spts first d h failed_var {cname ""}} {
    variable edge_start
    upvar 1 $failed_var failed
    set vdd [dict get $h vdd]
    set rows {}
    set k $first
    foreach pt $spts {
        set st [state_text [dict get $pt state] [dict get $kitcell inputs]]
        set slew [alvos::units::fmt [dict get $pt slew]]
        set status [PincapStatus $d $k {gr gf hr hf}]
        lassign [still_ends $h $pt] end_r end_f
        foreach edge {rise fall} q {gr gf} i {hr hf} to [list $end_r $end_f] {
            set from $edge_start
            if {$status ne ""} {
                lappend failed [list $cell [string trim "$cname [still_label $kitcell $pt]\
                    $edge energy"] $status]
                lappend rows [list $cell [dict get $pt pin] $st $edge $slew - $status]
                continue
            }
            set e [expr {-$vdd * [dict get $d ${q}_$k]
                + $vdd * [dict get $d ${i}_$k] * ($to - $from)}]
            lappend rows [list $cell [dict get $pt pin] $st $edge $slew [alvos::units::fmt $e] ok]
        }
        incr k
    }
    return $rows
}

# Leakage rows: VDD times the DC supply current of each input state
proc alvos::sweep::leakage_rows {cell kitcell states d h failed_var {cname ""}} {
    upvar 1 $failed_var failed
    set vdd [dict get $h vdd]
    set rows {}
    set j 0
    foreach state $states {
        set st [state_text $state [dict get $kitcell inputs]]
        set status [expr {[dict get $d #status] != 0 ? "ngspice: [dict get $d #message]" : ""}]
        if {$status eq "" && (![dict exists $d lk_$j]
                || ![alvos::units::finite [dict get $d lk_$j]])} {
            set status "ngspice: no lk_$j: [dict get $d #message]"
        }
        if {$status ne ""} {
            lappend failed [list $cell [string trim "$cname leakage $st"] $status]
            lappend rows [list $cell $st - $status]
        } else {
            lappend rows [list $cell $st [alvos::units::fmt [expr {-$vdd * [dict get $d lk_$j]}]] ok]
        }
        incr j
    }
    return $rows
}

# Sweeps CELLS at each corner of CORNERS and TEMP (alvos::kit::corner_set: `shipped`, `mid`
# or names, and -temp's temperatures) over each arc's grid: the kit's with the index
# values of the grids file (alvos::grids::source picks it per corner; -grids FILE gives
# one corner's, -grids kit the kit's own alone). One arc deck and one pin-capacitance deck
# a cell and corner, all in one pool. Writes BUILD/sweep/CORNER/CELL.tsv and
# CELL.pincap.tsv, each opened by note lines (corner, grid, extrapolation); prints one
# line a finished deck and the count of decks run, cached and failed; returns the failed
# points, each {cell label status} with the corner in the label. -counts names a variable
# that gets, for each corner, the count of its arc points and of those that failed.
proc alvos::sweep::sweep {args} {
    set o [alvos::args::parse 901 sweep $args {-cells {} -corners typ_1p20V_25C -temp {}
        -jobs 2 -build build -grids "" -progress {} -costs "" -counts ""}]
    foreach key {cells corners temp jobs build grids progress} { set $key [dict get $o -$key] }
    if {[dict get $o -costs] ne ""} { upvar 1 [dict get $o -costs] costs }
    if {[dict get $o -counts] ne ""} { upvar 1 [dict get $o -counts] counts }
    set counts [dict create]
    if {![llength $cells]} { alvos::err::raise 901 "-cells is empty; name at least one cell" }
    set corner_list [alvos::kit::corner_set $corners $temp]
    if {$grids ni {"" kit} && [llength $corner_list] > 1} {
        alvos::err::raise 901 "-grids $grids is one corner's grid, and [llength $corner_list] corners\
            are named; leave -grids out (each corner takes its own) or sweep one corner"
    }
    set runs {}
    set arcdecks {}
    set tasks {}
    foreach cd $corner_list {
        set cname [dict get $cd name]
        set h [alvos::kit::header $cd]
        lassign [expr {$grids eq "" ? [alvos::grids::source $cd]
            : [list $grids "given by -grids"]}] gfile why
        set notes [list "corner $cname: process [dict get $cd process], supply\
            [dict get $cd vdd] V, temperature [dict get $cd temp] C"]
        if {$gfile eq "kit"} {
            lappend notes "grid: the kit's own (-grids kit)"
            set refined {}
        } else {
            lappend notes "grid: [alvos::files::relative $gfile] ($why)"
            set refined [alvos::grids::read $gfile]
        }
        set range [alvos::kit::extrapolation $cd]
        if {$range ne ""} { lappend notes $range }
        if {$progress ne ""} {
            {*}$progress "$cname: [lindex $notes 1][range_mark $cname]"
            if {$range ne ""} { {*}$progress "$cname: $range" }
        }
        set plan [plan $cells $cname $refined]
        dict for {cell p} $plan {
            lappend arcdecks [list [list $cell $cname arcs] [dict get $p kitcell] [dict get $p pts] \
                {} $cd $h]
            # The pin-capacitance decks go first into the pool: they are short, and the arc
            # decks' retries wait for every arc deck anyway.
            lappend tasks [list [list $cell $cname pincap] \
                [pincap_deck [dict get $p kitcell] $cd $h [dict get $p cpts] \
                [dict get $p spts] [dict get $p lstates]]]
        }
        lappend runs [list $cd $h $plan $notes]
    }
    # The longest arc decks first, so that the pool does not end on one long deck.
    set arcdecks [lsort -decreasing -command {apply {{a b} {
        expr {[llength [lindex $a 2]] - [llength [lindex $b 2]]}}}} $arcdecks]
    variable tally {cached 0 run 0}
    set all [run $build [concat $tasks [arc_tasks $arcdecks]] $jobs $progress]
    set costs [costs $all]
    set res [settle $build $arcdecks $all $jobs $progress costs]
    set failed {}
    set bad_decks 0
    foreach r $runs {
        lassign $r cd h plan notes
        set cname [dict get $cd name]
        set outdir [file join $build sweep $cname]
        dict for {cell p} $plan {
            set kitcell [dict get $p kitcell]
            set before [llength $failed]
            set head [concat [list "alvos sweep records of $cell at $cname"] $notes]
            alvos::records::write [file join $outdir $cell.tsv] $alvos::records::arc_fields \
                [arc_rows $cell $kitcell [dict get $p pts] [dict get $res [list $cell $cname arcs]] \
                failed $cname] $head
            alvos::records::write [file join $outdir $cell.power.tsv] \
                $alvos::records::power_fields [power_rows $cell $kitcell [dict get $p pts] \
                [dict get $res [list $cell $cname arcs]]] $head
            incr bad_decks [expr {[llength $failed] > $before}]
            set count [expr {[dict exists $counts $cname] ? [dict get $counts $cname]
                : {points 0 failed 0}}]
            dict incr count points [llength [dict get $p pts]]
            dict incr count failed [expr {[llength $failed] - $before}]
            dict set counts $cname $count
            set before [llength $failed]
            alvos::records::write [file join $outdir $cell.pincap.tsv] $alvos::records::pincap_fields \
                [pincap_rows $cell $kitcell [dict get $p cpts] [dict get $all [list $cell $cname pincap]] \
                $h failed $cname] $head
            set d [dict get $all [list $cell $cname pincap]]
            alvos::records::write [file join $outdir $cell.pinpower.tsv] \
                $alvos::records::pin_power_fields [still_rows $cell $kitcell \
                [dict get $p spts] [llength [dict get $p cpts]] $d $h failed $cname] $head
            alvos::records::write [file join $outdir $cell.leakage.tsv] \
                $alvos::records::leakage_fields [leakage_rows $cell $kitcell \
                [dict get $p lstates] $d $h failed $cname] $head
            incr bad_decks [expr {[llength $failed] > $before}]
        }
    }
    if {$progress ne ""} {
        {*}$progress "sweep: [dict get $tally run] decks run, [dict get $tally cached] cached,\
            $bad_decks failed ([llength $corner_list] corners, [llength $cells] cells)"
    }
    return $failed
}

