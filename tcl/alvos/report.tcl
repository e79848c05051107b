# Reports (architecture sections 4 and 7): the histogram of signoff's reference errors and
# the accuracy gates on the pending list. The grid study's report is study.tcl's.
#
# Errors: 1102 reference csv, 1103 pending list.

namespace eval alvos::report {}

# Histogram of the errors of the kit's tables against this project's (signoff's
# models/reference.CORNER.csv: own_ps, kit_ps), in 5% bins from -25% to +25%, with the
# count outside, the median and the file it read.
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
        # Positive when the kit's table is slower than this project's ngspice run.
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

# Rows of the pending list FILE that hold an accuracy gate (architecture sections 6 and
# 7), which must pass and may never wait: signoff's arcs and reference checks and goals,
# and a listed miss of a gate suite (sens, ring, path, jtf). A line that is neither a
# comment nor KEY then reason is an error.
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
