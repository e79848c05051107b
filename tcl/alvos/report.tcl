# ------------------------------------------------------------------------------
# report.tcl: error histogram, pending gates, temperature table
# ------------------------------------------------------------------------------
# Errors: 1102 reference csv, 1103 pending list, 1104 temperature table.

namespace eval alvos::report {
    # Records hold 7 significant digits, so a stored index value lies within 5e-7
    # (relative) of the kit's. Grid values lie much further apart, and two records this
    # close to one point are an error.
    variable index_match 1e-6
}

# Reference error histogram
proc alvos::report::hist {file} {
    set lines [split [string trim [alvos::files::read $file 1102 "reference csv" \
        "run signoff run first"]] \n]
    set head [split [lindex $lines 0] ,]
    set io [lsearch -exact $head own_ps]
    set ik [lsearch -exact $head kit_ps]
    if {$io < 0 || $ik < 0} {
        alvos::err::raise 1102 "$file has no own_ps and kit_ps columns (header: $head)"
    }
    set errs {}
    foreach line [lrange $lines 1 end] {
        set f [split $line ,]
        set own [lindex $f $io]
        set kit [lindex $f $ik]
        if {![string is double -strict $own] || ![string is double -strict $kit] || $own == 0} {
            alvos::err::raise 1102 "$file: line '$line' has no numbers in own_ps and kit_ps"
        }
        # Positive when the kit is slower
        lappend errs [expr {100.0 * ($kit - $own) / $own}]
    }
    if {![llength $errs]} { alvos::err::raise 1102 "$file holds no rows" }
    set bins [dict create]
    foreach e $errs {
        set b [expr {$e < -25 ? "below" : ($e >= 25 ? "above" : int(floor($e / 5.0)) * 5)}]
        dict incr bins $b
    }
    set s [lsort -real $errs]
    set n [llength $s]
    set med [expr {$n % 2 ? [lindex $s [expr {$n / 2}]]
        : ([lindex $s [expr {$n / 2 - 1}]] + [lindex $s [expr {$n / 2}]]) / 2.0}]
    set out [list "kit table error against own ngspice, $file: $n entries, median\
        [format %+.2f $med]%"]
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
    set text [alvos::files::read $file 1103 "pending list" "CI prints and checks it"]
    set rows {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} continue
        if {![regexp {^(\S+)\s{2,}\S} $line -> key]} {
            alvos::err::raise 1103 "$file:$n: '$line' is not KEY, two spaces, reason"
        }
        set parts [split $key :]
        if {[lindex $parts 1] in {arcs reference goals}
                || ([lindex $parts 0] eq "miss"
                    && [lindex $parts 1] in {sens.test ring.test path.test jtf.test})} {
            lappend rows $key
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
        set kc [alvos::kit::cell $cell]
        set arcs [alvos::sweep::arc_states $kc]
        set pin [dict get [lindex $arcs 0] pin]
        set out [dict get [lindex $arcs 0] out]
        set states {}
        foreach as $arcs {
            if {[dict get $as pin] eq $pin && [dict get $as out] eq $out} {
                lappend states [alvos::sweep::state_text [dict get $as state] \
                    [dict get $kc inputs]]
            }
        }
        lassign [alvos::kit::middle [alvos::sweep::kit_grid $kc $pin $out] $cell $pin $out] slew load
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
                            [alvos::writelib::Records [dict get $o -sweep] $corner $cell]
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
