# The Yosys map check of the brief's CI item "Yosys maps a small design with any cell
# library written": Yosys synthesises a design, ABC maps it to a written library, and the
# run counts only when Yosys exits 0, its log holds no warning or error, and the mapped
# netlist is made of the library's cells alone.
#
# Errors: 1301 options, 1302 yosys not on PATH, 1303 input file missing, 1304 yosys
# failed, 1305 warning or error in the log, 1306 netlist cell not in the library, 1307 no
# library cell in the netlist, 1308 library without cells.

namespace eval alvos::yosys {
    # Yosys's default ABC script for -liberty (help abc), less scorr and dretime. Both
    # work on latches only, and scorr on a combinational network logs "ABC: Warning: The
    # network is combinational", which the log check would take for a fault in the
    # library. &nf, the mapper that reads the library, runs as in the default.
    variable abc_script {strash; &get -n; &fraig -x; &put; dc2; strash; &get -n; &dch -f;
        &nf; &put}
    # Words that begin a Verilog statement that is not a cell instance.
    variable keywords {module endmodule input output inout wire reg assign supply0 supply1
        tri parameter localparam defparam}
}

# Maps the design of -design (top module -top) to the Liberty -lib in folder -work.
# Returns {cells {TYPE COUNT ...} log FILE netlist FILE}.
proc alvos::yosys::map {args} {
    set o [alvos::args::parse 1301 map $args {} {-lib -design -top -work}]
    # auto_execok keeps what it found once, whatever PATH has become since
    unset -nocomplain ::auto_execs(yosys)
    set exe [auto_execok yosys]
    if {$exe eq ""} {
        alvos::err::raise 1302 "yosys is not on PATH; install Yosys with its yosys-abc or\
            add its folder to PATH"
    }
    set lib [file normalize [dict get $o -lib]]
    set design [file normalize [dict get $o -design]]
    if {![file isfile $lib]} {
        alvos::err::raise 1303 "Liberty file $lib does not exist; write it with `alvos\
            write-lib` or give the path of a written library"
    }
    if {![file isfile $design]} {
        alvos::err::raise 1303 "design file $design does not exist; give the Verilog file to\
            map"
    }
    set names [LibCells $lib]
    set work [file normalize [dict get $o -work]]
    file mkdir $work
    set log [file join $work yosys.log]
    set netlist [file join $work mapped.v]
    file delete $log $netlist
    set script [WriteScripts $work $lib $design [dict get $o -top] $netlist]
    Run $exe $script $log $lib $design
    if {![file isfile $log]} {
        alvos::err::raise 1304 "yosys exited 0 but wrote no log $log; run it by hand:\
            yosys -s $script"
    }
    check_log [ReadText $log] $log
    if {![file isfile $netlist]} {
        alvos::err::raise 1304 "yosys exited 0 but wrote no netlist $netlist; see $log"
    }
    set cells [check_netlist [ReadText $netlist] $names -file $netlist -lib $lib]
    return [dict create cells $cells log $log netlist $netlist]
}

# Cell names of the Liberty file LIB, read by ALVOS's own reader, so that a truncated or
# garbled library is named as such before Yosys runs.
proc alvos::yosys::LibCells {lib} {
    set names [lmap c [alvos::liberty::groups [alvos::liberty::read $lib] cell] {
        lindex [dict get $c args] 0
    }]
    if {![llength $names]} {
        alvos::err::raise 1308 "Liberty file $lib holds no cell; there is nothing to map\
            to, write the library again"
    }
    return $names
}

proc alvos::yosys::WriteScripts {work lib design top netlist} {
    variable abc_script
    set abc [file join $work abc.script]
    set fh [open $abc w]
    puts $fh [join [lmap c [split $abc_script \;] { string trim $c }] \n]
    close $fh
    set ys [file join $work map.ys]
    set fh [open $ys w]
    # -noabc: the map to the library's cells is the abc below; synth's own abc would map
    # to generic gates first and log the same scorr warning.
    puts $fh [join [list \
        "read_verilog \"$design\"" \
        "synth -flatten -noabc -top $top" \
        "abc -liberty \"$lib\" -script \"$abc\"" \
        "opt_clean" \
        "stat -liberty \"$lib\"" \
        "write_verilog -noattr -noexpr \"$netlist\""] \n]
    close $fh
    return $ys
}

