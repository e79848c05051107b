# ------------------------------------------------------------------------------
# report.tcl: error histogram, temperature table, study reports
# ------------------------------------------------------------------------------

namespace eval alvos::report {
    # Records hold 7 significant digits, so a stored index value lies within 5e-7
    # (relative) of the kit's. Grid values lie much further apart, and two records this
    # close to one point are an error.
    variable index_match 1e-6
    # Test cases that judge an accuracy gate, by file and case pattern: every case of
    # sens, path, power and jtf, and ring's OpenSTA against ngspice and against its
    # lookups. ring's other cases check figures by hand or by a second deck.
    variable gate_cases {sens * path * power * jtf * ring ring-opensta-*}
}

# Reference error histogram
# The csv is read with tcllib's csv package, so that a quoted field may hold a comma.
proc alvos::report::hist {file} {
    package require csv
    set text [string trim [alvos::files::read $file 1102 "reference csv" \
        "run signoff run first"]]
    set records {}
    set record ""
    set n 0
    foreach line [split $text \n] {
        incr n
        set record [expr {$record eq "" ? $line : "$record\n$line"}]
        if {![csv::iscomplete $record]} continue
        lappend records [list $n $record]
        set record ""
    }
    if {$record ne ""} {
        alvos::err::raise 1102 "$file: a quoted field opened before line $n is never closed"
    }
    set head [csv::split [lindex $records 0 1]]
    set io [lsearch -exact $head own_ps]
    set ik [lsearch -exact $head kit_ps]
    if {$io < 0 || $ik < 0} {
        alvos::err::raise 1102 "$file has no own_ps and kit_ps columns (header: $head)"
    }
    set lines {}
    foreach r [lrange $records 1 end] {
        lassign $r n line
        set f [csv::split $line]
        if {[llength $f] != [llength $head]} {
            alvos::err::raise 1102 "$file:$n: '$line' has [llength $f] fields, the header\
                [llength $head]"
        }
        lappend lines [list $n $line $f]
    }
    set errs {}
    foreach r $lines {
        lassign $r n line f
        set own [lindex $f $io]
        set kit [lindex $f $ik]
        foreach {name value} [list own_ps $own kit_ps $kit] {
            if {![alvos::units::finite $value]} {
                alvos::err::raise 1102 "$file:$n: '$line' has no numbers in own_ps and\
                    kit_ps ($name is '$value')"
            }
        }
        if {$own == 0} {
            alvos::err::raise 1102 "$file:$n: '$line' has own_ps 0, so no relative error"
        }
        # Positive when the kit is slower
        lappend errs [expr {100.0 * ($kit - $own) / $own}]
    }
    if {![llength $errs]} { alvos::err::raise 1102 "$file holds no rows" }
    return [histogram $errs "kit table error against own ngspice, $file"]
}

