# ------------------------------------------------------------------------------
# ring.tcl: the opened ring's period in OpenSTA
# ------------------------------------------------------------------------------
# The caller sets lib_file, verilog_file, load_rise and load_fall (pF), then sources
# this file in `sta -no_init -exit`.

read_liberty $lib_file
set_cmd_units -time ns -capacitance pF
read_verilog $verilog_file
link_design ring_chain

# Last stage load
# The driven input of the first stage, as the ring's last stage sees it.
set_load -rise $load_rise [get_ports out]
set_load -fall $load_fall [get_ports out]

# Arrival at out for one input edge
proc ring_arrival {edge} {
    set ends [find_timing_paths -unconstrained -${edge}_from [get_ports in] \
        -to [get_ports out]]
    if {[llength $ends] != 1} {
        error "ring_chain has [llength $ends] paths from a $edge at in to out, not one"
    }
    set points [get_property [lindex $ends 0] points]
    return [get_property [lindex $points end] arrival]
}

# Two passes
# The first pass starts from a step. The chain forgets its input slew within a few
# stages, so its output transitions are the ring's own and drive the second pass.
set input_rise 0
set input_fall 0
foreach pass {1 2} {
    set_input_transition -rise $input_rise [get_ports in]
    set_input_transition -fall $input_fall [get_ports in]
    set rise_arrival [ring_arrival rise]
    set fall_arrival [ring_arrival fall]
    set output_rise [get_property [get_ports out] slew_max_rise]
    set output_fall [get_property [get_ports out] slew_max_fall]
    if {$pass == 1} {
        set input_rise $output_rise
        set input_fall $output_fall
    }
}

# Figures in ns
puts "ring_period = [expr {$rise_arrival + $fall_arrival}]"
puts "ring_rise_arrival = $rise_arrival"
puts "ring_fall_arrival = $fall_arrival"
puts "ring_input_rise = $input_rise"
puts "ring_input_fall = $input_fall"
puts "ring_output_rise = $output_rise"
puts "ring_output_fall = $output_fall"
