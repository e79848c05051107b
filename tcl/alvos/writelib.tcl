# ------------------------------------------------------------------------------
# writelib.tcl: Liberty of one corner from sweep records
# ------------------------------------------------------------------------------
# A default group holds, point by point, the slowest of its side states; a `when` group
# its own.

namespace eval alvos::writelib {
    # Yosys's ABC mapper cannot map a library without an inverter and a buffer.
    variable always {sg13g2_inv_1 sg13g2_buf_1}
    # The output edge names the tables: rise is cell_rise/rise_transition.
    variable tables {rise {cell_rise rise_transition} fall {cell_fall fall_transition}}
}

proc alvos::writelib::ArcName {g} {
    set name "[dict get $g related_pin]->[dict get $g out]"
    if {[dict get $g timing_type] ne "combinational"} {
        append name " [dict get $g timing_type]"
    }
    return $name
}


# Measured tables of one arc
# A default group of the planned timing groups: state text -> edge ->
# {delay ROWS transition ROWS} in SI over SLEWS x LOADS, plus the problems found.
proc alvos::writelib::ArcTables {recs g inputs} {
    set key [list [dict get $g related_pin] [dict get $g out] [dict get $g timing_type]]
    set arc [ArcName $g]
    if {![dict exists $recs $key]} {
        return [list {} {} {} [list "$arc: no record"]]
    }
    set slews {}
    set loads {}
    dict for {st byedge} [dict get $recs $key] {
        dict for {edge byslew} $byedge {
            dict for {slew byload} $byslew {
                lappend slews $slew
                lappend loads {*}[dict keys $byload]
            }
        }
    }
    set slews [lsort -real -unique $slews]
    set loads [lsort -real -unique $loads]
    set planned [lmap s [dict get $g states] { alvos::sweep::state_text $s $inputs }]
    set problems {}
    foreach st [dict keys [dict get $recs $key]] {
        if {$st ni $planned} {
            alvos::err::raise 803 "records of $arc hold side state $st, which the planned\
                timing groups do not have ([join $planned {, }]); run `alvos sweep` again"
        }
    }
    set tabs [dict create]
    foreach st $planned {
        if {![dict exists $recs $key $st]} {
            lappend problems "$arc $st: no record"
            continue
        }
        foreach edge {rise fall} {
            set delay {}
            set tran {}
            foreach slew $slews {
                set drow {}
                set trow {}
                foreach load $loads {
                    set point "$arc $st $edge slew [alvos::units::fmt $slew] s load [alvos::units::fmt $load] F"
                    if {![dict exists $recs $key $st $edge $slew $load]} {
                        lappend problems "$point: no record"
                        continue
                    }
                    set r [dict get $recs $key $st $edge $slew $load]
                    if {[lindex $r 0] ne "ok"} {
                        lappend problems "$point: [lindex $r 0]"
                        continue
                    }
                    lappend drow [lindex $r 1]
                    lappend trow [lindex $r 2]
                }
                lappend delay $drow
                lappend tran $trow
            }
            dict set tabs $st $edge [dict create delay $delay transition $tran]
        }
    }
    return [list $slews $loads $tabs $problems]
}

proc alvos::writelib::TemplateName {n1 n2} { return "delay_template_${n1}x$n2" }

# Power templates: a power table naming an lu_table_template draws OpenSTA's warning 1253.
proc alvos::writelib::PowerTemplateName {n1 {n2 ""}} {
    return [expr {$n2 eq "" ? "power_template_$n1" : "power_template_${n1}x$n2"}]
}

# Energy tables of one arc over the arc's SLEWS x LOADS: state text -> edge -> ROWS in J,
# plus the problems found
proc alvos::writelib::PowerTables {precs g inputs slews loads} {
    set key [list [dict get $g related_pin] [dict get $g out] [dict get $g timing_type]]
    set arc [ArcName $g]
    set tabs [dict create]
    set problems {}
    foreach s [dict get $g states] {
        set st [alvos::sweep::state_text $s $inputs]
        foreach edge {rise fall} {
            set rows {}
            foreach slew $slews {
                set row {}
                foreach load $loads {
                    set point "$arc $st $edge slew [alvos::units::fmt $slew] s load\
                        [alvos::units::fmt $load] F energy"
                    if {![dict exists $precs $key $st $edge $slew $load]} {
                        lappend problems "$point: no record"
                        continue
                    }
                    set r [dict get $precs $key $st $edge $slew $load]
                    if {[lindex $r 0] ne "ok"} {
                        lappend problems "$point: [lindex $r 0]"
                        continue
                    }
                    lappend row [lindex $r 1]
                }
                lappend rows $row
            }
            dict set tabs $st $edge $rows
        }
    }
    return [list $tabs $problems]
}