# Histogram of errors in %, 5% bins from -25% to +25%, under TITLE with its median
proc alvos::report::histogram {errs title} {
    set bins [dict create]
    foreach e $errs {
        set b [expr {$e < -25 ? "below" : ($e >= 25 ? "above" : int(floor($e / 5.0)) * 5)}]
        dict incr bins $b
    }
    set s [lsort -real $errs]
    set n [llength $s]
    set med [expr {$n % 2 ? [lindex $s [expr {$n / 2}]]
        : ([lindex $s [expr {$n / 2 - 1}]] + [lindex $s [expr {$n / 2}]]) / 2.0}]
    set out [list "$title: $n entries, median [format %+.2f $med]%"]
    foreach b [concat below [lmap i {-5 -4 -3 -2 -1 0 1 2 3 4} {expr {$i * 5}}] above] {
        set c [expr {[dict exists $bins $b] ? [dict get $bins $b] : 0}]
        set label [expr {$b eq "below" ? "   < -25%" : ($b eq "above" ? "  >= +25%" :
            [format "%+4d..%+3d%%" $b [expr {$b + 5}]])}]
        lappend out [format "%s %6d %s" $label $c [string repeat # [expr {int(ceil(60.0 * $c / $n))}]]]
    }
    return [join $out \n]
}

# Accuracy gates on the pending list
# A gate must pass and may never wait, so pending-gates fails on any row returned.
proc alvos::report::gate_rows {file} {
    variable gate_cases
    set text [alvos::files::read $file 1103 "pending list" "CI prints and checks it"]
    set rows {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} continue
        if {![regexp {^(\S+)\s{2,}\S} $line -> key]} {
            alvos::err::raise 1103 "$file:$n: '$line' is not KEY, two spaces, reason"
        }
        # Empty fields are dropped, so that alvos::arcs:x reads as alvos:arcs:x
        set parts [lsearch -all -inline -not -exact [split $key :] ""]
        if {[lindex $parts 1] in {arcs reference goals}} {
            lappend rows $key
            continue
        }
        if {[lindex $parts 0] ne "miss"} continue
        # FILE as tests/all.tcl reads it, without .test
        set file [regsub {\.test$} [lindex $parts 1] ""]
        set case [join [lrange $parts 2 end] :]
        foreach {f pattern} $gate_cases {
            if {$file eq $f && [string match $pattern $case]} {
                lappend rows $key
                break
            }
        }
    }
    return $rows
}

# ---------------------------------------------------------------- temperature table

# Keys within index_match
proc alvos::report::Matching {d x} {
    variable index_match
    set keys {}
    foreach k [dict keys $d] {
        if {abs($k - $x) <= $index_match * max(abs($k), abs($x))} { lappend keys $k }
    }
    return $keys
}

# Arc delay at one point (s)
# The greatest over the side states is taken, as in write-lib's default table.
proc alvos::report::arc_delay {recs cell corner pin out states edge slew load} {
    set where "$cell at $corner, arc $pin->$out $edge, slew\
        [format %g [expr {$slew * 1e9}]] ns, load [format %g [expr {$load * 1e12}]] pF"
    set again "run `alvos sweep -cells $cell -corners $corner` on a grid that holds the\
        kit's index values"
    set key [list $pin $out combinational]
    if {![dict exists $recs $key]} {
        alvos::err::raise 1104 "$where: the records hold no arc $pin->$out; $again"
    }
    dict for {st -} [dict get $recs $key] {
        if {$st ni $states} {
            alvos::err::raise 1104 "$where: the records hold side state '$st', which the\
                plan ([join $states {, }]) does not have; $again"
        }
    }
    set best ""
    foreach st $states {
        set at "$where, side state $st"
        if {![dict exists $recs $key $st $edge]} {
            alvos::err::raise 1104 "$at: no record; $again"
        }
        set slews [dict get $recs $key $st $edge]
        set s [Matching $slews $slew]
        set l {}
        if {[llength $s] == 1} { set l [Matching [dict get $slews $s] $load] }
        if {[llength $s] > 1 || [llength $l] > 1} {
            alvos::err::raise 1104 "$at: more than one record at this point; the records\
                are garbled, $again"
        }
        if {[llength $l] != 1} {
            alvos::err::raise 1104 "$at: no record at this point; $again"
        }
        set r [dict get $slews $s $l]
        if {[lindex $r 0] ne "ok"} {
            alvos::err::raise 1104 "$at: the point failed ([lindex $r 0]); no value is\
                filled in, run it again or leave the cell out"
        }
        if {$best eq "" || [lindex $r 1] > $best} { set best [lindex $r 1] }
    }
    return $best
}

# Supply text (1.20, 1.196)
proc alvos::report::Volts {v} {
    set t [regsub {0+$} [format %.4f $v] ""]
    if {[regexp {\.\d\d} $t]} { return $t }
    return [format %.2f $v]
}

# Table layout of the corners
proc alvos::report::corner_grid {names} {
    set groups [dict create]
    set temps {}
    foreach name $names {
        set c [alvos::kit::corner $name]
        if {[dict get $c name] ne $name} {
            alvos::err::raise 1104 "temperature: corner $name is named [dict get $c name]\
                in the records folders; give that name"
        }
        set g [list [dict get $c process] [Volts [dict get $c vdd]]]
        set t [format %g [dict get $c temp]]
        if {[dict exists $groups $g $t]} {
            alvos::err::raise 1104 "temperature: corners [dict get $groups $g $t] and\
                $name are both [lindex $g 0] [lindex $g 1] V $t C; list each corner once"
        }
        dict set groups $g $t $name
        if {$t ni $temps} { lappend temps $t }
    }
    set procs {}
    foreach g [dict keys $groups] {
        if {[lindex $g 0] ni $procs} { lappend procs [lindex $g 0] }
    }
    set rows [dict create]
    foreach p $procs {
        set vs [lmap g [dict keys $groups] {
            if {[lindex $g 0] ne $p} continue
            lindex $g 1
        }]
        foreach v [lsort -real $vs] {
            dict set rows [list $p $v] [dict get $groups [list $p $v]]
        }
    }
    return [dict create temps [lsort -real $temps] rows $rows]
}

# Delay against temperature table
# A missing or failed point stops the table, because a table with a hole would read as
# measured.
proc alvos::report::temperature {args} {
    set o [alvos::args::parse 1104 temperature $args {} {-cells -corners -sweep -run -out}]
    set cells [dict get $o -cells]
    if {![llength $cells] || ![llength [dict get $o -corners]]} {
        alvos::err::raise 1104 "temperature: -cells and -corners must each name at least\
            one; give the cells and corners of the sweep"
    }
    set cg [corner_grid [dict get $o -corners]]
    set temps [dict get $cg temps]
    set rows [dict get $cg rows]
    set recs [dict create]
    set L [list "# Delay against temperature" "" "Generated by \`alvos temperature-table\`\
        (tcl/alvos/report.tcl) from the measurement records below; regenerate it, do not edit\
        it." "" "Run: [dict get $o -run]" ""]
    lappend L "Each value is the delay in ps (input threshold to output threshold) of the\
        cell's first arc at the kit's middle index values of that arc, the fourth of seven\
        of index_1 (slew) and of index_2 (load), the same at every corner. It is the\
        greatest over the arc's side states at that point, as write-lib's default\
        cell_rise and cell_fall tables hold it, from this project's ngspice runs. The edge\
        is the output edge. \"-\" is a process and supply without a corner at that\
        temperature."
    foreach cell $cells {
        set kitcell [alvos::kit::cell $cell]
        set arcs [alvos::sweep::arc_states $kitcell]
        set pin [dict get [lindex $arcs 0] pin]
        set out [dict get [lindex $arcs 0] out]
        set states {}
        foreach as $arcs {
            if {[dict get $as pin] eq $pin && [dict get $as out] eq $out} {
                lappend states [alvos::sweep::state_text [dict get $as state] \
                    [dict get $kitcell inputs]]
            }
        }
        lassign [alvos::kit::middle [alvos::sweep::kit_grid $kitcell $pin $out] $cell $pin $out] slew load
        set over [expr {$states eq "-" ? "the arc has no side inputs"
            : "the greatest over side states [join $states {, }]"}]
        lappend L "" "## $cell" "" "Delay in ps of arc $pin->$out at slew\
            [format %g [expr {$slew * 1e9}]] ns and load [format %g [expr {$load * 1e12}]]\
            pF; $over." ""
        lappend L "| cell | arc | edge | process | supply (V) |[join [lmap t $temps {
            string cat " $t C "
        }] |]|"
        lappend L "|---|---|---|---|---|[string repeat ---:| [llength $temps]]"
        foreach edge {rise fall} {
            dict for {g at} $rows {
                set row [list $cell $pin->$out $edge {*}$g]
                foreach t $temps {
                    if {![dict exists $at $t]} { lappend row -; continue }
                    set corner [dict get $at $t]
                    if {![dict exists $recs $corner $cell]} {
                        dict set recs $corner $cell \
                            [alvos::records::arcs [dict get $o -sweep] $corner $cell]
                    }
                    set d [arc_delay [dict get $recs $corner $cell] $cell $corner $pin \
                        $out $states $edge $slew $load]
                    lappend row [format %.2f [expr {$d * 1e12}]]
                }
                lappend L "| [join $row { | }] |"
            }
        }
    }
    set text "[join $L \n]\n"
    alvos::files::write [dict get $o -out] $text 1104 "temperature table"
    return $text
}

