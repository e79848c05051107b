# ------------------------------------------------------------------------------
# path.tcl: timed paths in OpenSTA against their ngspice decks
# ------------------------------------------------------------------------------

namespace eval alvos::path {
    # OpenSTA's arrival against the ngspice delay of the same path
    variable bar 0.10
    # An SDF IOPATH value against OpenSTA's delay of the same arc
    variable iopath_bar 0.001
    # write_path_spice joins nets without parasitics by 1e-4 ohm, where ngspice stops at a
    # femtosecond step; 1 ohm adds under 0.1 ps at the CI chain's loads.
    variable link_ohms 1
    # Words that open a Verilog statement other than an instance
    variable keywords {module endmodule input output inout wire tri wand wor reg supply0
        supply1 assign parameter localparam timescale}
}

# ---------------------------------------------------------------- netlist

# Module, ports and instances of a structural Verilog netlist
# One module, instances with named connections only. -> dict top, inputs, outputs and
# instances (name -> {cell CELL pins {PIN NET ..}})
proc alvos::path::netlist {file} {
    variable keywords
    set text [alvos::files::read $file 1802 "netlist" "give a gate-level Verilog file"]
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all -line {//.*$} $text "" text
    set modules [regexp -all -inline {\mmodule\s+(\w+)} $text]
    if {[llength $modules] != 2} {
        alvos::err::raise 1802 "netlist $file holds [expr {[llength $modules] / 2}] modules,\
            not one; give a flat gate-level netlist of one module"
    }
    set out [dict create top [lindex $modules 1] inputs {} outputs {} instances {}]
    foreach statement [split $text ";"] {
        set s [string trim $statement]
        if {$s eq ""} continue
        set word [lindex [regexp -inline {^\w+} $s] 0]
        if {$word in {input output}} {
            set names [regsub {^\w+\s*(\[[^]]*\])?} $s ""]
            foreach n [split $names ,] {
                dict lappend out ${word}s [string trim $n]
            }
            continue
        }
        if {$word eq "" || $word in $keywords} continue
        if {![regexp {^(\w+)\s+(\S+?)\s*\((.*)\)$} $s -> cell name body]} {
            alvos::err::raise 1802 "netlist $file: '[string range $s 0 60]' is no instance\
                CELL NAME (.PIN(NET), ..); give a flat gate-level netlist"
        }
        set pins [dict create]
        foreach part [split $body ,] {
            set part [string trim $part]
            if {![regexp {^\.(\w+)\s*\(\s*([^()\s]*)\s*\)$} $part -> pin net]} {
                alvos::err::raise 1802 "netlist $file: instance $name connects '$part', not\
                    .PIN(NET); connect every pin by name"
            }
            dict set pins $pin $net
        }
        dict set out instances $name [dict create cell $cell pins $pins]
    }
    if {![llength [dict get $out inputs]] || ![llength [dict get $out outputs]]} {
        alvos::err::raise 1802 "netlist $file has no input or no output port; a path runs\
            from an input port to an output port"
    }
    return $out
}

# Cells of a netlist, each checked against the kit
proc alvos::path::cells {net file} {
    set out {}
    dict for {name inst} [dict get $net instances] {
        set cell [dict get $inst cell]
        if {[catch {alvos::kit::ports $cell}]} {
            alvos::err::raise 1802 "netlist $file: instance $name is of $cell, which is no\
                cell of sg13g2_stdcell; give a netlist of the kit's cells"
        }
        if {$cell ni $out} { lappend out $cell }
    }
    return [lsort $out]
}

# Cells of a library, refused where a netlist cell is missing
proc alvos::path::check_library {file cells} {
    if {![file isfile $file]} {
        alvos::err::raise 1804 "library $file is missing; write it with alvos write-lib, or\
            put CORNER in -lib for each corner's name"
    }
    set text [alvos::files::read $file 1804 "library" "write it with alvos write-lib"]
    set have [lmap {- c} [regexp -all -inline {\mcell\s*\(\s*"?(\w+)"?\s*\)} $text] { set c }]
    foreach cell $cells {
        if {$cell ni $have} {
            alvos::err::raise 1804 "library $file holds no cell $cell, which the netlist\
                uses; write the library with it, or give a netlist of its cells"
        }
    }
}

# Subcircuit stub of CELLS for write_path_spice
# OpenSTA reads every X line of a kit cell as a call, and the kit's transistor lines end
# in m=1, so it is given the .subckt and .ends lines alone.
proc alvos::path::stub {cells} {
    set out {}
    foreach cell $cells {
        lappend out ".subckt $cell [alvos::kit::ports $cell]" ".ends $cell"
    }
    return "[join $out \n]\n"
}

# ---------------------------------------------------------------- OpenSTA

# Lines OpenSTA printed, each a path_ list
# Banner lines are dropped; a warning, an error or any other line fails with that line.
proc alvos::path::sta_lines {log what} {
    set out {}
    foreach line [split $log \n] {
        set line [string trim $line]
        if {$line eq "" || [alvos::ring::banner $line]} continue
        if {[string match path_* $line] && [string is list $line]} {
            lappend out $line
            continue
        }
        alvos::err::raise 1805 "OpenSTA, $what: $line; fix what the line names"
    }
    return $out
}

