# ------------------------------------------------------------------------------
# cli.tcl: the alvos command line
# ------------------------------------------------------------------------------

namespace eval alvos::cli {
    # Cells of the typical session
    variable session_cells {sg13g2_nand2_2 sg13g2_nor3_1 sg13g2_a21oi_1 sg13g2_xnor2_1
        sg13g2_mux2_1 sg13g2_buf_8}
    # Grid study's default: the session's cells with inv_1, buf_1, nand2_1 and nor2_1
    variable study_cells {sg13g2_inv_1 sg13g2_buf_1 sg13g2_nand2_1 sg13g2_nor2_1
        sg13g2_nand2_2 sg13g2_a21oi_1 sg13g2_nor3_1 sg13g2_xnor2_1 sg13g2_mux2_1
        sg13g2_buf_8}
    # Exit code of a command whose standard output was closed, as a shell gives SIGPIPE
    variable closed_pipe 141
    variable usage {
usage: alvos COMMAND ?-key value ...?
  sweep      -cells {..} -corners shipped|mid|NAME.. -temp {..} -jobs N -build DIR
             -grids FILE|kit
  write-lib  -cells {..} -corners shipped|mid|NAME.. -temp {..} -jobs N -build DIR
             -grids FILE -out FILE
  write-lib  -cells {..} -vdd mid|shipped|{VOLTS..} -corner C ... (the supplies at the
             process and temperature of -corner, typ_1p20V_25C by default)
  midpoints  -cells {..} -corner C -jobs N -build DIR -grids FILE -report FILE
             -rounds 6 -ratio 1.2 -from CELL
  temperature-table -cells {..} -corners .. -temp {..} -build DIR -run TEXT -out FILE
  sens       -arc CELL/PIN->OUT -edge rise|fall -when STATE -corner C -dv 10m
             -slew S -load L -jobs N -build DIR
  sens       -cells {..} -corners shipped|mid|NAME.. -temp {..} -dv 10m -out FILE
  sens       -points FILE
  ring       -cell CELL -stages N -vdd shipped|{VOLTS..} -corner C | -corners ..
             -lib FILE -measured FILE -report FILE -jobs N -build DIR
  path       -netlist FILE.v -spef FILE -corner C|{C ..} -paths N -lib FILE -slew 100p
             -report FILE -jobs N -build DIR
  jtf        -delay 5n -h0 4.5p/mV -clk 333M -f {1M 1G} -points 200
  jtf        -check -corner C -report FILE -jobs N -build DIR
  compare    -lib ihp-sg13g2 -report FILE -cells {..} -temp {..} -inversion all|none|{..}
             -run TEXT -jobs N -build DIR
  signoff-report -json build/signoff/NAME/report.json -run TEXT -out FILE
  hist       FILE
  pending-gates FILE
-corners defaults to typ_1p20V_25C; -grids to each corner's grids file (grids/CORNER.tsv,
else that of the studied corner of its process nearest in supply, then temperature, and
write-lib runs a check round on it); -jobs to the cores; CORNER in -out stands for each
corner's name (default build/lib/alvos_CORNER.lib); -cells to the CI sample of
signoff/alvos.toml.
}
}

# CI sample, the default of sweep and write-lib
# Named once, in signoff/alvos.toml, so that signoff judges the cells the command writes.
proc alvos::cli::ci_sample {{file ""}} {
    if {$file eq ""} { set file [file join $::alvos::root signoff alvos.toml] }
    set text [alvos::files::read $file 1002 "signoff configuration" "copy it from the lock"]
    set in_library 0
    foreach line [split $text \n] {
        if {[regexp {^\s*\[+([^]]+)\]+\s*$} $line -> table]} {
            set in_library [expr {$table eq "library"}]
            continue
        }
        if {$in_library && [regexp {^\s*cells\s*=\s*\[(.*)\]\s*$} $line -> list]} {
            set cells [regexp -all -inline {sg13g2_\w+} $list]
            if {[llength $cells] != [llength [split $list ,]]} {
                alvos::err::raise 1002 "$file: cells = \[$list\] holds a name that is no\
                    sg13g2 cell; the CI sample is a list of quoted cell names"
            }
            return $cells
        }
    }
    alvos::err::raise 1002 "$file has no cells line in its \[library\] table; the CI sample\
        is named there"
}

