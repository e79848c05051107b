# ------------------------------------------------------------------------------
# compare.tcl: the kit's supply and temperature scaling against ngspice
# ------------------------------------------------------------------------------

namespace eval alvos::compare {
    # Inversion search: typical process, from the top supply down in equal steps
    variable inversion_top 1.65
    variable inversion_bottom 0.8
    variable inversion_steps 17
    variable inversion_temps {-40 125}
    variable inversion_process tt
}

# ---------------------------------------------------------------- arcs

# Arcs of a cell at the kit's middle index values: {pin out states slew load}
# STATES is the list of sens::states of the arc.
proc alvos::compare::arcs {cell} {
    set kitcell [alvos::kit::cell $cell]
    set out {}
    set seen {}
    foreach as [alvos::sweep::arc_states $kitcell] {
        set key [list [dict get $as pin] [dict get $as out]]
        if {$key in $seen} continue
        lappend seen $key
        lassign $key pin o
        lassign [alvos::kit::middle [alvos::sweep::kit_grid $kitcell $pin $o] $cell $pin $o] \
            slew load
        lappend out [dict create pin $pin out $o states [alvos::sens::states $kitcell $pin $o] \
            slew $slew load $load]
    }
    return $out
}

# ---------------------------------------------------------------- kit tables

# Kit's cell_rise and cell_fall of PIN -> OUT at CORNER, in s and F
# The group without `when` is read, as STA reads it when no condition holds.
proc alvos::compare::kit_tables {corner cell pin out} {
    set name [dict get $corner name]
    set node [alvos::kit::cell_node [dict get $corner lib] $cell]
    set h [alvos::kit::header $corner]
    set tu [dict get $h time_unit_s]
    set cu [dict get $h cap_unit_F]
    foreach p [alvos::liberty::groups $node pin] {
        if {[lindex [dict get $p args] 0] ne $out} continue
        foreach t [alvos::liberty::groups $p timing] {
            if {[alvos::liberty::attr $t related_pin] ne $pin
                    || [alvos::liberty::attr $t when ""] ne ""} continue
            set tables [dict create]
            foreach edge {rise fall} {
                set tab [alvos::liberty::table [alvos::liberty::group $t cell_$edge]]
                dict set tables $edge [list \
                    [lmap x [dict get $tab index_1] { alvos::kit::InSi $x $tu }] \
                    [lmap x [dict get $tab index_2] { alvos::kit::InSi $x $cu }] \
                    [lmap row [dict get $tab values] { lmap x $row { expr {$x * $tu} } }]]
            }
            return $tables
        }
    }
    alvos::err::raise 1702 "the kit's $name library has no timing group $pin -> $out without\
        `when` in $cell; leave the cell out"
}

# Kit delay of an arc and output edge at a point
proc alvos::compare::kit_delay {corner cell pin out edge slew load} {
    lassign [dict get [kit_tables $corner $cell $pin $out] $edge] i1 i2 rows
    return [alvos::table::lookup $i1 $i2 $rows $slew $load]
}

# ---------------------------------------------------------------- figures

# Two-supply quotient in s/V, positive when the delay grows as the supply drops
proc alvos::compare::quotient {v1 d1 v2 d2} {
    foreach x [list $v1 $d1 $v2 $d2] {
        if {![alvos::units::finite $x]} {
            alvos::err::raise 1703 "quotient: '$x' is not a number"
        }
    }
    if {$v1 == $v2} {
        alvos::err::raise 1703 "quotient: both supplies are $v1 V; give two supplies"
    }
    return [expr {($d1 - $d2) / double($v2 - $v1)}]
}