# Runs yosys with a short TMPDIR and HOME of its own, made for this run. Yosys 0.69 keeps
# the SCL it converts each Liberty into under TMPDIR, named by the Liberty's path and
# reused while it is not older than the Liberty to the second: here a library rewritten
# at the same path in the second of the previous run was mapped with the previous
# library's cells. A fresh folder holds no such cache; HOME is set so nothing of the
# user's is read.
proc alvos::yosys::Run {exe script log lib design} {
    close [file tempfile reserve alvos-yosys]
    set tmp $reserve.d
    file mkdir $tmp
    set saved {}
    foreach var {TMPDIR HOME} {
        if {[info exists ::env($var)]} { dict set saved $var $::env($var) }
        set ::env($var) $tmp
    }
    try {
        set rc [catch {exec {*}$exe -q -l $log -s $script 2>@1} out opts]
    } finally {
        foreach var {TMPDIR HOME} {
            if {[dict exists $saved $var]} {
                set ::env($var) [dict get $saved $var]
            } else {
                unset ::env($var)
            }
        }
        file delete -force $tmp $reserve
    }
    if {!$rc} { return }
    set code [dict get $opts -errorcode]
    set status [switch -- [lindex $code 0] {
        CHILDSTATUS { format "exited with status [lindex $code 2]" }
        CHILDKILLED { format "was killed by [lindex $code 2]" }
        default { format "could not run ($out)" }
    }]
    set said [Said $out $log]
    alvos::err::raise 1304 "yosys $status mapping [file tail $design] to $lib:\
        [join $said {; }]; fix what it names, the log is $log"
}

# What yosys said on failing: its printed lines (an ABC assertion reaches only these), or
# else the ERROR lines of its log.
proc alvos::yosys::Said {out log} {
    # exec adds its own last line when the child exits non-zero
    set lines [lsearch -all -inline -not -regexp [split [string trim $out] \n] \
        {^$|^child process exited abnormally$}]
    if {[llength $lines]} { return [lrange $lines end-9 end] }
    if {[file isfile $log]} {
        set lines [lsearch -all -inline -regexp [split [ReadText $log] \n] {ERROR}]
    }
    if {![llength $lines]} { return [list "no message; the log is empty or missing"] }
    return $lines
}

proc alvos::yosys::ReadText {file} {
    set fh [open $file r]
    set text [read $fh]
    close $fh
    return $text
}

# Any log line with "Warning" or "ERROR" fails the run, so that a Liberty Yosys or ABC
# reads with a complaint never passes as mapped.
proc alvos::yosys::check_log {text log} {
    set bad [lsearch -all -inline -regexp [split $text \n] {Warning|ERROR}]
    if {[llength $bad]} {
        alvos::err::raise 1305 "yosys logged [llength $bad] warning or error lines:\
            [join [lrange $bad 0 9] {; }]; fix their cause, the log is $log"
    }
}

# Cell types of the netlist TEXT (as write_verilog -noexpr writes it) with their counts.
# Fails when a type is not in NAMES, the library's cells (a Yosys internal cell such as
# $_AND_ is named as left unmapped), or when no library cell is there.
proc alvos::yosys::check_netlist {text names args} {
    variable keywords
    set o [alvos::args::parse 1301 check_netlist $args {-file <netlist> -lib <library>}]
    set text [regsub -all {/\*(?:[^*]|\*+[^*/])*\*+/|//[^\n]*} $text { }]
    set cells [dict create]
    set id {\\\S+|[A-Za-z_][A-Za-z0-9_$]*}
    foreach {- type} [regexp -all -inline "(?:^|;)\\s*($id)\\s+(?:$id)\\s*\\(" $text] {
        set type [string trimleft $type \\]
        if {$type in $keywords} { continue }
        dict incr cells $type
    }
    set internal [dict filter $cells key {$*}]
    set foreign [dict filter $cells script {type n} {
        expr {$type ni $names && ![string match {$*} $type]}
    }]
    set what {}
    if {[dict size $foreign]} {
        lappend what "cells not in the library: [Counts $foreign]"
    }
    if {[dict size $internal]} {
        lappend what "Yosys internal cells left unmapped: [Counts $internal]"
    }
    if {[llength $what]} {
        alvos::err::raise 1306 "[dict get $o -file]: [join $what {; }]; the netlist must use\
            only cells of [dict get $o -lib] ([join $names {, }])"
    }
    if {![dict size $cells]} {
        alvos::err::raise 1307 "[dict get $o -file] holds no cell of [dict get $o -lib];\
            the design mapped to nothing, check that its outputs depend on its inputs"
    }
    return $cells
}

proc alvos::yosys::Counts {cells} {
    return [join [lmap {type n} $cells { format "%s (%d)" $type $n }] {, }]
}
