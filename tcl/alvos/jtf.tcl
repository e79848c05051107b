# ------------------------------------------------------------------------------
# jtf.tcl: supply-induced jitter transfer functions and ripple runs
# ------------------------------------------------------------------------------

namespace eval alvos::jtf {
    variable pi [expr {acos(-1)}]

    # Ripple amplitude and the DC supply step of H0
    variable amplitude 10e-3
    variable dv 10e-3

    # Launches: the first ones settle, one more starts the period form, the rest are
    # fitted
    variable settle 4
    variable fitted 16
    variable least_edges 16

    # Launch clock of every chain: the documented case's 333 MHz
    variable clock 333e6
    variable first 0.2e-9
    variable ramp 20e-12

    # Chains
    variable load 8e-15
    variable calibration_stages 8
    variable step_max 5e-12
    # The calibration runs before any stage delay is known: its stop time allows 8 ns a
    # path, well past 8 stages of the slowest cell at any corner.
    variable calibration_td 8e-9

    # A fit is refused below this Gram determinant, normalised to 1 for launches spread
    # evenly over the ripple's phase; it falls to 0 at f Tclk = k and k + 1/2.
    variable gram_limit 0.1

    # Bars of the check
    variable bar 0.10
    variable null_bar 0.10
    variable td_tolerance 0.02

    # Chains: NAME {cell CELL td TARGET ?td_judged 1? runs {{KIND X}..}}
    # A run's X is f td for lobe, edge_null and finding, and f Tclk for flank and
    # period_null. Runs of kind finding are reported and never judged.
    variable chains {
        main {cell sg13g2_inv_1 td 2e-9
            runs {{lobe 0.1} {lobe 0.25} {lobe 0.5}}}
        documented {cell sg13g2_inv_1 td 5e-9 td_judged 1
            runs {{edge_null 1} {period_null 1} {flank 0.8} {lobe 0.25}}}
        delay_cell {cell sg13g2_dlygate4sd3_1 td 2.4e-9
            runs {{finding 0.1} {finding 0.25} {finding 0.5} {finding 1}}}
    }
}

# ---------------------------------------------------------------- formulas

proc alvos::jtf::sinc {x} {
    if {$x == 0} { return 1.0 }
    return [expr {sin($x) / $x}]
}

# |H(f)| = H0 |sinc(pi f td)|, in the unit of H0
proc alvos::jtf::h {h0 td f} {
    variable pi
    return [expr {$h0 * abs([sinc [expr {$pi * $f * $td}]])}]
}

# |Hperiod(f)| = 2 H0 |sinc(pi f td)| |sin(pi f Tclk)|
proc alvos::jtf::hperiod {h0 td tclk f} {
    variable pi
    return [expr {2 * [h $h0 $td $f] * abs(sin($pi * $f * $tclk))}]
}

# Log grid of POINTS frequencies from F1 to F2, both included
proc alvos::jtf::grid {f1 f2 points} {
    set out {}
    set ratio [expr {log(double($f2) / $f1)}]
    for {set k 0} {$k < $points} {incr k} {
        lappend out [expr {$f1 * exp($ratio * $k / ($points - 1))}]
    }
    lset out end [expr {double($f2)}]
    return $out
}

# Multiples of 1/PERIOD from F1 to F2
# A null on a range end counts, within a part in 1e9 for the rounding of k / PERIOD.
proc alvos::jtf::nulls {period f1 f2} {
    set out {}
    set base [expr {1.0 / $period}]
    for {set k [expr {max(1, int(ceil($f1 / $base * (1 - 1e-9))))}]} \
            {$k * $base <= $f2 * (1 + 1e-9)} {incr k} {
        lappend out [expr {$k * $base}]
    }
    return $out
}

# Nulls of |Hperiod|: those of |H| and the multiples of the clock, in order
proc alvos::jtf::period_nulls {td tclk f1 f2} {
    set all [lsort -real [concat [nulls $td $f1 $f2] [nulls $tclk $f1 $f2]]]
    set out {}
    foreach f $all {
        if {[llength $out] && abs($f - [lindex $out end]) <= 1e-9 * $f} continue
        lappend out $f
    }
    return $out
}

# ---------------------------------------------------------------- inputs

# Engineering value of option KEY, positive
proc alvos::jtf::positive {key text noun} {
    if {[catch {alvos::units::si $text} value]} {
        alvos::err::raise 1601 "$key '$text' is not a $noun; write a number with an\
            engineering suffix (f p n u m k M G T: 5n, 333M)"
    }
    if {$value <= 0} {
        alvos::err::raise 1601 "$key '$text' is not above zero; give a positive $noun"
    }
    return $value
}

