# Test runner tests

source [file join [file dirname [info script]] helpers.tcl]

# Run a copy of the runner over made-up test files and a pending list
proc run_tests {files pending} {
    set folder [file join /tmp pamsize-runner-[pid]]
    file delete -force $folder
    file mkdir [file join $folder tests] [file join $folder signoff]
    file copy [file join $::root tests all.tcl] [file join $folder tests]
    file copy [file join $::root tests helpers.tcl] [file join $folder tests]
    dict for {name body} $files {
        write_file [file join $folder tests $name.test] \
            "source \[file join \[file dirname \[info script\]\] helpers.tcl\]\n$body\ncleanupTests\n"
    }
    if {$pending ne ""} {
        write_file [file join $folder signoff pending] $pending
    }
    set channel [open |[list [info nameofexecutable] [file join $folder tests all.tcl] 2>@1] r]
    set output [read $channel]
    set code [expr {[catch {close $channel}] ? 1 : 0}]
    file delete -force $folder
    return [list $code [lindex [split [string trimright $output] \n] end] \
        [regexp -all -inline -line {^.*(?:listed|counted).*$} $output]]
}

set good {test good-1 {passes} -body {expr {1 + 1}} -result 2}
set bad {test bad-1 {fails} -body {expr {1 + 1}} -result 3}
set list "pamsize:miss:*  any miss\npamsize:miss:bad-1  the made-up failing case\n"

test runner-1.1 {a failing test that is listed as a miss does not fail the run} -body {
    run_tests [dict create a $good b $bad] $list
} -result {0 {1 passed, 0 failed} {{b.test: bad-1 failed, listed in signoff/pending as pamsize:miss:bad-1} {listed misses: bad-1}}}

test runner-1.2 {a failing test that is not listed fails the run} -body {
    run_tests [dict create a $good b $bad] "pamsize:miss:*  any miss\n"
} -result {1 {1 passed, 1 failed} {}}

test runner-1.3 {a listed miss that passes fails the run until its row is removed} -body {
    run_tests [dict create a $good] "pamsize:miss:good-1  no longer failing\n"
} -result {1 {1 passed, 1 failed} {{a.test: good-1 passed but is listed as pamsize:miss:good-1, counted as a failure until the row is removed}}}

test runner-1.4 {a test file that dies before its summary counts as a failure} -body {
    run_tests [dict create a $good c "error broken"] $list
} -result {1 {1 passed, 1 failed} {{c.test: no summary line, counted as one failure}}}

test runner-1.5 {a missing pending list fails the run} -body {
    lrange [run_tests [dict create a $good] ""] 0 0
} -result 1

cleanupTests
