# ------------------------------------------------------------------------------
# common.tcl: shared setup and helpers of the test files
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set ::test_dir [file dirname [file normalize [info script]]]
set ::alvos_root [file dirname $::test_dir]
lappend auto_path [file join $::alvos_root tcl]
package require alvos
configure -verbose {body error}
# Case selection
# An explicit configure drops tcltest's own reading of the command line, so `-match NAME`
# is passed on here.
configure {*}$::argv
# Test folder
# Case files go under one folder per test process, removed by `finish`, so no case reads
# what another run left. tcltest's makeFile and makeDirectory write there too, because in
# the current folder a case folder named like a project folder (grids/) would take the
# project's files with it at cleanup.
set ::test_tmp [file join $::alvos_root build test-tmp-[pid]]
file mkdir $::test_tmp
configure -tmpdir $::test_tmp

proc finish {} {
    # Case folders go first, because tcltest reports what it did not make as left behind.
    foreach f [glob -nocomplain -directory $::test_tmp *] { file delete -force $f }
    cleanupTests
    file delete -force $::test_tmp
}

# Empty work folder
proc work_dir {name} {
    set dir [file join $::test_tmp $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# Relative error
proc rel_err {a b} { expr {abs($a - $b) / abs($b)} }

# Error number of a script
proc err_code {script} {
    if {[catch {uplevel 1 $script} msg opts]} {
        return [lindex [dict get $opts -errorcode] 1]
    }
    return "no error: $msg"
}

# Error number and message
proc err_result {script} {
    if {[catch {uplevel 1 $script} msg opts]} {
        return [list [lindex [dict get $opts -errorcode] 1] $msg]
    }
    return [list "no error" $msg]
}

# File helpers
proc read_text {file} {
    set fh [open $file r]
    set text [read $fh]
    close $fh
    return $text
}

proc write_text {file text} {
    file mkdir [file dirname $file]
    set fh [open $file w]
    puts -nonewline $fh $text
    close $fh
    return $file
}

proc read_lines {file} { split [string trimright [read_text $file] \n] \n }

proc write_lines {file lines} { write_text $file "[join $lines \n]\n" }

# Hand-written deck run
proc own_point {build deck name} {
    return [dict get [own_points $build $deck [list $name]] $name]
}

# Hand-written deck run, several measures
proc own_points {build deck names} {
    set run [file join $build run own-[file rootname [file tail $deck]]]
    file mkdir $run
    file copy -force [alvos::kit::path libs.tech ngspice .spiceinit] $run
    file copy -force $deck [file join $run deck.sp]
    set here [pwd]
    cd $run
    set rc [catch {exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp 2>@1} log]
    cd $here
    if {$rc} { error "own ngspice run of $deck failed: $log" }
    return [alvos::ngspice::measures $log $names]
}
