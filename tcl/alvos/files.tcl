# Files written whole (RV-4, RV-8): the text goes to a temporary name that carries the
# process id and is renamed over the file, so that no half-written file ever stands under
# its name and two processes writing one file never share a temporary.
namespace eval alvos::files {}

# Writes TEXT to FILE, making its folder. WHAT names the kind of file in the error, CODE
# is the caller's error number. A FILE that is a folder is refused (RV-6): the rename would
# move the text into the folder and report success.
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

# The text of FILE; a missing file, a folder or an unreadable file raises CODE naming WHAT
# and saying DO, what to do about it.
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
