# Liberty reader and writer, after the Liberty Reference Manual's syntax: groups
# `name (args) { ... }`, simple attributes `name : value ;`, complex attributes
# `name (a, b) ;` (define (...) is one of these), quoted strings, `\` line continuations
# and /* */ comments.
#
# A node is a dict {type TYPE args LIST attrs LIST groups LIST line N}. Each attrs entry
# is {name kind value quoted}: kind `simple` (value without quotes, quoted 1 if it was
# quoted) or `complex` (value the list of arguments without quotes, quoted 0). The
# order of attributes among child groups is not kept; Liberty gives it no meaning. A
# string keeps its text as written, `\` line continuations inside it included.
namespace eval alvos::liberty {
    # One token each: comment, string, continuation, newline, punctuation, a simple
    # value with its ':' and ';' (so `function : !(A);` keeps its text), word; then the
    # pieces left when a comment, string or continuation is not closed.
    variable token_re [join {
        {/\*(?:[^*]|\*+[^*/])*\*+/}
        {"(?:[^"\\]|\\.)*"}
        {\\[ \t\r]*\n}
        {\n}
        {:[^;"\n]*;}
        {[(){}:;,]}
        {(?:[^\s(){}:;,"/\\]|/(?!\*))+}
        {/\*} {"} {\\}
    } |]
    # What the cell scan of `read -cells` must see: strings and comments (so that a
    # brace inside them is not counted) and braces.
    variable brace_re {"(?:[^"\\]|\\.)*"|/\*(?:[^*]|\*+[^*/])*\*+/|[{}]}
    # Written without quotes when the text is made only of these.
    variable plain_re {^[A-Za-z0-9_.+-]+$}
    # Table attributes are written quoted even when plain, as the kit writes them.
    variable table_attrs {index_1 index_2 index_3 values}
}

# "cell (sg13g2_inv_1)": how messages name a group.
proc alvos::liberty::describe {node} {
    return "[dict get $node type] ([join [dict get $node args] {, }])"
}

# Tokens that carry meaning, with the line of each, from SEGMENTS {line text ...}: the
# parts of a file `read -cells` keeps, each with the line it starts on. Comments, newlines
# and continuations are dropped.
proc alvos::liberty::lex {segments file} {
    variable token_re
    set sig {}
    set lines {}
    foreach {line text} $segments {
        foreach tok [regexp -all -inline $token_re $text] {
            switch -- [string index $tok 0] {
                "\n" { incr line; continue }
                "\\" {
                    if {$tok eq "\\"} {
                        alvos::err::raise 202 "$file:$line: stray '\\' not at the end of a\
                            line; remove it or join the lines"
                    }
                    incr line
                    continue
                }
                "/" {
                    if {$tok eq "/*"} {
                        alvos::err::raise 204 "$file:$line: comment opened here is not closed\
                            with */; the file is truncated or garbled, copy it again"
                    }
                    if {[string match /\\** $tok]} {
                        incr line [regexp -all \n $tok]
                        continue
                    }
                }
                "\"" {
                    if {$tok eq "\""} {
                        alvos::err::raise 204 "$file:$line: string opened here is not closed\
                            with a quote; the file is truncated or garbled, copy it again"
                    }
                }
            }
            lappend sig $tok
            lappend lines $line
            if {[string first \n $tok] >= 0} { incr line [regexp -all \n $tok] }
        }
    }
    return [list $sig $lines]
}

proc alvos::liberty::is_word {tok} {
    return [expr {$tok ne "" && [string first [string index $tok 0] "(){}:;,\""] < 0}]
}

# The text of a word or string token: quotes removed, and 1 if there were quotes.
proc alvos::liberty::unquote {tok} {
    if {[string index $tok 0] eq "\""} {
        return [list [string range $tok 1 end-1] 1]
    }
    return [list $tok 0]
}

proc alvos::liberty::parse {text args} {
    set file [alvos::args::parse 212 parse $args {-file <text>}]
    return [parse_segments [list 1 $text] [dict get $file -file]]
}

proc alvos::liberty::parse_segments {segments file} {
    lassign [lex $segments $file] sig lines
    set n [llength $sig]
    set i 0
    set depth 0
    set top ""
    # Per open group, at its depth: type, args, line, attrs, groups.
    array set g_type {}; array set g_args {}; array set g_line {}
    array set g_attrs {}; array set g_groups {}
    while {$i < $n} {
        set tok [lindex $sig $i]
        set line [lindex $lines $i]
        if {$tok eq "\}"} {
            if {$depth == 0} {
                alvos::err::raise 202 "$file:$line: '\}' closes no group; the file is\
                    garbled, copy it again"
            }
            set node [dict create type $g_type($depth) args $g_args($depth) \
                attrs $g_attrs($depth) groups $g_groups($depth) line $g_line($depth)]
            unset g_type($depth) g_args($depth) g_line($depth) g_attrs($depth) g_groups($depth)
            incr depth -1
            incr i
            if {$depth == 0} {
                set top $node
                break
            }
            lappend g_groups($depth) $node
            continue
        }
        if {![is_word $tok]} {
            alvos::err::raise 202 "$file:$line: expected an attribute or group name, found\
                '$tok'"
        }
        set name $tok
        set next [lindex $sig [incr i]]
        if {$next eq ""} { truncated $file $line $depth g_type g_args g_line }
        if {[string index $next 0] eq ":"} {
            if {$depth == 0} { no_library $file $line $name }
            if {$next ne ":"} {
                # ": value;" came as one token
                set value [string trim [string range $next 1 end-1]]
                if {$value eq ""} {
                    alvos::err::raise 202 "$file:$line: attribute $name has no value"
                }
                lappend g_attrs($depth) [list $name simple $value 0]
                incr i
                continue
            }
            set value [lindex $sig [incr i]]
            set semi [lindex $sig [incr i]]
            if {$semi eq ""} { truncated $file $line $depth g_type g_args g_line }
            if {![is_word $value] && [string index $value 0] ne "\"" || $semi ne ";"} {
                alvos::err::raise 202 "$file:$line: expected one value and ';' after\
                    '$name :', found '$value $semi'"
            }
            lappend g_attrs($depth) [list $name simple {*}[unquote $value]]
            incr i
            continue
        }
        if {$next ne "("} {
            alvos::err::raise 202 "$file:$line: expected ':' or '(' after '$name', found\
                '$next'"
        }
        # arguments: (), (a), (a, b, ...)
        set argl {}
        set tok [lindex $sig [incr i]]
        if {$tok ne ")"} {
            while 1 {
                if {$tok eq ""} { truncated $file $line $depth g_type g_args g_line }
                if {![is_word $tok] && [string index $tok 0] ne "\""} {
                    alvos::err::raise 202 "$file:$line: expected an argument of '$name',\
                        found '$tok'"
                }
                lappend argl [lindex [unquote $tok] 0]
                set tok [lindex $sig [incr i]]
                if {$tok eq ")"} { break }
                if {$tok eq ""} { truncated $file $line $depth g_type g_args g_line }
                if {$tok ne ","} {
                    alvos::err::raise 202 "$file:$line: expected ',' or ')' in the arguments\
                        of '$name', found '$tok'"
                }
                set tok [lindex $sig [incr i]]
            }
        }
        set tok [lindex $sig [incr i]]
        incr i
        if {$tok eq "\{"} {
            if {$depth == 0 && ($top ne "" || $name ne "library")} {
                no_library $file $line $name
            }
            incr depth
            set g_type($depth) $name
            set g_args($depth) $argl
            set g_line($depth) $line
            set g_attrs($depth) {}
            set g_groups($depth) {}
        } elseif {$tok eq ";"} {
            if {$depth == 0} { no_library $file $line $name }
            lappend g_attrs($depth) [list $name complex $argl 0]
        } elseif {$tok eq ""} {
            truncated $file $line $depth g_type g_args g_line
        } else {
            alvos::err::raise 202 "$file:$line: expected '\{' or ';' after '$name (...)',\
                found '$tok'"
        }
    }
    if {$depth > 0} {
        truncated $file [lindex $lines end] $depth g_type g_args g_line
    }
    if {$top eq ""} {
        alvos::err::raise 205 "$file: holds no library group; give a Liberty file"
    }
    if {$i < $n} {
        alvos::err::raise 205 "$file:[lindex $lines $i]: text after the end of library\
            [join [dict get $top args] {, }]; the file is garbled, copy it again"
    }
    return $top
}

proc alvos::liberty::no_library {file line name} {
    alvos::err::raise 205 "$file:$line: '$name' stands outside the library group; a Liberty\
        file is one library (...) \{ ... \} group"
}

# The file ended while groups were open: names the cell (or the deepest group if no cell
# is open) and where it opened.
proc alvos::liberty::truncated {file line depth typev argsv linev} {
    upvar 1 $typev type $argsv argl $linev gline
    set d [expr {$depth > 1 ? 2 : $depth}]
    if {$d == 0} {
        alvos::err::raise 203 "$file:$line: file ends inside a statement; the file is\
            truncated, copy it again from its source"
    }
    alvos::err::raise 203 "$file:$line: file ends inside group $type($d)\
        ([join $argl($d) {, }]) opened at line $gline($d); the file is truncated, read it\
        again from the kit"
}

proc alvos::liberty::read {file args} {
    set o [alvos::args::parse 212 read $args {-cells {}}]
    if {[catch {open $file r} ch]} {
        alvos::err::raise 201 "cannot read Liberty file $file: $ch"
    }
    fconfigure $ch -encoding utf-8
    set text [::read $ch]
    close $ch
    if {![dict exists $args -cells]} {
        return [parse_segments [list 1 $text] $file]
    }
    return [parse_segments [keep_cells $text [dict get $o -cells] $file] $file]
}

# Segments {line text ...} of TEXT without the cells not in CELLS, found by one regexp
# over strings, comments and braces. On a kit file a full parse took 0.5 to 0.7 s here,
# this scan plus the header and four cells 0.1 s. A cell left open at the end of the
# file is kept, so that the parse names it as truncated.
proc alvos::liberty::keep_cells {text cells file} {
    variable brace_re
    set depth 0
    set skip {}
    set found {}
    set cell_start -1
    foreach item [regexp -all -indices -inline $brace_re $text] {
        lassign $item s e
        if {$s != $e} { continue }
        if {[string index $text $s] eq "\{"} {
            incr depth
            if {$depth == 2 && [regexp {\mcell\s*\(\s*"?([^")]*?)"?\s*\)\s*$} \
                    [string range $text [expr {max(0, $s - 400)}] [expr {$s - 1}]] m name]} {
                set cell_start [expr {$s - [string length $m]}]
                set cell_name $name
            }
        } else {
            if {$depth == 2 && $cell_start >= 0} {
                if {$cell_name in $cells} {
                    lappend found $cell_name
                } else {
                    lappend skip $cell_start $s
                }
                set cell_start -1
            }
            incr depth -1
        }
    }
    # A file cut between two cells leaves only its library group open: it is truncated,
    # which is what to report, not the cells it no longer holds (RV-7).
    if {$depth > 0 && $cell_start < 0} {
        alvos::err::raise 203 "$file: file ends inside the library group, which is never\
            closed; the file is truncated, check the kit installation"
    }
    set missing [lmap c $cells { if {$c in $found} continue; set c }]
    if {[llength $missing]} {
        alvos::err::raise 206 "$file holds no cell [join $missing {, }]; check the cell\
            name against the kit's cell list"
    }
    set segments {}
    set from 0
    set line 1
    foreach {s e} $skip {
        lappend segments $line [string range $text $from [expr {$s - 1}]]
        incr line [regexp -all \n [string range $text $from $e]]
        set from [expr {$e + 1}]
    }
    lappend segments $line [string range $text $from end]
    return $segments
}

proc alvos::liberty::attr {node name args} {
    if {[llength $args] > 1} {
        alvos::err::raise 212 "attr takes NODE NAME ?DEFAULT?"
    }
    foreach entry [dict get $node attrs] {
        if {[lindex $entry 0] eq $name} { return [lindex $entry 2] }
    }
    if {[llength $args]} { return [lindex $args 0] }
    alvos::err::raise 207 "group [describe $node] (line [dict get $node line]) has no\
        attribute $name; the Liberty lacks it"
}

proc alvos::liberty::attrs {node name} {
    set values {}
    foreach entry [dict get $node attrs] {
        if {[lindex $entry 0] eq $name} { lappend values [lindex $entry 2] }
    }
    return $values
}

proc alvos::liberty::groups {node type args} {
    if {[llength $args] > 1} {
        alvos::err::raise 212 "groups takes NODE TYPE ?ARG?"
    }
    set found {}
    foreach child [dict get $node groups] {
        if {[dict get $child type] ne $type} { continue }
        if {[llength $args] && [lindex [dict get $child args] 0] ne [lindex $args 0]} {
            continue
        }
        lappend found $child
    }
    return $found
}

proc alvos::liberty::group {node type args} {
    set found [groups $node $type {*}$args]
    if {[llength $found] == 1} { return [lindex $found 0] }
    set what [expr {[llength $args] ? "$type ([lindex $args 0])" : $type}]
    if {[llength $found] == 0} {
        alvos::err::raise 208 "group [describe $node] (line [dict get $node line]) has no\
            group $what; the Liberty lacks it"
    }
    alvos::err::raise 208 "group [describe $node] (line [dict get $node line]) has\
        [llength $found] groups $what where one is expected; name it by its argument"
}

# "0.1, 0.2,0.3" -> {0.1 0.2 0.3}. A `\` continuation inside the string counts as space.
proc alvos::liberty::floats {text} {
    set text [regsub -all {\\[ \t\r]*\n} $text " "]
    set values {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $item]} {
            alvos::err::raise 209 "'$item' in \"$text\" is not a number; the Liberty table\
                is garbled"
        }
        lappend values [expr {double($item)}]
    }
    return $values
}

proc alvos::liberty::table {node} {
    set index_1 {}
    set index_2 {}
    foreach name {index_1 index_2} {
        set argl [attr $node $name {}]
        if {[llength $argl]} { set $name [floats [join $argl ,]] }
    }
    set rows [lmap row [attr $node values] { floats $row }]
    check_shape $index_1 $index_2 $rows "[describe $node] (line [dict get $node line])"
    return [dict create index_1 $index_1 index_2 $index_2 values $rows]
}

# Rows must match the indices: |index_1| rows of |index_2| values; one row of |index_1|
# values without index_2; one value without either (a scalar table).
proc alvos::liberty::check_shape {index_1 index_2 rows what} {
    set n1 [llength $index_1]
    set n2 [llength $index_2]
    if {$n2} {
        set want_rows $n1
        set want_cols $n2
    } else {
        set want_rows 1
        set want_cols [expr {$n1 ? $n1 : 1}]
    }
    if {$n2 && !$n1} {
        alvos::err::raise 210 "table $what has index_2 but no index_1"
    }
    if {[llength $rows] != $want_rows} {
        alvos::err::raise 210 "table $what has [llength $rows] rows of values where its\
            indices ($n1 x $n2) ask $want_rows"
    }
    set r 0
    foreach row $rows {
        incr r
        if {[llength $row] != $want_cols} {
            alvos::err::raise 210 "table $what: row $r has [llength $row] values where its\
                indices ($n1 x $n2) ask $want_cols"
        }
    }
}

proc alvos::liberty::node {type argl attrs groups} {
    return [dict create type $type args $argl attrs $attrs groups $groups line 0]
}

proc alvos::liberty::simple {name value {quoted 0}} {
    return [list $name simple $value [expr {$quoted ? 1 : 0}]]
}

proc alvos::liberty::complex {name argl} {
    return [list $name complex $argl 0]
}

# A table group such as cell_rise (TIMING_DELAY_7x7ds1) from numbers: %.7g, joined ", ".
proc alvos::liberty::table_node {type template index_1 index_2 rows} {
    check_shape $index_1 $index_2 $rows "$type ($template)"
    set attrs {}
    if {[llength $index_1]} { lappend attrs [complex index_1 [list [numbers $index_1]]] }
    if {[llength $index_2]} { lappend attrs [complex index_2 [list [numbers $index_2]]] }
    lappend attrs [complex values [lmap row $rows { numbers $row }]]
    return [node $type [list $template] $attrs {}]
}

proc alvos::liberty::numbers {list} {
    return [join [lmap x $list { format %.7g $x }] ", "]
}

proc alvos::liberty::write {node} {
    set out {}
    write_group $node "" out
    return "[join $out \n]\n"
}

# TEXT as Liberty writes it: bare when plain (or not ALWAYS quoted), else in quotes.
proc alvos::liberty::quote {text always what} {
    variable plain_re
    if {[string first \" $text] >= 0} {
        alvos::err::raise 211 "$what holds a '\"', which Liberty cannot write: '$text'"
    }
    if {!$always && [regexp $plain_re $text]} { return $text }
    return "\"$text\""
}

proc alvos::liberty::write_group {node indent outv} {
    variable plain_re
    variable table_attrs
    upvar 1 $outv out
    set type [dict get $node type]
    if {![regexp $plain_re $type]} {
        alvos::err::raise 211 "group type '$type' is not a Liberty name"
    }
    set argl [lmap a [dict get $node args] { quote $a 0 "group $type" }]
    lappend out "$indent$type ([join $argl {, }]) \{"
    set in "$indent  "
    foreach entry [dict get $node attrs] {
        if {[llength $entry] != 4} {
            alvos::err::raise 211 "attribute '$entry' in group $type is not {name kind value\
                quoted}; make it with liberty::simple or liberty::complex"
        }
        lassign $entry name kind value quoted
        if {![regexp $plain_re $name]} {
            alvos::err::raise 211 "attribute name '$name' in group $type is not a Liberty name"
        }
        switch -- $kind {
            simple {
                lappend out "$in$name : [quote $value $quoted "attribute $name"];"
            }
            complex {
                set always [expr {$name in $table_attrs}]
                set argl [lmap a $value { quote $a $always "attribute $name" }]
                if {$name eq "values" && [llength $argl]} {
                    # one row a line, as the kit writes tables
                    lappend out "$in$name ( \\"
                    set k [llength $argl]
                    foreach a $argl {
                        lappend out "$in  $a[expr {[incr k -1] ? "," : ""}] \\"
                    }
                    lappend out "$in);"
                } else {
                    lappend out "$in$name ([join $argl {, }]);"
                }
            }
            default {
                alvos::err::raise 211 "attribute $name in group $type has kind '$kind';\
                    it must be simple or complex"
            }
        }
    }
    foreach child [dict get $node groups] {
        write_group $child $in out
    }
    lappend out "$indent\}"
}
