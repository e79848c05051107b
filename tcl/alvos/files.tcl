# ------------------------------------------------------------------------------
# files.tcl: whole-file writes and reads
# ------------------------------------------------------------------------------
namespace eval alvos::files {}

# Write through a temporary
# The text goes to a temporary named with the process id and is renamed over FILE, so no
# half-written file stands under its name and two processes never share a temporary. A
# FILE that is a folder is refused, because the rename would move the text into it and
# report success.
proc alvos::files::write {file text code what} {
    if {[file isdirectory $file]} {
        alvos::err::raise $code "$what $file is a folder; give a file name, such as\
            [file join $file [file tail $file]]"
    }
    set tmp $file.[pid].tmp
    if {[catch {
        file mkdir [file dirname $file]
        set fh [open $tmp w]
        try { puts -nonewline $fh $text } finally { close $fh }
        file rename -force $tmp $file
    } msg]} {
        if {[file isfile $tmp]} { file delete $tmp }
        alvos::err::raise $code "cannot write $what $file: $msg; give a path in a folder you\
            can write"
    }
}

# Whole text of a file
proc alvos::files::read {file code what do} {
    if {[file isdirectory $file]} {
        alvos::err::raise $code "$what $file is a folder; give the file itself"
    }
    if {![file exists $file]} {
        alvos::err::raise $code "$what $file is missing; $do"
    }
    if {[catch {open $file r} fh]} {
        alvos::err::raise $code "cannot read $what $file: $fh"
    }
    set text [::read $fh]
    close $fh
    return $text
}

# A file that a command will write, checked before any run
# A file is made and deleted in the nearest folder that exists, because permission bits
# do not stop root and say nothing of a read-only file system. WHAT names the option,
# NAME the kind of file it takes and EXAMPLE a path to offer for a folder.
proc alvos::files::check_out {file code what name example} {
    if {[file isdirectory $file]} {
        alvos::err::raise $code "$what $file is a folder; give $name, such as $example"
    }
    set dir [file dirname $file]
    while {![file exists $dir] && $dir ne [file dirname $dir]} { set dir [file dirname $dir] }
    if {![file isdirectory $dir]} {
        alvos::err::raise $code "$what $file lies under $dir, which is a file; give a path in\
            a folder"
    }
    set probe [file join $dir .alvos-write-test-[pid]]
    if {[catch {
        set fh [open $probe w]
        close $fh
        file delete $probe
    } msg]} {
        alvos::err::raise $code "$what $file cannot be written: $msg; give a path in a folder\
            you can write"
    }
}

# FILE under the project's root as a path from there; any other as given.
proc alvos::files::relative {file} {
    set root [file normalize $::alvos::root]
    set f [file normalize $file]
    if {[string first $root/ $f] == 0} { return [string range $f [string length $root/] end] }
    return $file
}

# WORDS as one command line: a word with blanks, or none, in braces, which the command
# line of alvos joins back (cli.tcl).
proc alvos::files::command_line {words} {
    join [lmap w $words {
        expr {$w eq "" || [regexp {\s} $w] ? "{$w}" : $w}
    }] { }
}
