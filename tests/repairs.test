# ------------------------------------------------------------------------------
# repairs.test: bad inputs and faults found by the probes
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set fake [file join $::test_dir cases fake-ngspice]
set crash [file join $::test_dir cases crash-ngspice]

# Runs SCRIPT in a child tclsh with the alvos package and PATH led by DIR, ended after
# 120 s; -> {exit code, output}. A hang ends as exit 124 from timeout.
proc child {dir script} {
    set file [write_text [file join [work_dir child] run.tcl] \
        "lappend auto_path [list [file join $::alvos_root tcl]]\npackage require alvos\n$script\n"]
    set rc [catch {exec env PATH=$dir:$::env(PATH) timeout 120 \
        [info nameofexecutable] $file 2>@1} out opts]
    set code [expr {$rc ? [lindex [dict get $opts -errorcode] end] : 0}]
    return [list $code $out]
}

# Decks run by the fake ngspice (one line a run in the count file)
proc fake_runs {count} {
    expr {[file exists $count] ? [llength [read_lines $count]] : 0}
}

# Dispatch of ARGV with the fake ngspice first on PATH, in MODE at every corner or at
# CORNER alone; -> {error number or "no error", message, decks the fake ran}
proc fake_dispatch {dir mode argv {corner ""}} {
    set ::env(ALVOS_FAKE_COUNT) [file join $dir count]
    set ::env(ALVOS_FAKE_MODE) $mode
    if {$corner ne ""} { set ::env(ALVOS_FAKE_CORNER) $corner }
    set saved $::env(PATH)
    set ::env(PATH) $::fake:$saved
    try {
        set r [err_result { alvos::cli::Dispatch $argv }]
    } finally {
        set ::env(PATH) $saved
        unset -nocomplain ::env(ALVOS_FAKE_COUNT) ::env(ALVOS_FAKE_MODE) \
            ::env(ALVOS_FAKE_CORNER)
    }
    return [list {*}$r [fake_runs [file join $dir count]]]
}

# ./alvos ARGS with stdout and stderr in files; -> {exit code, stdout, stderr}
proc alvos_files {args} {
    set d [work_dir alvos-files]
    set rc [catch {exec [info nameofexecutable] [file join $::alvos_root alvos] {*}$args \
        > [file join $d out] 2> [file join $d err]} msg opts]
    set code [expr {$rc ? [lindex [dict get $opts -errorcode] end] : 0}]
    return [list $code [read_text [file join $d out]] [read_text [file join $d err]]]
}

# ---------------------------------------------------------------- 1 a pool that hangs

# The fake leaves a folder where the next deck.sp must go; with one worker the second
# deck is written from inside the event loop.
test repairs-pool-error-ends-run {a deck that cannot be written ends the run with 601 naming it} -body {
    set d [work_dir pool]
    lassign [child $::fake [string map [list @B@ $d] {
        set env(ALVOS_FAKE_MODE) breakdeck
        set env(ALVOS_FAKE_COUNT) @B@/count
        set tasks [list [list a "* one\n"] [list b "* two\n"] [list c "* three\n"]]
        if {[catch {alvos::ngspice::run_all @B@/build $tasks 1 {apply {args {}}}} msg]} {
            puts "error: $::errorCode"
            puts $msg
        }
    }]] code out
    list $code [string match "error: ALVOS 601\nALVOS-601: cannot write deck */deck.sp: *" $out]
} -result {0 1}

# ---------------------------------------------------------------- 2 a crash and a good library

# inv_1 and buf_1 run in ngspice; every deck of nand2_1 exits 3.
test repairs-crash-keeps-library {a cell whose runs crashed stops write-lib; the earlier file stays} -body {
    set d [work_dir crash]
    set out [write_text [file join $d alvos_typ_1p20V_25C.lib] "good library\n"]
    set ::env(ALVOS_CRASH_CELL) sg13g2_nand2_1
    set saved $::env(PATH)
    set ::env(PATH) $::crash:$saved
    try {
        set r [err_result { alvos::cli::Dispatch [list write-lib -cells sg13g2_nand2_1 \
            -jobs 2 -build [file join $d b] -out $out] }]
    } finally {
        set ::env(PATH) $saved
        unset ::env(ALVOS_CRASH_CELL)
    }
    lassign $r code msg
    list $code [string match "*points failed (sg13g2_nand2_1)*the first: sg13g2_nand2_1 *ngspice exited 3: Error: crash planted for sg13g2_nand2_1*" $msg] \
        [read_text $out]
} -result {808 1 {good library
}}

