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

foreach file [lsort [glob -directory $folder *.test]] {
    set name [file tail $file]
    puts "==== $name"
    flush stdout

    # Run each file in its own tclsh and keep its summary line
    set channel [open |[list [info nameofexecutable] $file {*}$argv 2>@1] r]
    set summary ""
    set failures {}
    set passes {}
    while {[gets $channel row] >= 0} {
        puts $row
        flush stdout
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
    set status 0
    if {[catch {close $channel} message options]} {
        set status 1
        puts "$name: $message"
    }

    # Count a crash, a missing summary or a skip as a failure
    if {$summary eq ""} {
        puts "$name: no summary line, counted as one failure"
        incr failed
        continue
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

if {[llength $missed] > 0} {
    puts "listed misses: [join $missed {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
