# ------------------------------------------------------------------------------
# table.tcl: NLDM table lookup and index refinement
# ------------------------------------------------------------------------------
# Rows are indexed [i1][i2] over index_1 and index_2.
namespace eval alvos::table {}

# Index check
proc alvos::table::CheckIndex {index name} {
    if {![string is list $index] || [llength $index] < 2} {
        alvos::err::raise 702 "$name '$index' needs at least two values"
    }
    set prev ""
    foreach a $index {
        if {![alvos::units::finite $a]} {
            alvos::err::raise 702 "$name '$index' holds '$a', not a number"
        }
        if {$prev ne "" && $a <= $prev} {
            alvos::err::raise 702 "$name '$index' does not rise strictly at $a"
        }
        set prev $a
    }
}

# Rows check
proc alvos::table::CheckRows {rows n1 n2} {
    if {![string is list $rows] || [llength $rows] != $n1} {
        alvos::err::raise 703 "table has [llength $rows] rows, index_1 has $n1 values; give\
            one row per index_1 value"
    }
    foreach row $rows {
        if {![string is list $row] || [llength $row] != $n2} {
            alvos::err::raise 703 "row {$row} has [llength $row] values, index_2 has $n2;\
                give one value per index_2 value"
        }
        foreach v $row {
            if {![alvos::units::finite $v]} {
                alvos::err::raise 703 "row {$row} holds '$v', not a number"
            }
        }
    }
}

# Interval of a point
# A point past either end falls in the end interval, which extrapolation extends, and the
# last index value falls in the last interval.
proc alvos::table::Interval {index x} {
    set last [expr {[llength $index] - 2}]
    for {set i 0} {$i < $last} {incr i} {
        if {$x < [lindex $index $i+1]} { return $i }
    }
    return $last
}

# Interval holding a point
proc alvos::table::bracket {index x} {
    CheckIndex $index index
    if {![alvos::units::finite $x]} {
        alvos::err::raise 701 "point '$x' is not a number"
    }
    if {$x < [lindex $index 0] || $x > [lindex $index end]} {
        alvos::err::raise 701 "point $x lies outside the index [lindex $index 0] ..\
            [lindex $index end]"
    }
    return [Interval $index $x]
}

# Table value at a point
proc alvos::table::lookup {i1 i2 rows x y args} {
    set extrapolate [dict get [alvos::args::parse 705 lookup $args {-extrapolate 0}] \
        -extrapolate]
    if {$extrapolate ni {0 1}} {
        alvos::err::raise 705 "lookup: -extrapolate takes 0 or 1, got '$extrapolate'"
    }
    CheckIndex $i1 index_1
    CheckIndex $i2 index_2
    CheckRows $rows [llength $i1] [llength $i2]
    foreach v [list $x $y] {
        if {![alvos::units::finite $v]} {
            alvos::err::raise 701 "point ($x, $y) is not a pair of numbers"
        }
    }
    if {!$extrapolate && ($x < [lindex $i1 0] || $x > [lindex $i1 end]
            || $y < [lindex $i2 0] || $y > [lindex $i2 end])} {
        alvos::err::raise 701 "point index_1 = $x, index_2 = $y lies outside the grid\
            (index_1 [lindex $i1 0] .. [lindex $i1 end], index_2 [lindex $i2 0] ..\
            [lindex $i2 end]); give -extrapolate 1 to extend the end intervals"
    }

    # Bilinear lookup
    set i [Interval $i1 $x]
    set j [Interval $i2 $y]
    set a0 [lindex $i1 $i]
    set a1 [lindex $i1 $i+1]
    set b0 [lindex $i2 $j]
    set b1 [lindex $i2 $j+1]
    set t [expr {($x - $a0) / double($a1 - $a0)}]
    set u [expr {($y - $b0) / double($b1 - $b0)}]
    set v00 [lindex $rows $i $j]
    set v01 [lindex $rows $i $j+1]
    set v10 [lindex $rows $i+1 $j]
    set v11 [lindex $rows $i+1 $j+1]
    expr {(1 - $t) * (1 - $u) * $v00 + $t * (1 - $u) * $v10
          + (1 - $t) * $u * $v01 + $t * $u * $v11}
}

# Interval midpoints
proc alvos::table::midpoints {index} {
    CheckIndex $index index
    set out {}
    foreach a [lrange $index 0 end-1] b [lrange $index 1 end] {
        lappend out [expr {($a + $b) / 2.0}]
    }
    return $out
}

# Index with one value added
proc alvos::table::insert {index value} {
    CheckIndex $index index
    if {![alvos::units::finite $value]} {
        alvos::err::raise 704 "insert: '$value' is not a number"
    }
    foreach a $index {
        if {$a == $value} {
            alvos::err::raise 704 "insert: $value is already in the index '$index'"
        }
    }
    lsort -real [linsert $index end $value]
}