# ---------------------------------------------------------------- 3 a changed cache value

test repairs-cache-value-changed {a cached measure.tsv changed after the run is refused with 904} -body {
    set b [work_dir cache]
    set text "* a deck\n"
    alvos::sweep::store $b $text "d1_0 = 1.805e-11\n" 0 0.5
    set dir [alvos::sweep::cache_dir $b [alvos::deck::hash $text]]
    set f [file join $dir measure.tsv]
    write_text $f [string map {1.805e-11 9.805e-11} [read_text $f]]
    lassign [err_result { alvos::sweep::cached $b $text }] code msg
    list $code [string match "*cache entry $dir: measure.tsv does not match*delete the folder $dir*" $msg]
} -result {904 1}

test repairs-cache-value-kept {an entry as stored reads back} -body {
    set b [work_dir cache-ok]
    set text "* a deck\n"
    alvos::sweep::store $b $text "d1_0 = 1.805e-11\n" 0 0.5
    dict get [alvos::sweep::cached $b $text] d1_0
} -result 1.805e-11

test repairs-cache-older-entry {an entry whose done holds no hash is refused} -body {
    set b [work_dir cache-old]
    set text "* a deck\n"
    alvos::sweep::store $b $text "d1_0 = 1.805e-11\n" 0 0.5
    write_text [file join [alvos::sweep::cache_dir $b [alvos::deck::hash $text]] done] ""
    err_code { alvos::sweep::cached $b $text }
} -result 904

# ---------------------------------------------------------------- 4 nan and inf

test repairs-temp-nan {-temp nan is refused with 404} -body {
    list [err_code { alvos::kit::corner_set typ_1p20V_25C nan }] \
        [err_code { alvos::kit::corner_set typ_1p20V_25C inf }]
} -result {404 404}

test repairs-vdd-nan {write-lib -vdd nan and inf are refused} -body {
    set o [alvos::cli::options write-lib {-vdd nan} {-vdd "" -corner "" -corners "" -temp {}}]
    set i [alvos::cli::options write-lib {-vdd inf} {-vdd "" -corner "" -corners "" -temp {}}]
    list [err_code { alvos::cli::WriteCorners $o {-vdd nan} }] \
        [err_code { alvos::cli::WriteCorners $i {-vdd inf} }] \
        [err_code { alvos::kit::make tt nan 25 }]
} -result {1002 1002 404}

test repairs-hist-nan {a reference csv holding nan or inf is refused with 1102} -body {
    set d [work_dir hist]
    lmap v {nan inf -inf} {
        err_code { alvos::report::hist [write_text [file join $d r.csv] \
            "cell,own_ps,kit_ps\nx,10,12\ny,$v,11\n"] }
    }
} -result {1102 1102 1102}

# ---------------------------------------------------------------- 5 temperatures

test repairs-temp-absolute-zero {below -273.15 C refused; -273.1 C taken} -body {
    list [err_code { alvos::kit::corner_set typ_1p20V_25C -300 }] \
        [err_code { alvos::kit::corner_set typ_1p20V_25C -273.2 }] \
        [dict get [lindex [alvos::kit::corner_set typ_1p20V_25C -273.1] end] name]
} -result {404 404 typ_1p20V_m273p1C}

test repairs-temp-tenths {27.06 and 24.96 C refused; 27.1 C taken} -body {
    list [err_code { alvos::kit::corner_set typ_1p20V_25C 27.06 }] \
        [err_code { alvos::kit::corner_set typ_1p20V_25C 24.96 }] \
        [dict get [lindex [alvos::kit::corner_set typ_1p20V_25C 27.1] end] name]
} -result {404 404 typ_1p20V_27p1C}

# ---------------------------------------------------------------- 6 checked before any run