# ---------------------------------------------------------------- grid study report

# Study report of one corner
# The newest run's section comes first. An older section whose cells were all studied
# again goes; one with other cells too keeps their rows only.
proc alvos::report::study {file d} {
    set cells [dict get $d o -cells]
    set new [study_section $d]
    set kept {}
    if {[file exists $file]} {
        foreach section [Sections [alvos::files::read $file 1206 "report" ""]] {
            lappend kept {*}[Prune $section $cells [dict get $d runid]]
        }
    }
    lassign [alvos::study::bounds] bound_pct bound_ps
    set L [list "# Grid study at [dict get $d corner]" ""]
    lappend L "Method: from the kit's grid of each arc, every interval midpoint of every table\
        that write-lib writes (the default table, which holds the slowest side state point by\
        point, and each \`when\` state's own) in slew, in load and in both is interpolated\
        bilinearly and run directly in ngspice. The default table is judged against the\
        greatest of the states' direct runs there. Where a midpoint misses half the arcs bar\
        ([format %g $bound_pct]% and [format %g $bound_ps] ps, from signoff/alvos.limits.toml), the\
        geometric mean of its interval's ends is inserted on the axis that shows it (both\
        where only the centre misses), within each run's limits. Each round runs only points\
        not run before. The check round judges the final grid as the sweep runs it (one chain\
        deck a cell, the deck write-lib uses) against the loop's direct runs at every\
        midpoint; an arc whose check misses is not written." ""
    lappend L "Each run below has its own section, the newest first. A later run of some of a\
        run's cells takes their rows out of the earlier section." ""
    lappend L {*}$new
    foreach section $kept { lappend L {*}$section }
    alvos::files::write $file "[join $L \n]\n" 1206 "report"
}