# OpenSTA run of sta/path.tcl in DIR with VARS -> its path_ lines
proc alvos::path::sta {dir vars what} {
    if {[auto_execok sta] eq ""} {
        alvos::err::raise 1805 "sta (OpenSTA) is not on PATH; install OpenSTA"
    }
    set defaults {spef_file "" sdf_in "" cases {} disable_constant 1 paths 1 launch {}
        through {} end_pin "" spice_file "" stub_file "" model_file "" sdf_out ""
        edges_out 0}
    set text ""
    dict for {k v} [dict merge $defaults $vars] { append text [list set $k $v] \n }
    append text [list source [file join $::alvos::root sta path.tcl]] \n
    alvos::files::write [file join $dir run.tcl] $text 1805 "OpenSTA script"
    set here [pwd]
    cd $dir
    set rc [catch {exec sta -no_init -exit run.tcl 2>@1} log]
    cd $here
    if {$rc} {
        alvos::err::raise 1805 "OpenSTA failed, $what: [string trim $log]"
    }
    return [sta_lines $log $what]
}

# Paths of path_ lines -> one dict a path: launch, points {pin edge arrival slew ..},
# edges {instance from to cond sense from_edge to_edge min max ..}
proc alvos::path::paths {lines} {
    set out [dict create]
    foreach line $lines {
        switch -- [lindex $line 0] {
            path_path {
                lassign $line - k edge
                dict set out $k [dict create launch $edge points {} edges {}]
            }
            path_point {
                lassign $line - k pin edge arrival slew
                foreach x [list $arrival $slew] {
                    if {![alvos::units::finite $x]} {
                        alvos::err::raise 1805 "OpenSTA printed '$line', whose arrival or\
                            slew is no number"
                    }
                }
                dict with out $k {
                    lappend points [list $pin $edge [expr {$arrival * 1e-9}] \
                        [expr {$slew * 1e-9}]]
                }
            }
            path_edge {
                set k [lindex [dict keys $out] end]
                if {$k ne ""} {
                    dict with out $k { lappend edges [lrange $line 1 end] }
                }
            }
        }
    }
    return [dict values $out]
}

# Edges of path_edge lines outside any path (a time run)
proc alvos::path::edge_lines {lines} {
    set out {}
    foreach line $lines {
        if {[lindex $line 0] eq "path_edge"} { lappend out [lrange $line 1 end] }
    }
    return $out
}

# ---------------------------------------------------------------- stages and side states

# Instance of a pin name, "" for a port
proc alvos::path::Instance {pin} {
    set i [string last / $pin]
    return [expr {$i < 0 ? "" : [string range $pin 0 [expr {$i - 1}]]}]
}

proc alvos::path::Pin {pin} {
    return [string range $pin [expr {[string last / $pin] + 1}] end]
}

# Stages of a path: one dict a cell crossed, with its input and output points
proc alvos::path::stages {points} {
    set out {}
    for {set i 0} {$i < [llength $points] - 1} {incr i} {
        lassign [lindex $points $i] p1 e1
        lassign [lindex $points [expr {$i + 1}]] p2 e2
        set inst [Instance $p1]
        if {$inst eq "" || $inst ne [Instance $p2]} continue
        lappend out [dict create instance $inst in [Pin $p1] in_edge $e1 out [Pin $p2] \
            out_edge $e2 in_index $i out_index [expr {$i + 1}]]
    }
    return $out
}