# Formula inputs of O, checked -> dict td h0 tclk f1 f2 points
proc alvos::jtf::inputs {o} {
    foreach key {-delay -h0 -clk -f} {
        if {[dict get $o $key] eq ""} {
            alvos::err::raise 1601 "jtf needs $key; give -delay 5n -h0 4.5p/mV -clk 333M -f\
                {1M 1G}, or -check for the ripple runs"
        }
    }
    set td [positive -delay [dict get $o -delay] "path delay"]
    if {[catch {alvos::units::sens [dict get $o -h0]} h0]} {
        alvos::err::raise 1601 "-h0 '[dict get $o -h0]' is not a supply sensitivity; write\
            ps per mV as 4.5p/mV"
    }
    if {$h0 <= 0} {
        alvos::err::raise 1601 "-h0 '[dict get $o -h0]' is not above zero; give the size of\
            the DC sensitivity"
    }
    set clk [positive -clk [dict get $o -clk] "clock frequency"]
    # A quoted braced list ("{1M 1G}") comes as one word
    set range [dict get $o -f]
    if {[string is list $range] && [llength $range] == 1} { set range [lindex $range 0] }
    if {![string is list $range] || [llength $range] != 2} {
        alvos::err::raise 1601 "-f '$range' is not two frequencies; give the range as {1M 1G}"
    }
    set f1 [positive -f [lindex $range 0] frequency]
    set f2 [positive -f [lindex $range 1] frequency]
    if {$f2 <= $f1} {
        alvos::err::raise 1601 "-f {$range} does not rise; give the lower frequency first"
    }
    set points [dict get $o -points]
    if {![regexp {^[0-9]+$} $points] || $points < 2 || $points > 100000} {
        alvos::err::raise 1601 "-points '$points' is no count from 2 to 100000"
    }
    return [dict create td $td h0 $h0 tclk [expr {1.0 / $clk}] f1 $f1 f2 $f2 \
        points [scan $points %d]]
}

# ---------------------------------------------------------------- table

proc alvos::jtf::Mhz {f} { format %g [format %.6g [expr {$f * 1e-6}]] }
proc alvos::jtf::Ps {x} { format %.3f [expr {$x * 1e12}] }
proc alvos::jtf::Mv {x} { format %.4f [alvos::sens::ps_per_mv $x] }
proc alvos::jtf::Pct {x} { format %+.2f%% [expr {100 * $x}] }

# Rows of the formula table: {f H Hperiod}
proc alvos::jtf::rows {in} {
    set out {}
    foreach f [grid [dict get $in f1] [dict get $in f2] [dict get $in points]] {
        lappend out [list $f [h [dict get $in h0] [dict get $in td] $f] \
            [hperiod [dict get $in h0] [dict get $in td] [dict get $in tclk] $f]]
    }
    return $out
}

# Text of the formula table and its nulls
proc alvos::jtf::text {in} {
    set td [dict get $in td]
    set tclk [dict get $in tclk]
    set lines [list [list f_MHz |H|_ps/mV |Hperiod|_ps/mV]]
    foreach r [rows $in] {
        lassign $r f hv pv
        lappend lines [list [format %.6g [expr {$f * 1e-6}]] [Mv $hv] [Mv $pv]]
    }
    set out [list "jtf: td [format %g [expr {$td * 1e9}]] ns, H0 [Mv [dict get $in h0]]\
        ps/mV, clock [Mhz [expr {1.0 / $tclk}]] MHz (Tclk [format %.4f [expr {$tclk * 1e9}]]\
        ns), [dict get $in points] frequencies from [Mhz [dict get $in f1]] to\
        [Mhz [dict get $in f2]] MHz" [alvos::report::columns $lines]]
    foreach {what list} [list |H| [nulls $td [dict get $in f1] [dict get $in f2]] \
            |Hperiod| [period_nulls $td $tclk [dict get $in f1] [dict get $in f2]]] {
        lappend out "nulls of $what: [expr {[llength $list]
            ? "[join [lmap f $list { Mhz $f }] {, }] MHz" : "none in the range"}]"
    }
    return [join $out \n]
}

# ---------------------------------------------------------------- fit

