# ------------------------------------------------------------------------------
# ring.tcl: ring oscillator in ngspice, opened chain in OpenSTA
# ------------------------------------------------------------------------------

namespace eval alvos::ring {
    # Rises of r0 before the first timed one, and the periods timed after it
    variable rise_first 5
    variable periods 10
    # Rise or fall of r1 and r2 at which the stage figures are taken
    variable stage_count 8
    # Measured run length, in coarse periods after the first rise
    variable stop_periods 16
    # The first coarse run stops after six periods of 50 ps stages; each further run is
    # four times longer.
    variable coarse_stage 50e-12
    variable coarse_periods 6
    variable coarse_step 5e-12
    variable coarse_tries 4
    # Figures of a ring run and the measures they come from
    variable measures {e1_0 ta_0 tb_0 hi_0 ho_0 li_0 lo_0 sf_0 sr_0 qr_0 qf_0}
    # Memory of one ring run, fitted to ngspice-45 runs of inv_1, nand2_2 and mux4_1
    # rings. ngspice keeps every node of the measured transient, 8 bytes a vector a time
    # point, and a time point comes every twentieth of a stage delay, so the memory grows
    # with the square of the stage count.
    variable memory_base      [expr {14 * 2**20}]
    variable memory_device    [expr {80 * 2**10}]
    variable memory_value     8
    variable points_per_stage 700
    # Eight workers, the cores of this machine, in 20 of its 24 GiB
    variable memory_budget    [expr {5 * 2**29}]
    # Vectors and devices of each cell's stage
    variable stage_sizes [dict create]
}

# ---------------------------------------------------------------- stage

# Driven pin, output and side state of a ring stage
# The first input with a negative unate side state drives the next stage, and the other
# inputs sit at that state.
proc alvos::ring::drive {kitcell} {
    foreach as [alvos::sweep::arc_states $kitcell] {
        if {[dict get $as sense] eq "negative_unate"} {
            return [dict create pin [dict get $as pin] out [dict get $as out] \
                state [dict get $as state]]
        }
    }
    alvos::err::raise 1502 "[dict get $kitcell name] has no inverting arc, so it cannot\
        make a ring; give a cell with one, such as sg13g2_inv_1 or sg13g2_nand2_2"
}

# Side state as text (B=1), "-" for an inverter
proc alvos::ring::state_text {drive} {
    set parts {}
    dict for {p v} [dict get $drive state] { lappend parts "$p=$v" }
    return [expr {[llength $parts] ? [join $parts ,] : "-"}]
}

# Stage count check -> the count as a decimal integer
# Only decimal digits are taken, because Tcl reads 011 as octal 9 and 0x3 as 3.
proc alvos::ring::check_stages {stages} {
    set n [string trimleft $stages 0]
    if {![regexp {^[0-9]+$} $stages] || $n eq "" || $n < 3 || $n % 2 == 0} {
        alvos::err::raise 1501 "-stages '$stages' is no odd count of 3 or more in decimal\
            digits; a ring of inverting stages oscillates only with an odd count"
    }
    return $n
}

# Vectors a time point and devices of one stage of KITCELL, from the kit's netlist
# Each device keeps three internal nodes of its model, and each net of the cell that is
# neither an input nor a rail is a node of the stage.
proc alvos::ring::stage_size {kitcell} {
    variable stage_sizes
    set cell [dict get $kitcell name]
    if {[dict exists $stage_sizes $cell]} { return [dict get $stage_sizes $cell] }
    set file [alvos::kit::stdcell spice sg13g2_stdcell.spice]
    set text [alvos::files::read $file 405 "kit netlist" "check the kit installation"]
    set body {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} { set inside 1; continue }
        if {!$inside} continue
        if {[regexp -nocase {^\.ends} $line]} break
        if {[string index $line 0] eq "+" && [llength $body]} {
            lset body end "[lindex $body end] [string range $line 1 end]"
        } else {
            lappend body $line
        }
    }
    set skip [concat [dict get $kitcell inputs] VDD VSS]
    set devices 0
    set nets {}
    foreach line $body {
        if {![regexp -nocase {^[xm]} $line]} continue
        incr devices
        set words [regexp -all -inline {\S+} $line]
        set model [llength $words]
        while {[string first = [lindex $words [incr model -1]]] >= 0} {}
        foreach net [lrange $words 1 [expr {$model - 1}]] {
            if {$net ni $skip && $net ni $nets} { lappend nets $net }
        }
    }
    if {!$devices} {
        alvos::err::raise 405 "the kit's netlist $file holds no device in $cell; check the\
            kit installation"
    }
    set size [dict create devices $devices vectors [expr {3 * $devices + [llength $nets]}]]
    dict set stage_sizes $cell $size
    return $size
}