# Supplies where SLOPES {supply slope} change sign, by linear interpolation
# The list runs in any order of supply. A slope of exactly zero is a crossing at its own
# supply, counted once. -> list of supplies, lowest first
proc alvos::compare::crossings {slopes} {
    foreach pair $slopes {
        if {[llength $pair] != 2 || ![alvos::units::finite [lindex $pair 0]]
                || ![alvos::units::finite [lindex $pair 1]]} {
            alvos::err::raise 1703 "crossings: '$pair' is not a supply and a slope"
        }
    }
    set sorted [lsort -real -index 0 $slopes]
    if {[llength $sorted] < 2} {
        alvos::err::raise 1703 "crossings: [llength $sorted] supplies; give two or more"
    }
    set out {}
    set prev ""
    foreach pair $sorted {
        lassign $pair v s
        if {$s == 0} {
            lappend out [expr {double($v)}]
        } elseif {$prev ne ""} {
            lassign $prev pv ps
            if {$ps != 0 && ($ps < 0) != ($s < 0)} {
                lappend out [expr {$pv + $ps * ($v - $pv) / double($ps - $s)}]
            }
        }
        set prev $pair
    }
    return $out
}

# Text of the crossings of SLOPES
proc alvos::compare::crossing_text {slopes} {
    set list [crossings $slopes]
    if {[llength $list]} { return [join [lmap v $list { format %.3f $v }] ", "] }
    set vs [lsort -real [lmap p $slopes { lindex $p 0 }]]
    return "no sign change between [format %g [lindex $vs 0]] and [format %g [lindex $vs end]] V"
}

# Size bar of a finding: the kit-median bar of the specification
proc alvos::compare::bar {{file ""}} {
    if {$file eq ""} { set file [file join $::alvos::root signoff alvos.limits.toml] }
    set text [alvos::files::read $file 1701 "limits file" "copy it from the lock"]
    if {![regexp -line {^\s*reference_plain_pct\s*=\s*(\S+)\s*$} $text -> v]
            || ![alvos::units::finite $v] || $v <= 0} {
        alvos::err::raise 1701 "$file has no positive reference_plain_pct; compare takes its\
            size bar from it"
    }
    return [expr {$v / 100.0}]
}

# Finding of two quotients, "" when they agree
# -> {score text}; a sign difference scores above any size difference.
proc alvos::compare::judge {kit spice bar} {
    if {$spice == 0 || $kit == 0 || ($kit < 0) != ($spice < 0)} {
        return [list [expr {1e9 + abs($kit - $spice) * 1e12}] "sign differs"]
    }
    set d [expr {($kit - $spice) / abs($spice)}]
    if {abs($d) <= $bar} { return "" }
    return [list [expr {abs($d)}] [format "the kit's is %.0f%% %s" [expr {100 * abs($d)}] \
        [expr {$d > 0 ? "larger" : "smaller"}]]]
}

# ---------------------------------------------------------------- tables

# Corner of each shipped process and temperature with two supplies:
# {label {low high}} with corner dicts
proc alvos::compare::supply_pairs {} {
    set groups [dict create]
    foreach c [alvos::kit::corners] {
        dict lappend groups [list [dict get $c process] [dict get $c temp]] $c
    }
    set out {}
    dict for {key list} $groups {
        if {[llength $list] != 2} continue
        lappend out [lsort -command {apply {{a b} {
            expr {[dict get $a vdd] < [dict get $b vdd] ? -1 : 1} }}} $list]
    }
    return $out
}

# ngspice delay from the records, the greatest over the arc's side states
proc alvos::compare::spice_delay {recsVar sweep corner cell arc edge} {
    upvar 1 $recsVar recs
    if {![dict exists $recs $corner $cell]} {
        dict set recs $corner $cell [alvos::records::arcs $sweep $corner $cell]
    }
    set states [lmap s [dict get $arc states] { lindex $s 0 }]
    return [alvos::report::arc_delay [dict get $recs $corner $cell] $cell $corner \
        [dict get $arc pin] [dict get $arc out] $states $edge [dict get $arc slew] \
        [dict get $arc load]]
}

