# Newton iteration check tests

source [file join [file dirname [info script]] helpers.tcl]
lappend auto_path [file join $root lib]
package require pamsize

set runs_count 0

# Make a fresh folder for one test's runs
proc runs_folder {} {
    set base /tmp
    if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
        set base $::env(TMPDIR)
    }
    set folder [file join $base pamsize-newton-[pid]-[incr ::runs_count]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc fixture {name} {
    return [file join $::cases newton_$name.log]
}

# Check one log, giving the count or the error kind and message
proc check_log {file {limit ""}} {
    if {[catch {pamsize::newton::check $file $limit} result options]} {
        return [list [lindex [dict get $options -errorcode] 2] $result]
    }
    return $result
}

# Check the 100 log with its count line replaced
proc check_count_line {line} {
    set folder [runs_folder]
    try {
        set text [regsub -line {^Total iterations = 100$} [read_file [fixture 100]] $line]
        write_file [file join $folder run.log] $text
        return [lindex [check_log [file join $folder run.log]] 0]
    } finally {
        file delete -force $folder
    }
}

# Check a folder, giving the count or the error kind and message
proc check_runs {folder {limit ""}} {
    if {[catch {pamsize::newton::check_folder $folder $limit} result options]} {
        return [list [lindex [dict get $options -errorcode] 2] $result]
    }
    return $result
}

# Lay out run folders as signoff sim does, each with its deck and a fixture as its log
proc lay_out {folder names} {
    foreach name $names {
        set run [file join $folder spec op tt_$name]
        write_file [file join $run run.sp] "* run $name\n"
        file copy [fixture $name] [file join $run run.log]
    }
}

# Read single logs

test newton-1.1 {a count of 100 passes at the standard limit} -body {
    check_log [fixture 100]
} -result 100

test newton-1.2 {a count of 101 fails, naming the file} -body {
    check_log [fixture 101]
} -match glob -result {LIMIT {*/newton_101.log: 101 Newton iterations, over the limit of 100}}

test newton-1.3 {a log without the count line fails} -body {
    check_log [fixture no_count]
} -match glob -result {NOCOUNT {*/newton_no_count.log: no "Total iterations = N" line*}}

test newton-1.4 {a garbled count line fails} -body {
    check_log [fixture garbled]
} -match glob -result {GARBLED {*/newton_garbled.log: line 13 "Total iterations = 1x" does not read*}}

test newton-1.5 {two count lines fail} -body {
    check_log [fixture twice]
} -match glob -result {REPEATED {*/newton_twice.log: 2 "Total iterations" lines (lines 13, 19), expected one}}

test newton-1.6 {a source-stepping log fails although it converged} -body {
    check_log [fixture source_stepping]
} -match glob -result {STEPPING {*/newton_source_stepping.log: line 11 shows "Starting source stepping", *}}

test newton-1.7 {a gmin-stepping log fails} -body {
    check_log [fixture gmin_stepping]
} -match glob -result {STEPPING {*/newton_gmin_stepping.log: line 11 shows "Starting dynamic gmin stepping", *}}

test newton-1.8 {a transient operating point fails} -body {
    check_log [fixture transient_op]
} -match glob -result {STEPPING {*/newton_transient_op.log: line 11 shows "Transient op started", *}}

test newton-1.9 {a solve that ran out of iterations fails on its message, not its count} -body {
    check_log [fixture diverged]
} -match glob -result {DIVERGED {*/newton_diverged.log: line 27 shows "Too many iterations without convergence", *}}

test newton-1.10 {a missing log fails} -body {
    check_log [file join $cases newton_absent.log]
} -match glob -result {MISSING {*/newton_absent.log: the log is missing}}

test newton-1.11 {an empty log fails} -setup {
    set folder [runs_folder]
    write_file [file join $folder run.log] ""
} -body {
    check_log [file join $folder run.log]
} -cleanup {
    file delete -force $folder
} -match glob -result {EMPTY {*/run.log: the log is empty}}

test newton-1.12 {only a plain whole number after the equals sign is read} -body {
    lmap line {
        "Total iterations = "
        "Total iterations ="
        "Total iterations = -3"
        "Total iterations = 0100"
        "Total iterations = 1e2"
        "Total iterations = 100.0"
        "Total iterations = 100 "
        "Total iterations = 100\r"
        "Total iterations = 1\r00"
        " Total iterations = 100"
        "Total iterations: 100"
        "Total iterations = 0"
        "Total iterations = 99"
    } {
        check_count_line $line
    }
} -result {GARBLED GARBLED GARBLED GARBLED GARBLED GARBLED GARBLED GARBLED GARBLED GARBLED GARBLED ZERO 99}

test newton-1.13 {each stepping or failure note fails a log, also inside a line} -body {
    set text [read_file [fixture 100]]
    set folder [runs_folder]
    set file [file join $folder run.log]
    lmap {kind marker} $pamsize::newton::markers {
        write_file $file "Note: earlier $marker later\n$text"
        set result [check_log $file]
        expr {[lindex $result 0] eq $kind && [string match "*line 1 shows \"$marker\"*" [lindex $result 1]]}
    }
} -cleanup {
    file delete -force $folder
} -result {1 1 1 1 1 1 1 1}

test newton-1.14 {a lower limit is kept, and a limit that is not a whole number is refused} -body {
    list [lindex [check_log [fixture 100] 99] 0] [check_log [fixture 101] 101] [check_log [fixture 100] 1e3]
} -result {LIMIT 101 {USAGE {the limit "1e3" is not a whole number of iterations}}}

# Check run folders

test newton-2.1 {every run below a folder is checked in order} -setup {
    set folder [runs_folder]
    lay_out $folder {100 twice 101}
} -body {
    check_runs $folder
} -cleanup {
    file delete -force $folder
} -match glob -result {FAILED {*: 2 of 3 runs failed the Newton check}}

test newton-2.2 {a folder of passing runs gives their number} -setup {
    set folder [runs_folder]
    lay_out $folder {100}
    lay_out [file join $folder again] {100}
} -body {
    check_runs $folder
} -cleanup {
    file delete -force $folder
} -result 2

test newton-2.3 {a folder with no run.log fails} -setup {
    set folder [runs_folder]
    write_file [file join $folder spec op notes.txt] "no runs\n"
} -body {
    check_runs $folder
} -cleanup {
    file delete -force $folder
} -match glob -result {NORUNS {*: no run.log below the folder, so no operating point was checked}}

test newton-2.4 {a run whose deck is there but not its log fails} -setup {
    set folder [runs_folder]
    lay_out $folder {100}
    write_file [file join $folder spec op tt_lost run.sp] "* run lost\n"
} -body {
    check_runs $folder
} -cleanup {
    file delete -force $folder
} -match glob -result {FAILED {*: 1 of 2 runs failed the Newton check}}

test newton-2.5 {a missing folder fails} -body {
    check_runs [file join $cases newton_absent]
} -match glob -result {NOFOLDER {*/newton_absent: no such folder}}

# Run the command line

test newton-3.1 {check-newton prints one line a run and a closing line, and fails on any failure} -setup {
    set folder [scratch]
    lay_out [file join $folder build runs] {100 101}
} -body {
    pamsize $folder check-newton build/runs
} -cleanup {
    file delete -force $folder
} -result [list 1 [join {
    "pamsize: PASS build/runs/spec/op/tt_100, 100 iterations"
    "pamsize: FAIL build/runs/spec/op/tt_101, 101 Newton iterations, over the limit of 100"
    "pamsize: 2 runs checked against 100 Newton iterations, 1 failed"
    "pamsize: build/runs: 1 of 2 runs failed the Newton check"
} \n]]

test newton-3.2 {check-newton passes a folder of good runs and takes a limit} -setup {
    set folder [scratch]
    lay_out [file join $folder build runs] {100 101}
} -body {
    pamsize $folder check-newton build/runs --limit 101
} -cleanup {
    file delete -force $folder
} -result [list 0 [join {
    "pamsize: PASS build/runs/spec/op/tt_100, 100 iterations"
    "pamsize: PASS build/runs/spec/op/tt_101, 101 iterations"
    "pamsize: 2 runs checked against 101 Newton iterations, 0 failed"
} \n]]

test newton-3.3 {check-newton fails on a folder without runs and refuses bad arguments} -setup {
    set folder [scratch]
    file mkdir [file join $folder build empty]
} -body {
    list [pamsize $folder check-newton build/empty] [pamsize $folder check-newton] \
        [pamsize $folder check-newton build/empty --limit many] [pamsize $folder check-newton build/empty --tries 3]
} -cleanup {
    file delete -force $folder
} -result [list \
    {1 {pamsize: build/empty: no run.log below the folder, so no operating point was checked}} \
    {1 {pamsize: usage: pamsize check-newton FOLDER ?--limit N?}} \
    {1 {pamsize: --limit "many" is not a whole number of iterations}} \
    {1 {pamsize: unknown option --tries, expected one of: --limit}}]

test newton-3.4 {help lists check-newton} -setup {
    set folder [scratch]
} -body {
    lassign [pamsize $folder help] code output
    list $code [regexp {\n  check-newton FOLDER \?--limit N\?\n} $output]
} -cleanup {
    file delete -force $folder
} -result {0 1}

# Run ngspice

test newton-4.1 {a one-transistor deck solved by Newton alone passes well under the limit} -setup {
    set folder [runs_folder]
    set run [file join $folder spec op tt_common_source]
    write_file [file join $run run.sp] [join {
        "* common source with the built-in level 1 model"
        ".option itl1=100 gminsteps=0 srcsteps=0"
        "vdd vdd 0 1.8"
        "vg g 0 1.0"
        "rd vdd d 10k"
        "m1 d g 0 0 nch w=10u l=1u"
        ".model nch nmos level=1 vto=0.5 kp=100u"
        ".control"
        "set num_threads=1"
        "optran 1 0 0 0 1u 0"
        "op"
        "rusage totiter"
        "print v(d)"
        ".endc"
        ".end"
        ""
    } \n]
} -body {
    puts "newton-4.1: running ngspice in $run"
    set here [pwd]
    cd $run
    try {
        set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>@1} message]
    } finally {
        cd $here
    }
    if {$status} {
        error "ngspice failed: $message\n[read_file [file join $run run.log]]"
    }
    set count [pamsize::newton::check [file join $run run.log]]
    puts "newton-4.1: ngspice took $count iterations"
    list [check_runs $folder] [expr {$count >= 1 && $count <= 20}] \
        [regexp -line {^v\(d\) = 5\.5} [read_file [file join $run run.log]]]
} -cleanup {
    file delete -force $folder
} -result {1 1 1}

cleanupTests
