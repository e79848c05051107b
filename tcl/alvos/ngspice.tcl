# ------------------------------------------------------------------------------
# ngspice.tcl: run folders, worker pool and result reader
# ------------------------------------------------------------------------------
namespace eval alvos::ngspice {
    variable running 0
    variable queue {}
    variable free {}
    # Launch times and CPU seconds per deck
    variable started_at [dict create]
    variable cpu [dict create]
    # Result line of a point (tw_3, d1_3, e2_3, qr_3)
    variable result_re {^\s*([a-z]+[0-9]*_[0-9]+)\s*=\s*(\S+)}
    # A transient stopped short when the unrun part of its span (e1_K, e2_K) exceeds this.
    # The limit is not 0 because `$&tstop` hands tran six digits, and a full run may end
    # up to 5e-6 early.
    variable short_limit 1e-5
}

# Wall seconds since launch
proc alvos::ngspice::elapsed {id} {
    variable started_at
    return [expr {([clock milliseconds] - [dict get $started_at $id]) / 1000.0}]
}

# CPU seconds of an ended deck
proc alvos::ngspice::cpu_seconds {id} {
    variable cpu
    return [dict get $cpu $id]
}

# Run folder of a worker
# Each worker has build/run/PID-wNN with its own copy of the kit's .spiceinit, because
# ngspice reads .spiceinit from the folder it runs in. The process id keeps two alvos
# processes out of each other's folders.
proc alvos::ngspice::rundir {build worker} {
    set dir [file join $build run [format %d-w%02d [pid] $worker]]
    set init [alvos::kit::path libs.tech ngspice .spiceinit]
    if {[catch {
        file mkdir $dir
        file copy -force $init [file join $dir .spiceinit]
    } msg]} {
        alvos::err::raise 601 "cannot make run folder $dir: $msg; give -build a folder you\
            can write"
    }
    return $dir
}

# Measured values of a log
# A name of WANT without a value is an error unless it is in OPTIONAL, and then the caller
# decides what its absence means.
proc alvos::ngspice::measures {log want {optional {}}} {
    set values [dict create]
    foreach line [split [string map {\r \n} $log] \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value]} continue
        if {$name ni $want} continue
        if {![alvos::units::finite $value]} {
            alvos::err::raise 602 "ngspice result line '[string trim $line]' has no number\
                for $name; the measure or the deck is broken"
        }
        dict set values $name [expr {double($value)}]
    }
    foreach name $want {
        if {![dict exists $values $name] && $name ni $optional} {
            alvos::err::raise 602 "ngspice printed no value for $name:\
                [message $log]"
        }
    }
    return $values
}

# First error line of a log
proc alvos::ngspice::message {log} {
    foreach line [split $log \n] {
        if {[regexp -nocase {error|failed|abort|not found|singular|too small} $line]} {
            return [string trim $line]
        }
    }
    set last [string trim [lindex [split [string trim $log] \n] end]]
    return [expr {$last eq "" ? "no output" : $last}]
}

# Outcome of one run
# Status 0 marks a clean run, in which ngspice exited 0 and printed only finite results.
# Failed measures and aborted transients of a clean run are kept, because they fail the
# same way when run again. Any other run gives no result: an exit other than 0 (GNU time
# passes on 128 + N for signal N), -1 for a run that never started, or -3 for a result
# that is nan or garbage, whose line becomes the message.
# Each point whose transient stopped short is named in `fails` with ngspice's line before
# "simulation(s) aborted". The two are matched in order, which holds because stderr
# follows stdout in the log, each in its own order.
proc alvos::ngspice::outcome {log status} {
    variable result_re
    variable short_limit
    if {$status != 0} {
        set why [expr {$status == -1 ? "" : $status > 128
            ? "ngspice ended by signal [expr {$status - 128}]: "
            : "ngspice exited $status: "}]
        return [dict create status $status message "$why[message $log]" values {} fails {}]
    }
    set values [dict create]
    set short {}
    foreach line [split [string map {\r \n} $log] \n] {
        if {![regexp $result_re $line -> name value]} continue
        if {![alvos::units::finite $value]} {
            return [dict create status -3 message "ngspice printed '[string trim $line]',\
                which is no finite number" values {} fails {}]
        }
        dict set values $name $value
        if {[regexp {^e[0-9]+_([0-9]+)$} $name -> k] && $value > $short_limit} {
            lappend short $k
        }
    }
    set aborts {}
    set prev ""
    foreach line [split $log \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[string match "*simulation(s) aborted" $line]} {
            lappend aborts [expr {$prev eq "" ? $line : $prev}]
        }
        set prev $line
    }
    set fails [dict create]
    set i 0
    foreach k $short {
        set line [expr {[llength $short] == [llength $aborts]
            ? [lindex $aborts $i] : [message $log]}]
        incr i
        if {![dict exists $fails $k]} { dict set fails $k "transient stopped short: $line" }
    }
    return [dict create status 0 message [message $log] values $values fails $fails]
}