# Supply scaling rows: one a process and temperature, cell, arc and edge
proc alvos::compare::supply_rows {cells sweep bar} {
    set recs [dict create]
    set rows {}
    foreach pair [supply_pairs] {
        lassign $pair lo hi
        foreach cell $cells {
            foreach arc [arcs $cell] {
                foreach edge {rise fall} {
                    set d [dict create]
                    foreach who {kit spice} { dict set d $who {} }
                    foreach c $pair {
                        dict lappend d kit [kit_delay $c $cell [dict get $arc pin] \
                            [dict get $arc out] $edge [dict get $arc slew] [dict get $arc load]]
                        dict lappend d spice [spice_delay recs $sweep [dict get $c name] \
                            $cell $arc $edge]
                    }
                    set qk [quotient [dict get $lo vdd] [lindex [dict get $d kit] 0] \
                        [dict get $hi vdd] [lindex [dict get $d kit] 1]]
                    set qs [quotient [dict get $lo vdd] [lindex [dict get $d spice] 0] \
                        [dict get $hi vdd] [lindex [dict get $d spice] 1]]
                    lappend rows [dict create cell $cell pin [dict get $arc pin] \
                        out [dict get $arc out] edge $edge low [dict get $lo name] \
                        high [dict get $hi name] kit $qk spice $qs \
                        finding [judge $qk $qs $bar] delays $d]
                }
            }
        }
    }
    return $rows
}

# Corner ratio rows: each shipped corner's delay over typ_1p20V_25C's
proc alvos::compare::ratio_rows {cells sweep} {
    set recs [dict create]
    set base [alvos::kit::corner typ_1p20V_25C]
    set rows {}
    foreach cell $cells {
        foreach arc [arcs $cell] {
            foreach edge {rise fall} {
                set args [list $cell [dict get $arc pin] [dict get $arc out] $edge \
                    [dict get $arc slew] [dict get $arc load]]
                set k0 [kit_delay $base {*}$args]
                set s0 [spice_delay recs $sweep typ_1p20V_25C $cell $arc $edge]
                foreach c [alvos::kit::corners] {
                    if {[dict get $c name] eq "typ_1p20V_25C"} continue
                    set rk [expr {[kit_delay $c {*}$args] / $k0}]
                    set rs [expr {[spice_delay recs $sweep [dict get $c name] $cell $arc $edge] / $s0}]
                    lappend rows [dict create cell $cell pin [dict get $arc pin] \
                        out [dict get $arc out] edge $edge corner [dict get $c name] \
                        kit $rk spice $rs]
                }
            }
        }
    }
    return $rows
}

# Temperature rows from the records at TEMPS for each shipped process and supply
# slope is d(Tmax) - d(Tmin) in s; middle names each inner temperature whose delay lies
# outside the two ends.
proc alvos::compare::temperature_rows {cells sweep temps} {
    set temps [lsort -real $temps]
    if {[llength $temps] < 2} {
        alvos::err::raise 1701 "-temp {$temps} names fewer than two temperatures; give the\
            sweep's list, such as {-40 27 125}"
    }
    set recs [dict create]
    set groups [lsort -unique [lmap c [alvos::kit::corners] {
        list [dict get $c process] [dict get $c vdd] }]]
    set rows {}
    foreach g $groups {
        lassign $g process vdd
        set names [lmap t $temps { dict get [alvos::kit::make $process $vdd $t] name }]
        foreach cell $cells {
            foreach arc [arcs $cell] {
                foreach edge {rise fall} {
                    set ds [lmap n $names { spice_delay recs $sweep $n $cell $arc $edge }]
                    lappend rows [dict create cell $cell pin [dict get $arc pin] \
                        out [dict get $arc out] edge $edge process $process vdd $vdd \
                        corners $names delays $ds \
                        slope [expr {[lindex $ds end] - [lindex $ds 0]}] \
                        middle [outside $temps $ds]]
                }
            }
        }
    }
    return $rows
}

