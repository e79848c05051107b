# `-key value` options, parsed in one place for every command, in the manner of OpenSTA's
# parse_key_args. Each caller passes its own error number, so that a bad option is
# reported in the range of the part that took it.
namespace eval alvos::args {}

# ARGV of CMD against DEFAULTS (a dict -key -> default value): the defaults with ARGV's
# values set. Each key of REQUIRED has no default and must be given. An odd word count, an
# unknown key or a missing required key raises CODE.
proc alvos::args::parse {code cmd argv defaults {required {}}} {
    if {[llength $argv] % 2} {
        alvos::err::raise $code "$cmd: options come as -key value pairs, got '$argv'"
    }
    set known [concat [dict keys $defaults] $required]
    foreach {key value} $argv {
        if {$key ni $known} {
            alvos::err::raise $code "$cmd: unknown option '$key'; known: [join $known {, }]"
        }
        dict set defaults $key $value
    }
    foreach key $required {
        if {![dict exists $defaults $key]} {
            alvos::err::raise $code "$cmd: option $key is missing; give [join $required { }]"
        }
    }
    return $defaults
}
