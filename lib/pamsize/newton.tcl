# Newton iteration check

namespace eval ::pamsize::newton {
    variable limit 100

    # Log text of a rescued or failed operating point, by kind
    #
    # Match these anywhere in a line, not at its start. ngspice writes the
    # stepping notes on stderr and ends "Trying gmin" and "Supplies reduced to"
    # without a newline, so in a merged log they share a line with the next note.
    variable markers {
        STEPPING "Starting dynamic gmin stepping"
        STEPPING "Starting true gmin stepping"
        STEPPING "Starting source stepping"
        STEPPING "Supplies reduced to"
        STEPPING "Trying gmin"
        STEPPING "Transient op started"
        DIVERGED "Too many iterations without convergence"
        DIVERGED "op simulation(s) aborted"
    }
}

proc ::pamsize::newton::Fail {kind file message} {
    return -code error -errorcode [list PAMSIZE NEWTON $kind] "$file: $message"
}

# Give the Newton iteration count of the operating point in one run log
proc ::pamsize::newton::count {file} {
    variable markers
    if {![file isfile $file]} {
        Fail MISSING $file "the log is missing"
    }
    if {[file size $file] == 0} {
        Fail EMPTY $file "the log is empty"
    }
    if {[catch {open $file r} channel]} {
        Fail MISSING $file "cannot open the log: $channel"
    }

    # Keep a carriage return in its line, where it can only be a garble
    fconfigure $channel -translation lf
    set lines [split [::read $channel] \n]
    close $channel

    # Refuse any sign of stepping or of a failed solve
    set number 0
    foreach line $lines {
        incr number
        foreach {kind marker} $markers {
            if {[string first $marker $line] >= 0} {
                Fail $kind $file "line $number shows \"$marker\", the operating point was not solved by Newton alone"
            }
        }
    }

    # Find the one count line
    set numbers [lsearch -all -glob $lines "*Total iterations*"]
    if {[llength $numbers] == 0} {
        Fail NOCOUNT $file "no \"Total iterations = N\" line, the bench must run rusage totiter right after op"
    }
    if {[llength $numbers] > 1} {
        set where [join [lmap number $numbers {expr {$number + 1}}] ", "]
        Fail REPEATED $file "[llength $numbers] \"Total iterations\" lines (lines $where), expected one"
    }
    set number [lindex $numbers 0]
    set line [lindex $lines $number]
    if {![regexp {^Total iterations = (0|[1-9][0-9]*)$} $line -> count]} {
        Fail GARBLED $file "line [expr {$number + 1}] \"$line\" does not read \"Total iterations = N\""
    }

    # Refuse a zero count, which ngspice prints when no analysis ran
    if {$count == 0} {
        Fail ZERO $file "line [expr {$number + 1}] gives 0 iterations, so no operating point was solved"
    }
    return $count
}

# Read a limit, the standard one when empty
proc ::pamsize::newton::Limit {limit} {
    if {$limit eq ""} {
        return $::pamsize::newton::limit
    }
    if {![regexp {^(0|[1-9][0-9]*)$} $limit]} {
        return -code error -errorcode {PAMSIZE NEWTON USAGE} \
            "the limit \"$limit\" is not a whole number of iterations"
    }
    return $limit
}

# Give the count of one run log, refusing a count over the limit
proc ::pamsize::newton::check {file {limit ""}} {
    set limit [Limit $limit]
    set count [count $file]
    if {$count > $limit} {
        Fail LIMIT $file "$count Newton iterations, over the limit of $limit"
    }
    return $count
}

# Give every run folder below a folder, sorted
#
# A folder holding run.sp is a run even without its run.log, so that a run
# that never wrote its log fails instead of dropping out of the count.
proc ::pamsize::newton::runs {folder} {
    set result {}
    if {[file exists [file join $folder run.sp]] || [file exists [file join $folder run.log]]} {
        lappend result $folder
    }
    foreach child [lsort [glob -nocomplain -directory $folder -types d *]] {
        lappend result {*}[runs $child]
    }
    return $result
}

# Check every run below a folder, one line per run, and fail if any fails or none is found
proc ::pamsize::newton::check_folder {folder {limit ""}} {
    set limit [Limit $limit]
    if {![file isdirectory $folder]} {
        Fail NOFOLDER $folder "no such folder"
    }
    set runs [runs $folder]
    if {[llength $runs] == 0} {
        Fail NORUNS $folder "no run.log below the folder, so no operating point was checked"
    }

    # Count a run that cannot be read as a failure, whatever stopped it
    set failed 0
    foreach run $runs {
        set file [file join $run run.log]
        if {[catch {check $file $limit} result options]} {
            incr failed
            if {[lrange [dict get $options -errorcode] 0 1] eq {PAMSIZE NEWTON}} {
                set result [string range $result [string length "$file: "] end]
            } else {
                set result "cannot be checked, $result"
            }
            puts "pamsize: FAIL $run, $result"
        } else {
            puts "pamsize: PASS $run, $result iterations"
        }
        flush stdout
    }

    puts "pamsize: [llength $runs] runs checked against $limit Newton iterations, $failed failed"
    flush stdout
    if {$failed > 0} {
        Fail FAILED $folder "$failed of [llength $runs] runs failed the Newton check"
    }
    return [llength $runs]
}