# Bytes of ngspice's ring run of STAGES stages of KITCELL
proc alvos::ring::memory {kitcell stages} {
    variable memory_base
    variable memory_device
    variable memory_value
    variable points_per_stage
    set size [stage_size $kitcell]
    return [expr {$memory_base + $memory_device * [dict get $size devices] * $stages
        + $memory_value * [dict get $size vectors] * $points_per_stage * $stages * $stages}]
}

# Largest odd stage count of KITCELL whose ring run fits the memory budget
proc alvos::ring::most_stages {kitcell} {
    variable memory_budget
    set n 3
    while {[memory $kitcell [expr {$n + 2}]] <= $memory_budget} { incr n 2 }
    return $n
}

# Stage count limit, checked before any run
proc alvos::ring::check_memory {kitcell stages} {
    variable memory_budget
    set most [most_stages $kitcell]
    if {$stages > $most} {
        alvos::err::raise 1501 "-stages $stages: a ring of [dict get $kitcell name] holds at\
            most $most stages, because ngspice's run would take\
            [format %.1f [expr {[memory $kitcell $stages] / 2.0**30}]] GiB, over the\
            [format %g [expr {$memory_budget / 2.0**30}]] GiB a worker may take; give\
            -stages $most or fewer"
    }
}

# Nets of one stage in the kit's port order
# Side inputs go to VDD or VSS; any other output of the cell is left on a net of its own.
proc alvos::ring::ports {kitcell drive in out k} {
    set nets {}
    set state [dict get $drive state]
    foreach p [alvos::kit::ports [dict get $kitcell name]] {
        if {$p eq [dict get $drive pin]} {
            lappend nets $in
        } elseif {$p eq [dict get $drive out]} {
            lappend nets $out
        } elseif {[dict exists $state $p]} {
            lappend nets [expr {[dict get $state $p] ? "VDD" : "VSS"}]
        } elseif {$p in {VDD VSS}} {
            lappend nets $p
        } else {
            lappend nets open${k}_$p
        }
    }
    return [join $nets " "]
}

# ---------------------------------------------------------------- ngspice

proc alvos::ring::deck {kitcell corner h stages drive} {
    variable rise_first
    variable periods
    variable stage_count
    variable stop_periods
    variable coarse_stage
    variable coarse_periods
    variable coarse_step
    variable coarse_tries
    set stages [check_stages $stages]
    check_memory $kitcell $stages
    set cell [dict get $kitcell name]
    set vdd [dict get $corner vdd]
    set lines ""
    set start {}
    for {set k 0} {$k < $stages} {incr k} {
        set in [expr {$k == 2 ? "q2" : "r$k"}]
        set out r[expr {($k + 1) % $stages}]
        append lines [alvos::deck::fill ring.sp stage [dict create K $k CELL $cell \
            PORTS [ports $kitcell $drive $in $out $k]]]
        lappend start "v(r$k)=[expr {$k % 2 ? [alvos::units::fmt $vdd] : 0}]"
    }
    return [alvos::deck::fill ring.sp deck [dict create \
        STAGES $stages CELL $cell PIN [dict get $drive pin] STATE [state_text $drive] \
        CORNER [dict get $corner name] HASHES [alvos::deck::header] \
        PROCESS mos_[dict get $corner process] TEMP [dict get $corner temp] VDD $vdd \
        STAGE_LINES [string trimright $lines \n] START [join $start " "] \
        COARSE_STOP [alvos::units::fmt [expr {2 * $stages * $coarse_stage * $coarse_periods}]] \
        COARSE_STEP [alvos::units::fmt $coarse_step] COARSE_TRIES $coarse_tries \
        STOP_PERIODS $stop_periods EDGES [expr {2 * $stages}] \
        VTH [Level $h output_threshold_pct_rise] \
        RISE_FIRST $rise_first RISE_LAST [expr {$rise_first + $periods}] \
        STAGE_COUNT $stage_count \
        IN_RISE [Level $h input_threshold_pct_rise] IN_FALL [Level $h input_threshold_pct_fall] \
        OUT_RISE [Level $h output_threshold_pct_rise] \
        OUT_FALL [Level $h output_threshold_pct_fall] \
        RISE_LOWER [Level $h slew_lower_threshold_pct_rise] \
        RISE_UPPER [Level $h slew_upper_threshold_pct_rise] \
        FALL_LOWER [Level $h slew_lower_threshold_pct_fall] \
        FALL_UPPER [Level $h slew_upper_threshold_pct_fall]]]
}

# Threshold KEY of the header H in volts
proc alvos::ring::Level {h key} {
    return [alvos::units::fmt [expr {[dict get $h $key] * [dict get $h vdd]}]]
}