# made-up grids file: inv_1 studied, and2_1 not
test repairs-unstudied-cell-before-run {write-lib of a cell without a grid study fails with 807 before any run} -body {
    set d [work_dir unstudied]
    set g [write_text [file join $d u.tsv] [join [list \
        "# a grids file of this test, for each arc at typ_1p20V_25C" \
        [join $alvos::grids::fields \t] \
        [join {sg13g2_inv_1 A Y 1.86e-11,9.66e-11 1e-15,4.68e-14 pass - {run 1}} \t]] \n]]
    set ::env(ALVOS_FAKE_COUNT) [file join $d count]
    set ::env(ALVOS_FAKE_MODE) ok
    set saved $::env(PATH)
    set ::env(PATH) $::fake:$saved
    try {
        set code [err_code { alvos::cli::Dispatch [list write-lib -cells {sg13g2_and2_1 \
            sg13g2_inv_1} -jobs 1 -grids $g -build [file join $d b] \
            -out [file join $d x.lib]] }]
    } finally {
        set ::env(PATH) $saved
        unset ::env(ALVOS_FAKE_COUNT) ::env(ALVOS_FAKE_MODE)
    }
    list $code [fake_runs [file join $d count]]
} -result {807 0}

# /proc takes no new file, even from root
test repairs-out-unwritable-before-run {an -out folder that takes no file fails with 804 before any run} -body {
    set d [work_dir unwritable]
    set ::env(ALVOS_FAKE_COUNT) [file join $d count]
    set ::env(ALVOS_FAKE_MODE) ok
    set saved $::env(PATH)
    set ::env(PATH) $::fake:$saved
    try {
        set code [err_code { alvos::cli::Dispatch [list write-lib -cells sg13g2_inv_1 \
            -jobs 1 -build [file join $d b] -out /proc/alvos_CORNER.lib] }]
    } finally {
        set ::env(PATH) $saved
        unset ::env(ALVOS_FAKE_COUNT) ::env(ALVOS_FAKE_MODE)
    }
    list $code [fake_runs [file join $d count]]
} -result {804 0}

test repairs-write-lib-grids-kit {write-lib -grids kit fails with 1002 before any run} -body {
    set d [work_dir grids-kit]
    set ::env(ALVOS_FAKE_COUNT) [file join $d count]
    set ::env(ALVOS_FAKE_MODE) ok
    set saved $::env(PATH)
    set ::env(PATH) $::fake:$saved
    try {
        set code [err_code { alvos::cli::Dispatch [list write-lib -cells sg13g2_inv_1 \
            -jobs 1 -build [file join $d b] -grids kit -out [file join $d x.lib]] }]
    } finally {
        set ::env(PATH) $saved
        unset ::env(ALVOS_FAKE_COUNT) ::env(ALVOS_FAKE_MODE)
    }
    list $code [fake_runs [file join $d count]]
} -result {1002 0}

# ---------------------------------------------------------------- 7 options

test repairs-option-twice {an option given twice is refused} -body {
    list [err_code { alvos::cli::Dispatch {sweep -temp 27C -temp 25} }] \
        [err_code { alvos::cli::options sweep {-temp 25 -temp 25} {-temp {}} }]
} -result {1002 1002}

test repairs-vdd-hex {-vdd 0x1 is refused, not read as 1 V} -body {
    set o [alvos::cli::options write-lib {-vdd 0x1} {-vdd "" -corner "" -corners "" -temp {}}]
    list [err_code { alvos::cli::WriteCorners $o {-vdd 0x1} }] \
        [err_code { alvos::kit::make tt 0x1 25 }]
} -result {1002 404}

test repairs-cells-stray-quote {a stray quote in -cells is a numbered error, not a trace} -body {
    err_code { alvos::cli::Dispatch [list sweep -cells "\"sg13g2_inv_1"] }
} -result 1002

test repairs-out-corner-in-folder {CORNER in the folder part of -out serves several corners} -body {
    set d [work_dir corner-folder]
    list [alvos::cli::check_outs [file join $d CORNER alvos.lib] \
            {typ_1p20V_25C typ_1p50V_25C}] \
        [err_code { alvos::cli::check_outs [file join $d alvos.lib] \
            {typ_1p20V_25C typ_1p50V_25C} }]
} -result {{} 1002}

# ---------------------------------------------------------------- 8 pending keys

test repairs-pending-double-colon {alvos::arcs:x is read as alvos:arcs:x, a gate} -body {
    alvos::report::gate_rows [write_text [file join [work_dir pending] p] \
        "alvos::arcs:sg13g2_inv_1/typ_1p20V_25C  off\nalvos:::reference:typ_1p20V_25C  off\nalvos::liberty:x/present  left out\n"]
} -result {alvos::arcs:sg13g2_inv_1/typ_1p20V_25C alvos:::reference:typ_1p20V_25C}

# ================================================================ the fourth probe

# ---------------------------------------------------------------- 1 stage count digits

