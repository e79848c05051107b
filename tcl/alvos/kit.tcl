# ------------------------------------------------------------------------------
# kit.tcl: the kit's corners, headers and cells
# ------------------------------------------------------------------------------

namespace eval alvos::kit {
    variable name ihp-sg13g2
    # Library process word to model section of cornerMOSlv.lib. This and the kit name are
    # the only values typed in, everything else is read from the kit.
    variable process_of {typ tt slow ss fast ff}
    # Header attributes copied, in order
    variable header_attrs {
        delay_model capacitive_load_unit current_unit leakage_power_unit
        pulling_resistance_unit time_unit voltage_unit
        input_threshold_pct_fall input_threshold_pct_rise
        nom_process nom_temperature nom_voltage
        output_threshold_pct_fall output_threshold_pct_rise slew_derate_from_library
        slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise
        slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise
    }
    variable numeric_attrs {
        input_threshold_pct_fall input_threshold_pct_rise
        output_threshold_pct_fall output_threshold_pct_rise slew_derate_from_library
        slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise
        slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise
    }
    # Model range after the SG13G2 Process Specification, section 1.2 "Process Control"
    # (-40 to 125 C) and section 2.1 (LV devices to 1.65 V). A corner outside it is still
    # run, but is flagged wherever it is named.
    variable model_temp {-40.0 125.0}
    variable model_vdd_max 1.65
    # Parse caches
    variable headers [dict create]
    variable cells [dict create]
    variable lef_sizes {}
    variable ports [dict create]
}

proc alvos::kit::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        alvos::err::raise 401 "PDK_ROOT is not set; set it to the folder that holds\
            ihp-sg13g2"
    }
    return $::env(PDK_ROOT)
}

# Kits under PDK_ROOT
proc alvos::kit::installed {} {
    set found {}
    foreach dir [lsort [glob -nocomplain -type d [file join [pdk_root] *]]] {
        if {[file isdirectory [file join $dir libs.ref]]} { lappend found [file tail $dir] }
    }
    return $found
}

proc alvos::kit::check {kit} {
    variable name
    set found [installed]
    if {$kit ne $name || $kit ni $found} {
        set have [expr {[llength $found] ? [join $found {, }] : "none"}]
        alvos::err::raise 401 "kit '$kit' is not on this machine (kits under\
            \$PDK_ROOT: $have); ALVOS reads $name"
    }
    return $kit
}

proc alvos::kit::root {} {
    variable name
    check $name
    return [file join [pdk_root] $name]
}

proc alvos::kit::path {args} {
    set file [file join [root] {*}$args]
    if {![file exists $file]} {
        alvos::err::raise 405 "kit file $file is missing; check the kit installation"
    }
    return $file
}

proc alvos::kit::stdcell {args} {
    return [path libs.ref sg13g2_stdcell {*}$args]
}

# ---------------------------------------------------------------- corners

# Corner name (typ_1p20V_25C)
# A supply off the 10 mV steps keeps its extra digits (1.196 V gives 1p196V) to avoid two
# supplies sharing records or a library name. Supplies are resolved to 0.1 mV.
proc alvos::kit::corner_name {process vdd temp} {
    variable process_of
    set word [lindex [dict keys [dict filter $process_of value $process]] 0]
    if {$word eq ""} {
        alvos::err::raise 402 "process '$process' is none of [dict values $process_of]"
    }
    # nan, inf and 0x1 pass `string is double`
    foreach {what v} [list supply $vdd temperature $temp] {
        if {![alvos::units::finite $v]} {
            alvos::err::raise 404 "$what '$v' is not a decimal number; give volts or degrees C"
        }
    }
    if {$temp < -273.15} {
        alvos::err::raise 404 "temperature $temp C lies below absolute zero (-273.15 C);\
            give degrees C"
    }
    if {abs(round($temp * 10) - $temp * 10) > 1e-6} {
        alvos::err::raise 404 "temperature $temp C has digits below 0.1 C, which the corner's\
            name cannot hold; round it to 0.1 C"
    }
    if {$vdd <= 0 || $vdd >= 10} {
        alvos::err::raise 404 "supply $vdd V is outside 0..10 V; give volts"
    }
    set tenths [expr {round($vdd * 1e4)}]
    if {abs($tenths - $vdd * 1e4) > 1e-6} {
        alvos::err::raise 404 "supply $vdd V has digits below 0.1 mV; round it to 0.1 mV"
    }
    set text [format %.4f [expr {$tenths / 1e4}]]
    regexp {^(\d+)\.(\d\d)(\d*?)0*$} $text -> whole frac more
    set v "${whole}p$frac$more"
    set t [string map {- m . p} [regsub {\.?0+$} [format %.1f $temp] ""]]
    return "${word}_${v}V_${t}C"
}

