# ------------------------------------------------------------------------------
# args.tcl: -key value options, after OpenSTA's parse_key_args
# ------------------------------------------------------------------------------
namespace eval alvos::args {}

# Options over their defaults
# DEFAULTS is a dict -key -> value, and each key of REQUIRED must be given. CODE is the
# caller's own error number, so that a bad option is reported in the range of its part.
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