# Side state of one stage
# The planner's states of the arc whose sense gives the stage's edges, and which agree
# with side pins the netlist ties to 0 or 1. Where several remain, the slowest: the one
# whose `when` group OpenSTA times slowest for these edges, which is the state the
# default table holds there; the first in the planner's order on a tie or where the
# library has no `when` group. -> dict state, ties {PIN VALUE ..} and ports {PIN PORT ..}
proc alvos::path::side_state {stage inst kitcell edges} {
    set cell [dict get $kitcell name]
    set pin [dict get $stage in]
    set outpin [dict get $stage out]
    set name [dict get $stage instance]
    set sense [expr {[dict get $stage in_edge] eq [dict get $stage out_edge]
        ? "positive_unate" : "negative_unate"}]
    set ties [dict create]
    set ports [dict create]
    foreach side [dict get $kitcell inputs] {
        if {$side eq $pin} continue
        if {![dict exists $inst pins $side]} {
            alvos::err::raise 1806 "stage $name ($cell) leaves its input $side open; tie it\
                or make it a port"
        }
        set net [dict get $inst pins $side]
        if {[regexp {^1'b([01])$} $net -> v]} {
            dict set ties $side $v
        } else {
            dict set ports $side $net
        }
    }
    set candidates {}
    foreach as [alvos::sweep::arc_states $kitcell] {
        if {[dict get $as pin] ne $pin || [dict get $as out] ne $outpin} continue
        if {[dict get $as sense] ne $sense} continue
        set state [dict get $as state]
        set agree 1
        dict for {p v} $ties {
            if {[dict get $state $p] != $v} { set agree 0 }
        }
        if {$agree} { lappend candidates $state }
    }
    if {![llength $candidates]} {
        alvos::err::raise 1806 "stage $name ($cell) has no side state that makes $pin\
            [dict get $stage in_edge] give $outpin [dict get $stage out_edge] with the\
            netlist's ties ([Text $ties]); OpenSTA's path is false, check the netlist"
    }
    set best [lindex $candidates 0]
    set most ""
    foreach state $candidates {
        set d [WhenDelay $edges $name $pin $outpin $state [dict get $stage in_edge] \
            [dict get $stage out_edge]]
        if {$d ne "" && ($most eq "" || $d > $most)} {
            set best $state
            set most $d
        }
    }
    return [dict create state $best ties $ties ports $ports]
}

# Delay OpenSTA gives the `when` group of STATE for these edges, "" when none holds
proc alvos::path::WhenDelay {edges inst pin out state in_edge out_edge} {
    foreach e $edges {
        lassign $e i from to cond sense fe te - max
        if {$i ne $inst || $from ne $pin || $to ne $out || $cond eq ""} continue
        if {$fe ne $in_edge || $te ne $out_edge} continue
        if {[alvos::logic::eval [alvos::logic::parse $cond] $state]} { return $max }
    }
    return ""
}

# PIN=VALUE text of a dict
proc alvos::path::Text {d} {
    set parts {}
    dict for {k v} $d { lappend parts $k=$v }
    return [expr {[llength $parts] ? [join $parts ,] : "none"}]
}

# Case analysis of a path's side ports
# -> dict cases {PORT VALUE ..}, states (one text a stage) and loose (side pins on nets
# that are no input port, left to write_path_spice)
proc alvos::path::sides {path net file} {
    set cases [dict create]
    set owner [dict create]
    set states {}
    set loose {}
    set inputs [dict get $net inputs]
    set launch [lindex [dict get $path points] 0 0]
    foreach stage [stages [dict get $path points]] {
        set name [dict get $stage instance]
        if {![dict exists $net instances $name]} {
            alvos::err::raise 1806 "OpenSTA's path crosses $name, which $file does not hold;\
                give the netlist OpenSTA read"
        }
        set inst [dict get $net instances $name]
        set kitcell [alvos::kit::cell [dict get $inst cell]]
        set s [side_state $stage $inst $kitcell [dict get $path edges]]
        lappend states "$name [alvos::sweep::state_text [dict get $s state] \
            [dict get $kitcell inputs]]"
        dict for {pin port} [dict get $s ports] {
            set v [dict get $s state $pin]
            if {$port ni $inputs || $port eq $launch} {
                lappend loose "$name/$pin"
                continue
            }
            if {[dict exists $cases $port] && [dict get $cases $port] != $v} {
                alvos::err::raise 1806 "port $port is a side input of\
                    [dict get $owner $port] at [dict get $cases $port] and of $name/$pin at\
                    $v on one path; give each stage's side input a port of its own"
            }
            dict set cases $port $v
            dict set owner $port $name/$pin
        }
    }
    return [dict create cases $cases states $states loose $loose]
}

# Through list of a path: each stage's output pin and edge
proc alvos::path::through {path} {
    set out {}
    set points [dict get $path points]
    foreach stage [stages $points] {
        lappend out [lindex $points [dict get $stage out_index] 0] \
            [dict get $stage out_edge]
    }
    return $out
}

# ---------------------------------------------------------------- deck

# write_path_spice's deck, edited to run
# The stub include becomes the kit's netlist and the model include the corner's section,
# `.print` becomes one crossing time and two voltages a path point at the library's
# thresholds, links without parasitics become LINK_OHMS, and a control block before `.end`
# runs the transient on one thread. -> {text stop edits}
proc alvos::path::edit {text points corner h model_file subckt_file} {
    variable link_ohms
    set lines [split [string trimright $text \n] \n]
    set stop ""
    set out {}
    set edits {includes 0 print 0 links 0 end 0}
    set i 0
    set skip 0
    foreach line $lines {
        incr i
        if {$skip && [string index $line 0] eq "+"} continue
        set skip 0
        if {$i == 1} {
            lappend out $line "* ALVOS path deck at [dict get $corner name], edited from\
                write_path_spice" {*}[split [alvos::deck::header] \n]
            continue
        }
        if {$line eq ".include \"$model_file\""} {
            lappend out ".lib cornerMOSlv.lib mos_[dict get $corner process]" \
                ".temp [dict get $corner temp]"
            dict incr edits includes
            continue
        }
        if {$line eq ".include \"$subckt_file\""} {
            lappend out ".include sg13g2_stdcell.spice"
            dict incr edits includes
            continue
        }
        if {[regexp {^\.tran\s+\S+\s+(\S+)} $line -> stop]} {
            lappend out $line
            continue
        }
        if {[regexp -nocase {^\.print\s} $line]} {
            lappend out {*}[measures $points $h $stop]
            dict incr edits print
            set skip 1
            continue
        }
        if {[regexp {^(R\S*\s+\S+\s+\S+)\s+1\.000e-04$} $line -> head]} {
            lappend out "$head $link_ohms"
            dict incr edits links
            continue
        }
        # One thread a run: without num_threads ngspice spreads over every core, and under
        # CI's two cores a 5 s deck took 390 CPU seconds.
        if {[string tolower $line] eq ".end"} {
            lappend out ".control" "set num_threads=1" "run" ".endc" $line
            dict incr edits end
            continue
        }
        lappend out $line
    }
    if {$stop eq "" || ![alvos::units::finite $stop]} {
        alvos::err::raise 1807 "write_path_spice's deck has no .tran line with a stop time;\
            check OpenSTA's write_path_spice"
    }
    if {[dict get $edits includes] != 2 || [dict get $edits print] != 1
            || [dict get $edits end] != 1} {
        alvos::err::raise 1807 "write_path_spice's deck has [dict get $edits includes] of its\
            two includes (\"$model_file\", \"$subckt_file\"), [dict get $edits print]\
            .print lines and [dict get $edits end] .end lines, not one each, so it cannot be\
            edited to run; check OpenSTA's write_path_spice"
    }
    return [list "[join $out \n]\n" $stop $edits]
}

# .meas lines of the path points, ta_K, va_K and vb_K for point K
# The stop time is given before `.print`, because OpenSTA writes `.tran` first.
proc alvos::path::measures {points h stop} {
    if {$stop eq ""} {
        alvos::err::raise 1807 "write_path_spice's deck has .print before .tran; check\
            OpenSTA's write_path_spice"
    }
    # ngspice refuses a find at the stop time itself as out of its interval
    set last [alvos::units::fmt [expr {0.999 * $stop}]]
    set out {}
    set k 0
    foreach p $points level [levels $points $h] {
        lassign $p pin edge
        lappend out ".meas tran ta_$k when v($pin)=$level $edge=1" \
            ".meas tran va_$k find v($pin) at=0" \
            ".meas tran vb_$k find v($pin) at=$last"
        incr k
    }
    return $out
}

# Threshold of each point in volts
# The path's start and each stage's input pin take the input threshold of their edge,
# stage outputs and the path's end the output threshold.
proc alvos::path::levels {points h} {
    set inputs {0}
    foreach s [stages $points] { lappend inputs [dict get $s in_index] }
    set out {}
    set k 0
    foreach p $points {
        set kind [expr {$k in $inputs ? "input" : "output"}]
        lappend out [alvos::units::fmt [expr {[dict get $h ${kind}_threshold_pct_[lindex $p 1]]
            * [dict get $h vdd]}]]
        incr k
    }
    return $out
}

# Figures of a path run: the simulated edge and crossing of every point
# A point whose voltage does not pass its threshold in the STA path's direction fails the
# path, naming the stage. -> dict delay, times (one a point), or error 1808
proc alvos::path::figures {m points h what} {
    if {[dict get $m #status] != 0} {
        alvos::err::raise 1807 "path deck $what: [dict get $m #message]; read ngspice's line"
    }
    set times {}
    set k 0
    foreach p $points v [levels $points $h] {
        lassign $p pin edge
        foreach n {va vb} {
            if {![dict exists $m ${n}_$k]} {
                alvos::err::raise 1807 "path deck $what printed no ${n}_$k (v($pin));\
                    [dict get $m #message]"
            }
        }
        set sim [Edge [dict get $m va_$k] [dict get $m vb_$k] $v]
        if {$sim ne $edge} {
            set where [expr {[Instance $pin] eq "" ? "port $pin" : "stage [Instance $pin]"}]
            alvos::err::raise 1808 "path $what: $where: $pin [Moves $sim] in ngspice\
                ([alvos::units::fmt [dict get $m va_$k]] V at t = 0,\
                [alvos::units::fmt [dict get $m vb_$k]] V at the end) where the STA path\
                [Moves $edge]; a side input holds another state than the path needs"
        }
        if {![dict exists $m ta_$k]} {
            alvos::err::raise 1807 "path deck $what printed no crossing ta_$k of $pin"
        }
        lappend times [dict get $m ta_$k]
        incr k
    }
    return [dict create delay [expr {[lindex $times end] - [lindex $times 0]}] times $times]
}

# Edge of a node from its first and last voltage about THRESHOLD: rise, fall or still
proc alvos::path::Edge {first last threshold} {
    if {$first < $threshold && $last > $threshold} { return rise }
    if {$first > $threshold && $last < $threshold} { return fall }
    return still
}

proc alvos::path::Moves {edge} {
    return [dict get {rise rises fall falls still {does not switch}} $edge]
}

# ---------------------------------------------------------------- judging

# Relative difference of OpenSTA's arrival against ngspice's delay, and whether it is
# within the bar -> {difference ok}
proc alvos::path::judge {sta spice} {
    variable bar
    foreach x [list $sta $spice] {
        if {![alvos::units::finite $x]} {
            alvos::err::raise 1810 "judge: '$x' is no number"
        }
    }
    if {$spice <= 0} {
        alvos::err::raise 1810 "judge: an ngspice delay of $spice s is no path delay"
    }
    set d [expr {($sta - $spice) / $spice}]
    return [list $d [expr {abs($d) <= $bar}]]
}

# Stage increments of OpenSTA and ngspice and the stage where they differ most
# Each stage spans from the previous stage's output (or the path's start) to its own
# output, its input wire included; the last stage runs to the path's end.
# -> {instance sta spice} of the largest absolute difference, the first on a tie
proc alvos::path::worst_stage {points times} {
    set st [stages $points]
    set from 0
    set best {}
    set most -1
    set n [llength $st]
    set j 0
    foreach s $st {
        incr j
        set to [expr {$j == $n ? [llength $points] - 1 : [dict get $s out_index]}]
        set sta [expr {[lindex $points $to 2] - [lindex $points $from 2]}]
        set spice [expr {[lindex $times $to] - [lindex $times $from]}]
        if {abs($sta - $spice) > $most} {
            set most [expr {abs($sta - $spice)}]
            set best [list [dict get $s instance] $sta $spice]
        }
        set from $to
    }
    return $best
}

# ---------------------------------------------------------------- SDF

# IOPATH lines of an SDF file, in order
# write_sdf writes one triple for an arc it has disabled, a rise and a fall triple else.
# -> one {instance from to rise_min rise_max fall_min fall_max} a line, the rise and fall
# values alike where one triple stands
proc alvos::path::iopaths {file} {
    set text [alvos::files::read $file 1811 "SDF" "write it with write_sdf"]
    set out {}
    set inst ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^\(INSTANCE\s*([^)]*)\)$} $line -> inst]} continue
        if {![string match "(IOPATH *" $line]} continue
        if {![regexp {^\(IOPATH (\S+) (\S+) \(([^)]*)\)(?: \(([^)]*)\))?\)$} $line -> from \
                to rise fall]} {
            alvos::err::raise 1811 "$file: '$line' is no IOPATH with a rise and a fall\
                triple; write the SDF again"
        }
        if {$fall eq ""} { set fall $rise }
        set vals {}
        foreach triple [list $rise $fall] {
            set parts [split $triple :]
            set lo [lindex $parts 0]
            set hi [lindex $parts end]
            if {[llength $parts] != 3 || ![alvos::units::finite $lo]
                    || ![alvos::units::finite $hi]} {
                alvos::err::raise 1811 "$file: '$line' holds '$triple', no min:typ:max\
                    triple; write the SDF again"
            }
            lappend vals $lo $hi
        }
        lappend out [list $inst $from $to {*}$vals]
    }
    if {![llength $out]} {
        alvos::err::raise 1811 "$file holds no IOPATH; write the SDF again"
    }
    return $out
}

