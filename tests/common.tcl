# Shared preamble of every *.test file: tcltest, the alvos package from this tree, and the
# paths tests use. Each test file ends with tcltest::cleanupTests.
package require tcltest
namespace import ::tcltest::*
set ::test_dir [file dirname [file normalize [info script]]]
set ::alvos_root [file dirname $::test_dir]
lappend auto_path [file join $::alvos_root tcl]
package require alvos
configure -verbose {body error}
# makeFile and makeDirectory write into tcltest's temporary folder, which is the current
# folder unless set: a case's folder named like one of the project's (grids/) would be
# removed with the project's files by cleanupTests. Each test process gets its own.
set ::test_tmp [file join $::alvos_root build test-tmp-[pid]]
file mkdir $::test_tmp
configure -tmpdir $::test_tmp

# Relative error of a against b, for "within N%" expectations.
proc rel_err {a b} { expr {abs($a - $b) / abs($b)} }
