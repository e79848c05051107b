# ------------------------------------------------------------------------------
# yosys.tcl: Yosys map check of a written library
# ------------------------------------------------------------------------------
namespace eval alvos::yosys {
    # scorr and dretime are left out of Yosys's default ABC script for -liberty (help
    # abc). Both work on latches only, and scorr on a combinational network logs "ABC:
    # Warning: The network is combinational", which the log check would take for a fault
    # in the library. &nf, the mapper that reads the library, runs as in the default.
    variable abc_script {strash; &get -n; &fraig -x; &put; dc2; strash; &get -n; &dch -f;
        &nf; &put}
    # Verilog statements that are not instances
    variable keywords {module endmodule input output inout wire reg assign supply0 supply1
        tri parameter localparam defparam}
}

# Map a design to a library
# The map counts only when Yosys exits 0, its log holds no warning or error, and the
# netlist holds the library's cells alone.
proc alvos::yosys::map {args} {
    set o [alvos::args::parse 1301 map $args {} {-lib -design -top -work}]
    # The cached path is dropped, because auto_execok keeps what it found once, whatever
    # PATH has become since.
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

# Cells of the library
# The library is read with ALVOS's own reader, so that a truncated or garbled library is
# named as such before Yosys runs.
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

# ABC and Yosys scripts
proc alvos::yosys::WriteScripts {work lib design top netlist} {
    variable abc_script
    set abc [file join $work abc.script]
    set fh [open $abc w]
    puts $fh [join [lmap c [split $abc_script \;] { string trim $c }] \n]
    close $fh
    set ys [file join $work map.ys]
    set fh [open $ys w]
    # synth runs with -noabc because the abc below maps to the library's cells. synth's
    # own abc would map to generic gates first and log the same scorr warning.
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

# Yosys run in a fresh folder
# TMPDIR and HOME point to a short folder made for this run. Yosys 0.69 keeps the SCL it
# converts each Liberty into under TMPDIR, named by the Liberty's path and reused while it
# is not older than the Liberty to the second. A library rewritten at the same path in
# the second of the previous run was mapped with the previous library's cells. HOME is
# set so that nothing of the user's is read.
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

# Yosys's words on failing
# Its printed lines are taken first, because an ABC assertion reaches only these, and
# else the ERROR lines of its log.
proc alvos::yosys::Said {out log} {
    # exec adds a last line of its own when the child exits non-zero.
    set lines [lsearch -all -inline -not -regexp [split [string trim $out] \n] \
        {^$|^child process exited abnormally$}]
    if {[llength $lines]} { return [lrange $lines end-9 end] }
    if {[file isfile $log]} {
        set lines [lsearch -all -inline -regexp [split [ReadText $log] \n] {ERROR}]
    }
    if {![llength $lines]} { return [list "no message; the log is empty or missing"] }
    return $lines
}

# Text of a file
proc alvos::yosys::ReadText {file} {
    return [alvos::files::read $file 1304 "Yosys output" "Yosys did not write it, read its log"]
}

# Log check
# Any line with "Warning" or "ERROR" fails the run, so that a library Yosys or ABC reads
# with a complaint does not pass as mapped.
proc alvos::yosys::check_log {text log} {
    set bad [lsearch -all -inline -regexp [split $text \n] {Warning|ERROR}]
    if {[llength $bad]} {
        alvos::err::raise 1305 "yosys logged [llength $bad] warning or error lines:\
            [join [lrange $bad 0 9] {; }]; fix their cause, the log is $log"
    }
}

# Netlist check
# Cell types are counted in the netlist as write_verilog -noexpr writes it. A Yosys
# internal cell such as $_AND_ is reported as left unmapped rather than as foreign.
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

# Types with their counts
proc alvos::yosys::Counts {cells} {
    return [join [lmap {type n} $cells { format "%s (%d)" $type $n }] {, }]
}
