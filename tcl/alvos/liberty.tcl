# ------------------------------------------------------------------------------
# liberty.tcl: Liberty reader and writer
# ------------------------------------------------------------------------------
# A node is a dict {type TYPE args LIST attrs LIST groups LIST line N}. Each attrs entry
# is {name kind value quoted}, with one of two kinds:
#   simple    value without quotes, quoted 1 if it was quoted
#   complex   list of arguments without quotes, quoted 0
# define (...) is read as a complex attribute. The order of attributes among child groups
# is not kept, because Liberty gives it no meaning. A string keeps its text as written,
# `\` line continuations included.
namespace eval alvos::liberty {
    # Tokens, in order of trial
    # A simple value is one token with its ':' and ';', so that `function : !(A);` keeps
    # its text. The last three catch a comment, string or continuation left open.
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
    # Cell scan of read -cells
    # Strings and comments are matched so that a brace inside them is not counted.
    variable brace_re {"(?:[^"\\]|\\.)*"|/\*(?:[^*]|\*+[^*/])*\*+/|[{}]}
    # Text written without quotes
    variable plain_re {^[A-Za-z0-9_.+-]+$}
    # Table attributes, quoted even when plain as the kit writes them
    variable table_attrs {index_1 index_2 index_3 values}
}

# Group name for messages
proc alvos::liberty::describe {node} {
    return "[dict get $node type] ([join [dict get $node args] {, }])"
}

# Tokens and their lines
# SEGMENTS is {line text ...}, the parts of a file that read -cells keeps, each with the
# line it starts on.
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

# Word token
proc alvos::liberty::is_word {tok} {
    return [expr {$tok ne "" && [string first [string index $tok 0] "(){}:;,\""] < 0}]
}

# Token text and quoted flag
proc alvos::liberty::unquote {tok} {
    if {[string index $tok 0] eq "\""} {
        return [list [string range $tok 1 end-1] 1]
    }
    return [list $tok 0]
}

# Parse of a text
proc alvos::liberty::parse {text args} {
    set file [alvos::args::parse 212 parse $args {-file <text>}]
    return [parse_segments [list 1 $text] [dict get $file -file]]
}

