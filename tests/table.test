# ------------------------------------------------------------------------------
# table.test: NLDM lookup, midpoints and index insertion
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace path ::alvos::table

# 3x3 table, all corners of each cell different, rows indexed [index_1][index_2].
set i1 {0.1 0.2 0.4}
set i2 {1.0 2.0 4.0}
set rows {{1.0 2.0 5.0} {3.0 7.0 11.0} {4.0 13.0 30.0}}

proc at {x y args} { format %.10g [lookup $::i1 $::i2 $::rows $x $y {*}$args] }

# t = (0.125 - 0.1)/0.1 = 0.25, u = (1.5 - 1)/1 = 0.5; corners 1, 2 (row 0), 3, 7 (row 1):
# 0.75*0.5*1 + 0.25*0.5*3 + 0.75*0.5*2 + 0.25*0.5*7 = 0.375 + 0.375 + 0.75 + 0.875.
# The mean of the four corners would be 3.25.
test table-lookup-first-interval {off grid in both axes, first interval} {
    at 0.125 1.5
} 2.375

# t = (0.35 - 0.2)/0.2 = 0.75, u = (3.5 - 2)/2 = 0.75; corners 7, 11 (row 1), 13, 30 (row 2):
# 0.25*0.25*7 + 0.75*0.25*13 + 0.25*0.75*11 + 0.75*0.75*30
# = 0.4375 + 2.4375 + 2.0625 + 16.875. The mean of the four corners would be 15.25.
test table-lookup-last-interval {off grid in both axes, last interval} {
    at 0.35 3.5
} 21.8125

test table-lookup-grid-point {an inner grid point returns its value exactly} {
    lookup $i1 $i2 $rows 0.2 2.0
} 7.0

test table-lookup-last-corner {the last grid point, the limit itself, is inside} {
    lookup $i1 $i2 $rows 0.4 4.0
} 30.0

test table-lookup-past-index-1 {just past the end of index_1 fails} -body {
    at 0.4001 2.0
} -returnCodes error -match glob -result {ALVOS-701: point index_1 = 0.4001, index_2 = 2.0 lies outside the grid (index_1 0.1 .. 0.4, index_2 1.0 .. 4.0)*}

test table-lookup-past-index-2 {just past the end of index_2 fails} -body {
    at 0.2 4.001
} -returnCodes error -match glob -result {ALVOS-701: *index_2 = 4.001 lies outside*}

test table-lookup-before-index-1 {just before the start of index_1 fails} -body {
    at 0.0999 2.0
} -returnCodes error -match glob -result {ALVOS-701:*}

# t = (0.42 - 0.2)/0.2 = 1.1, u = 1: 11*(1 - 1.1) + 30*1.1 = -1.1 + 33.
test table-extrapolate-index-1 {just past the end of index_1, end interval extended} {
    at 0.42 4.0 -extrapolate 1
} 31.9

# t = 1.1, u = (4.4 - 2)/2 = 1.2; corners 7, 11, 13, 30:
# (-0.1)(-0.2)*7 + 1.1*(-0.2)*13 + (-0.1)*1.2*11 + 1.1*1.2*30 = 0.14 - 2.86 - 1.32 + 39.6.
test table-extrapolate-both {just past both ends} {
    at 0.42 4.4 -extrapolate 1
} 35.56

test table-extrapolate-off {-extrapolate 0 still refuses} -body {
    at 0.42 4.0 -extrapolate 0
} -returnCodes error -match glob -result {ALVOS-701:*}

test table-lookup-bad-option {an unknown option fails} -body {
    at 0.2 2.0 -extrapolate yes
} -returnCodes error -match glob -result {ALVOS-705:*}

test table-rows-short-row {a row shorter than index_2 fails} -body {
    lookup $i1 $i2 {{1.0 2.0 5.0} {3.0 7.0} {4.0 13.0 30.0}} 0.2 2.0
} -returnCodes error -match glob -result {ALVOS-703: row {3.0 7.0} has 2 values, index_2 has 3*}

test table-rows-missing-row {fewer rows than index_1 fails} -body {
    lookup $i1 $i2 {{1.0 2.0 5.0} {3.0 7.0 11.0}} 0.2 2.0
} -returnCodes error -match glob -result {ALVOS-703: table has 2 rows, index_1 has 3*}

test table-rows-garbled {a value that is no number fails} -body {
    lookup $i1 $i2 {{1.0 2.0 5.0} {3.0 x 11.0} {4.0 13.0 30.0}} 0.2 2.0
} -returnCodes error -match glob -result {ALVOS-703:*'x'*}

test table-index-not-rising {an index that does not rise fails} -body {
    lookup {0.1 0.4 0.2} $i2 $rows 0.2 2.0
} -returnCodes error -match glob -result {ALVOS-702: index_1 *does not rise*}

test table-midpoints {midpoints of 1 2 4} {
    midpoints {1 2 4}
} {1.5 3.0}

test table-insert-inner {insert keeps the index sorted} {
    insert {1 2 4} 3
} {1 2 3 4}

test table-insert-ends {insert before the first and after the last} {
    list [insert {1 2 4} 0.5] [insert {1 2 4} 8]
} {{0.5 1 2 4} {1 2 4 8}}

test table-insert-present {a value already present fails} -body {
    insert {1 2 4} 2.0
} -returnCodes error -match glob -result {ALVOS-704: insert: 2.0 is already in*}

test table-bracket-inner {a value inside the first interval} {
    bracket {1 2 4} 1.999
} 0

test table-bracket-grid {a grid value opens its interval} {
    list [bracket {1 2 4} 1] [bracket {1 2 4} 2]
} {0 1}

test table-bracket-last {the last value falls in the last interval} {
    bracket {1 2 4} 4
} 1

test table-bracket-past {just past the last value fails} -body {
    bracket {1 2 4} 4.001
} -returnCodes error -match glob -result {ALVOS-701: point 4.001 lies outside*}

finish