# Kit table errors against the records at every kit index point, by shipped corner
# -> corner -> list of (kit - ngspice) / ngspice in %, positive when the kit is slower
proc alvos::compare::table_errors {cells sweep} {
    set recs [dict create]
    set out [dict create]
    foreach c [alvos::kit::corners] {
        set name [dict get $c name]
        set errs {}
        foreach cell $cells {
            foreach arc [arcs $cell] {
                set tables [kit_tables $c $cell [dict get $arc pin] [dict get $arc out]]
                foreach edge {rise fall} {
                    lassign [dict get $tables $edge] i1 i2 rows
                    foreach slew $i1 row $rows {
                        foreach load $i2 kit $row {
                            set point [dict merge $arc [dict create slew $slew load $load]]
                            set d [spice_delay recs $sweep $name $cell $point $edge]
                            lappend errs [expr {100.0 * ($kit - $d) / $d}]
                        }
                    }
                }
            }
        }
        dict set out $name $errs
    }
    return $out
}

# Inner temperatures of TEMPS whose delay of DELAYS lies outside the two ends
proc alvos::compare::outside {temps delays} {
    set lo [lindex $delays 0]
    set hi [lindex $delays end]
    set out {}
    foreach t [lrange $temps 1 end-1] d [lrange $delays 1 end-1] {
        if {$d > max($lo, $hi) || $d < min($lo, $hi)} { lappend out $t }
    }
    return $out
}

# ---------------------------------------------------------------- inversion search

# Supplies of the search, top first
proc alvos::compare::inversion_supplies {} {
    variable inversion_top
    variable inversion_bottom
    variable inversion_steps
    set out {}
    for {set k 0} {$k <= $inversion_steps} {incr k} {
        lappend out [expr {double([format %.4f [expr {$inversion_top
            - $k * ($inversion_top - $inversion_bottom) / $inversion_steps}]])}]
    }
    return $out
}

# Inversion search of CELLS: one sens deck a cell and temperature, every arc, side
# state, edge and supply at the arc's middle point. -> rows {cell pin out edge slopes}
proc alvos::compare::inversion_rows {cells build jobs progress} {
    variable inversion_temps
    variable inversion_process
    set supplies [inversion_supplies]
    set decks {}
    set plans {}
    foreach cell $cells {
        set kitcell [alvos::kit::cell $cell]
        foreach t $inversion_temps {
            set corner [alvos::kit::make $inversion_process [lindex $supplies 0] $t]
            set h [alvos::kit::header $corner]
            set pts {}
            foreach arc [arcs $cell] {
                foreach s [dict get $arc states] {
                    lassign $s text state sense
                    foreach edge {rise fall} {
                        foreach v $supplies {
                            lappend pts [dict create pin [dict get $arc pin] \
                                out [dict get $arc out] state $state text $text sense $sense \
                                out_edge $edge in_edge [alvos::sens::in_edge $sense $edge] \
                                label "[format %g $v] V" vdd $v slew [dict get $arc slew] \
                                load [dict get $arc load]]
                        }
                    }
                }
            }
            set id [list $cell [dict get $corner name] inversion]
            lappend decks [list $id $kitcell $corner $h $pts]
            lappend plans [list $id $cell $t $pts]
        }
    }
    set results [alvos::sens::run $build $decks $jobs $progress]

    # Greatest over side states at each arc, edge, supply and temperature
    set delay [dict create]
    foreach plan $plans {
        lassign $plan id cell t pts
        foreach pt $pts r [dict get $results $id] {
            set what "$cell [dict get $pt pin]->[dict get $pt out] [dict get $pt text]\
                [dict get $pt out_edge] at [dict get $pt label], [format %g $t] C"
            if {[lindex $r 0] ne "ok"} {
                alvos::err::raise 1704 "inversion search: $what failed ([lindex $r 0]); no\
                    value is filled in, read ngspice's line or leave the cell out"
            }
            set key [list $cell [dict get $pt pin] [dict get $pt out] [dict get $pt out_edge] \
                [dict get $pt vdd] $t]
            if {![dict exists $delay $key] || [lindex $r 1] > [dict get $delay $key]} {
                dict set delay $key [lindex $r 1]
            }
        }
    }
    lassign $inversion_temps cold hot
    set rows {}
    foreach cell $cells {
        foreach arc [arcs $cell] {
            foreach edge {rise fall} {
                set slopes {}
                set cold_list {}
                set hot_list {}
                foreach v $supplies {
                    set base [list $cell [dict get $arc pin] [dict get $arc out] $edge $v]
                    set dc [dict get $delay [list {*}$base $cold]]
                    set dh [dict get $delay [list {*}$base $hot]]
                    lappend slopes [list $v [expr {$dh - $dc}]]
                }
                lappend rows [dict create cell $cell pin [dict get $arc pin] \
                    out [dict get $arc out] edge $edge slopes $slopes \
                    crossings [crossings $slopes]]
            }
        }
    }
    return $rows
}

