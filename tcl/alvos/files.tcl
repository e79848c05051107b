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