# Figures of one ring run, in s and F
# period, the stage's tplh and tphl, its output transitions (rise_transition,
# fall_transition, divided by the derate), and the driven input's charge per swing over
# the supply (cap_rise, cap_fall).
proc alvos::ring::figures {m h what} {
    variable measures
    variable periods
    if {[dict get $m #status] != 0} {
        alvos::err::raise 1506 "ring $what: [dict get $m #message]; read ngspice's line"
    }
    foreach name $measures {
        if {![dict exists $m $name]} {
            alvos::err::raise 1506 "ring $what printed no $name, so it did not oscillate\
                or ran short: [dict get $m #message]; check the cell and the corner"
        }
        set $name [dict get $m $name]
    }
    if {[dict exists $m #fail_0] || $e1_0 > $alvos::ngspice::short_limit} {
        alvos::err::raise 1506 "ring $what: the transient stopped short\
            ([dict get $m #message]); read ngspice's line"
    }
    set vdd [dict get $h vdd]
    set derate [dict get $h slew_derate_from_library]
    set f [dict create period [expr {($tb_0 - $ta_0) / $periods}] \
        tplh [expr {$lo_0 - $li_0}] tphl [expr {$ho_0 - $hi_0}] \
        rise_transition [expr {$sr_0 / $derate}] fall_transition [expr {$sf_0 / $derate}] \
        cap_rise [expr {$qr_0 / $vdd}] cap_fall [expr {-$qf_0 / $vdd}]]
    dict for {k x} $f {
        if {$x <= 0} {
            alvos::err::raise 1506 "ring $what gave $k = $x, not a positive value; the\
                measures are broken"
        }
    }
    return $f
}

# ngspice rings
# Runs {corner stages} of RUNS for CELL in one pool (cached like every deck).
# -> one figures dict per run, in order, each with corner, stages, pin and state
proc alvos::ring::simulate {args} {
    set o [alvos::args::parse 1501 simulate $args {-jobs 1 -build build -progress {}} \
        {-cell -runs}]
    set kitcell [alvos::kit::cell [dict get $o -cell]]
    set drive [drive $kitcell]
    set tasks {}
    set info {}
    foreach run [dict get $o -runs] {
        lassign $run corner stages
        set h [alvos::kit::header $corner]
        set id [list [dict get $o -cell] [dict get $corner name] ring $stages]
        lappend tasks [list $id [deck $kitcell $corner $h $stages $drive]]
        lappend info [list $id $corner $stages $h]
    }
    set res [alvos::sweep::run [dict get $o -build] $tasks [dict get $o -jobs] \
        [dict get $o -progress]]
    set out {}
    foreach i $info {
        lassign $i id corner stages h
        set what "of $stages stages of [dict get $o -cell] at [dict get $corner name]"
        lappend out [dict merge [figures [dict get $res $id] $h $what] [dict create \
            corner [dict get $corner name] stages $stages pin [dict get $drive pin] \
            state [state_text $drive]]]
    }
    return $out
}

# ---------------------------------------------------------------- OpenSTA

# Verilog of the opened ring, from port `in` to port `out`
proc alvos::ring::verilog {kitcell drive stages} {
    set stages [check_stages $stages]
    set cell [dict get $kitcell name]
    set lines [list "// ring_chain: $stages stages of $cell, the ring opened, written by\
        alvos ring" "module ring_chain (in, out);" "  input in;" "  output out;"]
    if {$stages > 1} {
        lappend lines "  wire [join [lmap k [Range 1 $stages] { set _ n$k }] {, }];"
    }
    set state [dict get $drive state]
    for {set k 0} {$k < $stages} {incr k} {
        set in [expr {$k == 0 ? "in" : "n$k"}]
        set out [expr {$k == $stages - 1 ? "out" : "n[expr {$k + 1}]"}]
        set conns {}
        foreach p [dict get $kitcell inputs] {
            lappend conns [expr {$p eq [dict get $drive pin] ? ".$p\($in)"
                : ".$p\(1'b[dict get $state $p])"}]
        }
        foreach p [dict keys [dict get $kitcell outputs]] {
            lappend conns [expr {$p eq [dict get $drive out] ? ".$p\($out)" : ".$p\()"}]
        }
        lappend lines "  $cell u$k ([join $conns {, }]);"
    }
    lappend lines "endmodule"
    return "[join $lines \n]\n"
}

proc alvos::ring::Range {from to} {
    set out {}
    for {set k $from} {$k < $to} {incr k} { lappend out $k }
    return $out
}

# Whether a line is one of OpenSTA's banner lines
proc alvos::ring::banner {line} {
    return [regexp {^(OpenSTA \S+|License GPLv3|This is free software|under certain\
        conditions|This program comes with ABSOLUTELY NO WARRANTY)} $line]
}

# Figures OpenSTA printed
# Every line is one of OpenSTA's banner lines or a `ring_NAME = VALUE` line; a warning,
# an error or any other line fails the run with that line.
proc alvos::ring::sta_figures {log lib} {
    set want {ring_period ring_rise_arrival ring_fall_arrival ring_input_rise
        ring_input_fall ring_output_rise ring_output_fall}
    set values [dict create]
    foreach line [split $log \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^(ring_\w+) = (\S+)$} $line -> name value]} {
            if {$name ni $want || ![alvos::units::finite $value]} {
                alvos::err::raise 1505 "OpenSTA printed '$line' through $lib, which is no\
                    ring figure; check sta/ring.tcl"
            }
            dict set values $name [expr {double($value) * 1e-9}]
            continue
        }
        if {[banner $line]} continue
        alvos::err::raise 1505 "OpenSTA, timing the ring through $lib: $line; fix what the\
            line names"
    }
    foreach name $want {
        if {![dict exists $values $name]} {
            alvos::err::raise 1505 "OpenSTA printed no $name through $lib; its log is\
                '[string trim $log]'"
        }
    }
    return $values
}