# Leakage of every input state, in W -> {values problems}, values in state order
proc alvos::writelib::Leakage {lrecs kitcell} {
    set values {}
    set problems {}
    foreach state [alvos::sweep::leakage_states $kitcell] {
        set st [alvos::sweep::state_text $state [dict get $kitcell inputs]]
        if {![dict exists $lrecs $st]} {
            lappend problems "leakage $st: no record"
        } elseif {[lindex [dict get $lrecs $st] 0] ne "ok"} {
            lappend problems "leakage $st: [lindex [dict get $lrecs $st] 0]"
        } else {
            lappend values [list $state [lindex [dict get $lrecs $st] 1]]
        }
    }
    return [list $values $problems]
}

# Input-pin energy of PIN in each still state: {state slews rise fall} each, in s and J,
# plus the problems found
proc alvos::writelib::PinPower {srecs kitcell pin} {
    set inputs [dict get $kitcell inputs]
    set states {}
    foreach pt [alvos::sweep::still_points $kitcell [alvos::sweep::arc_states $kitcell] {}] {
        if {[dict get $pt pin] ne $pin} continue
        if {[dict get $pt state] ni $states} { lappend states [dict get $pt state] }
    }
    set out {}
    set problems {}
    foreach state $states {
        set st [alvos::sweep::state_text $state $inputs]
        if {![dict exists $srecs $pin $st]} {
            lappend problems "pin $pin still at $st: no energy record"
            continue
        }
        set slews {}
        foreach edge {rise fall} {
            if {[dict exists $srecs $pin $st $edge]} {
                lappend slews {*}[dict keys [dict get $srecs $pin $st $edge]]
            }
        }
        set slews [lsort -real -unique $slews]
        set before [llength $problems]
        set tab [dict create]
        foreach edge {rise fall} {
            set row {}
            foreach slew $slews {
                if {![dict exists $srecs $pin $st $edge $slew]} {
                    lappend problems "pin $pin still at $st $edge slew\
                        [alvos::units::fmt $slew] s: no energy record"
                    continue
                }
                set r [dict get $srecs $pin $st $edge $slew]
                if {[lindex $r 0] ne "ok"} {
                    lappend problems "pin $pin still at $st $edge slew\
                        [alvos::units::fmt $slew] s: [lindex $r 0]"
                    continue
                }
                lappend row [lindex $r 1]
            }
            dict set tab $edge $row
        }
        if {[llength $problems] > $before} continue
        lappend out [list $state $slews [dict get $tab rise] [dict get $tab fall]]
    }
    return [list $out $problems]
}

# The reason an arc's measured grid may not be written, or "": the grids file must hold a
# passing check round of the grid study on exactly this grid.
proc alvos::writelib::GridCheck {grids gfile cell corner key slews loads} {
    lassign $key pin out
    set arc "$pin->$out"
    set gkey [list $cell $pin $out]
    if {![dict exists $grids $gkey]} {
        return "$arc: no grid study at $corner in $gfile; run `alvos midpoints -cells $cell\
            -corner $corner`"
    }
    set g [dict get $grids $gkey]
    if {![alvos::grids::same_index [dict get $g index_1] $slews]
            || ![alvos::grids::same_index [dict get $g index_2] $loads]} {
        return "$arc: the records' grid ([llength $slews] x [llength $loads]) is not the\
            studied one in $gfile ([llength [dict get $g index_1]] x\
            [llength [dict get $g index_2]]); sweep again with that grids file"
    }
    if {[dict get $g check] ne "pass"} {
        return "$arc: failed the check round of the grid study ([dict get $g run]):\
            [dict get $g worst]"
    }
    return ""
}

