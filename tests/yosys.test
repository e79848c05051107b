# ------------------------------------------------------------------------------
# yosys.test: Yosys map check on the committed libraries
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set small [file join $::test_dir cases yosys small.v]
set libdir [file join $::alvos_root lib]
set typ [file join $libdir alvos_typ_1p20V_25C.lib]
set work [work_dir yosys]

# Library with some cells only
proc kept {lib cells name} {
    set segments [alvos::liberty::keep_cells [read_text $lib] $cells $lib]
    write_text [file join $::work $name.lib] [join [lmap {line text} $segments {set text}] ""]
}

proc lib_cells {lib} {
    lmap c [alvos::liberty::groups [alvos::liberty::read $lib] cell] {
        lindex [dict get $c args] 0
    }
}

proc map {lib name} {
    alvos::yosys::map -lib $lib -design $::small -top small -work [file join $::work $name]
}

# Foreign cells, and whether own cells are used
proc own_cells {lib cells} {
    set names [lib_cells $lib]
    list [lmap c [dict keys $cells] { if {$c in $names} continue; set c }] \
        [expr {[dict size $cells] > 0}]
}

# Table and template sizes (N1xN2)
proc table_sizes {node} {
    set templates [dict create]
    foreach t [alvos::liberty::groups $node lu_table_template] {
        dict set templates [lindex [dict get $t args] 0] [size $t]
    }
    set sizes {}
    foreach cell [alvos::liberty::groups $node cell] {
        foreach pin [alvos::liberty::groups $cell pin] {
            foreach timing [alvos::liberty::groups $pin timing] {
                foreach table [dict get $timing groups] {
                    set tmpl [lindex [dict get $table args] 0]
                    lappend sizes [list [size $table] [dict get $templates $tmpl]]
                }
            }
        }
    }
    list $templates $sizes
}

# Size of one table
proc size {group} {
    set n1 [llength [alvos::liberty::floats [join [alvos::liberty::attr $group index_1] ,]]]
    set n2 [llength [alvos::liberty::floats [join [alvos::liberty::attr $group index_2] ,]]]
    return ${n1}x$n2
}

# ---------------------------------------------------------------- written libraries