# Opened ring in OpenSTA through LIB
# LOADS is rise and fall capacitance in F of the driven input, set on `out`. The run's
# files go to DIR. -> dict of the ring_ figures in s
proc alvos::ring::sta {lib kitcell drive stages loads dir} {
    if {[auto_execok sta] eq ""} {
        alvos::err::raise 1505 "sta (OpenSTA) is not on PATH; install OpenSTA"
    }
    if {![file readable $lib]} {
        alvos::err::raise 1504 "library $lib cannot be read, so the ring cannot be timed\
            through it; write it with alvos write-lib"
    }
    set script [file join $::alvos::root sta ring.tcl]
    alvos::files::write [file join $dir chain.v] [verilog $kitcell $drive $stages] 1505 \
        "chain Verilog"
    set vars [list lib_file [file normalize $lib] \
        verilog_file [file normalize [file join $dir chain.v]] \
        load_rise [expr {[dict get $loads rise] * 1e12}] \
        load_fall [expr {[dict get $loads fall] * 1e12}]]
    set text ""
    foreach {k v} $vars { append text [list set $k $v] \n }
    append text [list source $script] \n
    alvos::files::write [file join $dir run.tcl] $text 1505 "OpenSTA script"
    if {[catch {exec sta -no_init -exit [file join $dir run.tcl] 2>@1} log]} {
        alvos::err::raise 1505 "OpenSTA failed timing the ring through $lib:\
            [string trim $log]"
    }
    return [sta_figures $log $lib]
}

# ---------------------------------------------------------------- lookups

# Pin capacitances and tables of the driven arc in a Liberty file, in s and F
# The timing group whose `when` holds in the side state is read, else the group without
# `when`. -> dict cap_rise cap_fall cell_rise cell_fall rise_transition fall_transition,
# each table {index_1 index_2 rows}
proc alvos::ring::tables {file cell drive} {
    if {[catch {alvos::liberty::read $file -cells [list $cell]} lib opts]} {
        if {[lindex [dict get $opts -errorcode] 1] ne "206"} {
            return -options $opts $lib
        }
        alvos::err::raise 1504 "$file holds no cell $cell, so the ring cannot be timed\
            through it; write the library with the cell"
    }
    set tu [alvos::units::time_unit [alvos::liberty::attr $lib time_unit]]
    set cu [alvos::units::cap_unit [alvos::liberty::attr $lib capacitive_load_unit]]
    set found [alvos::liberty::groups $lib cell $cell]
    if {[llength $found] != 1} {
        alvos::err::raise 1504 "$file holds [llength $found] cells $cell, not one, so the\
            ring cannot be timed through it; write the library with the cell"
    }
    set node [lindex $found 0]
    set pin [dict get $drive pin]
    set out {}
    set timing ""
    foreach p [alvos::liberty::groups $node pin] {
        set name [lindex [dict get $p args] 0]
        if {$name eq $pin} {
            set c [alvos::liberty::attr $p capacitance]
            foreach edge {rise fall} {
                dict set out cap_$edge [expr {[alvos::liberty::attr $p ${edge}_capacitance $c]
                    * $cu}]
            }
        }
        if {$name ne [dict get $drive out]} continue
        foreach t [alvos::liberty::groups $p timing] {
            if {[alvos::liberty::attr $t related_pin] ne $pin} continue
            set when [alvos::liberty::attr $t when ""]
            if {$when eq ""} {
                if {$timing eq ""} { set timing $t }
            } elseif {[alvos::logic::eval [alvos::logic::parse $when] \
                    [dict get $drive state]]} {
                set timing $t
                break
            }
        }
    }
    if {![dict exists $out cap_rise] || $timing eq ""} {
        alvos::err::raise 1504 "$file has no pin $pin or no timing group $pin ->\
            [dict get $drive out] in $cell; write the library again"
    }
    foreach type {cell_rise cell_fall rise_transition fall_transition} {
        set tab [alvos::liberty::table [alvos::liberty::group $timing $type]]
        dict set out $type [list [lmap x [dict get $tab index_1] { expr {$x * $tu} }] \
            [lmap x [dict get $tab index_2] { expr {$x * $cu} }] \
            [lmap row [dict get $tab values] { lmap x $row { expr {$x * $tu} } }]]
    }
    return $out
}