# Pool of JOBS workers
# CALLBACK gets the id, log and exit status of each deck as it ends (-1 when ngspice could
# not start). run_all returns once every deck has ended.
proc alvos::ngspice::run_all {build tasks jobs callback} {
    variable queue $tasks
    variable running 0
    variable free {}
    variable finished 0
    set count [alvos::units::count $jobs]
    if {$count eq "" || $count < 1} {
        alvos::err::raise 603 "-jobs '$jobs' is not a positive count in decimal digits"
    }
    set jobs $count
    if {![llength $tasks]} return
    for {set w 1} {$w <= min($jobs, [llength $tasks])} {incr w} {
        lappend free [rundir $build $w]
    }
    variable failure {}
    Next $callback
    while {$running > 0} { vwait ::alvos::ngspice::finished }
    # An error inside a callback is raised here, after the runs still going have ended,
    # so that no ngspice is left behind.
    if {[llength $failure]} { return -options [lindex $failure 1] [lindex $failure 0] }
}

# Callback, first error kept
proc alvos::ngspice::Call {callback args} {
    variable failure
    if {[catch {{*}$callback {*}$args} msg opts] && ![llength $failure]} {
        set failure [list $msg $opts]
    }
}

# Launch on free workers
proc alvos::ngspice::Next {callback} {
    variable queue
    variable free
    variable running
    variable failure
    # After a failure no deck is launched, so the run ends once the runs going have ended
    if {[llength $failure]} { set queue {} }
    while {[llength $queue] && [llength $free]} {
        set queue [lassign $queue task]
        set free [lassign $free dir]
        lassign $task id text

        # A deck that cannot be written ends the run
        # This may run inside the event loop, where an error would be lost as a background
        # error and run_all would wait for ever, so it is kept like a callback's and no
        # further deck is launched.
        set file [file join $dir deck.sp]
        if {[catch {
            set fh [open $file w]
            try { puts -nonewline $fh $text } finally { close $fh }
        } msg]} {
            if {![llength $failure]} {
                set failure [list "ALVOS-601: cannot write deck $file: $msg; give -build a\
                    folder you can write" [list -code error -errorcode {ALVOS 601}]]
            }
            set queue {}
            lappend free $dir
            break
        }
        set here [pwd]
        cd $dir
        file delete cpu.txt
        # Run under GNU time for the CPU seconds the study reports as cost, because Tcl
        # cannot read a child's CPU time.
        set rc [catch {open [list | time -f "%U %S" -o cpu.txt \
            env PDK=$alvos::kit::name OMP_NUM_THREADS=1 ngspice -b deck.sp 2> ngspice.err] r} pipe]
        cd $here
        if {$rc} {
            lappend free $dir
            Call $callback $id "ngspice did not start: $pipe" -1
            continue
        }
        incr running
        dict set alvos::ngspice::started_at $id [clock milliseconds]
        fconfigure $pipe -blocking 0 -translation auto
        fileevent $pipe readable [list alvos::ngspice::Read $pipe $id $dir $callback ""]
    }
}

# CPU seconds from GNU time
# A missing file is an error rather than a zero, because the run's cost is unknown.
proc alvos::ngspice::CpuFile {file id} {
    if {![file exists $file]} {
        alvos::err::raise 604 "deck $id: GNU time wrote no $file; install the Debian package\
            time"
    }
    set text [string trim [alvos::files::read $file 604 "CPU time file" "install the Debian\
        package time"]]
    if {![regexp {([0-9.]+) ([0-9.]+)$} $text -> user sys]} {
        alvos::err::raise 604 "deck $id: $file reads '$text', not 'USER SYSTEM' seconds"
    }
    return [expr {$user + $sys}]
}

# Signal number of a name
# A name not listed gives 0 and is reported as exit 1, with its words in the log.
proc alvos::ngspice::Signal {name} {
    set n [lsearch -exact {- SIGHUP SIGINT SIGQUIT SIGILL SIGTRAP SIGABRT SIGBUS SIGFPE
        SIGKILL SIGUSR1 SIGSEGV SIGUSR2 SIGPIPE SIGALRM SIGTERM} $name]
    return [expr {$n > 0 ? $n : 0}]
}

# Output of a running deck
proc alvos::ngspice::Read {pipe id dir callback log} {
    variable running
    variable free
    append log [read $pipe]
    if {![eof $pipe]} {
        fileevent $pipe readable [list alvos::ngspice::Read $pipe $id $dir $callback $log]
        return
    }
    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} err opts]} {
        set code [dict get $opts -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set status [lindex $code 2] }
            CHILDKILLED {
                set n [Signal [lindex $code 2]]
                set status [expr {$n ? 128 + $n : 1}]
            }
            default { set status 1 }
        }
        append log "\n$err"
    }
    # stderr goes to its own file, because merged into the pipe its lines could split a
    # result line.
    # This runs inside the event loop. A failure is kept like a callback's and raised by
    # run_all once every run has ended.
    set ef [file join $dir ngspice.err]
    if {[file exists $ef] && [catch {
        set fh [open $ef r]
        try { append log "\n" [read $fh] } finally { close $fh }
    } msg]} {
        variable failure
        if {![llength $failure]} {
            set failure [list "ALVOS-601: cannot read $ef: $msg; give -build a folder you can\
                write" [list -code error -errorcode {ALVOS 601}]]
        }
    }
    if {[catch {CpuFile [file join $dir cpu.txt] $id} c opts]} {
        variable failure
        if {![llength $failure]} { set failure [list $c $opts] }
    } else {
        dict set alvos::ngspice::cpu $id $c
    }
    incr running -1
    lappend free $dir
    Call $callback $id $log $status
    Next $callback
    set ::alvos::ngspice::finished 1
}