# Shipped corners from the Liberty files
proc alvos::kit::corners {} {
    variable process_of
    set list {}
    foreach file [lsort [glob -nocomplain [file join [stdcell lib] sg13g2_stdcell_*.lib]]] {
        set lib [header_node $file]
        set libname [lindex [dict get $lib args] 0]
        if {![regexp {^sg13g2_stdcell_([a-z]+)_} $libname -> word]
                || ![dict exists $process_of $word]} {
            alvos::err::raise 405 "library $libname in $file has no process word of\
                [dict keys $process_of]; the kit's naming changed"
        }
        set oc [alvos::liberty::group $lib operating_conditions]
        set vdd [alvos::liberty::attr $oc voltage]
        set temp [alvos::liberty::attr $oc temperature]
        set process [dict get $process_of $word]
        set name [corner_name $process $vdd $temp]
        if {"sg13g2_stdcell_$name" ne $libname} {
            alvos::err::raise 405 "library $libname holds $vdd V, $temp C, which ALVOS\
                names $name; the kit's naming changed"
        }
        lappend list [dict create name $name process $process vdd $vdd temp $temp lib $file]
    }
    if {![llength $list]} {
        alvos::err::raise 405 "no sg13g2_stdcell_*.lib under [stdcell lib]; check the kit"
    }
    return $list
}

# Corner by name
proc alvos::kit::corner {name} {
    set shipped [corners]
    if {$name eq "mid"} {
        set typ [lsort -real [lmap c $shipped {
            if {[dict get $c process] ne "tt"} continue
            dict get $c vdd
        }]]
        if {[llength $typ] != 2} {
            alvos::err::raise 402 "mid needs two typical supplies; the kit ships [llength $typ]"
        }
        set vdd [expr {([lindex $typ 0] + [lindex $typ 1]) / 2.0}]
        foreach c $shipped {
            if {[dict get $c process] eq "tt"} { set temp [dict get $c temp]; break }
        }
        return [make tt $vdd $temp]
    }
    foreach c $shipped {
        if {[dict get $c name] eq $name} { return [dict set c shipped 1] }
    }
    variable process_of
    if {![regexp {^([a-z]+)_(\d+)p(\d+)V_(m?)(\d+)(?:p(\d+))?C$} $name -> word w f neg t tf]
            || ![dict exists $process_of $word]} {
        alvos::err::raise 402 "corner '$name' is not shipped ([join [lmap c $shipped {dict\
            get $c name}] {, }]) and is no name like typ_1p35V_25C"
    }
    set vdd "$w.$f"
    set temp [expr {($neg eq "m" ? -1 : 1) * double("$t.[expr {$tf eq {} ? 0 : $tf}]")}]
    set c [make [dict get $process_of $word] $vdd $temp]
    if {[dict get $c name] ne $name} {
        alvos::err::raise 402 "corner '$name' is written [dict get $c name] by ALVOS; use\
            that name"
    }
    return $c
}