# Value of table TYPE at slew and load, extended past the grid as OpenSTA extends it
proc alvos::ring::lookup {tables type slew load} {
    lassign [dict get $tables $type] i1 i2 rows
    return [alvos::table::lookup $i1 $i2 $rows $slew $load -extrapolate 1]
}

# One input edge through STAGES inverting stages
# Each stage sees the previous stage's output transition and drives LOADS (rise and
# fall capacitance, by the edge of its output). -> {delay output_transition}
proc alvos::ring::chain {tables stages edge slew loads} {
    set delay 0.0
    for {set k 0} {$k < $stages} {incr k} {
        set edge [expr {$edge eq "rise" ? "fall" : "rise"}]
        set load [dict get $loads $edge]
        set delay [expr {$delay + [lookup $tables cell_$edge $slew $load]}]
        set slew [lookup $tables ${edge}_transition $slew $load]
    }
    return [list $delay $slew]
}

# Period of the opened ring from lookups, with the input at SLEWS (rise and fall)
# -> dict period and the output transitions (rise, fall)
proc alvos::ring::chain_period {tables stages slews loads} {
    lassign [chain $tables $stages rise [dict get $slews rise] $loads] d_rise s_out_fall
    lassign [chain $tables $stages fall [dict get $slews fall] $loads] d_fall s_out_rise
    return [dict create period [expr {$d_rise + $d_fall}] \
        rise $s_out_rise fall $s_out_fall]
}

# Period of the chain on its own slews: as sta/ring.tcl, two passes from a step input
proc alvos::ring::steady_period {tables stages loads} {
    set slews {rise 0.0 fall 0.0}
    foreach pass {1 2} {
        set p [chain_period $tables $stages $slews $loads]
        set slews [dict filter $p key rise fall]
    }
    return [dict get $p period]
}

# ---------------------------------------------------------------- measured frequencies

# Frequency in Hz from text with its unit (812MHz, 0.812GHz, 812M)
# A bare number is refused, because 712 would read as 712 Hz.
proc alvos::ring::Hertz {text} {
    set t [string trim $text]
    if {![regexp {^(.*?)(Hz)?$} $t -> number hz]} { return "" }
    set parts [alvos::units::split_number $number {[kMG]?}]
    if {$parts eq ""} { return "" }
    lassign $parts mant exp suffix
    if {$suffix eq "" && $hz eq ""} { return "" }
    set hz [alvos::units::decimal $mant [expr {$exp + [dict get {{} 0 k 3 M 6 G 9} $suffix]}]]
    return [expr {$hz > 0 ? $hz : ""}]
}

# Measured frequencies: one `SUPPLY FREQUENCY` a line, # comments
# -> dict supply in V -> frequency in Hz
proc alvos::ring::read_measured {file} {
    set text [alvos::files::read $file 1503 "measured frequencies" "give a file of lines\
        SUPPLY FREQUENCY"]
    set out [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        set v [regsub {V$} [lindex $words 0] ""]
        set f [expr {[llength $words] == 2 ? [Hertz [lindex $words 1]] : ""}]
        if {[llength $words] == 2 && [alvos::units::finite [lindex $words 1]]} {
            alvos::err::raise 1503 "$file line $n '$line': the frequency\
                [lindex $words 1] has no unit; write it as `1.2 712MHz` (volts, then a\
                frequency with its unit)"
        }
        if {$f eq "" || ![alvos::units::finite $v] || $v <= 0} {
            alvos::err::raise 1503 "$file line $n '$line' is not SUPPLY FREQUENCY; write\
                it as `1.2 712MHz` (volts, then a frequency with its unit)"
        }
        set key [format %.4f $v]
        if {[dict exists $out $key]} {
            alvos::err::raise 1503 "$file names supply $v V twice (line $n); give one\
                frequency a supply"
        }
        dict set out $key $f
    }
    if {![dict size $out]} {
        alvos::err::raise 1503 "$file holds no SUPPLY FREQUENCY line"
    }
    return $out
}