# Each IOPATH against OpenSTA's delays of the same arc
# The IOPATH lines of an instance and pin pair follow the library's timing groups of that
# pair in order, as EDGES lists them; write_sdf writes them without COND. Each output
# edge's value must equal, within the bar, the delay of an arc of that group to that
# edge: a unate group has one, a non_unate group one an input edge. A group disabled by
# the side constants (DISABLED, {instance from to cond} each) must be written as 0.
# -> {worst_difference misses}
proc alvos::path::check_iopaths {iopaths edges disabled} {
    variable iopath_bar
    set groups [dict create]
    foreach e $edges {
        lassign $e inst from to cond sense fe te min max
        set key [list $inst $from $to]
        set gkey [list $cond $sense]
        if {![dict exists $groups $key] || [lindex [dict get $groups $key] end 0] ne $gkey} {
            dict lappend groups $key [list $gkey {}]
        }
        set list [dict get $groups $key]
        set last [lindex $list end]
        lset last 1 [concat [lindex $last 1] [list [list $te $min $max]]]
        lset list end $last
        dict set groups $key $list
    }
    set seen [dict create]
    set worst 0.0
    set misses {}
    foreach io $iopaths {
        lassign $io inst from to rmin rmax fmin fmax
        set key [list $inst $from $to]
        set n [expr {[dict exists $seen $key] ? [dict get $seen $key] : 0}]
        dict set seen $key [expr {$n + 1}]
        if {![dict exists $groups $key] || $n >= [llength [dict get $groups $key]]} {
            lappend misses "$inst $from->$to: IOPATH [expr {$n + 1}] has no timing group"
            continue
        }
        lassign [lindex [dict get $groups $key] $n] gkey arcs
        set cond [lindex $gkey 0]
        if {[list $inst $from $to $cond] in $disabled} {
            if {$rmin != 0 || $rmax != 0 || $fmin != 0 || $fmax != 0} {
                lappend misses "$inst $from->$to when '$cond': disabled by the side\
                    constants, yet the SDF gives $rmin:$rmax $fmin:$fmax"
            }
            continue
        }
        foreach {te lo hi} [list rise $rmin $rmax fall $fmin $fmax] {
            set best ""
            foreach a $arcs {
                lassign $a ate amin amax
                if {$ate ne $te || $amax == 0} continue
                set d [expr {max(abs($lo - $amin), abs($hi - $amax)) / abs($amax)}]
                if {$best eq "" || $d < $best} { set best $d }
            }
            if {$best eq ""} {
                lappend misses "$inst $from->$to when '$cond': no arc to $te"
                continue
            }
            set worst [expr {max($worst, $best)}]
            if {$best > $iopath_bar} {
                lappend misses "$inst $from->$to when '$cond' $te: SDF $lo:$hi,\
                    [format %.3f%% [expr {100 * $best}]] off OpenSTA's delay"
            }
        }
    }
    dict for {key list} $groups {
        set n [expr {[dict exists $seen $key] ? [dict get $seen $key] : 0}]
        if {$n != [llength $list]} {
            lappend misses "[lindex $key 0] [lindex $key 1]->[lindex $key 2]: [llength $list]\
                timing groups, $n IOPATH lines"
        }
    }
    return [list $worst $misses]
}

