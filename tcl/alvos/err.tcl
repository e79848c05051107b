# Numbered errors, worded as what went wrong and what to do, in the manner of OpenSTA's
# sta_error. Ranges: 0xx package load, 1xx units, 2xx liberty, 3xx logic, 4xx kit, 5xx
# deck, 6xx ngspice, 7xx table, 8xx write-lib, 9xx sweep, 10xx cli, 11xx report, 12xx grid
# study, 13xx yosys.
namespace eval alvos::err {}

# Raises "ALVOS-NNN: message" with errorcode {ALVOS NNN}, so callers and tests can match
# the number without parsing the words.
proc alvos::err::raise {code message} {
    set code [format %03d $code]
    return -code error -errorcode [list ALVOS $code] "ALVOS-$code: $message"
}