# ---------------------------------------------------------------- rows

# One row a corner: ngspice's ring and the opened ring in OpenSTA
# LIBS maps each corner name to its ALVOS library, or to {"" REASON} where there is none.
# The kit's own Liberty is timed where the kit ships the corner. -> list of row dicts
proc alvos::ring::rows {args} {
    set o [alvos::args::parse 1501 rows $args {-jobs 1 -build build -progress {}} \
        {-cell -stages -corners -libs}]
    set cell [dict get $o -cell]
    set stages [check_stages [dict get $o -stages]]
    set kitcell [alvos::kit::cell $cell]
    check_memory $kitcell $stages
    set drive [drive $kitcell]
    set runs [lmap c [dict get $o -corners] { list $c $stages }]
    set rings [simulate -cell $cell -runs $runs -jobs [dict get $o -jobs] \
        -build [dict get $o -build] -progress [dict get $o -progress]]
    set out {}
    foreach c [dict get $o -corners] ring $rings {
        set name [dict get $c name]
        set row [dict merge $ring [dict create cell $cell vdd [dict get $c vdd] \
            temp [dict get $c temp] process [dict get $c process] \
            range [alvos::kit::extrapolation $c]]]
        set dir [file join [dict get $o -build] ring $cell sta $name]
        set sum [expr {$stages * ([dict get $ring tplh] + [dict get $ring tphl])}]
        dict set row stage_sum $sum

        # ALVOS library
        lassign [dict get $o -libs $name] lib reason
        dict set row lib $lib
        dict set row lib_error $reason
        if {$lib ne ""} {
            set t [tables $lib $cell $drive]
            set loads [dict create rise [dict get $t cap_rise] fall [dict get $t cap_fall]]
            set s [sta $lib $kitcell $drive $stages $loads [file join $dir alvos]]
            set ring_loads [dict create rise [dict get $ring cap_rise] \
                fall [dict get $ring cap_fall]]
            set at_lib [steady_period $t $stages $loads]
            set at_ring [steady_period $t $stages $ring_loads]
            set period [dict get $ring period]
            dict set row sta [dict get $s ring_period]
            dict set row sta_figures $s
            dict set row lib_cap_rise [dict get $t cap_rise]
            dict set row lib_cap_fall [dict get $t cap_fall]
            dict set row lookup_period $at_lib
            dict set row lookup_ring_load $at_ring
            dict set row load_part [expr {($at_lib - $at_ring) / $period}]
            dict set row table_part [expr {($at_ring - $sum) / $period}]
        }

        # Kit library
        dict set row kit ""
        if {[dict get $c shipped]} {
            set kit [dict get $c lib]
            set t [tables $kit $cell $drive]
            set loads [dict create rise [dict get $t cap_rise] fall [dict get $t cap_fall]]
            dict set row kit [dict get [sta $kit $kitcell $drive $stages $loads \
                [file join $dir kit]] ring_period]
            dict set row kit_cap_rise [dict get $t cap_rise]
            dict set row kit_cap_fall [dict get $t cap_fall]
        }
        lappend out $row
    }
    return $out
}

# Relative difference of a row figure against ngspice's period, "" when absent
proc alvos::ring::difference {row key} {
    if {![dict exists $row $key] || [dict get $row $key] eq ""} { return "" }
    return [expr {([dict get $row $key] - [dict get $row period]) / [dict get $row period]}]
}

# ---------------------------------------------------------------- table

proc alvos::ring::Ns {x} { format %.4f [expr {$x * 1e9}] }
proc alvos::ring::Ps {x} { format %.2f [expr {$x * 1e12}] }
proc alvos::ring::Ff {x} { format %.3f [expr {$x * 1e15}] }
proc alvos::ring::Mhz {x} { format %.1f [expr {1e-6 / $x}] }
proc alvos::ring::Pct {x} { expr {$x eq "" ? "-" : [format %+.2f%% [expr {100 * $x}]]} }

# Process and temperature of a row, as a heading
proc alvos::ring::group_name {row} {
    set p [dict get {tt Typical ss Slow ff Fast} [dict get $row process]]
    return "$p process, [format %g [dict get $row temp]] C"
}