proc alvos::cli::cores {} {
    if {[catch {exec nproc} n] || ![string is integer -strict [string trim $n]]} {
        alvos::err::raise 1002 "cannot count the cores (nproc: $n); give -jobs N"
    }
    return [string trim $n]
}

# Braced list split by bash ("{a" "b}") joined back into {a b}
proc alvos::cli::rejoin {argv} {
    set out {}
    set acc ""
    foreach w $argv {
        if {$acc eq "" && !([string index $w 0] eq "\{" && ![info complete $w])} {
            lappend out $w
            continue
        }
        set acc [expr {$acc eq "" ? $w : "$acc $w"}]
        if {![info complete $acc]} continue
        if {[string index $acc end] ne "\}"} {
            alvos::err::raise 1002 "'$acc' does not end where its brace closes; give a list\
                as {a b c}"
        }
        lappend out [string range $acc 1 end-1]
        set acc ""
    }
    if {$acc ne ""} {
        alvos::err::raise 1002 "the brace of '$acc' is never closed; give a list as {a b c}"
    }
    return $out
}

# Options of CMD against DEFAULTS, after rejoining braced lists
# An option given twice is refused, because the last would silently win. The values of
# list options must be Tcl lists: a stray quote would otherwise end in a Tcl trace.
proc alvos::cli::options {cmd argv defaults} {
    set words [rejoin $argv]
    set seen {}
    foreach {key value} $words {
        if {$key in $seen} {
            alvos::err::raise 1002 "$cmd: option $key is given twice; give it once"
        }
        lappend seen $key
        if {$key in {-cells -corners -temp -vdd} && ![string is list $value]} {
            alvos::err::raise 1002 "$cmd: $key '$value' is no list (a stray quote or\
                brace); give names or numbers separated by spaces"
        }
    }
    return [alvos::args::parse 1002 $cmd $words $defaults]
}

proc alvos::cli::main {argv} {
    variable closed_pipe
    if {[catch {Dispatch $argv} msg opts]} {
        if {[Closed $msg $opts]} {
            Discard stdout
            return $closed_pipe
        }
        if {[lindex [dict get $opts -errorcode] 0] eq "ALVOS"} {
            catch { puts stderr $msg }
            return 1
        }
        catch { puts stderr [dict get $opts -errorinfo] }
        return 2
    }
    if {[catch { flush stdout } error opts] && [Closed $error $opts]} {
        Discard stdout
        return $closed_pipe
    }
    return $msg
}

# Whether an error is a write to a closed standard output (a reader that quit, as head)
proc alvos::cli::Closed {msg opts} {
    return [expr {[lrange [dict get $opts -errorcode] 0 1] eq {POSIX EPIPE}
        && [string match {*"stdout"*} $msg]}]
}

# Output still buffered for a closed channel is dropped, so that exit does not write it
proc alvos::cli::Discard {channel} {
    catch { chan configure $channel -blocking 0 -buffering none }
    catch { close $channel }
}