# grids/CORNER.tsv for a corner's own file (in this checkout or another), else the path,
# from the project's root where it lies under it
proc alvos::report::GridsName {gfile corner} {
    if {[file tail $gfile] eq "$corner.tsv" && [file tail [file dirname $gfile]] eq "grids"} {
        return grids/$corner.tsv
    }
    return [alvos::files::relative $gfile]
}

# Run sections of a report's text, each a list of lines from its "## Run: " heading
proc alvos::report::Sections {text} {
    set out {}
    set cur {}
    foreach line [split [string trimright $text \n] \n] {
        if {[string match "## Run: *" $line]} {
            if {[llength $cur]} { lappend out $cur }
            set cur [list $line]
        } elseif {[llength $cur]} {
            lappend cur $line
        }
    }
    if {[llength $cur]} { lappend out $cur }
    return $out
}

# A section without the rows of CELLS, restudied by run RUNID: {} when it keeps no cell
proc alvos::report::Prune {section cells runid} {
    set own {}
    foreach line $section {
        if {[regexp {^Cells: (.*)$} $line -> list]} { set own $list }
    }
    if {![llength $own]} {
        alvos::err::raise 1206 "a report section \"[lindex $section 0]\" has no Cells line;\
            the report is garbled, delete it and run the study again"
    }
    set left [lmap c $own { expr {$c in $cells ? [continue] : $c} }]
    if {![llength $left]} { return {} }
    if {[llength $left] == [llength $own]} { return [list $section] }
    set out {}
    foreach line $section {
        if {[regexp {^Cells: } $line]} {
            lappend out "Cells: [join $left { }]" "" "Rows of [join [lmap c $own {
                expr {$c in $cells ? $c : [continue]} }] {, }] were taken out: $runid studied\
                them again. Totals of this run are left out with them."
            continue
        }
        if {[string match "| all |*" $line]} continue
        set drop 0
        foreach c $cells {
            if {[regexp "^(\\| $c \\||- .*\\m$c\\M)" $line]} { set drop 1 }
        }
        if {!$drop} { lappend out $line }
    }
    return [list $out]
}