# Disabled groups of path_disabled lines -> {instance from to cond} each
proc alvos::path::disabled_lines {lines} {
    set out {}
    foreach line $lines {
        if {[lindex $line 0] eq "path_disabled"} { lappend out [lrange $line 1 4] }
    }
    return $out
}

# ---------------------------------------------------------------- runs

# Paths of one netlist at one corner, with or without its SPEF
# OpenSTA first finds the worst paths with every side input free; each path's side ports
# are then set to the planner's states and the path is timed again through the stages'
# edges, written with write_path_spice and its SDF, timed through the kit's Liberty
# where KIT names one and through the SDF read back. -> one plan dict a path, its deck
# task included
proc alvos::path::plan {args} {
    set o [alvos::args::parse 1801 plan $args {-spef "" -kit "" -paths 1 -slew 100e-12} \
        {-netlist -corner -lib -dir}]
    set file [dict get $o -netlist]
    set cd [dict get $o -corner]
    set dir [dict get $o -dir]
    set net [netlist $file]
    set cells [cells $net $file]
    set h [alvos::kit::header $cd]
    set base [dict create lib_file [file normalize [dict get $o -lib]] \
        verilog_file [file normalize $file] top [dict get $net top] \
        spef_file [expr {[dict get $o -spef] eq "" ? "" : [file normalize [dict get $o -spef]]}] \
        input_slew [expr {[dict get $o -slew] * 1e9}]]
    set wires [expr {[dict get $o -spef] eq "" ? "none" : [file tail [dict get $o -spef]]}]
    set where "[dict get $cd name], wires $wires"

    # Worst paths, side inputs free
    file mkdir $dir
    set found [paths [sta $dir [dict merge $base [dict create mode find \
        paths [dict get $o -paths]]] "finding the worst paths of $file at $where"]]
    if {![llength $found]} {
        alvos::err::raise 1806 "OpenSTA finds no path from an input port to an output port\
            in $file; give a netlist whose outputs depend on its inputs"
    }

    set out {}
    set k 0
    foreach path $found {
        incr k
        set pdir [file join $dir p$k]
        file mkdir $pdir
        set s [sides $path $net $file]
        set points [dict get $path points]
        lassign [lindex $points 0] port edge
        set vars [dict merge $base [dict create mode time cases [dict get $s cases] \
            launch [list $port $edge] through [through $path] \
            end_pin [lindex $points end 0]]]

        # ALVOS's library and its deck
        alvos::files::write [file join $pdir stub.sp] [stub $cells] 1805 "subcircuit stub"
        alvos::files::write [file join $pdir models.sp] "* models of the corner\n" 1805 \
            "model file"
        set what "path $k of $file at $where"
        set timed [lindex [paths [sta $pdir [dict merge $vars [dict create spice_file path \
            stub_file stub.sp model_file models.sp]] $what]] 0]
        CheckSame $path $timed $what
        lassign [edit [alvos::files::read [file join $pdir path_1.sp] 1807 \
            "write_path_spice deck" "check OpenSTA's write_path_spice"] \
            [dict get $timed points] $cd $h models.sp path_1.subckt] text stop edits

        # Plain case analysis and its SDF
        # The SDF is written with every arc enabled, because write_sdf writes a disabled
        # arc as 0 and read_sdf, taking the last IOPATH of a pin pair, would then give
        # xnor2_1 no delay from B.
        set ddir [file join $pdir plain]
        file mkdir $ddir
        set lines [sta $ddir [dict merge $vars [dict create disable_constant 0 \
            sdf_out path.sdf edges_out 1]] "$what, plain case analysis"]
        set plain [lindex [paths $lines] 0]
        CheckSame $path $plain "$what, plain case analysis"
        set sdf_file [file join $ddir path.sdf]
        lassign [check_iopaths [iopaths $sdf_file] [edge_lines $lines] {}] \
            iopath_worst iopath_misses

        # SDF read back, without the SPEF
        set sdir [file join $pdir sdf]
        file mkdir $sdir
        set sp [lindex [paths [sta $sdir [dict merge $vars [dict create spef_file "" \
            disable_constant 0 sdf_in [file normalize $sdf_file]]] \
            "$what through its SDF"]] 0]
        CheckSame $path $sp "$what through its SDF"

        # Kit's library
        set kit ""
        if {[dict get $o -kit] ne ""} {
            set kdir [file join $pdir kit]
            file mkdir $kdir
            set kp [lindex [paths [sta $kdir [dict merge $vars [dict create \
                lib_file [file normalize [dict get $o -kit]]]] "$what through the kit"]] 0]
            CheckSame $path $kp "$what through the kit's Liberty"
            set kit [lindex [dict get $kp points] end 2]
        }

        lappend out [dict create k $k corner [dict get $cd name] wires $wires \
            launch $port launch_edge $edge end [lindex $points end 0] \
            end_edge [lindex $points end 1] points [dict get $timed points] \
            sta [lindex [dict get $timed points] end 2] kit $kit \
            plain [lindex [dict get $plain points] end 2] \
            sdf [lindex [dict get $sp points] end 2] cases [dict get $s cases] \
            states [dict get $s states] loose [dict get $s loose] edits $edits \
            iopath_worst $iopath_worst iopath_misses $iopath_misses h $h \
            id [list [file rootname [file tail $file]] [dict get $cd name] path $wires $k] \
            text $text]
    }
    return $out
}

