# ------------------------------------------------------------------------------
# all.tcl: runs every test file and sums the results
# ------------------------------------------------------------------------------
# A failed case listed in signoff/pending as "miss:FILE:CASE" is printed, not fatal; a
# listed miss that passes is an error, since its row must go. The last line, "N passed,
# N failed" (misses counted as failed), is what CI reads.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

proc listed_misses {root} {
    set misses [dict create]
    set f [file join $root signoff pending]
    if {![file exists $f]} { return $misses }
    set ch [open $f]
    foreach line [split [read $ch] \n] {
        if {[regexp {^miss:([^:\s]+):(\S+)\s*(.*)$} $line -> file case reason]} {
            dict set misses $file:$case $reason
        }
    }
    close $ch
    return $misses
}

set only [lindex $argv 0]
set files [lsort [glob -directory $here *.test]]
if {$only ne ""} { set files [lsearch -all -inline -glob $files *$only*] }
set misses [listed_misses $root]
set passed 0; set failed 0; set fatal 0; set missed {}; set times {}
foreach file $files {
    set name [file rootname [file tail $file]]
    set start [clock milliseconds]
    set rc [catch {exec [info nameofexecutable] $file 2>@1} out]
    puts $out
    lappend times $name [expr {([clock milliseconds] - $start) / 1000}]
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s f]} {
        puts "ERROR: $name.test printed no tcltest total; it crashed or never ran its cases"
        incr failed; incr fatal
        continue
    }
    incr passed $p; incr failed $f
    if {$s > 0} {
        puts "ERROR: $name.test skipped $s cases; nothing may be skipped"
        incr fatal
    }
    # Every case writes under its file's own temporary folder, removed at its end: a
    # file left behind is state the next run could read.
    if {[string match "*files left behind*" $out]} {
        puts "ERROR: $name.test left files behind"
        incr fatal
    }
    foreach {-> case} [regexp -all -inline {==== (\S+) FAILED} $out] {
        if {[dict exists $misses $name:$case]} {
            lappend missed $name:$case
        } else {
            puts "FAILED: $name:$case (not a listed miss)"
            incr fatal
        }
    }
}
dict for {key reason} $misses {
    set file [lindex [split $key :] 0]
    if {$only eq "" && $key ni $missed} {
        puts "ERROR: miss:$key is listed in signoff/pending but did not fail; remove its row"
        incr fatal
    }
}
# A folder of a test process still running is another run's, not one left behind.
set left {}
foreach dir [glob -nocomplain -directory [file join $root build] test-*] {
    if {[regexp {^test-tmp-(\d+)$} [file tail $dir] -> id]
            && [file exists /proc/$id]} continue
    lappend left $dir
}
if {[llength $left]} {
    puts "ERROR: the tests left [join $left {, }]; each test file removes its own folder"
    incr fatal
}
foreach key $missed { puts "listed miss: miss:$key" }
foreach {name seconds} $times { puts "time: $name.test $seconds s" }
puts "$passed passed, $failed failed"
exit [expr {$fatal ? 1 : 0}]