# Corner at any supply and temperature
# A corner the kit does not ship borrows the header of the shipped file of its process
# with the lowest supply, and `lib` names that file.
proc alvos::kit::make {process vdd temp} {
    set name [corner_name $process $vdd $temp]
    set base {}
    foreach c [corners] {
        if {[dict get $c name] eq $name} { return [dict set c shipped 1] }
        if {[dict get $c process] ne $process} continue
        if {$base eq "" || [dict get $c vdd] < [dict get $base vdd]} { set base $c }
    }
    if {$base eq ""} {
        alvos::err::raise 402 "the kit ships no corner of process $process to take a\
            header from"
    }
    return [dict create name $name process $process vdd [expr {double($vdd)}] \
        temp [expr {double($temp)}] lib [dict get $base lib] shipped 0]
}

# Corners of a sweep, in order
# Every process and supply among NAMES is also made at each of TEMPS. A corner reached
# twice is run once.
proc alvos::kit::corner_set {names {temps {}}} {
    set list {}
    set seen {}
    foreach n $names {
        set new [expr {$n eq "shipped" ? [lmap c [corners] { dict set c shipped 1 }]
            : [list [corner $n]]}]
        foreach c $new {
            if {[dict get $c name] ni $seen} {
                lappend list $c
                lappend seen [dict get $c name]
            }
        }
    }
    if {![llength $list]} {
        alvos::err::raise 402 "no corner named; give -corners shipped, mid or corner names"
    }
    foreach t $temps {
        if {![alvos::units::finite $t]} {
            alvos::err::raise 404 "temperature '$t' of -temp is not a decimal number; give\
                degrees C"
        }
    }
    set pairs {}
    foreach c $list {
        set pair [list [dict get $c process] [dict get $c vdd]]
        if {$pair ni $pairs} { lappend pairs $pair }
    }
    foreach pair $pairs {
        foreach t $temps {
            set c [make {*}$pair $t]
            if {[dict get $c name] ni $seen} {
                lappend list $c
                lappend seen [dict get $c name]
            }
        }
    }
    return $list
}

# Model range check
proc alvos::kit::extrapolation {corner} {
    variable model_temp
    variable model_vdd_max
    lassign $model_temp lo hi
    set t [dict get $corner temp]
    set v [dict get $corner vdd]
    set why {}
    if {$t < $lo || $t > $hi} {
        lappend why "temperature [format %g $t] C is outside the models' [format %g $lo] to\
            [format %g $hi] C (SG13G2 Process Specification, section 1.2)"
    }
    if {$v > $model_vdd_max} {
        lappend why "supply [format %g $v] V is over the LV devices' $model_vdd_max V (SG13G2 Process\
            Specification, section 2.1)"
    }
    if {![llength $why]} { return "" }
    return "extrapolation beyond the model range: [join $why {; }]"
}

# Corners signoff judges
proc alvos::kit::locked {} {
    return [corner_set {shipped mid}]
}

# ---------------------------------------------------------------- header

