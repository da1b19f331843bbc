# Unit test runner

set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# Read the listed misses from the pending list
set misses {}
set pending [file join [file dirname $folder] signoff pending]
if {[catch {open $pending r} channel]} {
    puts "cannot read the pending list: $channel"
    exit 1
}
foreach row [split [read $channel] \n] {
    if {[regexp {^pamsize:miss:([^*\s]+)\s} $row -> name]} {
        lappend misses $name
    }
}
close $channel
set missed {}

# Judge one test file from its output and exit status
proc judge {name output status} {
    global passed failed misses missed
    set summary ""
    set failures {}
    set passes {}
    foreach row [split $output \n] {
        if {[regexp "^$name:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" \
                $row -> total file_passed skipped file_failed]} {
            set summary [list $total $file_passed $skipped $file_failed]
        }
        if {[regexp {^==== (\S+) FAILED$} $row -> test]} {
            lappend failures $test
        }
        if {[regexp {^\+\+\+\+ (\S+) PASSED$} $row -> test]} {
            lappend passes $test
        }
    }

    # Count a crash, a missing summary or a skip as a failure
    if {$summary eq ""} {
        puts "$name: no summary line, counted as one failure"
        incr failed
        return
    }
    lassign $summary total file_passed skipped file_failed
    if {$status != 0 && $file_failed == 0} {
        puts "$name: exited abnormally, counted as one failure"
        incr failed
    }
    if {[llength $failures] != $file_failed} {
        puts "$name: $file_failed failed but [llength $failures] failures were named, counted as one failure"
        incr failed
    }

    # A listed miss fails without failing the run, and must leave the list once it passes
    foreach test $failures {
        if {$test in $misses} {
            puts "$name: $test failed, listed in signoff/pending as pamsize:miss:$test"
            lappend missed $test
            incr file_failed -1
        }
    }
    foreach test $passes {
        if {$test in $misses} {
            puts "$name: $test passed but is listed as pamsize:miss:$test, counted as a failure until the row is removed"
            incr file_failed
        }
    }
    incr passed $file_passed
    incr failed $file_failed
    if {$skipped > 0} {
        puts "$name: $skipped skipped, counted as failures"
        incr failed $skipped
    }
}

# Take a finished file's output and print it whole
proc collect {name channel} {
    global output running
    append output($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    set status 0
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        set status 1
        append output($name) "$name: $message\n"
    }
    puts "==== $name"
    puts -nonewline $output($name)
    judge $name $output($name) $status
    flush stdout
    unset output($name)
    incr running -1
}

# Run the files side by side, each in its own tclsh, one for each core unless
# TEST_JOBS says otherwise. The largest start first, because they run longest,
# and each file's output is printed once it has ended.
set jobs [expr {[info exists ::env(TEST_JOBS)] ? $::env(TEST_JOBS) : [exec nproc]}]
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts "TEST_JOBS must be a whole number of 1 or more, not \"$jobs\""
    exit 1
}
set running 0
set files [lsort [glob -directory $folder *.test]]
set files [lsort -command {apply {{a b} {expr {[file size $b] - [file size $a]}}}} $files]
foreach file $files {
    while {$running >= $jobs} {
        vwait running
    }
    set name [file tail $file]
    puts "==== $name started"
    flush stdout
    set output($name) ""
    set channel [open |[list [info nameofexecutable] $file {*}$argv 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $name $channel]
    incr running
}
while {$running > 0} {
    vwait running
}

if {[llength $missed] > 0} {
    puts "listed misses: [join $missed {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
