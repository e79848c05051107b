# ------------------------------------------------------------------------------
# runner.test: all.tcl's case selection, skips and verdict
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Copy of all.tcl beside two made-up test files
# alpha.test holds alpha-one (passes) and alpha-two (fails); beta.test holds beta-one
# (passes) and beta-skipped, which skips on a constraint unless a selection leaves it out.
proc runner_tree {name} {
    set root [work_dir $name]
    set tests [file join $root tests]
    file mkdir $tests
    file copy [file join $::test_dir all.tcl] $tests
    write_text [file join $tests alpha.test] {package require tcltest
namespace import ::tcltest::*
configure {*}$::argv
test alpha-one {} -body { expr {1 + 1} } -result 2
test alpha-two {} -body { expr {1 + 1} } -result 3
cleanupTests
}
    write_text [file join $tests beta.test] {package require tcltest
namespace import ::tcltest::*
configure {*}$::argv
test beta-one {} -body { expr {2 * 3} } -result 6
test beta-skipped {} -constraints never -body { expr 0 } -result 0
cleanupTests
}
    return $root
}

# Exit code and output of a run of the copy
# exec adds its own line on a non-zero exit, which is taken off.
proc run_copy {root args} {
    set rc [catch {exec [info nameofexecutable] [file join $root tests all.tcl] {*}$args 2>@1} out]
    list $rc [string trim [string map {"child process exited abnormally" ""} $out]]
}

proc runner {root args} {
    lassign [run_copy $root {*}$args] rc out
    list $rc [lindex [split $out \n] end]
}

test runner-match-one-case {-match runs the named case alone: 1 passed, exit 0} -body {
    runner [runner_tree match] alpha -match alpha-one
} -result {0 {1 passed, 0 failed}}

test runner-match-failing-case {the failing case named alone fails the run} -body {
    runner [runner_tree failing] alpha -match alpha-two
} -result {1 {0 passed, 1 failed}}

test runner-match-nothing-fails {a selection that matches no case is an error, not a pass} -body {
    lassign [run_copy [runner_tree nothing] "" -match no-such-case] rc out
    list $rc [regexp -line {^ERROR: no case matched '-match no-such-case'} $out]
} -result {1 1}

# Without a selection, beta-skipped is a skip, and nothing may be skipped.
test runner-skip-fatal-without-selection {a skipped case fails the whole run} -body {
    lassign [run_copy [runner_tree skip] beta] rc out
    list $rc [regexp -line {^ERROR: beta.test skipped 1 cases} $out]
} -result {1 1}

test runner-skip-left-by-selection {cases a selection leaves out are no skip} -body {
    runner [runner_tree selected] beta -match beta-one
} -result {0 {1 passed, 0 failed}}

# Both files side by side: 1 + 1 passed, alpha-two failed; each file's time is printed.
test runner-two-files-side-by-side {the sum over both files and a time line for each} -body {
    lassign [run_copy [runner_tree both] "" -match *-one] rc out
    list $rc [regexp -all -line {^time: (alpha|beta).test \d+ s$} $out] \
        [lindex [split $out \n] end]
} -result {0 2 {2 passed, 0 failed}}

test runner-crashed-file-fails {a file that stops before its total fails the run} -body {
    set root [runner_tree crash]
    write_text [file join $root tests gamma.test] "error {made-up crash}\n"
    lassign [run_copy $root gamma] rc out
    list $rc [regexp -line {^ERROR: gamma.test printed no tcltest total} $out]
} -result {1 1}

finish
