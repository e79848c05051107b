# ------------------------------------------------------------------------------
# err.tcl: numbered errors, after OpenSTA's sta_error
# ------------------------------------------------------------------------------
# Ranges: 0xx package load, 1xx units, 2xx liberty, 3xx logic, 4xx kit, 5xx deck,
# 6xx ngspice, 7xx table, 8xx write-lib, 9xx sweep, 10xx cli, 11xx report, 12xx grid
# study, 13xx yosys, 14xx sens, 15xx ring, 16xx jtf, 17xx compare, 18xx path.
namespace eval alvos::err {}

# Error with errorcode {ALVOS NNN}
# Messages say what went wrong, then what to do.
proc alvos::err::raise {code message} {
    set code [format %03d $code]
    return -code error -errorcode [list ALVOS $code] "ALVOS-$code: $message"
}