proc alvos::cli::Dispatch {argv} {
    variable usage
    set argv [lassign $argv cmd]
    variable study_cells
    variable session_cells
    set common [dict create -cells [ci_sample] -corners typ_1p20V_25C -temp {} \
        -jobs [expr {"-jobs" in $argv ? 1 : [cores]}] -build build -grids ""]
    switch -- $cmd {
        sweep {
            set o [options sweep $argv $common]
            set failed [alvos::sweep::sweep {*}$o -progress puts]
            return [Failed $failed]
        }
        write-lib {
            set o [options write-lib $argv [dict merge $common [dict create \
                -out build/lib/alvos_CORNER.lib -vdd "" -corner ""]]]
            set written [write_libraries $o [WriteCorners $o $argv]]
            set bad 0
            dict for {c w} $written {
                if {[llength [dict get $w left]]} { set bad 1 }
            }
            return $bad
        }
        ring {
            set o [options ring $argv [dict merge [dict remove $common -cells] [dict create \
                -cell "" -stages "" -vdd "" -corner "" -corners "" -lib "" -measured "" \
                -report ""]]]
            return [alvos::ring::command $o $argv]
        }
        path {
            set o [options path $argv [dict merge [dict remove $common -cells -corners -temp \
                -grids] [dict create -netlist "" -spef "" -corner typ_1p20V_25C -paths 1 \
                -lib "" -slew 100p -report ""]]]
            return [alvos::path::command $o $argv]
        }
        midpoints {
            set o [options midpoints $argv [dict merge [dict remove $common -corners -temp] \
                [dict create -cells $study_cells -corner typ_1p20V_25C -report "" -from "" \
                {*}[dict filter [alvos::study::limits] key -rounds -ratio]]]]
            set left [alvos::study::run {*}$o]
            foreach arc $left {
                puts stderr "ALVOS-1207: [join $arc { }] failed its check round; its cell is\
                    left out of what write-lib writes (see the report)"
            }
            return [expr {[llength $left] ? 1 : 0}]
        }
        temperature-table {
            set o [options temperature-table $argv [dict create -cells $session_cells \
                -corners shipped -temp {-40 27 125} -build build -run "" \
                -out reports/temperature-session.md]]
            set names [lmap c [alvos::kit::corner_set [dict get $o -corners] \
                [dict get $o -temp]] { dict get $c name }]
            set run [dict get $o -run]
            if {$run eq ""} {
                set run "records of \`alvos sweep -cells {[join [dict get $o -cells] { }]}\
                    -corners {[join [dict get $o -corners] { }]} -temp\
                    {[join [dict get $o -temp] { }]}\` read from\
                    [file join [dict get $o -build] sweep] at\
                    [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC"
            }
            alvos::report::temperature -cells [dict get $o -cells] -corners $names \
                -sweep [file join [dict get $o -build] sweep] -run $run -out [dict get $o -out]
            puts "wrote [dict get $o -out]"
            return 0
        }
        signoff-report {
            set o [options signoff-report $argv [dict create -json "" -run "" -out ""]]
            alvos::report::signoff {*}$o
            puts "wrote [dict get $o -out]"
            return 0
        }
        hist {
            if {[llength $argv] != 1} {
                alvos::err::raise 1001 "hist takes one FILE, signoff's reference csv"
            }
            puts [alvos::report::hist [lindex $argv 0]]
            return 0
        }
        pending-gates {
            if {[llength $argv] != 1} {
                alvos::err::raise 1001 "pending-gates takes one FILE, the pending list"
            }
            set rows [alvos::report::gate_rows [lindex $argv 0]]
            foreach r $rows {
                puts stderr "ALVOS-1103: accuracy gate $r stands on [lindex $argv 0]; it must\
                    pass, not wait"
            }
            return [expr {[llength $rows] ? 1 : 0}]
        }
        sens {
            set o [options sens $argv [dict merge [dict remove $common -cells -corners \
                -grids] [dict create -arc "" -edge "" -when "" -corner "" -cells "" \
                -corners "" -dv 10m -slew "" -load "" -points "" -out ""]]]
            return [alvos::sens::command $o]
        }
        jtf {
            set check [expr {"-check" in $argv}]
            set words [lsearch -all -inline -not -exact $argv -check]
            if {[llength $words] != [llength $argv] - $check} {
                alvos::err::raise 1601 "jtf: -check is given twice; give it once"
            }
            set o [options jtf $words [dict merge [dict remove $common -cells -corners \
                -temp -grids] [dict create -delay "" -h0 "" -clk "" -f "" -points 200 \
                -corner "" -report ""]]]
            dict set o -check $check
            return [alvos::jtf::command $o $argv]
        }
        compare {
            set o [options compare $argv [dict merge [dict remove $common -corners -grids] \
                [dict create -lib "" -report "" -inversion all -run ""]]]
            return [alvos::compare::command $o $argv]
        }
        help - -help {
            puts [string trim $usage]
            return 0
        }
        "" {
            set text [string trim $usage]
            alvos::err::raise 1001 "no command given; give one of the commands below\n$text"
        }
    }
    alvos::err::raise 1001 "unknown command '$cmd'; [string trim $usage]"
}