test yosys-each-committed-lib-maps {every lib/*.lib maps small.v with its own cells} -body {
    set libs [lsort [glob -nocomplain -directory $libdir *.lib]]
    if {![llength $libs]} { error "no library under $libdir; write one with alvos write-lib" }
    set bad {}
    foreach lib $libs {
        set name [file rootname [file tail $lib]]
        if {[catch {map $lib $name} r]} {
            lappend bad "$name: $r"
            continue
        }
        lassign [own_cells $lib [dict get $r cells]] foreign any
        if {[llength $foreign] || !$any} {
            lappend bad "$name: foreign cells {$foreign}, library cells used $any"
        }
    }
    join $bad \n
} -cleanup {
    file delete -force $work
} -result {}

# The kit's tables have 7 values on each index, and the grid study adds values (grids/).
# The committed typ_1p20V_25C library holds longer tables, each under a lu_table_template
# of its own size, because ABC asserts that a table's index length equals its template's.
test yosys-added-index-value-maps {a library with indices longer than the kit's 7 maps small.v} -body {
    lassign [table_sizes [alvos::liberty::read $typ]] templates sizes
    set longest [tcl::mathfunc::max {*}[split [join [lmap s $sizes { lindex $s 0 }] x] x]]
    set table_sizes [lsort -unique [lmap s $sizes { lindex $s 0 }]]
    set mismatched [lmap s $sizes { if {[lindex $s 0] eq [lindex $s 1]} continue; set s }]
    set r [map $typ added-index]
    list [expr {$longest > 7}] [expr {[dict size $templates] == [llength $table_sizes]}] \
        $mismatched [own_cells $typ [dict get $r cells]]
} -cleanup {
    file delete -force $work
} -result {1 1 {} {{} 1}}

# ---------------------------------------------------------------- the full library

# Family cells in a mapped netlist
proc family_verdict {lib r family least} {
    lassign [own_cells $lib [dict get $r cells]] foreign any
    set used [lmap c [dict keys [dict get $r cells]] { expr {$c in $family ? $c : [continue]} }]
    list $foreign $any [expr {[llength $used] ? "family cells used" : "no family cell in\
        [dict keys [dict get $r cells]]"}] [expr {[llength [lib_cells $lib]] >= $least}]
}

# lib/full/alvos_typ_1p20V_25C.lib holds every cell signed off at the seven locked corners
# (signoff/full.toml), the CI sample and the inverter, buffer, delay, NAND and NOR family
# among them; ABC maps the comparator with some of that family's cells.
set full [file join $libdir full alvos_typ_1p20V_25C.lib]
set family {sg13g2_inv_2 sg13g2_inv_4 sg13g2_inv_8 sg13g2_inv_16 sg13g2_buf_2 sg13g2_buf_4
    sg13g2_buf_16 sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1
    sg13g2_nand2b_1 sg13g2_nand2b_2 sg13g2_nand3_1 sg13g2_nand3b_1 sg13g2_nand4_1
    sg13g2_nor2_2 sg13g2_nor2b_1 sg13g2_nor2b_2 sg13g2_nor3_2 sg13g2_nor4_1 sg13g2_nor4_2}

test yosys-full-library-uses-family {the full library maps small.v with a cell of the family} -body {
    family_verdict $full [map $full full] $family 31
} -cleanup {
    file delete -force $work
} -result {{} 1 {family cells used} 1}

set family2 {sg13g2_and2_1 sg13g2_and2_2 sg13g2_and3_1 sg13g2_and3_2 sg13g2_and4_1
    sg13g2_and4_2 sg13g2_or2_1 sg13g2_or2_2 sg13g2_or3_1 sg13g2_or3_2 sg13g2_or4_1
    sg13g2_or4_2 sg13g2_xor2_1 sg13g2_mux2_2}
set family3 {sg13g2_a21o_1 sg13g2_a21o_2 sg13g2_a21oi_2 sg13g2_o21ai_1 sg13g2_a22oi_1
    sg13g2_a221oi_1}

# With the AND-OR family in the library ABC maps the comparator with o21ai_1 in place of
# or3_1, so the AND, OR, XOR and mux2_2 family is mapped with the full library less the
# AND-OR family: the 45 cells signed off before it.
test yosys-full-library-uses-family2 {the full library less the AND-OR family maps small.v with a cell of the AND, OR, XOR and mux2_2 family} -body {
    set cells [lmap c [lib_cells $full] { expr {$c in $family3 ? [continue] : $c} }]
    set lib [kept $full $cells full45]
    family_verdict $lib [map $lib full2] $family2 45
} -cleanup {
    file delete -force $work
} -result {{} 1 {family cells used} 1}

test yosys-full-library-uses-family3 {the full library maps small.v with a cell of the AND-OR and OR-AND family} -body {
    family_verdict $full [map $full full3] $family3 51
} -cleanup {
    file delete -force $work
} -result {{} 1 {family cells used} 1}

# ---------------------------------------------------------------- failures

# ABC stops on an assertion in its &nf mapper when a library has no two-input NAND, NOR,
# AND or OR (its genlib reader says it cannot detect them): the committed library less
# sg13g2_nand2_1 is such a library.
test yosys-abc-cannot-map-without-nand2 {ABC's own assertion line reaches the error} -body {
    set file [kept $typ {sg13g2_inv_1 sg13g2_buf_1 sg13g2_xnor2_1} three]
    lassign [err_result { map $file three }] code msg
    list $code [lib_cells $file] [regexp {yosys-abc: [^;]*Assertion [^;]* failed} $msg]
} -cleanup {
    file delete -force $work
} -result {1304 {sg13g2_inv_1 sg13g2_buf_1 sg13g2_xnor2_1} 1}

test yosys-missing-lib {a library that does not exist} -body {
    err_result { map [file join $work nokit.lib] missing-lib }
} -match glob -result {1303 {ALVOS-1303: Liberty file * does not exist;*}}

test yosys-missing-design {a design that does not exist} -body {
    err_result {
        alvos::yosys::map -lib $typ -design [file join $work nokit.v] -top small \
            -work [file join $work missing-design]
    }
} -cleanup {
    file delete -force $work
} -match glob -result {1303 {ALVOS-1303: design file * does not exist;*}}

# Just past the limit: the committed library less its last line, the library's "}".
test yosys-truncated-lib {a library cut before its closing brace is named truncated} -body {
    set text [string trimright [read_text $typ]]
    set file [write_text [file join $work cut.lib] [string range $text 0 end-1]]
    lindex [err_result { map $file cut }] 0
} -cleanup {
    file delete -force $work
} -result 203

# Just past the limit: the design less its last line, endmodule.
test yosys-garbled-design {a design cut before endmodule fails with Yosys's ERROR line} -body {
    set text [string trimright [read_text $small]]
    set cut [string range $text 0 [string last endmodule $text]-1]
    set file [write_text [file join $work cut.v] $cut]
    lassign [err_result {
        alvos::yosys::map -lib $typ -design $file -top small -work [file join $work cut-design]
    }] code msg
    list $code [regexp {cut\.v:\d+: ERROR: } $msg]
} -cleanup {
    file delete -force $work
} -result {1304 1}

# Just past the limit: no cell at all, the header and templates kept.
test yosys-lib-without-cells {a library without cells} -body {
    lindex [err_result { map [kept $typ {} none] none }] 0
} -cleanup {
    file delete -force $work
} -result 1308

test yosys-unknown-top {a top module the design lacks fails with Yosys's ERROR line} -body {
    lassign [err_result {
        alvos::yosys::map -lib $typ -design $small -top nokit -work [file join $work nokit]
    }] code msg
    list $code [regexp {ERROR: [^;]*nokit} $msg]
} -cleanup {
    file delete -force $work
} -result {1304 1}

test yosys-not-on-path {no yosys on PATH} -setup {
    set path $::env(PATH)
    file mkdir [file join $work empty]
    set ::env(PATH) [file join $work empty]
} -body {
    lindex [err_result { map $typ no-yosys }] 0
} -cleanup {
    set ::env(PATH) $path
    file delete -force $work
} -result 1302

test yosys-unknown-option {an option map does not take} -body {
    err_result { alvos::yosys::map -lib $typ -design $small -top small -work $work -nokit 1 }
} -match glob -result {1301 {ALVOS-1301: map: unknown option '-nokit';*}}

test yosys-missing-option {-top left out} -body {
    err_result { alvos::yosys::map -lib $typ -design $small -work $work }
} -match glob -result {1301 {ALVOS-1301: map: option -top is missing;*}}

# ---------------------------------------------------------------- the log and netlist checks

test yosys-log-one-warning {one Warning line in the log fails the run} -body {
    err_result { alvos::yosys::check_log "1. Executing\nWarning: nokit\nEnd of script.\n" x.log }
} -match glob -result {1305 {ALVOS-1305: yosys logged 1 warning or error lines: Warning: nokit;*}}

test yosys-log-clean {a log without Warning or ERROR passes} -body {
    alvos::yosys::check_log "1. Executing\nFound and reported 0 problems.\n" x.log
} -result {}

set names {sg13g2_inv_1 sg13g2_buf_1}
# Netlist as write_verilog -noattr -noexpr writes it
proc netlist {cells} {
    set text "/* Generated by Yosys */\n\nmodule small(a, y);\n  input a;\n  output y;\n"
    set i 0
    foreach type $cells {
        append text "  $type _[incr i]_ (\n    .A(a),\n    .Y(y)\n  );\n"
    }
    return "${text}endmodule\n"
}

test yosys-netlist-own-cells {library cells only: counted by type} -body {
    alvos::yosys::check_netlist [netlist {sg13g2_inv_1 sg13g2_buf_1 sg13g2_inv_1}] $names
} -result {sg13g2_inv_1 2 sg13g2_buf_1 1}

# Just past the limit: one foreign cell among library cells.
test yosys-netlist-foreign-cell {one cell nokit_inv the library lacks} -body {
    err_result {
        alvos::yosys::check_netlist [netlist {sg13g2_inv_1 nokit_inv sg13g2_buf_1}] $names
    }
} -match glob -result {1306 {ALVOS-1306: <netlist>: cells not in the library: nokit_inv (1);*}}

test yosys-netlist-internal-cell {a Yosys internal cell left unmapped} -body {
    err_result { alvos::yosys::check_netlist [netlist {sg13g2_inv_1 {\$_AND_ }}] $names }
} -match glob -result {1306 {*Yosys internal cells left unmapped: $_AND_ (1);*}}

test yosys-netlist-no-cell {a netlist without cells} -body {
    lindex [err_result { alvos::yosys::check_netlist [netlist {}] $names }] 0
} -result 1307

file delete -force $work
finish
