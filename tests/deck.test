# ------------------------------------------------------------------------------
# deck.test: deck templates, hash header and cache
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

# File and hash pairs of a header
proc header_hashes {header} {
    concat {*}[lmap {- hash shown} [regexp -all -inline -line \
            {^\* sha256 ([0-9a-f]{64}) (.*)$} $header] {
        list [string map [list {$PDK_ROOT} $::env(PDK_ROOT) {$ALVOS} $::alvos_root] $shown] \
            $hash
    }]
}

proc header_files {header} { lmap {f -} [header_hashes $header] { set f } }

# ---------------------------------------------------------------- templates

test deck-fill {the alter block with both its fields} {
    alvos::deck::fill arc.sp alter {NAME v0_A VALUE 1.2}
} "alterparam v0_A = 1.2\n"

test deck-fill-missing-field {a field the block names but FIELDS lacks fails with 502} -body {
    alvos::deck::fill arc.sp alter {NAME v0_A}
} -returnCodes error -match glob -result {ALVOS-502: block 'alter' of arc.sp needs field VALUE*}

test deck-fill-extra-field {a field the block does not name fails with 502} -body {
    alvos::deck::fill arc.sp alter {NAME v0_A VALUE 1.2 LOAD 1e-15}
} -returnCodes error -match glob -result {ALVOS-502: block 'alter' of arc.sp has no field LOAD*}

test deck-fill-no-block {a block the template lacks fails with 501} {
    err_code { alvos::deck::fill arc.sp nosuchblock {} }
} 501

# ---------------------------------------------------------------- hash header

test deck-header-one-line-a-file {one sha256 line per file, each the hash of that file} -body {
    set alvos::deck::header ""
    set h [alvos::deck::header]
    set files [header_files $h]
    set bad [lmap {f hash} [header_hashes $h] {
        if {[alvos::deck::sha256 $f] eq $hash} continue
        set f
    }]
    list [expr {[llength $files] == [llength [lsort -unique $files]]}] \
        [expr {[llength [split $h \n]] == [llength $files] + 1}] $bad
} -result {1 1 {}}

# sg13g2_moslv_parm.lib is reached only through cornerMOSlv.lib (.LIB mos_tt)
# -> .include sg13g2_moslv_mod.lib -> .include sg13g2_moslv_parm.lib.
test deck-header-reached {the header holds the files ngspice reads} -body {
    set alvos::deck::header ""
    set tails [lmap f [header_files [alvos::deck::header]] { file tail $f }]
    lmap want {cornerMOSlv.lib sg13g2_moslv_mod.lib sg13g2_moslv_parm.lib sg13g2_stdcell.spice
            psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi .spiceinit arc.sp pincap.sp} {
        expr {$want in $tails ? "" : $want}
    }
} -result {{} {} {} {} {} {} {} {} {} {} {}}

# The last line is ngspice's version: "ngspice-45 ..." on this machine. A line of
# asterisks (the banner's frame) would not change when ngspice does.
test deck-header-ngspice-version {the header ends with ngspice's version line} -body {
    set alvos::deck::header ""
    set last [lindex [split [alvos::deck::header] \n] end]
    regexp {^\* ngspice .*ngspice-\d+} $last
} -result 1

# Copy of the kit's ngspice folder and stdcell views under a PDK_ROOT of the test's own.
# The same files give the same header, because paths are written as $PDK_ROOT, and one
# byte changed in sg13g2_moslv_parm.lib gives another deck hash.
test deck-cache-kit-change {one byte changed in a reached model file changes the deck hash} -setup {
    set build [work_dir deck]
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    set copy [file join $build pdk ihp-sg13g2]
    file mkdir [file join $copy libs.tech] [file join $copy libs.ref sg13g2_stdcell] \
        [file join $copy libs.ref sg13g2_io]
    file copy [file join $kit libs.tech ngspice] [file join $copy libs.tech]
    foreach view {lib lef spice} {
        file copy [file join $kit libs.ref sg13g2_stdcell $view] \
            [file join $copy libs.ref sg13g2_stdcell]
    }
    # The .spiceinit sourcepath names sg13g2_io/spice too.
    file copy [file join $kit libs.ref sg13g2_io spice] [file join $copy libs.ref sg13g2_io]
    set saved_root $::env(PDK_ROOT)
    set alvos::deck::header ""
    set h_kit [alvos::deck::header]
    set ::env(PDK_ROOT) [file join $build pdk]
} -body {
    proc deck_text {} {
        set alvos::deck::header ""
        set corner [alvos::kit::corner typ_1p20V_25C]
        set h [alvos::kit::header $corner]
        set kc [alvos::kit::cell sg13g2_inv_1]
        set as [lindex [alvos::sweep::arc_states $kc] 0]
        set pts [lrange [alvos::sweep::points $as {9.66e-11} {1e-15}] 0 0]
        alvos::sweep::arc_deck $kc $corner $h $pts 1
    }
    set before [deck_text]
    set h_copy $alvos::deck::header
    set parm [file join $copy libs.tech ngspice models sg13g2_moslv_parm.lib]
    set fh [open $parm r+]
    fconfigure $fh -translation binary
    set first [read $fh 1]
    seek $fh 0
    # The first byte is '*'; '#' differs from it by one byte.
    puts -nonewline $fh [expr {$first eq "#" ? "*" : "#"}]
    close $fh
    set after [deck_text]
    list [expr {$h_copy eq $h_kit}] \
        [expr {[alvos::deck::hash $before] ne [alvos::deck::hash $after]}] \
        [expr {[string length $before] == [string length $after]}]
} -cleanup {
    set ::env(PDK_ROOT) $saved_root
    set alvos::deck::header ""
} -result {1 1 1}

# ---------------------------------------------------------------- cache

# The run writes x_0 = 2 * 1 V; the stored log says 7, so 2 can only come from a run.
set tiny_deck {* ALVOS cache test deck
V1 a 0 1
R1 a 0 1k
.control
set num_threads=1
op
let x_0 = 2 * v(a)
echo "x_0 = $&x_0"
quit
.endc
.end
}

test deck-cache-without-done {a cache folder without done is not read; the deck runs again} -setup {
    set build [work_dir deck-cache]
} -body {
    alvos::sweep::store $build $tiny_deck "x_0 = 7" 0
    set dir [alvos::sweep::cache_dir $build [alvos::deck::hash $tiny_deck]]
    file delete [file join $dir done]
    set cached [alvos::sweep::cached $build $tiny_deck]
    set res [alvos::sweep::run $build [list [list tiny $tiny_deck]] 1]
    list $cached [format %g [dict get $res tiny x_0]] [file exists [file join $dir done]]
} -result {{} 2 1}

test deck-cache-with-done {a cache folder with done is read back, not run} -setup {
    set build [work_dir deck-cache]
} -body {
    alvos::sweep::store $build $tiny_deck "x_0 = 7" 0
    set cached [alvos::sweep::cached $build $tiny_deck]
    set res [alvos::sweep::run $build [list [list tiny $tiny_deck]] 1]
    list [dict get $cached x_0] [dict get $cached #status] [dict get $res tiny x_0] \
        [file exists [file join $build run]]
} -result {7 0 7 0}

finish