# Tcl reads 011 as octal 9 and 0x3 as 3. A count is decimal digits, so 011 is eleven and
# its deck holds eleven stages; anything else is 1501.
test repairs-ring-stages-decimal {011 is 11 stages; 0x3, 0b11, 0o3, +3, " 3", 3.0, 1e1 and 011x are 1501} -body {
    set kitcell [alvos::kit::cell sg13g2_inv_1]
    set c [alvos::kit::corner typ_1p20V_25C]
    set text [alvos::ring::deck $kitcell $c [alvos::kit::header $c] 011 \
        [alvos::ring::drive $kitcell]]
    list [alvos::ring::check_stages 011] [regexp -all -line {^X\d+ } $text] \
        [lmap n {0x3 0b11 0o3 +3 " 3" 3.0 1e1 011x} { err_code { alvos::ring::check_stages $n } }]
} -result {11 11 {1501 1501 1501 1501 1501 1501 1501 1501}}

test repairs-ring-stages-hex-before-run {ring -stages 0x3 is 1501 before any run} -body {
    set d [work_dir stages-hex]
    lassign [fake_dispatch $d ok [list ring -cell sg13g2_inv_1 -stages 0x3 -vdd 1.2 -jobs 1 \
        -build [file join $d b]]] code msg runs
    list $code $runs
} -result {1501 0}

# ---------------------------------------------------------------- 2 stage count limit

# The largest odd count whose run fits 2.5 GiB = 2684354560 B (README, section 8). inv_1
# keeps 2 devices and 7 vectors a stage: 14 MiB + 80 KiB x 2 x N + 8 B x 7 x 700 x N^2 is
# 14680064 + 42106880 + 2589120800 = 2645907744 B at N = 257 and 14680064 + 42434560 +
# 2629575200 = 2686689824 B at 259. mux4_1 keeps 26 and 92: 14680064 + 146964480 +
# 2452867200 = 2614511744 B at 69 and 14680064 + 151224320 + 2597123200 = 2763027584 B at 71.
test repairs-ring-stages-limit {at the limit taken, at the next odd count refused, for inv_1 and mux4_1} -body {
    set out {}
    foreach {cell n} {sg13g2_inv_1 257 sg13g2_mux4_1 69} {
        set kc [alvos::kit::cell $cell]
        lappend out [alvos::ring::stage_size $kc] [alvos::ring::most_stages $kc] \
            [format %.0f [alvos::ring::memory $kc $n]] \
            [format %.0f [alvos::ring::memory $kc [expr {$n + 2}]]] \
            [alvos::ring::check_memory $kc $n] \
            [err_code { alvos::ring::check_memory $kc [expr {$n + 2}] }]
    }
    set out
} -result {{devices 2 vectors 7} 257 2645907744 2686689824 {} 1501 {devices 26 vectors 92} 69 2614511744 2763027584 {} 1501}

test repairs-ring-stages-limit-before-run {-stages 100001 and 259 of inv_1 are 1501 before any run} -body {
    set d [work_dir stages-limit]
    lmap n {100001 259} {
        lassign [fake_dispatch $d ok [list ring -cell sg13g2_inv_1 -stages $n -vdd 1.2 \
            -jobs 1 -build [file join $d b]]] code msg runs
        list $code [string match "*holds at most 257 stages*" $msg] $runs
    }
} -result {{1501 1 0} {1501 1 0}}

test repairs-ring-stage-size-missing {a cell the netlist does not hold has no stage size} -body {
    err_code { alvos::ring::stage_size {name sg13g2_nokit_1 inputs A} }
} -result 405

# ---------------------------------------------------------------- 3 library of another corner

test repairs-ring-lib-other-corner {-lib of the kit's slow 1.08 V 125 C at typ 1.2 V 25 C is 1509 naming both, before any run} -body {
    set d [work_dir lib-corner]
    set kit [file join [alvos::kit::stdcell lib] sg13g2_stdcell_slow_1p08V_125C.lib]
    lassign [fake_dispatch $d ok [list ring -cell sg13g2_inv_1 -stages 3 -vdd 1.2 -lib $kit \
        -jobs 1 -build [file join $d b]]] code msg runs
    list $code [string match "*library sg13g2_stdcell_slow_1p08V_125C (process slow in its name, nom_voltage 1.08 V, nom_temperature 125 C), and the ring runs typ_1p20V_25C (process typ, 1.2 V, 25 C)*" $msg] $runs
} -result {1509 1 0}

