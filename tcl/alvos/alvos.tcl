# ------------------------------------------------------------------------------
# alvos.tcl: package loader, one file per part
# ------------------------------------------------------------------------------
package require Tcl 8.6
namespace eval alvos {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}
# Parts in dependency order. A missing part stops the load here by name, rather than
# later as an unknown command deep inside a run.
foreach alvos_part {err args files units liberty logic table kit deck ngspice records grids
        sweep sens study writelib yosys report ring path jtf compare cli} {
    set alvos_file [file join [file dirname [info script]] $alvos_part.tcl]
    if {![file exists $alvos_file]} {
        error "ALVOS-001: part $alvos_part of the alvos package is missing ($alvos_file);\
            the installation is incomplete, check out the tree again" "" {ALVOS 001}
    }
    source $alvos_file
}
unset alvos_part alvos_file
package provide alvos 0.1
