# ------------------------------------------------------------------------------
# liberty.test: Liberty reader and writer
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval lib { namespace path ::alvos::liberty }
set kit_lib [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
    sg13g2_stdcell_typ_1p20V_25C.lib]
set ::tmp_dir [work_dir liberty]

# Node without line numbers
proc strip_lines {node} {
    dict set node line 0
    dict set node groups [lmap g [dict get $node groups] { strip_lines $g }]
    return $node
}

# Parse of a text
proc parse {text} { alvos::liberty::parse $text -file t.lib }

set small {library (demo) {
  time_unit : "1ns";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  cell (inv) {
    area : 5.4432;
    pin (Y) {
      function : "!(A)";
      timing () {
        related_pin : "A";
        cell_rise (T_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.1, 0.2, 0.3", \
                  "0.4, 0.5, 0.6");
        }
      }
    }
  }
}}

test liberty-parse-group {nested groups with their arguments and lines} -body {
    set top [parse $small]
    set pin [alvos::liberty::group [alvos::liberty::group $top cell inv] pin Y]
    list [dict get $top type] [dict get $top args] [dict get $pin args] [dict get $pin line]
} -result {library demo Y 7}

test liberty-parse-simple {simple attributes, quoted and bare} -body {
    lrange [dict get [parse $small] attrs] 0 1
} -result {{time_unit simple 1ns 1} {delay_model simple table_lookup 0}}

test liberty-parse-simple-bare-expression {a bare value keeps its text} -body {
    alvos::liberty::attr [parse {library (x) { function : !(A) + B ; }}] function
} -result {!(A) + B}

test liberty-parse-complex {complex attribute: arguments without quotes} -body {
    lindex [dict get [parse $small] attrs] 2
} -result {capacitive_load_unit complex {1 pf} 0}

test liberty-parse-define {define (...) is a complex attribute} -body {
    dict get [parse {library (x) { define (drive, cell, string); }}] attrs
} -result {{define complex {drive cell string} 0}}

test liberty-table {a 2 x 3 table: rows of doubles} -body {
    set top [parse $small]
    set t [alvos::liberty::group [alvos::liberty::group [alvos::liberty::group \
        [alvos::liberty::group $top cell inv] pin Y] timing] cell_rise T_2x3]
    alvos::liberty::table $t
} -result {index_1 {0.0186 0.0966} index_2 {0.001 0.0234 0.039} values {{0.1 0.2 0.3} {0.4 0.5 0.6}}}

test liberty-table-one-dimensional {no index_2: one row as long as index_1} -body {
    alvos::liberty::table [parse {library (x) { index_1 ("1, 2"); values ("3, 4"); }}]
} -result {index_1 {1.0 2.0} index_2 {} values {{3.0 4.0}}}

test liberty-table-scalar {no index: one value} -body {
    alvos::liberty::table [parse {library (x) { values ("0"); }}]
} -result {index_1 {} index_2 {} values 0.0}

test liberty-table-rows-short {one row fewer than index_1} -body {
    err_code {alvos::liberty::table [parse {library (x) {
        index_1 ("1, 2"); index_2 ("1, 2"); values ("3, 4"); }}]}
} -result 210

test liberty-table-row-long {a row one longer than index_2} -body {
    err_code {alvos::liberty::table [parse {library (x) {
        index_1 ("1, 2"); index_2 ("1, 2"); values ("3, 4", "5, 6, 7"); }}]}
} -result 210

test liberty-table-one-dimensional-long {no index_2, a row longer than index_1} -body {
    err_code {alvos::liberty::table [parse {library (x) { index_1 ("1, 2"); values ("3, 4, 5"); }}]}
} -result 210

test liberty-table-garbled-value {a value that is not a number} -body {
    err_code {alvos::liberty::table [parse {library (x) { index_1 ("1, 2"); values ("3, x"); }}]}
} -result 209

test liberty-floats {commas with and without spaces} -body {
    alvos::liberty::floats "0.1, 0.2,0.3, 1e-3"
} -result {0.1 0.2 0.3 0.001}

test liberty-floats-garbage {a word, an empty item, two points} -body {
    lmap t {{0.1, x} {0.1,,0.2} {1..2}} { err_code {alvos::liberty::floats $t} }
} -result {209 209 209}

test liberty-parse-continuation {a string continued with a backslash; lines still counted} -body {
    set top [parse "library (x) {\n  index_1 (\"0.1, \\\n  0.2\");\n  cell (c) {\n  }\n}"]
    list [alvos::liberty::floats [lindex [alvos::liberty::attr $top index_1] 0]] \
        [dict get [alvos::liberty::group $top cell] line]
} -result {{0.1 0.2} 4}

test liberty-parse-continuation-outside-string {a backslash ends a line inside parentheses} -body {
    alvos::liberty::attr [parse "library (x) {\n values ( \\\n \"1, 2\", \\\n \"3, 4\" \\\n );\n}"] values
} -result {{1, 2} {3, 4}}