# Made-up headers, each off the ring's typ_1p20V_25C in one figure only (1.2 V and 25 C),
# and the committed library of the corner, which is taken.
test repairs-ring-lib-corner-figures {voltage, temperature, process word each refused alone; the corner's own taken} -body {
    set d [work_dir lib-figures]
    set c [alvos::kit::corner typ_1p20V_25C]
    set out {}
    foreach {name v t} {alvos_typ_1p20V_25C 1.21 25 alvos_typ_1p20V_25C 1.2 25.1
            alvos_slow_1p20V_25C 1.2 25 mylib 1.2 25 alvos_typ_1p20V_25C 1.2 x} {
        set f [write_text [file join $d h.lib] "library ($name) {\n  nom_voltage : $v;\n\
            nom_temperature : $t;\n}\n"]
        lappend out [err_code { alvos::liberty::check_corner $f $c 1509 ring }]
    }
    lappend out [alvos::liberty::check_corner [file join $::alvos_root lib alvos_typ_1p20V_25C.lib] $c 1509 ring]
} -result {1509 1509 1509 1509 1509 {}}

# ---------------------------------------------------------------- 4 frequency without its unit

test repairs-ring-measured-no-unit {1.2 712 is 1503 naming the missing unit; 712Hz, 712M and 0.712GHz read} -body {
    set d [work_dir measured-unit]
    lassign [err_result { alvos::ring::read_measured [write_text [file join $d a.txt] "1.2 712\n"] }] \
        code msg
    set m [alvos::ring::read_measured [write_text [file join $d b.txt] \
        "1.2 712Hz\n1.3 712M\n1.5 0.712GHz\n"]]
    list $code [string match "*the frequency 712 has no unit*" $msg] \
        [dict values [dict map {k v} $m { format %.6g $v }]]
} -result {1503 1 {712 7.12e+08 7.12e+08}}

test repairs-ring-measured-no-unit-before-run {ring -measured with 1.2 712 is 1503 before any run} -body {
    set d [work_dir measured-unit-cli]
    lassign [fake_dispatch $d ok [list ring -cell sg13g2_inv_1 -stages 3 -vdd 1.2 \
        -measured [write_text [file join $d m.txt] "1.2 712\n"] -jobs 1 \
        -build [file join $d b]]] code msg runs
    list $code $runs
} -result {1503 0}

# ---------------------------------------------------------------- 5 delay at or below zero

# 1 fs is the least positive delay sens prints (0.001 ps): at 0.79 V against 7.72 ns at
# 0.84 V the quotient is -(7.72e-9 - 1e-15) / 0.05 V = -154.4000 ps/mV.
test repairs-sens-points-nonpositive {-8.31ns, 0ns and -0fs are 1404; 1fs is taken} -body {
    set d [work_dir points-sign]
    set out {}
    foreach delay {-8.31ns 0ns -0fs} {
        lappend out [err_code { alvos::sens::read_points [write_text [file join $d p.txt] \
            "0.79 $delay\n0.84 7.72ns\n"] }]
    }
    lappend out [alvos::sens::points_text [write_text [file join $d p.txt] \
        "0.79 1fs\n0.84 7.72ns\n"]]
} -result {1404 1404 1404 {quotient 0.79 V to 0.84 V: -154.4000 ps/mV}}

# ---------------------------------------------------------------- 6 closed standard output

# The pipe's reader is closed before the command starts, so every write to stdout fails as
# it does under `| true`; the command ends quietly with 141, as a shell gives SIGPIPE.
proc closed_stdout {args} {
    set d [work_dir closed]
    lassign [chan pipe] reader writer
    close $reader
    set rc [catch {exec [info nameofexecutable] [file join $::alvos_root alvos] {*}$args \
        >@ $writer 2> [file join $d err]} msg opts]
    close $writer
    set code [expr {$rc ? [lindex [dict get $opts -errorcode] end] : 0}]
    return [list $code [read_text [file join $d err]]]
}

test repairs-closed-stdout {help and hist into a closed pipe exit 141 with nothing on stderr} -body {
    list [closed_stdout help] \
        [closed_stdout hist [file join $::test_dir cases report reference.csv]]
} -result {{141 {}} {141 {}}}

