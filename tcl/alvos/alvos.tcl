# Package alvos: loads one file per concern. The order follows the dependencies.
package require Tcl 8.6
namespace eval alvos {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}
foreach alvos_part {err units liberty logic table kit deck ngspice grids sweep study writelib yosys report cli} {
    set alvos_file [file join [file dirname [info script]] $alvos_part.tcl]
    if {[file exists $alvos_file]} { source $alvos_file }
}
unset alvos_part alvos_file
package provide alvos 0.1