test liberty-parse-comment {comments, one spanning lines, are skipped and lines counted} -body {
    set top [parse "/* head\n   two */ library (x) \{ /* a ; b \{ */\n area : 1; /* c */\n cell (c) \{ \}\n\}"]
    list [dict get $top attrs] [dict get [alvos::liberty::group $top cell] line]
} -result {{{area simple 1 0}} 4}

test liberty-parse-truncated {text ending inside a cell} -body {
    parse "library (x) \{\n  cell (c) \{\n    area : 1;\n"
} -returnCodes error -match glob \
    -result {ALVOS-203: t.lib:3: file ends inside group cell (c) opened at line 2; the file is truncated*}

test liberty-parse-truncated-in-statement {text ending inside an attribute} -body {
    err_code {parse "library (x) \{\n  area :"}
} -result 203

test liberty-read-truncated-kit {a copy of the kit file cut inside sg13g2_inv_1} -body {
    set ch [open $kit_lib]
    set lines [split [read $ch] \n]
    close $ch
    set at [expr {[lsearch -exact $lines "  cell (sg13g2_inv_1) \{"] + 1}]
    makeFile [join [lrange $lines 0 [expr {$at + 20}]] \n] trunc.lib $::tmp_dir
    catch {alvos::liberty::read [file join $::tmp_dir trunc.lib]} msg
    if {[string match "ALVOS-203: *trunc.lib:*: file ends inside group cell (sg13g2_inv_1)\
            opened at line $at; the file is truncated*" $msg]} { set msg ok }
    set msg
} -cleanup {
    removeFile trunc.lib $::tmp_dir
} -result ok

test liberty-read-truncated-kit-cells {-cells on a cut copy still finds the cut} -body {
    set ch [open $kit_lib]
    set lines [split [read $ch] \n]
    close $ch
    set at [lsearch -exact $lines "  cell (sg13g2_inv_1) \{"]
    makeFile [join [lrange $lines 0 [expr {$at + 20}]] \n] trunc.lib $::tmp_dir
    err_code {alvos::liberty::read [file join $::tmp_dir trunc.lib] -cells {sg13g2_a21o_1}}
} -cleanup {
    removeFile trunc.lib $::tmp_dir
} -result 203

# The kit file cut between two cells, just before sg13g2_inv_1, has every group but the
# library closed. It is reported as truncated, not as lacking sg13g2_inv_1.
test liberty-read-cut-before-inv {a file cut between cells is truncated, not short of a cell} -body {
    set lines [read_lines $kit_lib]
    set at [lsearch -exact $lines "  cell (sg13g2_inv_1) \{"]
    makeFile [join [lrange $lines 0 [expr {$at - 1}]] \n] cut.lib $::tmp_dir
    alvos::liberty::read [file join $::tmp_dir cut.lib] -cells {sg13g2_inv_1}
} -cleanup {
    removeFile cut.lib $::tmp_dir
} -returnCodes error -match glob -result {ALVOS-203: *cut.lib: file ends inside the library group, which is never closed; the file is truncated*}

test liberty-read-missing {a missing file is named} -body {
    alvos::liberty::read [file join $::test_dir cases nosuch.lib]
} -returnCodes error -match glob -result {ALVOS-201: cannot read Liberty file *nosuch.lib*}

test liberty-parse-garbage {words that are not Liberty} -body {
    err_code {parse "this is not liberty"}
} -result 202

test liberty-parse-errors {stray brace, missing ';', bad argument list, no brace or ';' after arguments} -body {
    lmap t {
        "library (x) \{ \} \}"
        "library (x) \{ area : 1 \}"
        "library (x) \{ a (1 2); \}"
        "library (x) \{ a (1) b \}"
    } { err_code {parse $t} }
} -result {205 202 202 202}

test liberty-parse-unclosed {an unclosed string, an unclosed comment} -body {
    list [err_code {parse "library (x) \{ a : \"1;\n\}"}] [err_code {parse "library (x) \{ /* a \}"}]
} -result {204 204}

test liberty-parse-not-library {empty text, a cell at the top, an attribute at the top} -body {
    lmap t {{} "cell (c) \{ \}" "area : 1;"} { err_code {parse $t} }
} -result {205 205 205}

test liberty-parse-names-line {a syntax error names file and line} -body {
    parse "library (x) {\n\n  area 1;\n}"
} -returnCodes error -match glob -result {ALVOS-202: t.lib:3: expected ':' or '(' after 'area'*}

test liberty-attr-default {a missing attribute with and without a default} -body {
    set top [parse $small]
    list [alvos::liberty::attr $top nom_voltage 1.2] [catch {alvos::liberty::attr $top nom_voltage} m] $m
} -result {1.2 1 {ALVOS-207: group library (demo) (line 1) has no attribute nom_voltage; the Liberty lacks it}}

test liberty-attrs-all {every attribute of a name, in order} -body {
    alvos::liberty::attrs [parse {library (x) { f (1, 2); f (3, 4); g : 1; }}] f
} -result {{1 2} {3 4}}