# A closed stdout in a progress line mid-run: the deck running ends, and no other starts.
test repairs-pool-callback-error-stops {a callback's broken pipe launches no further deck} -body {
    set d [work_dir pool-callback]
    lassign [child $::fake [string map [list @B@ $d] {
        set env(ALVOS_FAKE_MODE) ok
        set env(ALVOS_FAKE_COUNT) @B@/count
        set tasks [list [list a "* one\n"] [list b "* two\n"] [list c "* three\n"]]
        set callback {apply {args {
            error {error writing "stdout": broken pipe} {} {POSIX EPIPE {broken pipe}}
        }}}
        if {[catch {alvos::ngspice::run_all @B@/build $tasks 1 $callback} msg]} {
            puts "error: $::errorCode"
        }
    }]] code out
    list $code $out [fake_runs [file join $d count]]
} -result {0 {error: POSIX EPIPE {broken pipe}} 1}

# ---------------------------------------------------------------- 7 no command

test repairs-no-command {alvos alone: ALVOS-1001 and the usage on stderr, nothing on stdout, exit 1} -body {
    lassign [alvos_files] code out err
    list $code $out [lindex [split $err \n] 0] [string match "*\nusage: alvos COMMAND*" $err]
} -result {1 {} {ALVOS-1001: no command given; give one of the commands below} 1}

# ---------------------------------------------------------------- 8 repeated supply

test repairs-vdd-repeated {-vdd "1.2 1.2" and "1.2 1.20" are 1002, before any run} -body {
    set d [work_dir vdd-twice]
    set out {}
    foreach v {{1.2 1.2} {1.2 1.20}} {
        set o [alvos::cli::options ring [list -vdd $v] {-vdd "" -corner "" -corners "" -temp {}}]
        lappend out [err_code { alvos::cli::WriteCorners $o [list -vdd $v] }]
    }
    lassign [fake_dispatch $d ok [list ring -cell sg13g2_inv_1 -stages 3 -vdd "1.2 1.2" \
        -jobs 1 -build [file join $d b]]] code msg runs
    set o [alvos::cli::options ring {-vdd {1.2 1.3}} {-vdd "" -corner "" -corners "" -temp {}}]
    lappend out $code $runs [lmap c [alvos::cli::WriteCorners $o {-vdd {1.2 1.3}}] {
        dict get $c name }]
} -result {1002 1002 1002 0 {typ_1p20V_25C typ_1p30V_25C}}

# ---------------------------------------------------------------- 9 signoff report without -run

test repairs-signoff-report-no-run {signoff-report without -run or with an empty one is 1106; nothing written} -body {
    set d [work_dir signoff-run]
    set json [file join $::test_dir cases report signoff.json]
    set out [file join $d r.md]
    list [err_code { alvos::cli::Dispatch [list signoff-report -json $json -out $out] }] \
        [err_code { alvos::cli::Dispatch [list signoff-report -json $json -run " " -out $out] }] \
        [err_code { alvos::cli::Dispatch [list signoff-report -run x -out $out] }] \
        [file exists $out]
} -result {1106 1106 1106 0}

# ---------------------------------------------------------------- 10 csv with quoted fields

# Errors (kit - own) / own: (103 - 100) / 100 = +3%, (188 - 200) / 200 = -6%; median -1.50%.
test repairs-hist-quoted-comma {a quoted field holding a comma is one field} -body {
    set f [write_text [file join [work_dir hist-quoted] r.csv] \
        "cell,own_ps,kit_ps\n\"sg13g2_inv_1 A->Y, rise\",100,103\nx,200,188\n"]
    regexp -inline {2 entries, median -1.50%} [alvos::report::hist $f]
} -result {{2 entries, median -1.50%}}

test repairs-hist-fields {a row of four fields and an unclosed quote are 1102 naming the cause} -body {
    set d [work_dir hist-fields]
    set a [err_result { alvos::report::hist [write_text [file join $d a.csv] \
        "cell,own_ps,kit_ps\nsg13g2_inv_1 A->Y, rise,100,103\n"] }]
    set b [err_result { alvos::report::hist [write_text [file join $d b.csv] \
        "cell,own_ps,kit_ps\n\"sg13g2_inv_1,100,103\n"] }]
    list [lindex $a 0] [string match "*a.csv:2: * has 4 fields, the header 3" [lindex $a 1]] \
        [lindex $b 0] [string match "*b.csv: a quoted field * is never closed" [lindex $b 1]]
} -result {1102 1 1102 1}

