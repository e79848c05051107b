# ------------------------------------------------------------------------------
# deck.tcl: SPICE decks from templates, with their hash header
# ------------------------------------------------------------------------------
package require sha256

namespace eval alvos::deck {
    variable blocks [dict create]
    # The hash header is built once per process, because the kit files do not change
    # under a run.
    variable header ""
}

# Template file
proc alvos::deck::template {name} {
    return [file join $::alvos::root templates $name]
}

# Blocks of a template
# `*@ block NAME` starts a block and the next such line ends it. The lines before the
# first block are the template's own note and are not written into a deck.
proc alvos::deck::blocks {file} {
    variable blocks
    if {[dict exists $blocks $file]} { return [dict get $blocks $file] }
    if {[catch {open $file r} fh]} {
        alvos::err::raise 501 "cannot read deck template $file: $fh"
    }
    set text [read $fh]
    close $fh
    set found [dict create]
    set name ""
    foreach line [split $text \n] {
        if {[regexp {^\*@ block (\w+)\s*$} $line -> next]} {
            if {[dict exists $found $next]} {
                alvos::err::raise 501 "template $file has two blocks '$next'; rename one"
            }
            set name $next
            dict set found $name {}
            continue
        }
        if {$name ne ""} { dict append found $name "$line\n" }
    }
    if {![dict size $found]} {
        alvos::err::raise 501 "template $file has no `*@ block NAME` line"
    }
    # A block ends with one newline, however many blank lines separate it from the next.
    dict for {k v} $found { dict set found $k "[string trimright $v \n]\n" }
    dict set blocks $file $found
    return $found
}

# Filled block
# A field the block names that FIELDS lacks is an error, and so is a field of FIELDS the
# block does not name, because either deck would run something other than was meant.
proc alvos::deck::fill {template block fields} {
    set all [blocks [template $template]]
    if {![dict exists $all $block]} {
        alvos::err::raise 501 "template $template has no block '$block' (has: [dict keys $all])"
    }
    set text [dict get $all $block]
    set named [lsort -unique [lmap {- n} [regexp -all -inline {\{\{(\w+)\}\}} $text] {set n}]]
    foreach n $named {
        if {![dict exists $fields $n]} {
            alvos::err::raise 502 "block '$block' of $template needs field $n; give it"
        }
    }
    set map {}
    dict for {k v} $fields {
        if {$k ni $named} {
            alvos::err::raise 502 "block '$block' of $template has no field $k; remove it"
        }
        lappend map "{{$k}}" $v
    }
    return [string map $map $text]
}

# ---------------------------------------------------------------- hash header
# The hash header makes the deck text the cache key.

# File hash
proc alvos::deck::sha256 {file} {
    if {![file readable $file]} {
        alvos::err::raise 503 "cannot read $file to hash it; check the kit installation"
    }
    return [sha2::sha256 -hex -filename $file]
}

# Sourcepath and OSDI files of .spiceinit
proc alvos::deck::sourcepath {spiceinit} {
    set text [alvos::files::read $spiceinit 503 "the kit's .spiceinit" "check the kit\
        installation"]
    set dirs {}
    foreach {- list} [regexp -all -inline -line {^\s*setcs\s+sourcepath\s*=\s*\((.*)\)} $text] {
        foreach d $list {
            if {$d eq {$sourcepath}} continue
            lappend dirs [Expand $d]
        }
    }
    set osdi {}
    foreach {- f} [regexp -all -inline -line {^\s*osdi\s+'?([^'\s]+)'?} $text] {
        lappend osdi [Expand $f]
    }
    return [list [lsort -unique $dirs] $osdi]
}

proc alvos::deck::Expand {path} {
    return [string map [list {$PDK_ROOT} [alvos::kit::pdk_root] {$PDK} $alvos::kit::name] $path]
}

# Files reached through .include and .lib
# Every section is followed, even one ngspice skips, because hashing it costs a few ms
# and cannot miss a change.
proc alvos::deck::reached {file dirs seenVar} {
    upvar 1 $seenVar seen
    if {[dict exists $seen $file]} return
    dict set seen $file 1
    set text [alvos::files::read $file 503 "file reached from a deck" "check the kit\
        installation"]
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.(?:include|inc|lib)\s+"?([^"\s]+)"?(\s+\S+)?} $line \
                -> name section]} continue
        # `.LIB mos_tt` opens a section of this file and names no file.
        if {$section eq "" && [string match -nocase {*.lib*} $line]
                && ![string match *.* $name]} continue
        set path ""
        foreach d [concat [list [file dirname $file]] $dirs] {
            if {[file exists [file join $d $name]]} { set path [file join $d $name]; break }
        }
        if {$path eq ""} {
            alvos::err::raise 503 "$file reaches '$name', which is in no folder of the\
                sourcepath; check the kit installation"
        }
        reached [file normalize $path] $dirs seen
    }
}

# ngspice version line
proc alvos::deck::ngspice_version {} {
    if {[catch {exec ngspice --version 2>@1} out]} {
        alvos::err::raise 504 "ngspice --version failed: $out; install ngspice"
    }
    # Take the first line that names ngspice, because some builds print a banner of
    # asterisks first.
    set line ""
    foreach l [split $out \n] {
        if {[string match -nocase *ngspice* $l]} { set line [string trim $l " *\t"]; break }
    }
    if {$line eq ""} {
        alvos::err::raise 504 "ngspice --version printed nothing; check the ngspice install"
    }
    return $line
}

# Hash header
# Paths are written under $PDK_ROOT and $ALVOS, so the cache key does not depend on where
# the kit is installed.
proc alvos::deck::header {} {
    variable header
    if {$header ne ""} { return $header }
    set spiceinit [alvos::kit::path libs.tech ngspice .spiceinit]
    lassign [sourcepath $spiceinit] dirs osdi
    set seen [dict create]
    foreach top {cornerMOSlv.lib sg13g2_stdcell.spice} {
        set path ""
        foreach d $dirs {
            if {[file exists [file join $d $top]]} { set path [file join $d $top]; break }
        }
        if {$path eq ""} {
            alvos::err::raise 503 "$top is in no folder of the kit's sourcepath\
                ([join $dirs {, }]); check the kit installation"
        }
        reached [file normalize $path] $dirs seen
    }
    set files [concat [lsort [dict keys $seen]] $osdi [list $spiceinit]]
    lappend files {*}[lsort [glob [file join $::alvos::root templates *.sp]]]
    set lines {}
    set root [alvos::kit::pdk_root]
    foreach f $files {
        set shown [string map [list $root {$PDK_ROOT} $::alvos::root {$ALVOS}] $f]
        lappend lines "* sha256 [sha256 $f] $shown"
    }
    lappend lines "* ngspice [ngspice_version]"
    set header [join $lines \n]
    return $header
}

# Cache key of a deck
proc alvos::deck::hash {text} {
    return [sha2::sha256 -hex $text]
}