# ---------------------------------------------------------------- report

proc alvos::compare::Mv {x} { format %+.4f [alvos::sens::ps_per_mv $x] }
proc alvos::compare::Ps {x} { format %.2f [expr {$x * 1e12}] }
proc alvos::compare::PsSigned {x} { format %+.2f [expr {$x * 1e12}] }

proc alvos::compare::Where {c} {
    set corner [alvos::kit::corner $c]
    format "%s %g C" [dict get {tt typical ss slow ff fast} [dict get $corner process]] \
        [dict get $corner temp]
}

# Findings of the supply rows, worst first: one line each
proc alvos::compare::findings {rows sweep run} {
    set scored {}
    foreach r $rows {
        if {[dict get $r finding] eq ""} continue
        lassign [dict get $r finding] score why
        set lo [alvos::kit::corner [dict get $r low]]
        set hi [alvos::kit::corner [dict get $r high]]
        lappend scored [list $score "[dict get $r cell] [dict get $r pin]->[dict get $r out]\
            [dict get $r edge], [Where [dict get $r low]],\
            [format %g [dict get $lo vdd]] to [format %g [dict get $hi vdd]] V: the kit says\
            [Mv [dict get $r kit]] ps/mV, ngspice [Mv [dict get $r spice]] ps/mV; $why\
            (records $sweep/[dict get $r low] and $sweep/[dict get $r high], $run)."]
    }
    return [lmap s [lsort -real -decreasing -index 0 $scored] { lindex $s 1 }]
}

proc alvos::compare::supply_table {rows} {
    set lines [list {cell arc edge supplies kit_ps/mV ngspice_ps/mV kit/ngspice finding}]
    foreach r $rows {
        set lo [alvos::kit::corner [dict get $r low]]
        set hi [alvos::kit::corner [dict get $r high]]
        set ratio [expr {[dict get $r spice] == 0 ? "-"
            : [format %.3f [expr {[dict get $r kit] / [dict get $r spice]}]]}]
        lappend lines [list [dict get $r cell] [dict get $r pin]->[dict get $r out] \
            [dict get $r edge] "[Where [dict get $r low]],\
            [format %g [dict get $lo vdd]]-[format %g [dict get $hi vdd]] V" \
            [Mv [dict get $r kit]] [Mv [dict get $r spice]] $ratio \
            [expr {[dict get $r finding] eq "" ? "-" : [lindex [dict get $r finding] 1]}]]
    }
    return $lines
}

proc alvos::compare::ratio_table {rows} {
    set lines [list {cell arc edge corner kit ngspice kit/ngspice}]
    foreach r $rows {
        lappend lines [list [dict get $r cell] [dict get $r pin]->[dict get $r out] \
            [dict get $r edge] [dict get $r corner] [format %.4f [dict get $r kit]] \
            [format %.4f [dict get $r spice]] \
            [format %+.2f%% [expr {100 * ([dict get $r kit] / [dict get $r spice] - 1)}]]]
    }
    return $lines
}

proc alvos::compare::temperature_table {rows temps} {
    set lines [list [concat {cell arc edge process supply_V} \
        [lmap t [lsort -real $temps] { string cat ${t}C_ps }] {slope_ps middle}]]
    foreach r $rows {
        lappend lines [concat [list [dict get $r cell] [dict get $r pin]->[dict get $r out] \
            [dict get $r edge] [dict get $r process] [format %g [dict get $r vdd]]] \
            [lmap d [dict get $r delays] { Ps $d }] [list [PsSigned [dict get $r slope]] \
            [expr {[llength [dict get $r middle]]
                ? "[join [dict get $r middle] {, }] C outside the ends" : "-"}]]]
    }
    return $lines
}

