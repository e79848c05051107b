# ------------------------------------------------------------------------------
# records.tcl: sweep records, their format and reader
# ------------------------------------------------------------------------------

namespace eval alvos::records {
    variable arc_fields {cell pin out timing_type out_edge side_state slew_s load_F
        delay_s transition_s status}
    variable pincap_fields {cell pin edge cap_F status}
    variable power_fields {cell pin out timing_type out_edge side_state slew_s load_F
        energy_J status}
    variable leakage_fields {cell state leakage_W status}
    variable pin_power_fields {cell pin side_state edge slew_s energy_J status}
}

# Records file, written whole
proc alvos::records::write {file header rows {notes {}}} {
    set text ""
    foreach n $notes { append text "# $n\n" }
    append text "[join $header \t]\n"
    foreach r $rows { append text "[join $r \t]\n" }
    alvos::files::write $file $text 905 "records file"
}

proc alvos::records::Number {text file line field} {
    if {![alvos::units::finite $text]} {
        alvos::err::raise 803 "$file:$line: $field '$text' is not a number; the records are\
            garbled, run `alvos sweep` again"
    }
    return [expr {double($text)}]
}

# Rows after the header
# {line fields} each.
proc alvos::records::Rows {file header corner cell} {
    set lines [split [alvos::files::read $file 802 "records file" "run `alvos sweep -cells\
        $cell -corners $corner` first"] \n]
    if {[lindex $lines end] eq ""} { set lines [lrange $lines 0 end-1] }
    # Note lines first
    set n 1
    while {[string match #* [lindex $lines 0]]} {
        set lines [lrange $lines 1 end]
        incr n
    }
    if {[lindex $lines 0] ne [join $header \t]} {
        alvos::err::raise 803 "$file:$n: header is '[lindex $lines 0]', not '[join $header\
            \t]'; the records are garbled or from another version, run `alvos sweep` again"
    }
    set rows {}
    foreach text [lrange $lines 1 end] {
        incr n
        set fields [split $text \t]
        if {[llength $fields] != [llength $header]} {
            alvos::err::raise 803 "$file:$n: [llength $fields] fields where the header has\
                [llength $header]; the records are garbled, run `alvos sweep` again"
        }
        if {[lindex $fields 0] ne $cell} {
            alvos::err::raise 803 "$file:$n: record of cell '[lindex $fields 0]' in the file\
                of $cell; the records are garbled, run `alvos sweep` again"
        }
        if {[lindex $fields end] eq ""} {
            alvos::err::raise 803 "$file:$n: status is empty; the records are garbled, run\
                `alvos sweep` again"
        }
        lappend rows [list $n $fields]
    }
    return $rows
}

# Arc records of a cell
# {pin out timing_type} -> state text -> edge -> slew -> load -> {status delay transition},
# slews and loads as doubles in s and F.
proc alvos::records::arcs {dir corner cell} {
    set file [file join $dir $corner $cell.tsv]
    set recs [dict create]
    foreach row [Rows $file $alvos::records::arc_fields $corner $cell] {
        lassign $row n fields
        lassign $fields - pin out type edge state slew load delay tran status
        if {$edge ni {rise fall}} {
            alvos::err::raise 803 "$file:$n: out_edge '$edge' is neither rise nor fall; the\
                records are garbled, run `alvos sweep` again"
        }
        set slew [Number $slew $file $n slew_s]
        set load [Number $load $file $n load_F]
        if {$slew <= 0 || $load < 0} {
            alvos::err::raise 803 "$file:$n: slew $slew s or load $load F is below zero;\
                the records are garbled, run `alvos sweep` again"
        }
        if {$status eq "ok"} {
            set value [list ok [Number $delay $file $n delay_s] [Number $tran $file $n transition_s]]
        } else {
            set value [list $status]
        }
        set key [list [list $pin $out $type] $state $edge $slew $load]
        if {[dict exists $recs {*}$key]} {
            alvos::err::raise 803 "$file:$n: a second record of $pin->$out $state $edge slew\
                $slew s load $load F; the records are garbled, run `alvos sweep` again"
        }
        dict set recs {*}$key $value
    }
    return $recs
}

# Pin capacitance records
# pin -> edge -> {status cap_F}.
proc alvos::records::pincaps {dir corner cell} {
    set file [file join $dir $corner $cell.pincap.tsv]
    set caps [dict create]
    foreach row [Rows $file $alvos::records::pincap_fields $corner $cell] {
        lassign $row n fields
        lassign $fields - pin edge cap status
        if {$edge ni {rise fall}} {
            alvos::err::raise 803 "$file:$n: edge '$edge' is neither rise nor fall; the\
                records are garbled, run `alvos sweep` again"
        }
        if {[dict exists $caps $pin $edge]} {
            alvos::err::raise 803 "$file:$n: a second record of pin $pin $edge; the records\
                are garbled, run `alvos sweep` again"
        }
        dict set caps $pin $edge [expr {$status eq "ok"
            ? [list ok [Number $cap $file $n cap_F]] : [list $status]}]
    }
    return $caps
}

# Energy records of a cell, keyed as the arc records
# {pin out timing_type} -> state text -> edge -> slew -> load -> {status energy_J}.
proc alvos::records::powers {dir corner cell} {
    set file [file join $dir $corner $cell.power.tsv]
    set recs [dict create]
    foreach row [Rows $file $alvos::records::power_fields $corner $cell] {
        lassign $row n fields
        lassign $fields - pin out type edge state slew load energy status
        if {$edge ni {rise fall}} {
            alvos::err::raise 803 "$file:$n: out_edge '$edge' is neither rise nor fall; the\
                records are garbled, run `alvos sweep` again"
        }
        set key [list [list $pin $out $type] $state $edge [Number $slew $file $n slew_s] \
            [Number $load $file $n load_F]]
        if {[dict exists $recs {*}$key]} {
            alvos::err::raise 803 "$file:$n: a second energy record of $pin->$out $state $edge\
                slew $slew s load $load F; the records are garbled, run `alvos sweep` again"
        }
        dict set recs {*}$key [expr {$status eq "ok"
            ? [list ok [Number $energy $file $n energy_J]] : [list $status]}]
    }
    return $recs
}

# Leakage records: state text -> {status leakage_W}
proc alvos::records::leakages {dir corner cell} {
    set file [file join $dir $corner $cell.leakage.tsv]
    set recs [dict create]
    foreach row [Rows $file $alvos::records::leakage_fields $corner $cell] {
        lassign $row n fields
        lassign $fields - state value status
        if {[dict exists $recs $state]} {
            alvos::err::raise 803 "$file:$n: a second leakage record of $state; the records\
                are garbled, run `alvos sweep` again"
        }
        dict set recs $state [expr {$status eq "ok"
            ? [list ok [Number $value $file $n leakage_W]] : [list $status]}]
    }
    return $recs
}

# Input-pin energy records: pin -> state text -> edge -> slew -> {status energy_J}
proc alvos::records::pin_powers {dir corner cell} {
    set file [file join $dir $corner $cell.pinpower.tsv]
    set recs [dict create]
    foreach row [Rows $file $alvos::records::pin_power_fields $corner $cell] {
        lassign $row n fields
        lassign $fields - pin state edge slew energy status
        if {$edge ni {rise fall}} {
            alvos::err::raise 803 "$file:$n: edge '$edge' is neither rise nor fall; the\
                records are garbled, run `alvos sweep` again"
        }
        set key [list $pin $state $edge [Number $slew $file $n slew_s]]
        if {[dict exists $recs {*}$key]} {
            alvos::err::raise 803 "$file:$n: a second record of pin $pin $state $edge slew\
                $slew s; the records are garbled, run `alvos sweep` again"
        }
        dict set recs {*}$key [expr {$status eq "ok"
            ? [list ok [Number $energy $file $n energy_J]] : [list $status]}]
    }
    return $recs
}
