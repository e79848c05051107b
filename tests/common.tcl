# Shared preamble of every *.test file: tcltest, the alvos package from this tree, the
# paths tests use and the helpers more than one suite needs. Each test file ends with
# `finish`, which reports and removes the file's temporary folder.
package require tcltest
namespace import ::tcltest::*
set ::test_dir [file dirname [file normalize [info script]]]
set ::alvos_root [file dirname $::test_dir]
lappend auto_path [file join $::alvos_root tcl]
package require alvos
configure -verbose {body error}
# Every file a case writes goes under one folder of this test process, removed by
# `finish`: nothing is left in the tree, and no case reads what another run left. tcltest's
# makeFile and makeDirectory write there too; in the current folder, a case's folder named
# like one of the project's (grids/) would go with the project's files at cleanup.
set ::test_tmp [file join $::alvos_root build test-tmp-[pid]]
file mkdir $::test_tmp
configure -tmpdir $::test_tmp

proc finish {} {
    # The cases' folders go first: tcltest names what it did not make as left behind.
    foreach f [glob -nocomplain -directory $::test_tmp *] { file delete -force $f }
    cleanupTests
    file delete -force $::test_tmp
}

# A new, empty folder NAME under the test process's folder.
proc work_dir {name} {
    set dir [file join $::test_tmp $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# Relative error of a against b, for "within N%" expectations.
proc rel_err {a b} { expr {abs($a - $b) / abs($b)} }

# The error number of SCRIPT (e.g. 203), or "no error: RESULT".
proc err_code {script} {
    if {[catch {uplevel 1 $script} msg opts]} {
        return [lindex [dict get $opts -errorcode] 1]
    }
    return "no error: $msg"
}

# {NUMBER MESSAGE} of SCRIPT's error, or {"no error" RESULT}.
proc err_result {script} {
    if {[catch {uplevel 1 $script} msg opts]} {
        return [list [lindex [dict get $opts -errorcode] 1] $msg]
    }
    return [list "no error" $msg]
}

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