# ---------------------------------------------------------------- 11 sens -out

# /proc takes no new file, even from root
test repairs-sens-out-before-run {sens -cells with an -out that takes no file, or a folder, is 1406 before any run} -body {
    set d [work_dir sens-out]
    lmap out [list /proc/sens.md $d] {
        lassign [fake_dispatch $d ok [list sens -cells sg13g2_inv_1 -out $out -jobs 1 \
            -build [file join $d b]]] code msg runs
        list $code $runs
    }
} -result {{1406 0} {1406 0}}

# ---------------------------------------------------------------- 12 a supply no point serves

# Every arc deck at 0.1 V gives no crossing (the fake); 1.2 V runs as ok. ring stops in
# write-lib's sweep with one 809 naming 0.1 V and no line of 903. Supplies over 1.65 V are
# flagged as beyond the models' range, and the specification gives no lower bound.
test repairs-supply-all-failed {ring -vdd "0.1 1.2": one 809 naming 0.1 V, no 903; 5 V flagged, 0.1 V not} -body {
    set d [work_dir supply-failed]
    lassign [child $::fake [string map [list @B@ $d] {
        set env(ALVOS_FAKE_MODE) no-cross
        set env(ALVOS_FAKE_CORNER) typ_0p10V_25C
        set env(ALVOS_FAKE_COUNT) @B@/count
        puts "exit [alvos::cli::main {ring -cell sg13g2_inv_1 -stages 3 -vdd {0.1 1.2} -jobs 1 -build @B@/b}]"
    }]] code out
    list $code [regexp -all -line {^ALVOS-} $out] \
        [regexp -line {^ALVOS-809: every one of the \d+ timing points at typ_0p10V_25C \(0.1 V, 25 C\) failed} $out] \
        [regexp -line {^exit 1$} $out] \
        [alvos::kit::extrapolation [alvos::kit::make tt 0.1 25]] \
        [string match "extrapolation beyond the model range: supply 5 V*" \
            [alvos::kit::extrapolation [alvos::kit::make tt 5 25]]]
} -result {0 1 1 1 {} 1}

# Counts as the sweep gives them: the first corner of the list whose points all failed is
# named, in either order; a corner where one point ran, or with no points, goes on.
test repairs-supply-all-failed-order {the first all-failed corner in list order; 3 of 4 failed goes on} -body {
    set low [alvos::kit::make tt 0.1 25]
    set high [alvos::kit::make tt 5 25]
    set all {typ_0p10V_25C {points 4 failed 4} typ_5p00V_25C {points 4 failed 4}}
    set failed {{sg13g2_inv_1 {typ_0p10V_25C A->Y} no-cross} {sg13g2_inv_1 {typ_5p00V_25C A->Y} no-cross}}
    set name {apply {{r} { regexp -inline {typ_\dp\d\dV_25C} [lindex $r 1] }}}
    list [{*}$name [err_result { alvos::cli::check_corners [list $low $high] $all $failed }]] \
        [{*}$name [err_result { alvos::cli::check_corners [list $high $low] $all $failed }]] \
        [alvos::cli::check_corners [list $low $high] \
            {typ_0p10V_25C {points 4 failed 3} typ_5p00V_25C {points 0 failed 0}} $failed]
} -result {typ_0p10V_25C typ_5p00V_25C {}}

# ---------------------------------------------------------------- one column helper

test repairs-columns-both-alignments {ring's right-aligned and sens's left-aligned tables from one helper} -body {
    set rows {{a bb} {ccc d}}
    list [alvos::report::columns $rows] [alvos::report::columns $rows right]
} -result {{a    bb
ccc  d} {  a  bb
ccc   d}}

# ---------------------------------------------------------------- decimal counts

test repairs-jobs-decimal {-jobs 010 is ten workers; 0x3 and 0 are refused with 603} -body {
    list [err_code { alvos::ngspice::run_all [work_dir jobs] {} 010 {} }] \
        [err_code { alvos::ngspice::run_all [work_dir jobs] {} 0x3 {} }] \
        [err_code { alvos::ngspice::run_all [work_dir jobs] {} 0 {} }]
} -result {{no error: } 603 603}

test repairs-rounds-decimal {-rounds 0x1 is refused with 1203 before any run} -body {
    err_result { alvos::study::loop {} {} -rounds 0x1 }
} -result {1203 {ALVOS-1203: -rounds '0x1' is not a count in decimal digits}}

finish
