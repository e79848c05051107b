# ------------------------------------------------------------------------------
# grids.tcl: the refined grid of each arc and its check
# ------------------------------------------------------------------------------

namespace eval alvos::grids {
    variable fields {cell pin out index_1_s index_2_F check worst run}
}

proc alvos::grids::default_file {corner} {
    return [file join $::alvos::root grids $corner.tsv]
}

# Grids file of a corner
# {FILE WHY}: a locked corner, or any corner with a study of its own, takes its own file;
# any other the study of its process nearest in supply, then in temperature.
proc alvos::grids::source {corner} {
    set name [dict get $corner name]
    set own [default_file $name]
    if {$name in [lmap c [alvos::kit::locked] { dict get $c name }] || [file exists $own]} {
        return [list $own "its own grid study"]
    }
    set best ""
    foreach file [lsort [glob -nocomplain -directory [file dirname $own] *.tsv]] {
        set studied [file rootname [file tail $file]]
        if {[catch {alvos::kit::corner $studied} c]} {
            alvos::err::raise 1202 "$file is not named after a corner ($c); a grids file is\
                grids/CORNER.tsv, move the file out"
        }
        if {[dict get $c process] ne [dict get $corner process]} continue
        set key [list [expr {abs([dict get $c vdd] - [dict get $corner vdd])}] \
            [expr {abs([dict get $c temp] - [dict get $corner temp])}]]
        if {$best eq "" || [lindex $key 0] < [lindex $best_key 0]
                || ([lindex $key 0] == [lindex $best_key 0]
                    && [lindex $key 1] < [lindex $best_key 1])} {
            set best $studied
            set best_key $key
        }
    }
    if {$best eq ""} {
        alvos::err::raise 1201 "no grid study of process [dict get $corner process] in\
            [file dirname $own]; run `alvos midpoints` at one of its corners"
    }
    return [list [default_file $best] "the grid study of $best, the studied corner of its\
        process nearest in supply and temperature"]
}

proc alvos::grids::Garbled {file n what} {
    alvos::err::raise 1202 "$file:$n: $what; the grids file is garbled, regenerate it with\
        `alvos midpoints`"
}

# An index field: comma-separated numbers, at least two, strictly rising.
proc alvos::grids::Index {text file n field} {
    set vals [split $text ,]
    if {[llength $vals] < 2} { Garbled $file $n "$field '$text' has fewer than two values" }
    set prev ""
    foreach v $vals {
        if {![alvos::units::finite $v] || $v <= 0} {
            Garbled $file $n "$field holds '$v', not a positive number"
        }
        if {$prev ne "" && $v <= $prev} { Garbled $file $n "$field does not rise at $v" }
        set prev $v
    }
    return [lmap v $vals { expr {double($v)} }]
}

# -> dict {cell pin out} -> {index_1 LIST index_2 LIST check pass|fail worst TEXT run TEXT}
proc alvos::grids::read {file} {
    variable fields
    set lines [split [alvos::files::read $file 1201 "grids file" "run `alvos midpoints` at\
        its corner to make it, or sweep with -grids kit for the kit's grid alone"] \n]
    set d [dict create]
    set header 0
    set n 0
    foreach line $lines {
        incr n
        if {$line eq "" || [string match #* $line]} continue
        set f [split $line \t]
        if {!$header} {
            if {$f ne $fields} {
                Garbled $file $n "header is '$line', not '[join $fields \t]'"
            }
            set header 1
            continue
        }
        if {[llength $f] != [llength $fields]} {
            Garbled $file $n "[llength $f] fields where the header has [llength $fields]"
        }
        lassign $f cell pin out i1 i2 check worst run
        if {$check ni {pass fail}} { Garbled $file $n "check '$check' is neither pass nor fail" }
        set key [list $cell $pin $out]
        if {[dict exists $d $key]} { Garbled $file $n "a second line for $cell $pin->$out" }
        dict set d $key [dict create index_1 [Index $i1 $file $n index_1_s] \
            index_2 [Index $i2 $file $n index_2_F] check $check worst $worst run $run]
    }
    if {!$header} { Garbled $file $n "no header line" }
    return $d
}

# Corner a grids file was studied at, from its generated header
proc alvos::grids::corner_of {file} {
    set text [alvos::files::read $file 1201 "grids file" "run `alvos midpoints` at its\
        corner to make it"]
    if {![regexp -line {^#.* for each arc at (\S+)$} $text -> corner]} {
        alvos::err::raise 1202 "$file names no corner in its header; the grids file is\
            garbled, regenerate it with `alvos midpoints`"
    }
    return $corner
}

proc alvos::grids::Same {a b} { expr {abs($a - $b) <= 1e-6 * max(abs($a), abs($b))} }

# True when the two index lists hold the same values (to the 7 digits of the files).
proc alvos::grids::same_index {a b} {
    if {[llength $a] != [llength $b]} { return 0 }
    foreach x $a y $b {
        if {![Same $x $y]} { return 0 }
    }
    return 1
}

# {slews loads} of a grids line, which must hold every index value of the kit's grid: the
# study only adds values, so a line without one is from another kit or garbled.
proc alvos::grids::with_kit {line kit_slews kit_loads key} {
    foreach axis {index_1 index_2} kit [list $kit_slews $kit_loads] {
        set have [dict get $line $axis]
        foreach v $kit {
            if {[lsearch -exact [lmap x $have { Same $x $v }] 1] < 0} {
                alvos::err::raise 1202 "grids line of [join $key { }] lacks the kit's $axis\
                    value $v; the kit changed or the file is garbled, regenerate it with\
                    `alvos midpoints`"
            }
        }
    }
    return [list [dict get $line index_1] [dict get $line index_2]]
}

proc alvos::grids::Joined {list} { join [lmap x $list { alvos::units::fmt $x }] , }

# Writes LINES (a dict as read returns) into FILE, merged by arc with what FILE holds:
# a line of an arc in LINES replaces the file's, every other line stays. Header comment
# lines name the generator. The file is replaced by a rename, never left half written.
proc alvos::grids::merge {file corner lines {by study}} {
    variable fields
    set all [expr {[file exists $file] ? [read $file] : [dict create]}]
    dict for {key v} $lines { dict set all $key $v }
    if {$by eq "study"} {
        set text "# Generated by `alvos midpoints` (tcl/alvos/study.tcl): for each arc at $corner\n"
        append text "# the index values the sweep runs, the kit's and those the grid study added\n"
        append text "# (SI: s and F), and the verdict of the study's check round on them.\n"
        append text "# Each line names the study run that made it; its\n"
        append text "# report is reports/midpoints-$corner.md. Regenerate; do not edit.\n"
    } else {
        set text "# Generated by `alvos write-lib` (tcl/alvos/study.tcl): for each arc at $corner\n"
        append text "# the index values of another corner's grid study (SI: s and F), and the\n"
        append text "# verdict of the check round run on them at $corner.\n"
    }
    append text [join $fields \t] \n
    foreach key [lsort -dictionary [dict keys $all]] {
        set v [dict get $all $key]
        append text [join [list {*}$key [Joined [dict get $v index_1]] [Joined [dict get $v index_2]] \
            [dict get $v check] [dict get $v worst] [dict get $v run]] \t] \n
    }
    alvos::files::write $file $text 1201 "grids file"
}