# Sinusoid at F through samples: y = A sin(2 pi f t) + B cos(2 pi f t) + C
# -> dict amplitude offset gram
proc alvos::jtf::fit {times values f} {
    variable pi
    variable least_edges
    variable gram_limit
    set n [llength $times]
    if {$n != [llength $values]} {
        alvos::err::raise 1602 "fit: [llength $times] times and [llength $values] values;\
            give one value a time"
    }
    foreach x [concat $times $values [list $f]] {
        if {![alvos::units::finite $x]} {
            alvos::err::raise 1602 "fit: '$x' is not a number"
        }
    }
    if {$n < $least_edges} {
        alvos::err::raise 1602 "fit: $n edges, fewer than $least_edges; launch more edges"
    }
    set span [expr {([lindex $times end] - [lindex $times 0]) * $f}]
    if {$span < 1} {
        alvos::err::raise 1602 "fit: the edges span [format %.3f $span] of a ripple\
            period, less than one; launch more edges or raise the frequency"
    }

    # Normal equations
    set g [lrepeat 3 [lrepeat 3 0.0]]
    set r [lrepeat 3 0.0]
    foreach t $times y $values {
        set x [list [expr {sin(2 * $pi * $f * $t)}] [expr {cos(2 * $pi * $f * $t)}] 1.0]
        for {set i 0} {$i < 3} {incr i} {
            lset r $i [expr {[lindex $r $i] + [lindex $x $i] * $y}]
            for {set j 0} {$j < 3} {incr j} {
                lset g $i $j [expr {[lindex $g $i $j] + [lindex $x $i] * [lindex $x $j]}]
            }
        }
    }

    # Conditioning
    # Spread evenly, the columns give a Gram matrix of n diag(1/2, 1/2, 1), whose
    # determinant n^3 / 4 scales it to 1.
    set det [Det3 $g]
    set gram [expr {4 * $det / double($n) ** 3}]
    if {$gram < $gram_limit} {
        set step [expr {$f * ([lindex $times end] - [lindex $times 0]) / ($n - 1)}]
        set frac [expr {$step - floor($step)}]
        set case [expr {min($frac, 1 - $frac) < 0.25
            ? "every launch sees one ripple phase (f Tclk = [format %.4f $step], near an\
                integer)"
            : "the launches see alternate ripple phases (f Tclk = [format %.4f $step], near\
                k + 1/2)"}]
        alvos::err::raise 1602 "fit refused at [Mhz $f] MHz: $case, so the sinusoid is not\
            determined (Gram determinant [format %.3g $gram], under $gram_limit); judge the\
            peak-to-peak displacement instead"
    }

    # Cramer's rule
    set coef {}
    for {set i 0} {$i < 3} {incr i} {
        set m $g
        for {set j 0} {$j < 3} {incr j} { lset m $j $i [lindex $r $j] }
        lappend coef [expr {[Det3 $m] / $det}]
    }
    lassign $coef a b c
    return [dict create amplitude [expr {hypot($a, $b)}] offset $c gram $gram]
}

proc alvos::jtf::Det3 {m} {
    lassign $m r0 r1 r2
    lassign $r0 a b c
    lassign $r1 d e f
    lassign $r2 g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g)
        + $c * ($d * $h - $e * $g)}]
}