# Liberty cell node of CELL, or the reasons it cannot be written: {node N reasons R
# sizes {{n1 n2 index_1 index_2} ...} max_slew S max_load {OUT C ...}}, indices and limits
# in the kit's units.
proc alvos::writelib::Cell {cell corner h dir grids gfile} {
    variable tables
    set time_unit [dict get $h time_unit_s]
    set cap_unit [dict get $h cap_unit_F]
    set kitcell [alvos::kit::cell $cell -corner $corner]
    set inputs [dict get $kitcell inputs]
    set recs [alvos::records::arcs $dir $corner $cell]
    set caps [alvos::records::pincaps $dir $corner $cell]
    set precs [alvos::records::powers $dir $corner $cell]
    set lrecs [alvos::records::leakages $dir $corner $cell]
    set srecs [alvos::records::pin_powers $dir $corner $cell]
    set energy_unit [expr {[dict get $h voltage_unit_V] ** 2 * $cap_unit}]
    set reasons {}

    # Leakage
    lassign [Leakage $lrecs $kitcell] leakage problems
    lappend reasons {*}$problems

    # Input pins
    foreach pin [dict keys $caps] {
        if {$pin ni $inputs} {
            alvos::err::raise 803 "pin capacitance records of $cell name pin $pin, which is no\
                input of it ([join $inputs {, }]); run `alvos sweep` again"
        }
    }
    set pins {}
    set power_sizes {}
    foreach pin $inputs {
        set c {}
        foreach edge {rise fall} {
            if {![dict exists $caps $pin $edge]} {
                lappend reasons "pin $pin $edge capacitance: no record"
            } elseif {[lindex [dict get $caps $pin $edge] 0] ne "ok"} {
                lappend reasons "pin $pin $edge capacitance: [lindex [dict get $caps $pin $edge] 0]"
            } else {
                dict set c $edge [expr {[lindex [dict get $caps $pin $edge] 1] / $cap_unit}]
            }
        }
        lassign [PinPower $srecs $kitcell $pin] still problems
        lappend reasons {*}$problems
        if {[dict size $c] != 2} continue
        set power {}
        foreach item $still {
            lassign $item state slews rise fall
            set i1 [lmap x $slews { expr {$x / $time_unit} }]
            set template [PowerTemplateName [llength $i1]]
            lappend power_sizes [list [llength $i1] "" $i1 {}]
            set others [lsearch -all -inline -exact -not $inputs $pin]
            lappend power [alvos::liberty::node internal_power {} [list \
                [alvos::liberty::simple when [alvos::logic::when $state $others] 1]] [list \
                [alvos::liberty::table_node rise_power $template $i1 {} \
                    [list [lmap x $rise { expr {$x / $energy_unit} }]]] \
                [alvos::liberty::table_node fall_power $template $i1 {} \
                    [list [lmap x $fall { expr {$x / $energy_unit} }]]]]]
        }
        lappend pins [alvos::liberty::node pin [list $pin] [list \
            [alvos::liberty::simple direction input] \
            [alvos::liberty::simple capacitance \
                [alvos::units::fmt [expr {([dict get $c rise] + [dict get $c fall]) / 2.0}]]] \
            [alvos::liberty::simple rise_capacitance [alvos::units::fmt [dict get $c rise]]] \
            [alvos::liberty::simple fall_capacitance [alvos::units::fmt [dict get $c fall]]]] \
            $power]
    }

    # Measured arcs
    # One from the default group of each (related_pin, out, timing_type).
    set plan [alvos::logic::plan $kitcell]
    set arcs [dict create]
    foreach g $plan {
        set key [list [dict get $g related_pin] [dict get $g out] [dict get $g timing_type]]
        if {[dict get $g when] ne "" || [dict exists $arcs $key]} continue
        lassign [ArcTables $recs $g $inputs] slews loads tabs problems
        lappend reasons {*}$problems
        if {![llength $problems]} {
            set why [GridCheck $grids $gfile $cell $corner $key $slews $loads]
            if {$why ne ""} { lappend reasons $why }
        }
        lassign [PowerTables $precs $g $inputs $slews $loads] ptabs problems
        lappend reasons {*}$problems
        dict set arcs $key [list $slews $loads $tabs $ptabs]
    }
    dict for {key -} $recs {
        if {![dict exists $arcs $key]} {
            alvos::err::raise 803 "records of $cell hold arc [lindex $key 0]->[lindex $key 1]\
                [lindex $key 2], which the planned timing groups lack; run `alvos sweep` again"
        }
    }
    if {[llength $reasons]} {
        return [dict create node {} reasons $reasons sizes {}]
    }

    # Timing groups
    set sizes {}
    set timing [dict create]
    set internal [dict create]
    set max_slew ""
    set max_load [dict create]
    foreach g $plan {
        set key [list [dict get $g related_pin] [dict get $g out] [dict get $g timing_type]]
        lassign [dict get $arcs $key] slews loads tabs ptabs
        set i1 [lmap x $slews { expr {$x / $time_unit} }]
        set i2 [lmap x $loads { expr {$x / $cap_unit} }]
        # The limits are the least greatest index of the cell's arcs: past any of them a
        # table would be extrapolated.
        set greatest [lindex $i1 end]
        if {$max_slew eq "" || $greatest < $max_slew} { set max_slew $greatest }
        set out [dict get $g out]
        if {![dict exists $max_load $out] || [lindex $i2 end] < [dict get $max_load $out]} {
            dict set max_load $out [lindex $i2 end]
        }
        set template [TemplateName [llength $i1] [llength $i2]]
        lappend sizes [list [llength $i1] [llength $i2] $i1 $i2]
        set attrs [list [alvos::liberty::simple related_pin [dict get $g related_pin]] \
            [alvos::liberty::simple timing_sense [dict get $g timing_sense]]]
        if {[dict get $g timing_type] ne "combinational"} {
            lappend attrs [alvos::liberty::simple timing_type [dict get $g timing_type]]
        }
        if {[dict get $g when] ne ""} {
            lappend attrs [alvos::liberty::simple when [dict get $g when] 1]
        }
        set groups {}
        foreach edge {rise fall} {
            foreach kind {delay transition} type [dict get $tables $edge] {
                set rows {}
                foreach s [dict get $g states] {
                    set t [dict get $tabs [alvos::sweep::state_text $s $inputs] $edge $kind]
                    set rows [expr {$rows eq "" ? $t : [alvos::logic::slowest_rows $rows $t]}]
                }
                set rows [lmap row $rows { lmap x $row { expr {$x / $time_unit} } }]
                lappend groups [alvos::liberty::table_node $type $template $i1 $i2 $rows]
            }
        }
        dict lappend timing [dict get $g out] [alvos::liberty::node timing {} $attrs $groups]

        # Internal power of the group: the largest energy of its states, point by point
        set template [PowerTemplateName [llength $i1] [llength $i2]]
        lappend power_sizes [list [llength $i1] [llength $i2] $i1 $i2]
        set pattrs [list [alvos::liberty::simple related_pin [dict get $g related_pin]]]
        if {[dict get $g when] ne ""} {
            lappend pattrs [alvos::liberty::simple when [dict get $g when] 1]
        }
        set pgroups {}
        foreach edge {rise fall} {
            set rows {}
            foreach s [dict get $g states] {
                set t [dict get $ptabs [alvos::sweep::state_text $s $inputs] $edge]
                set rows [expr {$rows eq "" ? $t : [alvos::logic::slowest_rows $rows $t]}]
            }
            set rows [lmap row $rows { lmap x $row { expr {$x / $energy_unit} } }]
            lappend pgroups [alvos::liberty::table_node ${edge}_power $template $i1 $i2 $rows]
        }
        dict lappend internal [dict get $g out] [alvos::liberty::node internal_power {} \
            $pattrs $pgroups]
    }

    # Output pins
    dict for {out spec} [dict get $kitcell outputs] {
        set attrs [list [alvos::liberty::simple direction output] \
            [alvos::liberty::simple function [dict get $spec function] 1]]
        if {[dict exists $max_load $out]} {
            lappend attrs [alvos::liberty::simple max_capacitance \
                [alvos::units::fmt [dict get $max_load $out]]]
        }
        if {[dict get $spec three_state] ne ""} {
            lappend attrs [alvos::liberty::simple three_state [dict get $spec three_state] 1]
        }
        set tg [expr {[dict exists $timing $out] ? [dict get $timing $out] : {}}]
        if {[dict exists $internal $out]} { lappend tg {*}[dict get $internal $out] }
        lappend pins [alvos::liberty::node pin [list $out] $attrs $tg]
    }

    # Leakage, each state and their mean
    set unit [dict get $h leakage_unit_W]
    set groups {}
    set sum 0.0
    foreach item $leakage {
        lassign $item state w
        set sum [expr {$sum + $w}]
        lappend groups [alvos::liberty::node leakage_power {} [list \
            [alvos::liberty::simple value [alvos::units::fmt [expr {$w / $unit}]]] \
            [alvos::liberty::simple when [alvos::logic::when $state $inputs] 1]] {}]
    }
    set attrs [list [alvos::liberty::simple area [alvos::units::fmt [dict get $kitcell area]]] \
        [alvos::liberty::simple cell_leakage_power \
            [alvos::units::fmt [expr {$sum / [llength $leakage] / $unit}]]]]
    set node [alvos::liberty::node cell [list $cell] $attrs [concat $groups $pins]]
    return [dict create node $node reasons {} sizes $sizes power_sizes $power_sizes \
        max_slew $max_slew max_load $max_load]
}