test liberty-group-missing-doubled {group wants exactly one} -body {
    set top [parse {library (x) { cell (a) { } cell (a) { } cell (b) { } }}]
    list [llength [alvos::liberty::groups $top cell]] [llength [alvos::liberty::groups $top cell a]] \
        [err_code {alvos::liberty::group $top cell a}] [err_code {alvos::liberty::group $top cell z}] \
        [dict get [alvos::liberty::group $top cell b] args]
} -result {3 2 208 208 b}

test liberty-kit-cells-inv {the kit's inv_1 read alone} -body {
    set top [alvos::liberty::read $kit_lib -cells {sg13g2_inv_1}]
    set cell [alvos::liberty::group $top cell sg13g2_inv_1]
    set y [alvos::liberty::group $cell pin Y]
    set rise [alvos::liberty::groups [alvos::liberty::group $y timing] cell_rise]
    list [llength [alvos::liberty::groups $top cell]] [alvos::liberty::attr $cell area] \
        [alvos::liberty::attr $y function] [alvos::liberty::attr $top time_unit] \
        [llength $rise] [llength [dict get [alvos::liberty::table [lindex $rise 0]] index_1]]
} -result {1 5.4432 !(A) 1ns 1 7}

test liberty-kit-cells-header {-cells keeps the header groups} -body {
    set top [alvos::liberty::read $kit_lib -cells {sg13g2_inv_1}]
    list [dict get [alvos::liberty::group $top operating_conditions] args] \
        [llength [alvos::liberty::groups $top lu_table_template TIMING_DELAY_7x7ds1]]
} -result {sg13g2_stdcell_typ_1p20V_25C 1}

test liberty-kit-cells-missing {-cells naming a cell the kit does not have} -body {
    alvos::liberty::read $kit_lib -cells {sg13g2_inv_1 sg13g2_nocell_1}
} -returnCodes error -match glob -result {ALVOS-206: *holds no cell sg13g2_nocell_1;*}

test liberty-write-text {quoting and layout of the writer} -body {
    alvos::liberty::write [alvos::liberty::node library demo [list \
        [alvos::liberty::simple time_unit 1ns 1] \
        [alvos::liberty::simple delay_model table_lookup] \
        [alvos::liberty::simple when !A&B] \
        [alvos::liberty::complex capacitive_load_unit {1 pf}]] [list \
        [alvos::liberty::node cell sg13g2_inv_1 {} [list \
            [alvos::liberty::node timing {} {} [list \
                [alvos::liberty::table_node cell_rise T_2x2 {0.0186 0.0966} {0.001 0.0234} \
                    {{0.1 0.2} {0.3 0.4}}]]]]] \
        [alvos::liberty::node statetable {{CLK GATE} int_GATE} {} {}]]]
} -result [string map {@ \\} {library (demo) {
  time_unit : "1ns";
  delay_model : table_lookup;
  when : "!A&B";
  capacitive_load_unit (1, pf);
  cell (sg13g2_inv_1) {
    timing () {
      cell_rise (T_2x2) {
        index_1 ("0.0186, 0.0966");
        index_2 ("0.001, 0.0234");
        values ( @
          "0.1, 0.2", @
          "0.3, 0.4" @
        );
      }
    }
  }
  statetable ("CLK GATE", int_GATE) {
  }
}
}] ;# @ is the continuation backslash, which a braced word would fold into a space

test liberty-table-node-digits {numbers written with 7 significant digits} -body {
    alvos::liberty::attr [alvos::liberty::table_node cell_fall T {1} {} {{0.123456789}}] values
} -result {0.1234568}

test liberty-table-node-shape {rows that do not fit the indices} -body {
    err_code {alvos::liberty::table_node cell_fall T {1 2} {1 2} {{1 2}}}
} -result 210

test liberty-write-unwritable {a value holding a quote} -body {
    err_code {alvos::liberty::write [alvos::liberty::node library x \
        [list [alvos::liberty::simple comment {say "hi"}]] {}]}
} -result 211

test liberty-round-trip {write then parse gives the same node} -body {
    set top [parse $small]
    expr {[strip_lines [parse [alvos::liberty::write $top]]] eq [strip_lines $top]}
} -result 1

test liberty-round-trip-built {a built library with a table survives write and parse} -body {
    set top [alvos::liberty::node library alvos_typ_1p35V_25C [list \
        [alvos::liberty::simple time_unit 1ns 1] \
        [alvos::liberty::complex capacitive_load_unit {1 pf}]] [list \
        [alvos::liberty::node cell sg13g2_inv_1 [list [alvos::liberty::simple area 5.4432]] [list \
            [alvos::liberty::node pin Y [list [alvos::liberty::simple function !(A) 1]] [list \
                [alvos::liberty::node timing {} [list [alvos::liberty::simple related_pin A 1]] \
                    [list [alvos::liberty::table_node cell_rise T_2x3 {0.0186 0.0966} \
                        {0.001 0.0234 0.039} {{0.1 0.2 0.3} {0.4 0.5 0.6}}]]]]]]]]]
    expr {[strip_lines [parse [alvos::liberty::write $top]]] eq [strip_lines $top]}
} -result 1

finish