# Columns of the period table, MEASURED a dict supply -> Hz or ""
proc alvos::ring::period_columns {rows measured} {
    set head {supply_V ngspice_ns ngspice_MHz alvos_sta_ns alvos_diff kit_sta_ns kit_diff
        load_part table_part}
    if {[dict size $measured]} { lappend head measured_MHz measured/ngspice }
    set lines [list $head]
    foreach r $rows {
        set period [dict get $r period]
        set line [list [format %g [dict get $r vdd]] [Ns $period] [Mhz $period]]
        if {[dict get $r lib] ne ""} {
            lappend line [Ns [dict get $r sta]] [Pct [difference $r sta]]
        } else {
            lappend line "no library" -
        }
        if {[dict get $r kit] ne ""} {
            lappend line [Ns [dict get $r kit]] [Pct [difference $r kit]]
        } else {
            lappend line "not shipped" -
        }
        if {[dict get $r lib] ne ""} {
            lappend line [Pct [dict get $r load_part]] [Pct [dict get $r table_part]]
        } else {
            lappend line - -
        }
        if {[dict size $measured]} {
            set key [format %.4f [dict get $r vdd]]
            if {[dict exists $measured $key]} {
                set f [dict get $measured $key]
                lappend line [format %.1f [expr {$f * 1e-6}]] \
                    [format %.2f [expr {$f * $period}]]
            } else {
                lappend line - -
            }
        }
        lappend lines $line
    }
    return $lines
}

# Columns of the stage table
proc alvos::ring::stage_columns {rows} {
    set lines [list {supply_V tplh_ps tphl_ps rise_transition_ps fall_transition_ps
        ring_cap_rise_fF ring_cap_fall_fF alvos_cap_rise_fF alvos_cap_fall_fF
        kit_cap_rise_fF kit_cap_fall_fF}]
    foreach r $rows {
        set line [list [format %g [dict get $r vdd]] [Ps [dict get $r tplh]] \
            [Ps [dict get $r tphl]] [Ps [dict get $r rise_transition]] \
            [Ps [dict get $r fall_transition]] [Ff [dict get $r cap_rise]] \
            [Ff [dict get $r cap_fall]]]
        foreach who {lib kit} {
            if {[dict exists $r ${who}_cap_rise]} {
                lappend line [Ff [dict get $r ${who}_cap_rise]] [Ff [dict get $r ${who}_cap_fall]]
            } else {
                lappend line - -
            }
        }
        lappend lines $line
    }
    return $lines
}

# Rows grouped by process (typical, slow, fast) and temperature, by supply in each
proc alvos::ring::groups {rows} {
    set order {tt 0 ss 1 ff 2}
    set keyed [lmap r $rows {
        list [dict get $order [dict get $r process]] [dict get $r temp] [dict get $r vdd] $r
    }]
    set out [dict create]
    foreach k [lsort -index 0 -integer [lsort -index 1 -real [lsort -index 2 -real $keyed]]] {
        set r [lindex $k 3]
        dict lappend out [group_name $r] $r
    }
    return $out
}

# Lines under a table: extrapolation and supplies without a library
proc alvos::ring::notes {rows} {
    set out {}
    foreach r $rows {
        if {[dict get $r range] ne ""} {
            lappend out "[dict get $r corner]: [dict get $r range]."
        }
        if {[dict get $r lib] eq ""} {
            lappend out "[dict get $r corner]: OpenSTA cannot time this supply, because\
                ALVOS wrote no library of [dict get $r cell] there\
                ([dict get $r lib_error])."
        }
    }
    return $out
}

# Text of the rows for the terminal
proc alvos::ring::text {rows measured} {
    set out {}
    set r0 [lindex $rows 0]
    lappend out "ring of [dict get $r0 stages] stages of [dict get $r0 cell]\
        ([dict get $r0 pin] driven, [dict get $r0 state]); differences against ngspice's\
        period"
    dict for {name list} [groups $rows] {
        lappend out "" $name [alvos::report::columns [period_columns $list $measured] right] \
            "" [alvos::report::columns [stage_columns $list] right]
    }
    set n [notes $rows]
    if {[llength $n]} { lappend out "" {*}$n }
    return [join $out \n]
}