# The timed path must cross the pins of the found one with the same edges
proc alvos::path::CheckSame {found timed what} {
    set a [lmap p [dict get $found points] { lrange $p 0 1 }]
    set b [lmap p [dict get $timed points] { lrange $p 0 1 }]
    if {$a ne $b} {
        alvos::err::raise 1806 "$what crosses [join [lmap p $b { join $p " " }] {, }]\
            where the path found crosses [join [lmap p $a { join $p " " }] {, }]; the side\
            states do not hold the path"
    }
}

# Plans run in ngspice -> rows: each plan with spice, difference, worst stage and status
proc alvos::path::simulate {plans jobs build progress} {
    set tasks [lmap p $plans { list [dict get $p id] [dict get $p text] }]
    set res [alvos::sweep::run $build $tasks $jobs $progress]
    set out {}
    foreach p $plans {
        set what "[dict get $p k] at [dict get $p corner], wires [dict get $p wires]"
        set row [dict remove $p text]
        if {[catch {figures [dict get $res [dict get $p id]] [dict get $p points] \
                [dict get $p h] $what} f opts]} {
            if {[lindex [dict get $opts -errorcode] 1] ne "1808"} {
                return -options $opts $f
            }
            lappend out [dict merge $row [dict create status $f]]
            continue
        }
        lassign [judge [dict get $p sta] [dict get $f delay]] diff ok
        dict set row spice [dict get $f delay]
        dict set row diff $diff
        dict set row ok $ok
        dict set row kit_diff [expr {[dict get $p kit] eq "" ? ""
            : [lindex [judge [dict get $p kit] [dict get $f delay]] 0]}]
        dict set row plain_diff [lindex [judge [dict get $p plain] [dict get $f delay]] 0]
        dict set row sdf_diff [expr {([dict get $p sdf] - [dict get $p plain]) / [dict get $p plain]}]
        dict set row worst [worst_stage [dict get $p points] [dict get $f times]]
        dict set row status ok
        lappend out $row
    }
    return $out
}