# Only the text before the first cell group is parsed, which keeps the corner list cheap
# on a cached re-run.
proc alvos::kit::header_node {file} {
    variable headers
    if {![dict exists $headers $file]} {
        if {[catch {open $file r} fh]} {
            alvos::err::raise 405 "cannot read kit Liberty $file: $fh"
        }
        set text [read $fh]
        close $fh
        if {![regexp -indices -line {^\s*cell\s*\(} $text at]} {
            alvos::err::raise 405 "kit Liberty $file holds no cell group; check the kit"
        }
        set head "[string range $text 0 [expr {[lindex $at 0] - 1}]]\n\}\n"
        dict set headers $file [alvos::liberty::parse $head -file $file]
    }
    return [dict get $headers $file]
}

# Header of a corner
proc alvos::kit::header {corner} {
    variable header_attrs
    variable numeric_attrs
    set lib [header_node [dict get $corner lib]]
    set attrs {}
    foreach want $header_attrs {
        set found 0
        foreach entry [dict get $lib attrs] {
            if {[lindex $entry 0] ne $want} continue
            set found 1
            # Written with %g because a made corner holds 25.0 where the kit writes 25.
            if {$want eq "nom_voltage"} { lset entry 2 [format %g [dict get $corner vdd]] }
            if {$want eq "nom_temperature"} { lset entry 2 [format %g [dict get $corner temp]] }
            lappend attrs $entry
        }
        if {!$found} {
            alvos::err::raise 405 "the kit header in [dict get $corner lib] has no $want;\
                ALVOS cannot write units or thresholds without it"
        }
    }
    set h [dict create attrs $attrs vdd [dict get $corner vdd] temp [dict get $corner temp] \
        process [dict get $corner process]]
    foreach a $numeric_attrs {
        set v [alvos::liberty::attr $lib $a]
        if {![alvos::units::finite $v]} {
            alvos::err::raise 405 "$a '$v' in [dict get $corner lib] is not a number"
        }
        dict set h $a [expr {[string match *_pct_* $a] ? $v / 100.0 : double($v)}]
    }
    CheckThresholds $h [dict get $corner lib]
    dict set h time_unit_s [alvos::units::time_unit [alvos::liberty::attr $lib time_unit]]
    dict set h cap_unit_F [alvos::units::cap_unit \
        [alvos::liberty::attr $lib capacitive_load_unit]]
    dict set h leakage_unit_W [alvos::units::power_unit \
        [alvos::liberty::attr $lib leakage_power_unit]]
    dict set h voltage_unit_V [alvos::units::voltage_unit \
        [alvos::liberty::attr $lib voltage_unit]]
    return $h
}

# Threshold range check
# A threshold of 500 % would otherwise show up only as a no-cross failure at every point.
proc alvos::kit::CheckThresholds {h file} {
    foreach a [dict keys $h *_pct_*] {
        set v [dict get $h $a]
        if {$v <= 0 || $v >= 1} {
            alvos::err::raise 405 "$a [format %g [expr {100 * $v}]] in $file is no\
                percentage between 0 and 100; check the kit's Liberty header"
        }
    }
    foreach edge {rise fall} {
        set lo [dict get $h slew_lower_threshold_pct_$edge]
        set hi [dict get $h slew_upper_threshold_pct_$edge]
        if {$lo >= $hi} {
            alvos::err::raise 405 "slew_lower_threshold_pct_$edge [format %g [expr {100 * $lo}]]\
                is not below slew_upper_threshold_pct_$edge [format %g [expr {100 * $hi}]] in\
                $file; check the kit's Liberty header"
        }
    }
    set d [dict get $h slew_derate_from_library]
    if {$d <= 0 || $d > 1} {
        alvos::err::raise 405 "slew_derate_from_library $d in $file is not in (0, 1]; check\
            the kit's Liberty header"
    }
}

# ---------------------------------------------------------------- cells

proc alvos::kit::cell_node {file cell} {
    variable cells
    set key [list $file $cell]
    if {![dict exists $cells $key]} {
        if {[catch {alvos::liberty::read $file -cells [list $cell]} lib opts]} {
            if {[lindex [dict get $opts -errorcode] 1] eq "206"} {
                alvos::err::raise 403 "cell $cell is not in the kit's [file tail $file];\
                    give a sg13g2_stdcell cell name"
            }
            return -options $opts $lib
        }
        dict set cells $key [alvos::liberty::group $lib cell $cell]
    }
    return [dict get $cells $key]
}

# Cell names in file order
proc alvos::kit::cell_names {corner} {
    set text [alvos::files::read [dict get $corner lib] 405 "kit Liberty" "check the kit\
        installation"]
    return [lmap {- n} [regexp -all -inline -line {^\s*cell\s*\(\s*"?(\w+)"?\s*\)} $text] {
        set n
    }]
}

# Cell area from the LEF (um^2)
proc alvos::kit::area {cell} {
    variable lef_sizes
    if {![llength $lef_sizes]} {
        set text [alvos::files::read [stdcell lef sg13g2_stdcell.lef] 405 "kit LEF" "check\
            the kit installation"]
        set lef_sizes [dict create]
        set macro ""
        foreach line [split $text \n] {
            if {[regexp {^\s*MACRO\s+(\S+)} $line -> macro]} continue
            if {$macro ne "" && [regexp {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $line -> w h]} {
                dict set lef_sizes $macro [list $w $h]
                set macro ""
            }
        }
    }
    if {![dict exists $lef_sizes $cell]} {
        alvos::err::raise 403 "cell $cell has no MACRO with SIZE in the kit's LEF"
    }
    lassign [dict get $lef_sizes $cell] w h
    return [expr {$w * $h}]
}

# Subcircuit port order
proc alvos::kit::ports {cell} {
    variable ports
    if {![dict size $ports]} {
        set text [alvos::files::read [stdcell spice sg13g2_stdcell.spice] 405 "kit netlist" \
            "check the kit installation"]
        foreach {- name list} [regexp -all -inline -line -nocase \
                {^\.subckt\s+(\S+)\s+(.*)$} $text] {
            dict set ports $name [string trim $list]
        }
    }
    if {![dict exists $ports $cell]} {
        alvos::err::raise 403 "cell $cell has no .subckt in the kit's SPICE netlist"
    }
    return [dict get $ports $cell]
}

# Kit view of a cell
# Each timing group takes its index values, in s and F, from its first delay or transition
# table.
proc alvos::kit::cell {name args} {
    set o [dict merge {-corner typ_1p20V_25C} $args]
    if {[dict size $o] != 1} {
        alvos::err::raise 403 "kit::cell takes NAME ?-corner C?; got '$args'"
    }
    set corner [corner [dict get $o -corner]]
    set h [header $corner]
    set node [cell_node [dict get $corner lib] $name]
    set inputs {}
    set outputs [dict create]
    set groups {}
    foreach pin [alvos::liberty::groups $node pin] {
        set pname [lindex [dict get $pin args] 0]
        set dir [alvos::liberty::attr $pin direction]
        if {$dir eq "input"} { lappend inputs $pname; continue }
        if {$dir ne "output"} continue
        dict set outputs $pname [dict create \
            function [alvos::liberty::attr $pin function ""] \
            three_state [alvos::liberty::attr $pin three_state ""]]
        foreach t [alvos::liberty::groups $pin timing] {
            set g [dict create related_pin [alvos::liberty::attr $t related_pin] \
                out $pname \
                timing_type [alvos::liberty::attr $t timing_type combinational] \
                timing_sense [alvos::liberty::attr $t timing_sense ""] \
                when [alvos::liberty::attr $t when ""] index_1 {} index_2 {}]
            foreach table [dict get $t groups] {
                if {[dict get $table type] ni {cell_rise cell_fall rise_transition
                        fall_transition}} continue
                set tab [alvos::liberty::table $table]
                dict set g index_1 [lmap x [dict get $tab index_1] {
                    InSi $x [dict get $h time_unit_s]
                }]
                dict set g index_2 [lmap x [dict get $tab index_2] {
                    InSi $x [dict get $h cap_unit_F]
                }]
                break
            }
            lappend groups $g
        }
    }
    # Flip-flops, latches and state tables are flagged here, because the combinational
    # planner would otherwise stop on an internal pin (IQ) without naming the cell.
    set sequential {}
    foreach type {ff latch ff_bank latch_bank statetable} {
        if {[llength [alvos::liberty::groups $node $type]]} { lappend sequential $type }
    }
    return [dict create name $name area [area $name] inputs $inputs outputs $outputs \
        groups $groups sequential $sequential]
}

# Middle point of a kit grid
proc alvos::kit::middle {grid cell pin out} {
    lassign $grid i1 i2
    foreach name {index_1 index_2} values [list $i1 $i2] {
        if {[llength $values] != 7} {
            alvos::err::raise 406 "$cell $pin->$out: the kit's $name has [llength $values]\
                values, not 7, so it has no middle point (the fourth of seven); give the\
                point, or leave the cell out"
        }
    }
    return [list [lindex $i1 3] [lindex $i2 3]]
}

# Liberty value in SI
# Rounded to 10 digits so that 0.0966 ns gives 9.66e-11, not 9.660000000000001e-11, in
# decks and records.
proc alvos::kit::InSi {x unit} {
    return [expr {double([format %.10g [expr {$x * $unit}]])}]
}