# Cells in the order they are written: inv_1 and buf_1 first, then CELLS, each once.
proc alvos::writelib::cell_order {cells} {
    variable always
    set out $always
    foreach c $cells {
        if {$c ni $out} { lappend out $c }
    }
    return $out
}

# -> {node LIBRARY left {{CELL REASONS} ...}}: the library of the cells that could be
# written, and each cell left out with the list of its reasons (arc, point, status).
proc alvos::writelib::library {args} {
    variable always
    set o [alvos::args::parse 801 library $args {-grid_note ""} {-corner -cells -sweep -grids}]
    set corner [alvos::kit::corner [dict get $o -corner]]
    set name [dict get $corner name]
    set h [alvos::kit::header $corner]
    set lib alvos_$name
    set gfile [dict get $o -grids]
    set grids [alvos::grids::read $gfile]

    # Verdicts of this corner only
    set held [alvos::grids::corner_of $gfile]
    if {$held ne $name} {
        alvos::err::raise 806 "grids file $gfile holds the check verdicts of $held, not of\
            $name; leave -grids out: write-lib takes $name's own study or, without one, runs\
            a check round at $name on the nearest study's grid"
    }
    set cells {}
    set left {}
    set templates [dict create]
    set power_templates [dict create]
    set max_slew ""
    set max_cap ""
    foreach cell [cell_order [dict get $o -cells]] {
        set r [Cell $cell $name $h [dict get $o -sweep] $grids $gfile]
        if {[llength [dict get $r reasons]]} {
            if {$cell in $always} {
                alvos::err::raise 805 "$cell cannot be written at $name, and no library is\
                    written without it (ABC cannot map without an inverter and a\
                    buffer): [join [dict get $r reasons] {; }]"
            }
            lappend left [list $cell [dict get $r reasons]]
            continue
        }
        lappend cells [dict get $r node]
        if {$max_slew eq "" || [dict get $r max_slew] < $max_slew} {
            set max_slew [dict get $r max_slew]
        }
        foreach c [dict values [dict get $r max_load]] {
            if {$max_cap eq "" || $c < $max_cap} { set max_cap $c }
        }
        foreach size [dict get $r sizes] {
            lassign $size n1 n2 i1 i2
            set t [TemplateName $n1 $n2]
            if {![dict exists $templates $t]} { dict set templates $t [list $i1 $i2] }
        }
        foreach size [dict get $r power_sizes] {
            lassign $size n1 n2 i1 i2
            set t [PowerTemplateName $n1 $n2]
            if {![dict exists $power_templates $t]} { dict set power_templates $t [list $i1 $i2] }
        }
    }
    set attrs [dict get $h attrs]
    set comment "Generated by alvos write-lib (tcl/alvos/writelib.tcl) from this project's\
        own ngspice runs of the kit's transistor netlists; regenerate it, do not edit it.\
        sg13g2_inv_1 and sg13g2_buf_1 are always included: the ABC mapper of Yosys cannot\
        map a library without an inverter and a buffer"
    if {[dict get $corner shipped] == 0} {
        append comment ". The kit ships no library at $name"
    }
    if {[dict get $o -grid_note] ne ""} { append comment ". [dict get $o -grid_note]" }
    set range [alvos::kit::extrapolation $corner]
    if {$range ne ""} { append comment ". $name is an $range" }
    lappend attrs [alvos::liberty::simple comment $comment 1]
    lappend attrs [alvos::liberty::simple default_operating_conditions $lib]
    # The least of the written grids' greatest slew and load: OpenSTA then reports a slew or
    # load past what was characterised instead of extrapolating without a word.
    lappend attrs [alvos::liberty::simple default_max_transition [alvos::units::fmt $max_slew]]
    lappend attrs [alvos::liberty::simple default_max_capacitance [alvos::units::fmt $max_cap]]
    set groups {}
    dict for {t idx} $templates {
        lassign $idx i1 i2
        lappend groups [alvos::liberty::node lu_table_template [list $t] [list \
            [alvos::liberty::simple variable_1 input_net_transition] \
            [alvos::liberty::simple variable_2 total_output_net_capacitance] \
            [alvos::liberty::complex index_1 [list [alvos::liberty::numbers $i1]]] \
            [alvos::liberty::complex index_2 [list [alvos::liberty::numbers $i2]]]] {}]
    }
    dict for {t idx} $power_templates {
        lassign $idx i1 i2
        set tattrs [list [alvos::liberty::simple variable_1 input_transition_time]]
        if {[llength $i2]} {
            lappend tattrs [alvos::liberty::simple variable_2 total_output_net_capacitance]
        }
        lappend tattrs [alvos::liberty::complex index_1 [list [alvos::liberty::numbers $i1]]]
        if {[llength $i2]} {
            lappend tattrs [alvos::liberty::complex index_2 [list [alvos::liberty::numbers $i2]]]
        }
        lappend groups [alvos::liberty::node power_lut_template [list $t] $tattrs {}]
    }
    set nom_process ""
    foreach entry $attrs {
        if {[lindex $entry 0] eq "nom_process"} { set nom_process [lindex $entry 2] }
    }
    lappend groups [alvos::liberty::node operating_conditions [list $lib] [list \
        [alvos::liberty::simple process $nom_process] \
        [alvos::liberty::simple temperature [format %g [dict get $h temp]]] \
        [alvos::liberty::simple voltage [format %g [dict get $h vdd]]]] {}]
    lappend groups {*}$cells
    return [dict create node [alvos::liberty::node library [list $lib] $attrs $groups] \
        left $left]
}

