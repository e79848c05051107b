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

# Arguments after the file filter go to each file as tcltest options (`-match CASE`).
set only [lindex $argv 0]
set select [lrange $argv 1 end]
set files [lsort [glob -directory $here *.test]]
if {$only ne ""} { set files [lsearch -all -inline -glob $files *$only*] }
set misses [listed_misses $root]
# Files side by side
# As many files run at once as there are cores, each in its own process with its own
# folder; each file's output is printed whole, in name order, when all have ended.
proc start_file {file} {
    set ch [open [list | [info nameofexecutable] $file {*}$::select 2>@1] r]
    fconfigure $ch -blocking 0
    dict set ::running $ch [list $file [clock milliseconds]]
    fileevent $ch readable [list read_file $ch]
}

proc read_file {ch} {
    append ::output($ch) [read $ch]
    if {![eof $ch]} return
    lassign [dict get $::running $ch] file start
    fconfigure $ch -blocking 1
    catch {close $ch}
    dict unset ::running $ch
    dict set ::outputs $file $::output($ch)
    dict set ::seconds $file [expr {([clock milliseconds] - $start) / 1000}]
    unset ::output($ch)
    if {[llength $::queue]} {
        start_file [lindex $::queue 0]
        set ::queue [lrange $::queue 1 end]
    } elseif {![dict size $::running]} {
        set ::all_done 1
    }
}

set running [dict create]; set outputs [dict create]; set seconds [dict create]
set queue $files
set cores [exec nproc]
while {[llength $queue] && [dict size $running] < $cores} {
    start_file [lindex $queue 0]
    set queue [lrange $queue 1 end]
}
if {[dict size $running]} { vwait ::all_done }

set passed 0; set failed 0; set fatal 0; set missed {}
foreach file $files {
    set name [file rootname [file tail $file]]
    set out [dict get $outputs $file]
    puts $out
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s f]} {
        puts "ERROR: $name.test printed no tcltest total; it crashed or never ran its cases"
        incr failed; incr fatal
        continue
    }
    incr passed $p; incr failed $f
    if {$s > 0 && ![llength $select]} {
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
if {[llength $select] && $passed + $failed == 0} {
    puts "ERROR: no case matched '$select'; name a case that the files hold"
    incr fatal
}
foreach key $missed { puts "listed miss: miss:$key" }
puts "time: wall seconds of each file, run $cores at a time"
foreach file $files { puts "time: [file tail $file] [dict get $seconds $file] s" }
puts "$passed passed, $failed failed"
exit [expr {$fatal ? 1 : 0}]