# Rows of a netlist at every corner of CORNERS, without wires and with the SPEF if given
# LIBS maps each corner name to the ALVOS library of that corner.
proc alvos::path::rows {args} {
    set o [alvos::args::parse 1801 rows $args {-spef "" -paths 1 -slew 100e-12 -jobs 1 \
        -build build -progress {}} {-netlist -corners -libs}]
    set plans {}
    foreach cd [dict get $o -corners] {
        set name [dict get $cd name]
        set kit [expr {[dict get $cd shipped] ? [dict get $cd lib] : ""}]
        set cases [list none ""]
        if {[dict get $o -spef] ne ""} { lappend cases spef [dict get $o -spef] }
        foreach {tag spef} $cases {
            lappend plans {*}[plan -netlist [dict get $o -netlist] -spef $spef -corner $cd \
                -lib [dict get $o -libs $name] -kit $kit -paths [dict get $o -paths] \
                -slew [dict get $o -slew] \
                -dir [file join [dict get $o -build] path $name $tag]]
        }
    }
    return [simulate $plans [dict get $o -jobs] [dict get $o -build] [dict get $o -progress]]
}

# ---------------------------------------------------------------- report

proc alvos::path::Ns {x} {
    if {$x eq ""} { return - }
    return [format %.4f [expr {$x * 1e9}]]
}
proc alvos::path::Ps {x} { format %.1f [expr {$x * 1e12}] }
proc alvos::path::Pct {x} { expr {$x eq "" ? "-" : [format %+.2f%% [expr {100 * $x}]]} }

# Columns of the path table
proc alvos::path::columns {rows} {
    set lines [list {corner wires launch end alvos_sta_ns kit_sta_ns ngspice_ns alvos_diff
        kit_diff plain_diff sdf_vs_plain worst_stage}]
    foreach r $rows {
        set line [list [dict get $r corner] [dict get $r wires] \
            "[dict get $r launch] [dict get $r launch_edge]" \
            "[dict get $r end] [dict get $r end_edge]" [Ns [dict get $r sta]] \
            [Ns [dict get $r kit]]]
        if {[dict get $r status] ne "ok"} {
            lappend line failed - - - - - "see below"
        } else {
            lassign [dict get $r worst] inst sta spice
            lappend line [Ns [dict get $r spice]] [Pct [dict get $r diff]] \
                [Pct [dict get $r kit_diff]] [Pct [dict get $r plain_diff]] \
                [Pct [dict get $r sdf_diff]] "$inst [Ps $sta]/[Ps $spice] ps"
        }
        lappend lines $line
    }
    return $lines
}

# Lines under the table: failures, misses, side states and inputs left to OpenSTA
proc alvos::path::notes {rows} {
    variable bar
    set out {}
    foreach r $rows {
        set name "[dict get $r corner], wires [dict get $r wires], path [dict get $r k]"
        if {[dict get $r status] ne "ok"} {
            lappend out "$name failed: [dict get $r status]"
        } elseif {![dict get $r ok]} {
            lappend out "$name misses the [format %g [expr {100 * $bar}]]% bar:\
                OpenSTA [Ns [dict get $r sta]] ns against ngspice [Ns [dict get $r spice]] ns."
        }
        foreach m [dict get $r iopath_misses] { lappend out "$name, SDF: $m." }
        if {[llength [dict get $r loose]]} {
            lappend out "$name: [join [dict get $r loose] {, }] lie on nets that are no input\
                port, so write_path_spice ties them by its own choice."
        }
    }
    return $out
}

# Side states of each path, one line a launch
proc alvos::path::state_lines {rows} {
    set seen {}
    set out {}
    foreach r $rows {
        set line "[dict get $r launch] [dict get $r launch_edge] to [dict get $r end]\
            [dict get $r end_edge]: [join [dict get $r states] {, }]"
        if {$line ni $seen} {
            lappend seen $line
            lappend out $line
        }
    }
    return $out
}

proc alvos::path::text {rows} {
    set out [list [alvos::report::columns [columns $rows] right] ""]
    lappend out "side states (stage and state):" {*}[lmap x [state_lines $rows] { set _ "  $x" }]
    set n [notes $rows]
    if {[llength $n]} { lappend out "" {*}$n }
    return [join $out \n]
}