# Parse of text segments
proc alvos::liberty::parse_segments {segments file} {
    lassign [lex $segments $file] sig lines
    set n [llength $sig]
    set i 0
    set depth 0
    set top ""
    # Open groups by depth
    array set g_type {}; array set g_args {}; array set g_line {}
    array set g_attrs {}; array set g_groups {}

    while {$i < $n} {
        set tok [lindex $sig $i]
        set line [lindex $lines $i]

        # Group closed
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

        # Attribute or group name
        if {![is_word $tok]} {
            alvos::err::raise 202 "$file:$line: expected an attribute or group name, found\
                '$tok'"
        }
        set name $tok
        set next [lindex $sig [incr i]]
        if {$next eq ""} { truncated $file $line $depth g_type g_args g_line }

        # Simple attribute
        if {[string index $next 0] eq ":"} {
            if {$depth == 0} { no_library $file $line $name }
            if {$next ne ":"} {
                # Value with its ':' and ';' in one token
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

        # Arguments (), (a), (a, b, ...)
        if {$next ne "("} {
            alvos::err::raise 202 "$file:$line: expected ':' or '(' after '$name', found\
                '$next'"
        }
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

        # Group opened, or complex attribute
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

    # One whole library group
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

# Statement outside the library group
proc alvos::liberty::no_library {file line name} {
    alvos::err::raise 205 "$file:$line: '$name' stands outside the library group; a Liberty\
        file is one library (...) \{ ... \} group"
}

# File ended inside a group
# The error names the open cell, or the library group when no cell is open, and the line
# where it opened.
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

# Liberty file, whole or some cells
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

# Segments without the other cells
# One regexp over strings, comments and braces finds the cells. On a kit file a full
# parse took 0.5 to 0.7 s, and this scan with the header and four cells 0.1 s. A cell
# left open at the end of the file is kept, so that the parse names it as truncated.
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
    # A file cut between two cells leaves only its library group open. It is reported as
    # truncated rather than as short of the cells it no longer holds.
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

# Attribute value, or DEFAULT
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

# Every value of an attribute
proc alvos::liberty::attrs {node name} {
    set values {}
    foreach entry [dict get $node attrs] {
        if {[lindex $entry 0] eq $name} { lappend values [lindex $entry 2] }
    }
    return $values
}

# Child groups of a type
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

# The one child group of a type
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

# Numbers of a table string
# A `\` continuation inside the string counts as a space.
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

# Table of a group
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

# Table shape against its indices
#   index_1 and index_2   |index_1| rows of |index_2| values
#   index_1 only          one row of |index_1| values
#   neither               one value (a scalar table)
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

# Node and attribute builders
proc alvos::liberty::node {type argl attrs groups} {
    return [dict create type $type args $argl attrs $attrs groups $groups line 0]
}

proc alvos::liberty::simple {name value {quoted 0}} {
    return [list $name simple $value [expr {$quoted ? 1 : 0}]]
}

proc alvos::liberty::complex {name argl} {
    return [list $name complex $argl 0]
}

# Table group from numbers
proc alvos::liberty::table_node {type template index_1 index_2 rows} {
    check_shape $index_1 $index_2 $rows "$type ($template)"
    set attrs {}
    if {[llength $index_1]} { lappend attrs [complex index_1 [list [numbers $index_1]]] }
    if {[llength $index_2]} { lappend attrs [complex index_2 [list [numbers $index_2]]] }
    lappend attrs [complex values [lmap row $rows { numbers $row }]]
    return [node $type [list $template] $attrs {}]
}

# Numbers joined by commas
proc alvos::liberty::numbers {list} {
    return [join [lmap x $list { alvos::units::fmt $x }] ", "]
}

# Liberty text of a node
proc alvos::liberty::write {node} {
    set out {}
    write_group $node "" out
    return "[join $out \n]\n"
}

# Text, quoted where needed
proc alvos::liberty::quote {text always what} {
    variable plain_re
    if {[string first \" $text] >= 0} {
        alvos::err::raise 211 "$what holds a '\"', which Liberty cannot write: '$text'"
    }
    if {!$always && [regexp $plain_re $text]} { return $text }
    return "\"$text\""
}

# Lines of a group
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
                    # One row a line, as the kit writes tables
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

# ---------------------------------------------------------------- library corner

# A library under -lib must be of the corner WHAT runs (ring, path): its nom_voltage and
# nom_temperature, and the process word of its library name (alvos_typ_1p20V_25C,
# sg13g2_stdcell_slow_1p08V_125C). CODE is the caller's error number.
proc alvos::liberty::check_corner {file corner code what} {
    set lib [read $file -cells {}]
    set libname [lindex [dict get $lib args] 0]
    set vdd [attr $lib nom_voltage]
    set temp [attr $lib nom_temperature]
    set word ""
    regexp {(?:^|_)(typ|slow|fast)_[0-9]+p[0-9]+V_m?[0-9]+(?:p[0-9]+)?C$} $libname -> word
    foreach {name value} [list nom_voltage $vdd nom_temperature $temp] {
        if {![alvos::units::finite $value]} {
            alvos::err::raise $code "-lib $file: $name '$value' is no number, so its corner\
                cannot be told; give the library of [dict get $corner name]"
        }
    }
    set want [lindex [dict keys [dict filter $alvos::kit::process_of value \
        [dict get $corner process]]] 0]
    set vc [dict get $corner vdd]
    set tc [dict get $corner temp]
    if {$word ne $want || abs($vdd - $vc) > 5e-5 || abs($temp - $tc) > 0.05} {
        set has [expr {$word eq "" ? "no process word" : "process $word"}]
        alvos::err::raise $code "-lib $file is library $libname ($has in its name,\
            nom_voltage [format %g $vdd] V, nom_temperature [format %g $temp] C), and the\
            $what runs [dict get $corner name] (process $want, [format %g $vc] V,\
            [format %g $tc] C); give the library of [dict get $corner name], or put CORNER\
            in -lib for each corner's name"
    }
}