# Libraries of write-lib, one a corner of CORNER_LIST
# O holds -cells -jobs -build -grids -out. A bad -out, grids file or unstudied cell stops
# before the sweep, and a failed point after it, before anything is written.
# -> corner -> {file FILE left {cells left out by the check verdicts}}
proc alvos::cli::write_libraries {o corner_list} {
    set names [lmap c $corner_list { dict get $c name }]
    set out [dict get $o -out]
    check_outs $out $names
    if {[dict get $o -grids] eq "kit"} {
        alvos::err::raise 1002 "write-lib -grids kit: a library is written only on a studied\
            grid; leave -grids out, or record the kit's grid with alvos sweep -grids kit"
    }

    # Grids of each corner, and a study of every cell there
    set cells [lsort -unique [concat {sg13g2_inv_1 sg13g2_buf_1} [dict get $o -cells]]]
    set plan [dict create]
    foreach cd $corner_list {
        set c [dict get $cd name]
        dict set plan $c [GridsOf $cd [dict get $o -grids]]
        alvos::writelib::check_studied $cells $c {*}[dict get $plan $c]
    }

    set failed [alvos::sweep::sweep -cells $cells -corners $names \
        -jobs [dict get $o -jobs] -build [dict get $o -build] \
        -grids [dict get $o -grids] -progress puts -counts counts]

    check_corners $corner_list $counts $failed

    # A failed run stops write-lib before it writes, so a good earlier file stays
    if {[Failed $failed]} {
        lassign [lindex $failed 0] cell label status
        alvos::err::raise 808 "[llength $failed] points failed\
            ([join [lsort -unique [lmap f $failed { lindex $f 0 }]] {, }]), so no library\
            is written and the files under -out stay as they were; the first: $cell $label:\
            $status; mend what ngspice's line names and run again"
    }
    set written [dict create]
    foreach cd $corner_list {
        set c [dict get $cd name]
        set file [string map [list CORNER $c] $out]
        lassign [dict get $plan $c] grids held
        set note "Index values: the grid study of $held ([file tail $grids])"

        # Check round on another corner's grid
        if {$held ne $c} {
            puts "check round at $c on the grid of $held ([llength $cells] cells)"
            set grids [alvos::study::check -cells $cells -corner $c \
                -build [dict get $o -build] -jobs [dict get $o -jobs] -grids $grids \
                -out [file join [dict get $o -build] check $c.grids.tsv]]
            append note ", judged by a check round at $c"
        }

        set left [alvos::writelib::write -corner $c -cells [dict get $o -cells] \
            -sweep [file join [dict get $o -build] sweep] -grids $grids -out $file \
            -grid_note $note]
        puts "wrote $file[alvos::sweep::range_mark $c]"
        puts "  [string tolower $note 0 0]"
        dict set written $c [dict create file $file left $left]
    }
    return $written
}