# Fails when OUT cannot take a Liberty file: a folder, or a path under a file.
proc alvos::writelib::check_out {out corner} {
    alvos::files::check_out $out 804 -out "a Liberty file name" \
        [file join $out alvos_$corner.lib]
}

# Cells of CELLS without a study in grids file GFILE (of corner HELD) fail before any run,
# rather than after the sweep.
proc alvos::writelib::check_studied {cells corner gfile held} {
    set grids [alvos::grids::read $gfile]
    set missing {}
    foreach cell $cells {
        foreach as [alvos::sweep::arc_states [alvos::kit::cell $cell]] {
            if {![dict exists $grids [list $cell [dict get $as pin] [dict get $as out]]]} {
                lappend missing $cell
                break
            }
        }
    }
    if {[llength $missing]} {
        alvos::err::raise 807 "[llength $missing] cells have no grid study in $gfile, which\
            write-lib takes at $corner: [join $missing {, }]; study them with alvos midpoints\
            -cells {[join $missing { }]} -corner $held, or leave them out"
    }
}

# Writes the library to FILE whole (alvos::files::write), prints each cell left out with its
# reasons on stderr, and returns the names of the cells left out. Nothing is written when
# the library cannot be made (805): an earlier good file under the name stays.
proc alvos::writelib::write {args} {
    set o [alvos::args::parse 801 write $args {-grid_note ""} {-corner -cells -sweep -grids
        -out}]
    set out [dict get $o -out]
    check_out $out [dict get $o -corner]
    set r [library {*}[dict remove $o -out]]
    alvos::files::write $out [alvos::liberty::write [dict get $r node]] 804 "Liberty file"
    set names {}
    foreach item [dict get $r left] {
        lassign $item cell reasons
        lappend names $cell
        puts stderr "$cell left out of $out:"
        foreach reason $reasons { puts stderr "  $reason" }
    }
    return $names
}
