# ------------------------------------------------------------------------------
# memory-runs.tcl: ngspice's peak memory on a ring deck
# ------------------------------------------------------------------------------
# Run by hand, not by the tests:
#   tclsh tests/cases/ring/memory-runs.tcl CELL STAGES full|STOP
# builds alvos::ring::deck of STAGES stages of CELL at typ_1p20V_25C in build/memory/,
# runs it under GNU time in one ngspice thread and prints the peak resident KiB, the wall
# seconds, the time points of the last transient and the vectors ngspice keeps. With STOP
# (1n, 4n) the control block is replaced by one transient to STOP at a 1 ps step, which
# keeps a large ring short.
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root tcl]
package require alvos

lassign $argv cell stages stop

# The stage limit holds for the full run; a cut run of a larger ring is built past it.
if {$stop ne "full"} { set alvos::ring::memory_budget [expr {2**40}] }
set corner [alvos::kit::corner typ_1p20V_25C]
set kitcell [alvos::kit::cell $cell]
set text [alvos::ring::deck $kitcell $corner [alvos::kit::header $corner] $stages \
    [alvos::ring::drive $kitcell]]

# Count lines after the last transient
set count "let points = length(time)\necho \"points = \$&points\"\ndisplay\n"
if {$stop eq "full"} {
    set at [string first "\nmeas tran ta_0 " $text]
    set text "[string range $text 0 $at]$count[string range $text [expr {$at + 1}] end]"
} else {
    set at [string first ".control" $text]
    set text "[string range $text 0 [expr {$at - 1}]].control\nset num_threads=1\ntran 0.1p\
        $stop 0 1p uic\n$count\quit\n.endc\n.end\n"
}

set dir [file join $root build memory $cell-$stages-$stop]
file mkdir $dir
alvos::files::write [file join $dir deck.sp] $text 601 "memory deck"
file copy -force [alvos::kit::path libs.tech ngspice .spiceinit] $dir
cd $dir
catch {exec /usr/bin/time -o mem.txt -f "%M %e" env PDK=$alvos::kit::name OMP_NUM_THREADS=1 \
    ngspice -b deck.sp 2>@1} log
lassign [string trim [alvos::files::read mem.txt 601 "GNU time file" ""]] kib seconds
regexp -line {^points = (\d+)} $log -> points
puts "$cell $stages $stop: $kib KiB, $seconds s, $points time points,\
    [regexp -all -line {^\s+\S+\s*:} $log] vectors"