proc alvos::report::Minutes {s} { format "%d min %02d s" [expr {$s / 60}] [expr {$s % 60}] }

# One run's section of the study report, as lines
proc alvos::report::study_section {d} {
    set repeat_pct $alvos::study::repeat_pct
    dict with d {}
    set cells [dict get $o -cells]
    set L {}
    lappend L "## Run: $runid" ""
    lappend L "Cells: [join $cells { }]" ""
    set from [dict get $o -from]
    lappend L "Command: \`alvos midpoints -corner $corner -cells {[join $cells { }]} -jobs\
        [dict get $o -jobs] -rounds [dict get $o -rounds] -ratio [dict get $o\
        -ratio][expr {$from eq "" ? "" : " -from $from"}]\`, run in\
        [Minutes [expr {[clock seconds] - $started}]] wall on this machine (decks found in the\
        cache are not run again) with [lindex [alvos::deck::ngspice_version] 0]. Its lines in\
        [GridsName $gfile $corner] name this run." ""
    lappend L "Limits: at most [dict get $o -rounds] insertion rounds; an interval whose ends\
        lie within a ratio of [dict get $o -ratio] is not split." ""
    if {$from ne ""} {
        lappend L "Start: each arc starts from the final grid of $from's arc of the same pins\
            in grids/$corner.tsv, not from the kit's grid. Each of its index values keeps its\
            place between the two kit values around it, on a log scale, carried onto the\
            studied cell's kit grid (its loads scale by the ratio of the two kit load grids\
            interval by interval). The loop and the check round are unchanged from there." ""
    }

    lappend L "### Arcs" ""
    lappend L "| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds |\
        check |"
    lappend L "|---|---|---|---|---:|---|"
    dict for {arc r} $res {
        lassign [alvos::study::added $r] as al
        lappend L "| [lindex $arc 0] | [lindex $arc 1]->[lindex $arc 2] |\
            [llength [dict get $r slews]]: [join [lmap x $as { alvos::study::nanoseconds $x }] {, }] |\
            [llength [dict get $r loads]]: [join [lmap x $al { alvos::study::picofarads $x }] {, }] |\
            [dict get $r rounds] | [lindex [dict get $checks $arc] 0] |"
    }

    lappend L "" "### Tables" ""
    set first [expr {$from eq "" ? "kit grid" : "start grid"}]
    lappend L "Worst midpoint error of each table on the [expr {$from eq "" ? "kit's grid"
        : "start grid"}] (first round) and in the check round; the worst is the point\
        furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are\
        table minus ngspice." ""
    lappend L "| cell | arc | group | table | $first | check round |"
    lappend L "|---|---|---|---|---|---|"
    dict for {arc r} $res {
        set c [dict get $checks $arc]
        set ce [expr {[llength $c] > 3 ? [lindex $c 3] : [dict get $r last]}]
        foreach table [concat default [dict get $ctx cells [lindex $arc 0] arcs $arc judged]] {
            foreach name {cell_rise rise_transition cell_fall fall_transition} {
                set sel [list table $table name $name]
                lappend L "| [lindex $arc 0] | [lindex $arc 1]->[lindex $arc 2] | $table |\
                    $name | [alvos::study::short [alvos::study::worst [alvos::study::pick [dict get $r first] $sel] $bound_pct $bound_ps]] |\
                    [alvos::study::short [alvos::study::worst [alvos::study::pick $ce $sel] $bound_pct $bound_ps]] |"
            }
        }
    }

    lappend L "" "### Cost" ""
    lappend L "Points are arc-state points (both output edges, a coarse and a measured transient\
        each). CPU seconds are\
        GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry\
        recorded them when it ran (so a study read back from the cache states the cost of\
        the runs behind it), summed; the study's decks and the final sweep's are counted\
        apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1)\
        midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points." ""
    lappend L "| cell | arc-states | final grid points | study points | study / grid | study\
        decks | study CPU s | CPU s a point | sweep CPU s |"
    lappend L "|---|---:|---:|---:|---:|---:|---:|---:|---:|"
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
        lappend L [format "| %s | %d | %d | %d | %.2f | %d | %.1f | %.3f | %.1f |" $cell $n \
            $g $p [expr {double($p) / $g}] $decks $cpu [expr {$cpu / max($p, 1)}] $scpu]
        incr tg $g
        incr tp $p
        set tc [expr {$tc + $cpu}]
        set ts [expr {$ts + $scpu}]
    }
    lappend L [format "| all | | %d | %d | %.2f | | %.1f | %.3f | %.1f |" $tg $tp \
        [expr {double($tp) / $tg}] $tc [expr {$tc / max($tp, 1)}] $ts]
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

    lappend L "" "### Second simulation" ""
    if {$second eq ""} {
        lappend L "No arc reached the sweep: nothing to compare."
    } else {
        lappend L "Every grid point was run twice: in the loop (its own deck and window) and\
            in the final sweep (a chain deck). The two must agree within $repeat_pct% at every\
            grid point (an arc past it fails its check). Greatest differences:"
        foreach d $second { lappend L "- [alvos::study::spread $d]" }
    }
    set out [lmap {arc c} $checks { expr {[lindex $c 0] eq "pass" ? [continue] :
        "- [join $arc { }]: [lindex $c 1]"} }]

    lappend L "" "### Left out" ""
    if {[llength $out]} {
        lappend L "Arcs whose check failed; their cells are not written at $corner:" "" {*}$out
    } else {
        lappend L "None: every arc's check round passed."
    }
    return $L
}