proc alvos::compare::inversion_table {rows} {
    set lines [list {cell arc edge slope_at_top_ps slope_at_bottom_ps inversion_supply_V}]
    foreach r $rows {
        set sorted [lsort -real -index 0 [dict get $r slopes]]
        lappend lines [list [dict get $r cell] [dict get $r pin]->[dict get $r out] \
            [dict get $r edge] [PsSigned [lindex $sorted end 1]] \
            [PsSigned [lindex $sorted 0 1]] [crossing_text [dict get $r slopes]]]
    }
    return $lines
}

# Lines under the tables for corners beyond the models' range
proc alvos::compare::range_notes {names} {
    set out {}
    foreach n [lsort -unique $names] {
        set why [alvos::kit::extrapolation [alvos::kit::corner $n]]
        if {$why ne ""} { lappend out "$n: $why, so its figures are an extrapolation." }
    }
    return $out
}

# Whole report from RESULT (dict supply ratios temperature inversion temps cells sweep run)
proc alvos::compare::report {result} {
    variable inversion_process
    variable inversion_temps
    variable inversion_top
    variable inversion_bottom
    variable inversion_steps
    set run [dict get $result run]
    set sweep [dict get $result sweep]
    set f [findings [dict get $result supply] $sweep [dict get $result short]]
    set out [list "# Kit against ngspice: supply and temperature scaling" ""]
    lappend out "Made by $run. Cells: [join [dict get $result cells] {, }]. Each figure is\
        taken at the kit's middle index values of its arc (the fourth of seven of index_1\
        and index_2 in the typical corner's file, the same at every corner). The kit's\
        value is a lookup in its group without `when`; ngspice's is the greatest over the\
        arc's side states in this project's records under $sweep, as write-lib's default\
        table holds it. A quotient is positive when the delay grows as the supply drops." ""
    lappend out "## 1. Findings" "" "An arc and edge is named where the kit's two-supply\
        quotient and ngspice's differ in sign, or in size by more than\
        [format %g [expr {100 * [dict get $result bar]}]]% of ngspice's (the kit-median bar\
        of the specification), worst first." ""
    if {[llength $f]} {
        set k 0
        foreach line $f { lappend out "[incr k]. $line" }
    } else {
        lappend out "No arc differs by more than the bar."
    }
    lappend out "" "## 2. Supply scaling" "" "The table gives each arc's two-supply\
        quotient at each shipped process and temperature with two supplies." ""
    lappend out [alvos::report::markdown [supply_table [dict get $result supply]] 4] ""
    lappend out "## 3. Corner ratios" "" "The table gives each shipped corner's delay over\
        its delay at typ_1p20V_25C." ""
    lappend out [alvos::report::markdown [ratio_table [dict get $result ratios]] 4] ""
    set k 4
    set names {}
    if {[llength [dict get $result temperature]]} {
        lappend out "## $k. Temperature" "" "The table gives ngspice's delay at each\
            temperature of the sweep, and the slope d([lindex [lsort -real \
            [dict get $result temps]] end] C) - d([lindex [lsort -real \
            [dict get $result temps]] 0] C). The kit ships each process at one\
            temperature, so it has no such column." ""
        lappend out [alvos::report::markdown [temperature_table [dict get $result temperature] \
            [dict get $result temps]] 5] ""
        foreach r [dict get $result temperature] { lappend names {*}[dict get $r corners] }
        incr k
    }
    if {[llength [dict get $result inversion]]} {
        set supplies [inversion_supplies]
        lappend out "## $k. Temperature-inversion supply" "" "The slope\
            d([lindex $inversion_temps 1] C) - d([lindex $inversion_temps 0] C) of each arc\
            and edge is taken at the typical process at [llength $supplies] supplies from\
            [format %g $inversion_top] V down to [format %g $inversion_bottom] V in\
            $inversion_steps equal steps, from this project's own decks (templates/sens.sp,\
            one a cell and temperature). The inversion supply is where the slope changes\
            sign, by linear interpolation between the two supplies around it. A negative\
            slope means the arc is faster hot." ""
        lappend out [alvos::report::markdown [inversion_table [dict get $result inversion]] 3] ""
        foreach v $supplies {
            foreach t $inversion_temps {
                lappend names [dict get [alvos::kit::make $inversion_process $v $t] name]
            }
        }
        incr k
    }
    if {[dict exists $result errors] && [dict size [dict get $result errors]]} {
        lappend out "## $k. Kit tables against ngspice" "" "Each histogram holds, at one\
            shipped corner, the kit's cell_rise and cell_fall in its group without `when`\
            against ngspice's greatest over side states, at every index point of the kit's\
            tables of the cells' arcs, as (kit - ngspice) / ngspice. It is a finding, not a\
            gate: signoff's reference check judges the written libraries." ""
        dict for {name errs} [dict get $result errors] {
            lappend out "```" [alvos::report::histogram $errs $name] "```" ""
        }
        incr k
    }
    foreach r [dict get $result ratios] { lappend names [dict get $r corner] }
    set notes [range_notes $names]
    lappend out "## $k. Extrapolation" ""
    lappend out [expr {[llength $notes] ? [join [lmap n $notes { string cat "- " $n }] \n]
        : "No corner of this report lies beyond the models' range (-40 to 125 C, and LV\
            supplies up to 1.65 V, SG13G2 Process Specification, sections 1.2 and 2.1)."}] ""
    return [join $out \n]
}