# Markdown report of the rows
proc alvos::ring::report {rows measured run} {
    set r0 [lindex $rows 0]
    set stages [dict get $r0 stages]
    set cell [dict get $r0 cell]
    set out [list "# Ring oscillator: $stages stages of $cell" ""]
    lappend out "Made by $run. Each stage drives the next through pin [dict get $r0 pin]\
        with [dict get $r0 state]. ngspice runs the closed ring (templates/ring.sp); OpenSTA\
        times it opened into a chain (sta/ring.tcl) through the Liberty that ALVOS writes\
        at the corner and, where the kit ships the corner, through the kit's own." ""
    lappend out "The differences are against ngspice's period. The ALVOS difference is\
        split in two. The load part is the chain's period from the written tables at the\
        Liberty pin capacitance, less the same at the ring's own charge per swing over the\
        supply. The table part is the latter less $stages (tplh + tphl) of ngspice's stage." ""
    set k 1
    dict for {name list} [groups $rows] {
        lappend out "## $k. $name" ""
        lappend out "The table gives the period at each supply." ""
        lappend out [alvos::report::markdown [period_columns $list $measured] 1] ""
        lappend out "The table gives ngspice's stage figures and the driven input's\
            capacitance: the ring's charge per swing over the supply, and the Liberty\
            `rise_capacitance` and `fall_capacitance` of ALVOS and of the kit." ""
        lappend out [alvos::report::markdown [stage_columns $list] 1] ""
        incr k
    }
    set n [notes $rows]
    if {[llength $n]} {
        lappend out "## $k. Notes" "" {*}[lmap x $n { set _ "- $x" }] ""
    }
    return [join $out \n]
}

# ---------------------------------------------------------------- command

# alvos ring: O holds the options, ARGV the words as given
proc alvos::ring::command {o argv} {
    set cell [dict get $o -cell]
    if {$cell eq ""} {
        alvos::err::raise 1501 "ring needs -cell, a sg13g2_stdcell cell with an inverting\
            arc (sg13g2_nand2_2)"
    }
    set stages [check_stages [dict get $o -stages]]
    set kitcell [alvos::kit::cell $cell]
    set drive [drive $kitcell]
    check_memory $kitcell $stages
    if {[dict get $o -vdd] eq "" && [dict get $o -corners] eq ""} { dict set o -vdd shipped }
    set corner_list [alvos::cli::WriteCorners $o $argv]

    # Inputs checked before any run
    set measured [dict create]
    if {[dict get $o -measured] ne ""} {
        set measured [read_measured [dict get $o -measured]]
        set supplies [lmap c $corner_list { format %.4f [dict get $c vdd] }]
        foreach v [dict keys $measured] {
            if {$v ni $supplies} {
                alvos::err::raise 1503 "[dict get $o -measured] names supply [format %g $v] V,\
                    at which the ring is not run; add it to -vdd or leave it out of the file"
            }
        }
    }
    set report [dict get $o -report]
    if {$report ne ""} {
        set dir [file dirname $report]
        if {[file isdirectory $report] || ![file isdirectory $dir] || ![file writable $dir]} {
            alvos::err::raise 1508 "-report $report cannot be written; give a file in a\
                folder you can write"
        }
    }
    set libs [dict create]
    if {[dict get $o -lib] ne ""} {
        foreach c $corner_list {
            set name [dict get $c name]
            set file [string map [list CORNER $name] [dict get $o -lib]]
            if {![file isfile $file]} {
                alvos::err::raise 1504 "-lib: there is no library $file at $name, so\
                    OpenSTA cannot time the ring there; write it with alvos write-lib, or\
                    put CORNER in -lib for the corner's name"
            }
            alvos::liberty::check_corner $file $c 1509 ring
            dict set libs $name [list $file ""]
        }
    } else {
        # Libraries of the ring's cell
        set out [file join [dict get $o -build] ring $cell alvos_CORNER.lib]
        set written [alvos::cli::write_libraries [dict merge $o [dict create \
            -cells [list $cell] -out $out -grids ""]] $corner_list]
        dict for {name w} $written {
            set file [dict get $w file]
            if {$cell in [dict get $w left]} {
                dict set libs $name [list "" "write-lib left $cell out of $file, for the\
                    reasons it gave above"]
            } else {
                dict set libs $name [list $file ""]
            }
        }
    }

    set started [clock seconds]
    set rows [rows -cell $cell -stages $stages -corners $corner_list -libs $libs \
        -jobs [dict get $o -jobs] -build [dict get $o -build] -progress puts]
    puts [text $rows $measured]
    if {[dict get $o -report] ne ""} {
        set run "`alvos ring [alvos::files::command_line $argv]`\
            at [clock format $started -format {%Y-%m-%d %H:%M} -gmt 1] UTC,\
            [dict get $alvos::sweep::tally run] decks run and\
            [dict get $alvos::sweep::tally cached] found in the cache"
        alvos::files::write [dict get $o -report] [report $rows $measured $run] 1508 \
            "ring report"
        puts "wrote [dict get $o -report]"
    }
    set missing [lmap r $rows { expr {[dict get $r lib] eq "" ? [dict get $r corner] : [continue]} }]
    foreach c $missing {
        puts stderr "ALVOS-1504: no library of $cell at $c, so OpenSTA cannot time the ring\
            there"
    }
    return [expr {[llength $missing] ? 1 : 0}]
}
