# ------------------------------------------------------------------------------
# repairs.test: bad inputs and faults of the turn-3 probe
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

test repairs-unstudied-cell-before-run {write-lib of a cell without a grid study fails with 807 before any run} -body {
    set d [work_dir unstudied]
    set ::env(ALVOS_FAKE_COUNT) [file join $d count]
    set ::env(ALVOS_FAKE_MODE) ok
    set saved $::env(PATH)
    set ::env(PATH) $::fake:$saved
    try {
        set code [err_code { alvos::cli::Dispatch [list write-lib -cells {sg13g2_and2_1 \
            sg13g2_inv_1} -jobs 1 -build [file join $d b] -out [file join $d x.lib]] }]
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

finish
