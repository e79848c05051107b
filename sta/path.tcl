# ------------------------------------------------------------------------------
# path.tcl: worst paths of a netlist in OpenSTA
# ------------------------------------------------------------------------------
# The caller sets lib_file, verilog_file, top, spef_file, sdf_in, input_slew (ns),
# cases {port value ..}, disable_constant (0 or 1), paths (a count), the mode (find or time) and, for time, launch
# {port edge}, through {pin edge ..}, end_pin, spice_file, stub_file, model_file, sdf_out
# and edges_out; then sources this file in `sta -no_init -exit`. Every figure is printed
# as a Tcl list whose first word starts with path_.

read_liberty $lib_file
set_cmd_units -time ns -capacitance pF
read_verilog $verilog_file
link_design $top
if {$spef_file ne ""} { read_spef $spef_file }
if {$sdf_in ne ""} { read_sdf $sdf_in }
set_input_transition $input_slew [all_inputs]
foreach {port value} $cases { set_case_analysis $value [get_ports $port] }

# Edges disabled by constants
# OpenSTA's search skips every timing edge its constants disable, but the delay calculator
# of 3.1.0 still merges their slews into the output pin, so they are disabled outright.
if {$disable_constant} {
    foreach instance [get_cells *] {
        foreach edge [concat {*}[get_timing_edges -of_objects $instance]] {
            if {![$edge is_disabled_constant]} continue
            set_disable_timing $edge
            puts [list path_disabled [get_full_name $instance] \
                [get_property [$edge from_pin] lib_pin_name] \
                [get_property [$edge to_pin] lib_pin_name] [$edge cond]]
        }
    }
}

# Points of one path: pin, edge, arrival and slew
proc path_points {k path} {
    foreach point [get_property $path points] {
        set pin [get_property $point pin]
        set edge [expr {[$point edge] eq "^" ? "rise" : "fall"}]
        puts [list path_point $k [get_full_name $pin] $edge \
            [get_property $point arrival] [get_property $pin slew_max_$edge]]
    }
}

# Delays of every timing edge of INSTANCES, arc by arc, in the library's order
proc path_edges {instances} {
    foreach instance $instances {
        set name [get_full_name $instance]
        foreach edge [concat {*}[get_timing_edges -of_objects $instance]] {
            set from [get_property [$edge from_pin] lib_pin_name]
            set to [get_property [$edge to_pin] lib_pin_name]
            foreach arc [$edge timing_arcs] {
                puts [list path_edge $name $from $to [$edge cond] [$edge sense] \
                    [$arc from_edge_name] [$arc to_edge_name] \
                    {*}[$edge arc_delay_strings $arc 0 6]]
            }
        }
    }
}

# Find: the worst paths from the inputs to the outputs, with their instances' edges
if {$mode eq "find"} {
    set k 0
    foreach edge {rise fall} {
        foreach path [find_timing_paths -unconstrained -${edge}_from [all_inputs] \
                -to [all_outputs] -group_path_count $paths -endpoint_path_count $paths] {
            incr k
            puts [list path_path $k $edge]
            path_points $k $path
            set instances {}
            foreach point [get_property $path points] {
                set pin [get_property $point pin]
                if {[string first / [get_full_name $pin]] < 0} continue
                set instance [get_cells -of_objects $pin]
                if {$instance ni $instances} { lappend instances $instance }
            }
            path_edges $instances
        }
    }
}

# Time: one path through its stages' output pins, each with its edge
if {$mode eq "time"} {
    lassign $launch port edge
    set args [list -unconstrained -${edge}_from $port]
    foreach {pin pin_edge} $through { lappend args -${pin_edge}_through $pin }
    lappend args -to $end_pin
    set found [find_timing_paths {*}$args]
    if {[llength $found] != 1} {
        error "[llength $found] paths match $args, not one"
    }
    puts [list path_path 1 $edge]
    path_points 1 [lindex $found 0]
    if {$edges_out} { path_edges [get_cells *] }
    if {$spice_file ne ""} {
        write_path_spice -path_args $args -spice_file $spice_file \
            -lib_subckt_file $stub_file -model_file $model_file -power VDD -ground VSS \
            -simulator ngspice
        puts [list path_spice ${spice_file}_1.sp]
    }
    if {$sdf_out ne ""} {
        write_sdf -digits 6 $sdf_out
        puts [list path_sdf $sdf_out]
    }
}