# ---------------------------------------------------------------- text columns

# ROWS of fields as text columns, two spaces apart, aligned left or right
proc alvos::report::columns {rows {align left}} {
    set widths {}
    foreach row $rows {
        set i 0
        foreach field $row {
            set w [string length $field]
            if {$i >= [llength $widths]} {
                lappend widths $w
            } elseif {$w > [lindex $widths $i]} {
                lset widths $i $w
            }
            incr i
        }
    }
    set pad [dict get {left - right ""} $align]
    set lines {}
    foreach row $rows {
        set i -1
        lappend lines [string trimright [join [lmap field $row {
            format %${pad}*s [lindex $widths [incr i]] $field
        }] "  "]]
    }
    return [join $lines \n]
}

# Markdown table of LINES, a header row first; the first LEFT columns are left-aligned
# and the rest right-aligned
proc alvos::report::markdown {lines left} {
    set head [lindex $lines 0]
    set i -1
    set out [list "| [join $head { | }] |" \
        "|[join [lmap h $head { expr {[incr i] < $left ? "---" : "---:"} }] |]|"]
    foreach line [lrange $lines 1 end] { lappend out "| [join $line { | }] |" }
    return [join $out \n]
}

# ---------------------------------------------------------------- signoff run report

# Distance of an arcs item from ngspice: {percent ps}
# NGSPICE is one value or a range, measured from its nearest end; inside it is 0. The
# percentage is of the size of that end, so a negative delay keeps the sign of the miss.
proc alvos::report::arc_distance {table ngspice} {
    set lo [tcl::mathfunc::min {*}$ngspice]
    set hi [tcl::mathfunc::max {*}$ngspice]
    set near [expr {$table < $lo ? $lo : $table > $hi ? $hi : $table}]
    return [list [expr {100.0 * ($table - $near) / abs($near)}] [expr {$table - $near}]]
}