# ---------------------------------------------------------------- command

# alvos compare: O holds the options, ARGV the words as given
proc alvos::compare::command {o argv} {
    alvos::kit::check [dict get $o -lib]
    set cells [dict get $o -cells]
    if {![llength $cells]} {
        alvos::err::raise 1701 "compare needs -cells, the swept cells"
    }
    set inversion [dict get $o -inversion]
    if {$inversion eq "all"} { set inversion $cells }
    if {$inversion eq "none"} { set inversion {} }
    foreach cell [concat $cells $inversion] { alvos::kit::cell $cell }
    set report [dict get $o -report]
    if {$report eq ""} {
        alvos::err::raise 1701 "compare needs -report FILE, the findings file"
    }
    alvos::files::check_out $report 1705 -report "a report file" reports/compare.md
    set sweep [file join [dict get $o -build] sweep]
    set started [clock seconds]
    set run [dict get $o -run]
    if {$run eq ""} {
        set run "`alvos compare [alvos::files::command_line $argv]` at [clock format $started \
            -format {%Y-%m-%d %H:%M} -gmt 1] UTC"
    }

    # Records first, so a missing sweep stops before any run
    set bar [bar]
    set supply [supply_rows $cells $sweep $bar]
    set ratios [ratio_rows $cells $sweep]
    set errors [table_errors $cells $sweep]
    set temps [dict get $o -temp]
    set temperature [expr {[llength $temps] ? [temperature_rows $cells $sweep $temps] : {}}]
    set inv [expr {[llength $inversion] ? [inversion_rows $inversion [dict get $o -build] \
        [dict get $o -jobs] puts] : {}}]
    if {[llength $inversion] && [dict get $o -run] eq ""} {
        append run ", inversion decks [dict get $alvos::sweep::tally run] run and\
            [dict get $alvos::sweep::tally cached] found in the cache"
    }
    set short "the compare run of [clock format $started -format {%Y-%m-%d %H:%M} -gmt 1] UTC"
    set result [dict create cells $cells sweep $sweep run $run short $short bar $bar supply $supply \
        ratios $ratios temperature $temperature temps $temps inversion $inv errors $errors]
    set text [report $result]
    alvos::files::write $report $text 1705 "compare report"
    set f [findings $supply $sweep $short]
    puts "[llength $f] findings; wrote $report"
    foreach line [lrange $f 0 9] { puts "  $line" }
    return 0
}