# Peak-to-peak of at least the fit's least count of values
proc alvos::jtf::peak_to_peak {values} {
    variable least_edges
    if {[llength $values] < $least_edges} {
        alvos::err::raise 1602 "peak-to-peak: [llength $values] edges, fewer than\
            $least_edges; launch more edges"
    }
    foreach x $values {
        if {![alvos::units::finite $x]} {
            alvos::err::raise 1602 "peak-to-peak: '$x' is not a number"
        }
    }
    set sorted [lsort -real $values]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

# ---------------------------------------------------------------- decks

# Nets of stage K of a one-input, one-output cell
proc alvos::jtf::ports {kitcell k} {
    set in [lindex [dict get $kitcell inputs] 0]
    set out [lindex [dict keys [dict get $kitcell outputs]] 0]
    return [join [lmap p [alvos::kit::ports [dict get $kitcell name]] {
        expr {$p eq $in ? "n$k" : $p eq $out ? "n[expr {$k + 1}]" : $p}
    }] " "]
}

# Cell of a chain: one input, one output, inverting or not
proc alvos::jtf::chain_cell {name} {
    set kitcell [alvos::kit::cell $name]
    if {[llength [dict get $kitcell inputs]] != 1
            || [dict size [dict get $kitcell outputs]] != 1} {
        alvos::err::raise 1603 "$name has [llength [dict get $kitcell inputs]] inputs and\
            [dict size [dict get $kitcell outputs]] outputs; a ripple chain takes a cell of\
            one input and one output"
    }
    set senses [lsort -unique [lmap as [alvos::sweep::arc_states $kitcell] {
        dict get $as sense }]]
    if {$senses ni {negative_unate positive_unate}} {
        alvos::err::raise 1603 "$name is $senses; a ripple chain takes an inverter or a\
            buffer"
    }
    return [dict merge $kitcell [dict create inverting \
        [expr {$senses eq "negative_unate"}]]]
}

# Ripple deck: RUNS {label vdd ripple freq edges tstop} on STAGES path stages
proc alvos::jtf::deck {kitcell corner h stages what runs} {
    variable load
    variable first
    variable ramp
    variable clock
    variable step_max
    set tclk [expr {1.0 / $clock}]
    set v0 [dict get $corner vdd]
    set out n[expr {$stages + 1}]
    set lines ""
    for {set k 0} {$k <= $stages + 1} {incr k} {
        append lines [alvos::deck::fill ripple.sp stage [dict create K $k \
            PORTS [ports $kitcell $k] CELL [dict get $kitcell name] NODE n[expr {$k + 1}] \
            LOAD [alvos::units::fmt $load]]]
    }
    set vth [alvos::units::fmt [expr {[dict get $h output_threshold_pct_rise] * $v0}]]
    set body ""
    set s 0
    foreach run $runs {
        lassign $run label vdd ripple freq edges tstop
        incr s
        set letter [string index abcdefghij [expr {$s - 1}]]
        set meas ""
        for {set e 1} {$e <= $edges} {incr e} {
            append meas [alvos::deck::fill ripple.sp edge [dict create R $letter E $e \
                VTH $vth OUT $out]]
        }
        append body [alvos::deck::fill ripple.sp run [dict create S $s LABEL $label \
            VDD [alvos::units::fmt $vdd] RIPPLE [alvos::units::fmt $ripple] \
            FREQ [alvos::units::fmt $freq] TSTOP [alvos::units::fmt $tstop] \
            TMAX [alvos::units::fmt $step_max] EDGES [string trimright $meas \n]]]
    }
    set high [expr {$tclk / 2 - $ramp}]
    lassign [expr {[dict get $kitcell inverting] ? [list $v0 0] : [list 0 $v0]}] from to
    return [alvos::deck::fill ripple.sp deck [dict create \
        STAGES $stages CELL [dict get $kitcell name] LOAD [alvos::units::fmt $load] \
        CORNER [dict get $corner name] WHAT $what HASHES [alvos::deck::header] \
        PROCESS mos_[dict get $corner process] TEMP [dict get $corner temp] \
        VDD [alvos::units::fmt $v0] CLOCK_FROM [alvos::units::fmt $from] \
        CLOCK_TO [alvos::units::fmt $to] FIRST [alvos::units::fmt $first] \
        RAMP [alvos::units::fmt $ramp] HIGH [alvos::units::fmt $high] \
        TCLK [alvos::units::fmt $tclk] STAGE_LINES [string trimright $lines \n] \
        OUT $out RUNS [string trimright $body \n]]]
}

# Stop time after EDGES launches through a path of about TD
proc alvos::jtf::stop_time {edges td} {
    variable first
    variable clock
    return [expr {$first + ($edges - 1) / $clock + 2 * $td + 1e-9}]
}

# Launch and output times of run S in measure dict M: {launches outputs}
proc alvos::jtf::times {m s edges what} {
    if {[dict get $m #status] != 0} {
        alvos::err::raise 1604 "ripple run $what: [dict get $m #message]; read ngspice's line"
    }
    if {[dict exists $m #fail_$s]} {
        alvos::err::raise 1604 "ripple run $what: [dict get $m #fail_$s]; read ngspice's line"
    }
    if {![dict exists $m e1_$s]} {
        alvos::err::raise 1604 "ripple run $what printed no e1_$s, so the deck stopped\
            early: [dict get $m #message]"
    }
    set letter [string index abcdefghij [expr {$s - 1}]]
    set launches {}
    set outputs {}
    for {set e 1} {$e <= $edges} {incr e} {
        foreach {key list} {l launches o outputs} {
            set name $key${letter}_$e
            if {![dict exists $m $name]} {
                alvos::err::raise 1604 "ripple run $what has no crossing $name (edge $e),\
                    so the chain did not pass every launch; check the cell and the corner"
            }
            lappend $list [dict get $m $name]
        }
    }
    return [list $launches $outputs]
}

# ---------------------------------------------------------------- calibration

# Stage delay and stage H0 of CELL from a short chain, per stage of the rising launch
proc alvos::jtf::calibrate {kitcell corner h results id} {
    variable calibration_stages
    set m [dict get $results $id]
    set delays {}
    foreach s {1 2 3} {
        lassign [times $m $s 2 "calibration of [dict get $kitcell name]"] l o
        lappend delays [expr {[lindex $o 1] - [lindex $l 1]}]
    }
    return [Stage $delays $corner $calibration_stages]
}

# Delay and H0 at V0 from the delays at V0 - dv, V0, V0 + dv, over STAGES
proc alvos::jtf::Stage {delays corner stages} {
    variable dv
    lassign $delays low mid high
    set v0 [dict get $corner vdd]
    set h0 [alvos::sens::central [expr {$v0 - $dv}] $low $v0 $mid [expr {$v0 + $dv}] $high]
    return [dict create delay [expr {$mid / $stages}] h0 [expr {$h0 / $stages}]]
}

# Three supplies without ripple, short: two launches each
proc alvos::jtf::calibration_runs {corner td} {
    variable dv
    set v0 [dict get $corner vdd]
    set stop [stop_time 2 $td]
    return [list [list "V0 - dv, no ripple" [expr {$v0 - $dv}] 0 1e6 2 $stop] \
        [list "V0, no ripple" $v0 0 1e6 2 $stop] \
        [list "V0 + dv, no ripple" [expr {$v0 + $dv}] 0 1e6 2 $stop]]
}

# Path stages for a delay TARGET from the stage delay, even for an inverter
proc alvos::jtf::stage_count {target stage inverting} {
    if {$inverting} { return [expr {max(2, 2 * round($target / (2 * $stage)))}] }
    return [expr {max(1, round($target / $stage))}]
}

# ---------------------------------------------------------------- check

# Ripple frequency of run {KIND X} on a chain of target TD
proc alvos::jtf::frequency {kind x td} {
    variable clock
    return [expr {$kind in {flank period_null} ? $x * $clock : $x / $td}]
}

# Launches of every deck of a chain
proc alvos::jtf::edge_count {} {
    variable settle
    variable fitted
    return [expr {$settle + 1 + $fitted}]
}

# Runs of the chain's nominal deck: V0 with every launch, V0 - dv and V0 + dv to the
# first fitted launch
proc alvos::jtf::nominal_runs {corner td} {
    variable dv
    variable settle
    set v0 [dict get $corner vdd]
    set edges [edge_count]
    set short [expr {$settle + 2}]
    return [list [list "V0, no ripple" $v0 0 1e6 $edges [stop_time $edges $td]] \
        [list "V0 - dv, no ripple" [expr {$v0 - $dv}] 0 1e6 $short [stop_time $short $td]] \
        [list "V0 + dv, no ripple" [expr {$v0 + $dv}] 0 1e6 $short [stop_time $short $td]]]
}

# Ripple run of the chain at F
proc alvos::jtf::ripple_run {corner td f} {
    variable amplitude
    set edges [edge_count]
    return [list [list "V0 + [format %g [expr {$amplitude * 1e3}]] mV at [Mhz $f] MHz" \
        [dict get $corner vdd] $amplitude $f $edges [stop_time $edges $td]]]
}

# Edge and period displacements of a ripple run against the ripple-free one
# -> dict times edge period, over the fitted launches
proc alvos::jtf::displacements {reference rippled} {
    variable settle
    lassign $reference l0 o0
    lassign $rippled l1 o1
    set times {}
    set edge {}
    set period {}
    set before ""
    for {set e $settle} {$e < [llength $l0]} {incr e} {
        set d [expr {([lindex $o1 $e] - [lindex $l1 $e]) - ([lindex $o0 $e] - [lindex $l0 $e])}]
        if {$before ne ""} {
            lappend times [lindex $l0 $e]
            lappend edge $d
            lappend period [expr {$d - $before}]
        }
        set before $d
    }
    return [dict create times $times edge $edge period $period]
}

# Verdict of one ripple run -> row dict
proc alvos::jtf::judge {chain kind f figures disp} {
    variable amplitude
    variable bar
    variable null_bar
    variable clock
    set tclk [expr {1.0 / $clock}]
    set h0 [dict get $figures h0]
    set td [dict get $figures td]
    set row [dict create chain $chain kind $kind f $f f_td [expr {$f * $td}] \
        f_tclk [expr {$f * $tclk}] h_a [expr {[h $h0 $td $f] * $amplitude}] \
        hperiod_a [expr {[hperiod $h0 $td $tclk $f] * $amplitude}] \
        edge "" period "" edge_ratio "" period_ratio "" verdict ""]
    set scale [expr {$h0 * $amplitude}]
    if {$kind eq "period_null"} {
        # Every launch sees one ripple phase here, so no sinusoid can be fitted.
        set pp [peak_to_peak [dict get $disp period]]
        dict set row period $pp
        dict set row period_ratio [expr {$pp / (2 * $scale)}]
        dict set row verdict [expr {$pp < $null_bar * 2 * $scale ? "pass" : "FAIL"}]
        return $row
    }
    set e [dict get [fit [dict get $disp times] [dict get $disp edge] $f] amplitude]
    set p [dict get [fit [dict get $disp times] [dict get $disp period] $f] amplitude]
    dict set row edge $e
    dict set row period $p
    if {$kind eq "edge_null"} {
        dict set row edge_ratio [expr {$e / $scale}]
        dict set row period_ratio [expr {$p / (2 * $scale)}]
        dict set row verdict [expr {$e < $null_bar * $scale && $p < $null_bar * 2 * $scale
            ? "pass" : "FAIL"}]
        return $row
    }
    set re [expr {$e / [dict get $row h_a]}]
    set rp [expr {$p / [dict get $row hperiod_a]}]
    dict set row edge_ratio $re
    dict set row period_ratio $rp
    if {$kind eq "finding"} {
        dict set row verdict finding
    } else {
        dict set row verdict [expr {abs($re - 1) <= $bar && abs($rp - 1) <= $bar
            ? "pass" : "FAIL"}]
    }
    return $row
}

# The ripple check at CORNER -> dict chains {NAME figures} rows {row..} cpu S
proc alvos::jtf::check {args} {
    variable chains
    variable calibration_stages
    variable calibration_td
    variable td_tolerance
    variable settle
    set o [alvos::args::parse 1601 check $args {-corner typ_1p20V_25C -jobs 1 -build build \
        -progress {}}]
    set corner [alvos::kit::corner [dict get $o -corner]]
    set h [alvos::kit::header $corner]
    set cname [dict get $corner name]
    set build [dict get $o -build]
    set jobs [dict get $o -jobs]
    set progress [dict get $o -progress]

    # Calibration, one short chain a cell
    set cells [lsort -unique [lmap {name c} $chains { dict get $c cell }]]
    set tasks {}
    set kitcells [dict create]
    foreach cell $cells {
        set kitcell [chain_cell $cell]
        dict set kitcells $cell $kitcell
        lappend tasks [list [list $cell $cname ripple calibration] \
            [deck $kitcell $corner $h $calibration_stages "calibration" \
            [calibration_runs $corner $calibration_td]]]
    }
    set results [alvos::sweep::run $build $tasks $jobs $progress]
    set cpu [Cpu $results]
    set stage [dict create]
    foreach cell $cells {
        dict set stage $cell [calibrate [dict get $kitcells $cell] $corner $h $results \
            [list $cell $cname ripple calibration]]
    }

    # Chain decks: the nominal one and one a ripple frequency
    set tasks {}
    set plan [dict create]
    dict for {name c} $chains {
        set cell [dict get $c cell]
        set kitcell [dict get $kitcells $cell]
        set target [dict get $c td]
        set n [stage_count $target [dict get $stage $cell delay] [dict get $kitcell inverting]]
        set td_est [expr {$n * [dict get $stage $cell delay]}]
        set id [list $cell $cname ripple $name nominal]
        lappend tasks [list $id [deck $kitcell $corner $h $n "$name chain without ripple" \
            [nominal_runs $corner $td_est]]]
        set runs {}
        foreach r [dict get $c runs] {
            lassign $r kind x
            set f [frequency $kind $x $target]
            set rid [list $cell $cname ripple $name [Mhz $f]MHz]
            lappend tasks [list $rid [deck $kitcell $corner $h $n "$name chain, $kind" \
                [ripple_run $corner $td_est $f]]]
            lappend runs [list $kind $x $f $rid]
        }
        dict set plan $name [dict create stages $n id $id runs $runs]
    }
    set results [alvos::sweep::run $build $tasks $jobs $progress]
    set more [Cpu $results]
    set cpu [expr {$cpu eq "" || $more eq "" ? "" : $cpu + $more}]

    # Figures of each chain and its runs
    set edges [edge_count]
    set out_chains [dict create]
    set rows {}
    dict for {name c} $chains {
        set p [dict get $plan $name]
        set n [dict get $p stages]
        set m [dict get $results [dict get $p id]]
        set what "$name chain of $n stages of [dict get $c cell]"
        set reference [times $m 1 $edges $what]
        lassign [times $m 2 [expr {$settle + 2}] $what] ll lo
        lassign [times $m 3 [expr {$settle + 2}] $what] hl ho
        lassign $reference rl ro
        set e [expr {$settle + 1}]
        set delays [list [expr {[lindex $lo $e] - [lindex $ll $e]}] \
            [expr {[lindex $ro $e] - [lindex $rl $e]}] \
            [expr {[lindex $ho $e] - [lindex $hl $e]}]]
        set figures [Stage $delays $corner 1]
        set figures [dict create cell [dict get $c cell] stages $n \
            td [dict get $figures delay] h0 [dict get $figures h0] target [dict get $c td] \
            stage_delay [dict get $stage [dict get $c cell] delay] \
            stage_h0 [dict get $stage [dict get $c cell] h0]]
        if {[dict exists $c td_judged]} {
            set off [expr {[dict get $figures td] / [dict get $c td] - 1}]
            dict set figures td_verdict [expr {abs($off) <= $td_tolerance ? "pass" : "FAIL"}]
        }
        dict set out_chains $name $figures
        foreach r [dict get $p runs] {
            lassign $r kind x f rid
            set rippled [times [dict get $results $rid] 1 $edges "$what at [Mhz $f] MHz"]
            lappend rows [judge $name $kind $f $figures [displacements $reference $rippled]]
        }
    }
    return [dict create corner $cname chains $out_chains rows $rows cpu $cpu]
}

# CPU seconds of run results; "" when an older cache entry lacks them
proc alvos::jtf::Cpu {results} {
    set sum 0.0
    dict for {id d} $results {
        if {![dict exists $d #cpu] || [dict get $d #cpu] eq ""} { return "" }
        set sum [expr {$sum + [dict get $d #cpu]}]
    }
    return $sum
}

# Gated rows and chains that missed -> list of texts
proc alvos::jtf::misses {result} {
    set out {}
    dict for {name c} [dict get $result chains] {
        if {[dict exists $c td_verdict] && [dict get $c td_verdict] ne "pass"} {
            lappend out "$name chain: td [Ns [dict get $c td]] ns is not within\
                [expr {round(100 * $alvos::jtf::td_tolerance)}]% of\
                [Ns [dict get $c target]] ns"
        }
    }
    foreach r [dict get $result rows] {
        if {[dict get $r verdict] eq "FAIL"} {
            lappend out "[dict get $r chain] chain, [dict get $r kind] at\
                [Mhz [dict get $r f]] MHz: [Ratio [dict get $r edge_ratio]] (edge),\
                [Ratio [dict get $r period_ratio]] (period)"
        }
    }
    return $out
}

# ---------------------------------------------------------------- check report

proc alvos::jtf::Ns {x} { format %.4f [expr {$x * 1e9}] }
# Blank figures as a dash
# if, not expr: expr would read the formatted text back as a number and drop its zeros.
proc alvos::jtf::Ratio {x} { if {$x eq ""} { return - }; format %.4f $x }
proc alvos::jtf::PsOr {x} { if {$x eq ""} { return - }; Ps $x }

# Columns of the chain table
proc alvos::jtf::chain_columns {result} {
    variable load
    set lines [list {chain cell load_fF stages td_ns target_ns H0_ps/mV stage_ps
        stage_H0_ps/mV N*stage/td N*stage_H0/H0}]
    dict for {name c} [dict get $result chains] {
        set n [dict get $c stages]
        lappend lines [list $name [dict get $c cell] [format %g [expr {$load * 1e15}]] $n \
            [Ns [dict get $c td]] [Ns [dict get $c target]] [Mv [dict get $c h0]] \
            [Ps [dict get $c stage_delay]] [Mv [dict get $c stage_h0]] \
            [format %.4f [expr {$n * [dict get $c stage_delay] / [dict get $c td]}]] \
            [format %.4f [expr {$n * [dict get $c stage_h0] / [dict get $c h0]}]]]
    }
    return $lines
}

# Columns of the run table
# Against the formula a lobe or flank run gives measured over a |H| and a |Hperiod|, a
# null its figure over H0 a and 2 H0 a.
proc alvos::jtf::run_columns {result} {
    set lines [list {chain run f_MHz f_td f_Tclk edge_ps a_H_ps edge_ratio period_ps
        a_Hperiod_ps period_ratio verdict}]
    foreach r [dict get $result rows] {
        set kind [dict get $r kind]
        lappend lines [list [dict get $r chain] \
            [expr {$kind eq "period_null" ? "period_null (peak-to-peak)" : $kind}] \
            [Mhz [dict get $r f]] [format %.4f [dict get $r f_td]] \
            [format %.4f [dict get $r f_tclk]] [PsOr [dict get $r edge]] \
            [Ps [dict get $r h_a]] [Ratio [dict get $r edge_ratio]] \
            [PsOr [dict get $r period]] [Ps [dict get $r hperiod_a]] \
            [Ratio [dict get $r period_ratio]] [dict get $r verdict]]
    }
    return $lines
}

# Rules of the check, as sentences
proc alvos::jtf::rules {} {
    variable amplitude
    variable dv
    variable settle
    variable fitted
    variable clock
    variable step_max
    variable bar
    variable null_bar
    variable td_tolerance
    return [list "Each chain is clocked at [Mhz $clock] MHz, and a launch is a rise of the\
        first path node. The supply is V0 + a sin(2 pi f t) with a =\
        [format %g [expr {$amplitude * 1e3}]] mV. After $settle settling launches and one\
        more, [expr {$fitted}] launches are fitted with a sinusoid at f and an offset. H0 is\
        the three-point central difference at V0 - [format %g [expr {$dv * 1e3}]] mV, V0\
        and V0 + [format %g [expr {$dv * 1e3}]] mV of the first fitted launch in the\
        chain's deck without ripple, and td is its delay at V0. The largest step is\
        [format %g [expr {$step_max * 1e12}]] ps." \
        "A lobe or flank run passes when both measured amplitudes lie within\
        [expr {round(100 * $bar)}]% of a |H| and a |Hperiod|. At the null of |H| (edge_null)\
        the ratios are the fitted amplitudes over H0 a and 2 H0 a, and both must be under\
        $null_bar. At the null of |Hperiod| (f Tclk = 1) every launch sees one ripple\
        phase, so no sinusoid is fitted: the peak-to-peak period displacement over\
        $fitted launches, over 2 H0 a, must be under $null_bar. The documented chain's td\
        must lie within [expr {round(100 * $td_tolerance)}]% of 5 ns. The delay-cell chain\
        is a finding and is not judged."]
}

# Terminal text of a check result
proc alvos::jtf::check_text {result} {
    set out [list "jtf -check at [dict get $result corner]" \
        [alvos::report::columns [chain_columns $result]] "" \
        [alvos::report::columns [run_columns $result]]]
    set m [misses $result]
    lappend out "" [expr {[llength $m] ? "[llength $m] checks missed" : "every check passed"}]
    return [join $out \n]
}

# Markdown report of a check result
proc alvos::jtf::check_report {result run} {
    set out [list "# Ripple check of the jitter transfer functions" ""]
    lappend out "Made by $run. Each chain runs in ngspice (templates/ripple.sp) at\
        [dict get $result corner], once without ripple and once a ripple frequency, and\
        its edge and period displacements are set against |H(f)| = H0 |sinc(pi f td)| and\
        |Hperiod(f)| = 2 H0 |sinc(pi f td)| |sin(pi f Tclk)| (PSIJ correlation paper,\
        section II, eq. (2) and (4))." ""
    lappend out "## 1. Method" "" {*}[join [lmap s [rules] { list $s "" }]]
    lappend out "## 2. Chains" "" "The table gives each chain's stages, td and H0, and\
        the calibration of its cell: the delay and H0 a stage of a short chain of the same\
        stages, in a deck of its own, times the stage count against the chain's own." ""
    lappend out [alvos::report::markdown [chain_columns $result] 2] ""
    lappend out "## 3. Runs" "" "The table gives each ripple run against the formulas." ""
    lappend out [alvos::report::markdown [run_columns $result] 2] ""
    set m [misses $result]
    lappend out "## 4. Verdict" "" [expr {[llength $m]
        ? "[llength $m] checks missed: [join $m {; }]."
        : "Every judged run passed."}] ""
    return [join $out \n]
}

# ---------------------------------------------------------------- command

# alvos jtf: O holds the options, ARGV the words as given
proc alvos::jtf::command {o argv} {
    if {![dict get $o -check]} {
        foreach key {-report -corner} {
            if {[dict get $o $key] ne ""} {
                alvos::err::raise 1601 "$key belongs to jtf -check; leave it out of the\
                    formula table"
            }
        }
        puts [text [inputs $o]]
        return 0
    }
    foreach key {-delay -h0 -clk -f} {
        if {[dict get $o $key] ne ""} {
            alvos::err::raise 1601 "jtf -check runs its own chains and takes no $key; give\
                it without the formula's options"
        }
    }
    set report [dict get $o -report]
    if {$report ne ""} {
        alvos::files::check_out $report 1606 -report "a report file" reports/jtf.md
    }
    set corner [expr {[dict get $o -corner] eq "" ? "typ_1p20V_25C" : [dict get $o -corner]}]
    set started [clock seconds]
    set result [check -corner $corner -jobs [dict get $o -jobs] -build [dict get $o -build] \
        -progress puts]
    puts [check_text $result]
    if {$report ne ""} {
        set cpu [dict get $result cpu]
        set run "`alvos jtf [alvos::files::command_line $argv]` at [clock format $started \
            -format {%Y-%m-%d %H:%M} -gmt 1] UTC, [dict get $alvos::sweep::tally run] decks\
            run and [dict get $alvos::sweep::tally cached] found in the cache,\
            [expr {$cpu eq "" ? "CPU time not recorded" : "[format %.0f $cpu] ngspice CPU\
            seconds"}]"
        alvos::files::write $report [check_report $result $run] 1606 "jtf report"
        puts "wrote $report"
    }
    set m [misses $result]
    foreach line $m { puts stderr "ALVOS-1605: jtf check missed: $line" }
    return [expr {[llength $m] ? 1 : 0}]
}