# Markdown of a signoff run from its report.json
proc alvos::report::signoff {args} {
    package require json
    set o [alvos::args::parse 1105 signoff-report $args {} {-json -run -out}]
    # report.json names no time or command, so the run must be named by -run
    foreach {key what} {-json "the run's report.json" -run "the run it reports (the command\
            and its time)" -out "the Markdown file"} {
        if {[string trim [dict get $o $key]] eq ""} {
            alvos::err::raise 1106 "signoff-report needs $key, $what; give -json FILE -run\
                TEXT -out FILE"
        }
    }
    set file [dict get $o -json]
    set text [alvos::files::read $file 1105 "signoff report" "run `signoff run` first"]
    if {[catch {::json::json2dict $text} d]} {
        alvos::err::raise 1105 "$file is no JSON ($d); run `signoff run` again"
    }
    foreach key {name verdict version checks figures} {
        if {![dict exists $d $key]} {
            alvos::err::raise 1105 "$file has no $key; it is no signoff report, run\
                `signoff run` again"
        }
    }
    set name [dict get $d name]

    # Checks
    set L [list "# signoff run of $name" ""]
    lappend L "Run: [dict get $o -run] (signoff [dict get $d version]). Generated by\
        \`alvos signoff-report\` (tcl/alvos/report.tcl) from $file." ""
    lappend L "Verdict: SIGNOFF [dict get $d verdict] $name." ""
    lappend L "Each check of the run, with its items passed and its notes:" ""
    lappend L "| check | status | items passed | notes |" "|---|---|---:|---|"
    set failing {}
    dict for {check c} [dict get $d checks] {
        set items [dict get $c items]
        set passed [llength [lmap i $items {
            expr {[dict get $i status] eq "pass" ? 1 : [continue]} }]]
        foreach i $items {
            if {[dict get $i status] ne "pass"} { lappend failing [list $check $i] }
        }
        lappend L "| $check | [dict get $c status] | $passed of [llength $items] |\
            [join [dict get $c notes] {; }] |"
    }

    # Corners
    set corners {}
    dict for {key v} [dict get $d figures] {
        if {[regexp {^kit_median_error_(.+)_plain_pct$} $key -> corner]} {
            lappend corners $corner
        }
    }
    lassign [alvos::study::bounds] bound_pct bound_ps
    set worst [dict create]
    set count [dict create]
    if {[dict exists $d checks arcs]} {
        foreach i [dict get $d checks arcs items] {
            set corner [lindex [split [dict get $i name] /] 1]
            if {$corner ni $corners} { lappend corners $corner }
            dict incr count $corner
            if {![dict exists $i table_ps]} continue
            lassign [arc_distance [dict get $i table_ps] [dict get $i ngspice_ps]] pct ps
            set past [alvos::study::severity [expr {abs($pct)}] [expr {abs($ps)}] \
                $bound_pct $bound_ps]
            if {![dict exists $worst $corner] || $past > [lindex [dict get $worst $corner] 4]} {
                dict set worst $corner [list $pct $ps [dict get $i name] [dict get $i text] \
                    $past]
            }
        }
    }
    lappend L "" "Per corner, the kit-median error of the plain netlists (bar 25%) and the\
        arcs item furthest past the arcs bar ([format %g $bound_pct]% or [format %g $bound_ps]\
        ps, by the smaller of its two ratios to them), measured from the nearest end of\
        ngspice's range, table minus ngspice:" ""
    lappend L "| corner | kit median | arcs items | furthest arcs item |" "|---|---:|---:|---|"
    foreach corner $corners {
        set key kit_median_error_${corner}_plain_pct
        set median [expr {[dict exists $d figures $key]
            ? [format %.2f%% [dict get $d figures $key]] : "not compared"}]
        set far "-"
        if {[dict exists $worst $corner]} {
            lassign [dict get $worst $corner] pct ps item line
            set far [format "%+.2f%% %+.2f ps: %s (%s)" $pct $ps $item $line]
        }
        set n [expr {[dict exists $count $corner] ? [dict get $count $corner] : 0}]
        lappend L "| $corner | $median | $n | $far |"
    }

    # Failing items
    lappend L "" "Failing items, each with the key signoff/pending must hold for it:" ""
    if {![llength $failing]} { lappend L "None." }
    foreach f $failing {
        lassign $f check i
        lappend L "- $name:$check:[dict get $i name]: [dict get $i text]"
    }
    alvos::files::write [dict get $o -out] "[join $L \n]\n" 1105 "signoff run report"
}