# A corner whose timing points all failed stops write-lib with one line (809)
# COUNTS is the sweep's -counts, FAILED its failed points; the first such corner of
# CORNER_LIST is named. A corner where some points ran goes on to 903 and 808.
proc alvos::cli::check_corners {corner_list counts failed} {
    foreach cd $corner_list {
        set c [dict get $cd name]
        if {![dict exists $counts $c]} continue
        set count [dict get $counts $c]
        if {![dict get $count points] || [dict get $count failed] < [dict get $count points]} {
            continue
        }
        set first [lsearch -inline -glob -index 1 $failed "$c *"]
        alvos::err::raise 809 "every one of the [dict get $count points] timing points at\
            $c ([format %g [dict get $cd vdd]] V, [format %g [dict get $cd temp]] C) failed, so\
            no library is written[alvos::sweep::range_mark $c]; the first:\
            [lindex $first 0] [lindex $first 1]: [lindex $first 2]; leave this supply or\
            temperature out, or mend what ngspice's line names"
    }
}

# -out of write-lib at the corners NAMES, checked before any run
# CORNER may stand anywhere in the path; with several corners it must stand somewhere.
proc alvos::cli::check_outs {out names} {
    if {[llength $names] > 1 && [string first CORNER $out] < 0} {
        alvos::err::raise 1002 "-out $out names one file and [llength $names] corners are\
            written ([join $names {, }]); put CORNER in it, as in build/lib/alvos_CORNER.lib"
    }
    foreach c $names {
        alvos::writelib::check_out [string map [list CORNER $c] $out] $c
    }
}

# Corners write-lib writes: -corners and -temp, or -vdd at the process and temperature
# of -corner (mid, shipped or a list of volts)
proc alvos::cli::WriteCorners {o argv} {
    set vdd [dict get $o -vdd]
    if {$vdd eq ""} {
        if {[dict get $o -corner] ne ""} {
            alvos::err::raise 1002 "-corner sets the process and temperature of -vdd; name\
                the corners to write with -corners"
        }
        return [alvos::kit::corner_set [dict get $o -corners] [dict get $o -temp]]
    }
    foreach key {-corners -temp} {
        if {$key in $argv} {
            alvos::err::raise 1002 "-vdd and $key both name corners; give one of them"
        }
    }
    set base [alvos::kit::corner [expr {[dict get $o -corner] eq ""
        ? "typ_1p20V_25C" : [dict get $o -corner]}]]
    switch -- $vdd {
        mid {
            set v [dict get [alvos::kit::corner mid] vdd]
        }
        shipped {
            set v [lsort -real -unique [lmap c [alvos::kit::corners] { dict get $c vdd }]]
        }
        default {
            set v [concat {*}$vdd]
            foreach x $v {
                if {![alvos::units::finite $x]} {
                    alvos::err::raise 1002 "-vdd '$vdd' is none of mid, shipped or supplies\
                        in volts"
                }
            }
        }
    }
    set out {}
    foreach x $v {
        set c [alvos::kit::make [dict get $base process] $x [dict get $base temp]]
        foreach d $out {
            if {[dict get $d name] eq [dict get $c name]} {
                alvos::err::raise 1002 "-vdd '$vdd' names supply [format %g $x] V twice\
                    ([dict get $c name]); give each supply once"
            }
        }
        lappend out $c
    }
    return $out
}

# Grids file of a corner written and the corner it was studied at
# A file of another corner is taken only where the corner has no study of its own and
# the file is the nearest study's; write-lib then runs a check round on it.
proc alvos::cli::GridsOf {cd given} {
    set c [dict get $cd name]
    set pick [lindex [alvos::grids::source $cd] 0]
    set grids [expr {$given eq "" ? $pick : $given}]
    set held [alvos::grids::corner_of $grids]
    if {$held ne $c && [file normalize $grids] ne [file normalize $pick]} {
        alvos::err::raise 1002 "-grids $grids holds the grids of $held, not of $c; at $c\
            write-lib takes [file tail $pick], leave -grids out"
    }
    return [list $grids $held]
}

# Failed points on stderr; 1 if any
proc alvos::cli::Failed {failed} {
    foreach f $failed {
        lassign $f cell label status
        # Label starts with the corner
        puts stderr "ALVOS-903: failed point: $cell $label:\
            $status[alvos::sweep::range_mark [lindex $label 0]]"
    }
    return [expr {[llength $failed] ? 1 : 0}]
}