# Markdown report of the rows, naming RUN
proc alvos::path::report {rows netlist spef run} {
    variable bar
    variable iopath_bar
    variable link_ohms
    set worst 0.0
    set io 0.0
    foreach r $rows {
        if {[dict get $r status] eq "ok"} {
            set worst [expr {max($worst, abs([dict get $r diff]))}]
        }
        set io [expr {max($io, [dict get $r iopath_worst])}]
    }
    set out [list "# Timed paths: [file tail $netlist]" ""]
    lappend out "Made by $run. Each worst path of [file tail $netlist] from an input port to\
        an output port is timed in OpenSTA through the Liberty that ALVOS writes at the\
        corner and, where the kit ships the corner, through the kit's own, without wires\
        and[expr {$spef eq "" ? " with no SPEF given" : " with the wires of [file tail $spef]"}].\
        The same path, written by OpenSTA's write_path_spice, runs in ngspice." ""
    lappend out "## 1. Method" ""
    lappend out "Each side input of a stage is a port set with `set_case_analysis` to the\
        side state the ALVOS planner gives for the stage's arc and edges, the slowest where\
        several give them. OpenSTA's delay calculator merges into an output pin the slews\
        of timing edges that its own constants disable, so every such edge is also set\
        with `set_disable_timing`. The plain_diff column times the path without that step." ""
    lappend out "write_path_spice's deck is edited in four places before it runs: its\
        includes of OpenSTA's subcircuit stub and model file become the kit's netlist and\
        the corner's model section, `.print` becomes one `.meas` crossing a path point at\
        the library's thresholds, the links of nets without parasitics become $link_ohms\
        ohm in place of 1e-4 ohm, and a control block before `.end` runs the transient on\
        one thread. Every point must move in ngspice as the STA path has it, else the path\
        fails with its stage named." ""
    lappend out "The SDF is written with `write_sdf -digits 6` under plain case analysis and\
        read back by a fresh OpenSTA; sdf_vs_plain is its arrival against the plain\
        Liberty arrival (printed, not judged). Each IOPATH value must equal OpenSTA's\
        delay of the same arc within [format %g [expr {100 * $iopath_bar}]]%; the largest\
        difference was [format %.4f%% [expr {100 * $io}]]." ""
    lappend out "## 2. Paths" ""
    lappend out "The table gives each path's arrival and its difference against ngspice\
        (bar [format %g [expr {100 * $bar}]]% on alvos_diff), and the stage whose share\
        differs most (OpenSTA/ngspice, from the previous stage's output to its own). The\
        largest alvos_diff is [format %.2f%% [expr {100 * $worst}]]." ""
    lappend out [alvos::report::markdown [columns $rows] 4] ""
    lappend out "## 3. Side states" "" "The side states of each path are listed below." ""
    lappend out {*}[lmap x [state_lines $rows] { set _ "- $x" }] ""
    set n [notes $rows]
    if {[llength $n]} {
        lappend out "## 4. Notes" "" {*}[lmap x $n { set _ "- $x" }] ""
    }
    return [join $out \n]
}

# ---------------------------------------------------------------- command

# alvos path: O holds the options, ARGV the words as given
proc alvos::path::command {o argv} {
    set file [dict get $o -netlist]
    if {$file eq ""} {
        alvos::err::raise 1801 "path needs -netlist, a gate-level Verilog file of kit cells\
            (tests/cases/path/chain.v)"
    }
    set paths [alvos::units::count [dict get $o -paths]]
    if {$paths eq "" || $paths < 1} {
        alvos::err::raise 1801 "-paths '[dict get $o -paths]' is no count of 1 or more in\
            decimal digits"
    }
    set slew [alvos::units::quantity [dict get $o -slew] -unit 1e-9]
    if {$slew <= 0} {
        alvos::err::raise 1801 "-slew [dict get $o -slew] is no positive input transition"
    }
    set net [netlist $file]
    set cells [cells $net $file]
    set spef [dict get $o -spef]
    if {$spef ne "" && ![file isfile $spef]} {
        alvos::err::raise 1803 "SPEF $spef is missing; give the parasitics of $file"
    }
    set report [dict get $o -report]
    if {$report ne ""} {
        alvos::files::check_out $report 1809 -report "a Markdown file" build/path.md
    }
    set corner_list [alvos::kit::corner_set [dict get $o -corner]]

    # Libraries
    set libs [dict create]
    set missing {}
    if {[dict get $o -lib] ne ""} {
        foreach c $corner_list {
            set lib [string map [list CORNER [dict get $c name]] [dict get $o -lib]]
            check_library $lib $cells
            alvos::liberty::check_corner $lib $c 1804 path
            dict set libs [dict get $c name] $lib
        }
    } else {
        set out [file join [dict get $o -build] path lib alvos_CORNER.lib]
        set written [alvos::cli::write_libraries [dict merge $o [dict create -cells $cells \
            -out $out -grids ""]] $corner_list]
        dict for {name w} $written {
            set left [lmap c $cells { expr {$c in [dict get $w left] ? $c : [continue]} }]
            if {[llength $left]} {
                lappend missing "$name ([join $left {, }] left out)"
            } else {
                dict set libs $name [dict get $w file]
            }
        }
        set corner_list [lmap c $corner_list {
            expr {[dict exists $libs [dict get $c name]] ? $c : [continue]}
        }]
    }

    set started [clock seconds]
    set rows [rows -netlist $file -spef $spef -corners $corner_list -libs $libs \
        -paths $paths -slew $slew -jobs [dict get $o -jobs] -build [dict get $o -build] \
        -progress puts]
    puts [text $rows]
    if {$report ne ""} {
        set run "`alvos path [alvos::files::command_line $argv]`\
            at [clock format $started -format {%Y-%m-%d %H:%M} -gmt 1] UTC,\
            [dict get $alvos::sweep::tally run] decks run and\
            [dict get $alvos::sweep::tally cached] found in the cache"
        alvos::files::write $report [report $rows $file $spef $run] 1809 "path report"
        puts "wrote $report"
    }
    set bad 0
    foreach r $rows {
        set name "[dict get $r corner], wires [dict get $r wires], path [dict get $r k]"
        if {[dict get $r status] ne "ok"} {
            puts stderr [dict get $r status]
            set bad 1
        } elseif {![dict get $r ok]} {
            puts stderr "ALVOS-1810: $name: OpenSTA [Ns [dict get $r sta]] ns against ngspice\
                [Ns [dict get $r spice]] ns, [Pct [dict get $r diff]], past the bar"
            set bad 1
        }
        foreach m [dict get $r iopath_misses] {
            puts stderr "ALVOS-1811: $name: $m"
            set bad 1
        }
    }
    foreach m $missing {
        puts stderr "ALVOS-1804: no library of the netlist's cells at $m, so the path is\
            not timed there"
        set bad 1
    }
    return $bad
}
