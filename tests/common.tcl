# Shared preamble of every *.test file: tcltest, the alvos package from this tree, and the
# paths tests use. Each test file ends with tcltest::cleanupTests.
package require tcltest
namespace import ::tcltest::*
set ::test_dir [file dirname [file normalize [info script]]]
set ::alvos_root [file dirname $::test_dir]
lappend auto_path [file join $::alvos_root tcl]
package require alvos
configure -verbose {body error}

# Relative error of a against b, for "within N%" expectations.
proc rel_err {a b} { expr {abs($a - $b) / abs($b)} }
