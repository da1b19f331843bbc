# Corner reader for the specification limits

namespace eval ::pamsize::limits {
    variable corner_keys {name process vdd temp res cap hbt params}
    variable required {name process vdd temp}
}

proc ::pamsize::limits::Fail {message} {
    return -code error -errorcode {PAMSIZE LIMITS} $message
}

# Take the value of one key line in a corner
proc ::pamsize::limits::Value {file number key text} {
    set text [string trim $text]
    if {[regexp {^"([^"\\]*)"$} $text -> word]} {
        return $word
    }
    if {[regexp {^\{.*\}$} $text]} {
        return $text
    }
    if {[string is double -strict $text]} {
        return $text
    }
    Fail "$file line $number: $key: expected a number, a quoted word or an inline table, got \"$text\""
}

# Read every [[corner]] table of a limits or configuration file
#
# Only the corner tables are read. Every other line is passed over, so the
# file is left for signoff to judge in full.
proc ::pamsize::limits::corners {file} {
    variable corner_keys
    variable required

    if {[catch {open $file r} channel]} {
        Fail "cannot open limits file $file: $channel"
    }
    set text [read $channel]
    close $channel

    set corners {}
    set inside 0
    set current {}
    set start 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        # Close the open corner at the next table header
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend corners [Complete $file $start $current]
            }
            set inside [expr {$line eq {[[corner]]}}]
            set current {}
            set start $number
            continue
        }
        if {!$inside} {
            continue
        }

        # Take one key line of the open corner
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $line -> key value]} {
            Fail "$file line $number: cannot read the corner line \"$line\""
        }
        if {[regexp {^("[^"]*")\s*(#.*)?$} $value -> quoted]} {
            set value $quoted
        } else {
            regsub {\s*#.*$} $value "" value
        }
        if {$key ni $corner_keys} {
            Fail "$file line $number: unknown corner key \"$key\", expected one of: [join $corner_keys {, }]"
        }
        if {[dict exists $current $key]} {
            Fail "$file line $number: repeated corner key \"$key\""
        }
        dict set current $key [Value $file $number $key $value]
    }
    if {$inside} {
        lappend corners [Complete $file $start $current]
    }

    if {[llength $corners] == 0} {
        Fail "$file: no \[\[corner\]\] table"
    }
    set names {}
    foreach corner $corners {
        set name [dict get $corner name]
        if {$name in $names} {
            Fail "$file: corner $name is given twice"
        }
        lappend names $name
    }
    return $corners
}

# Check that a corner holds what the tools need
proc ::pamsize::limits::Complete {file start corner} {
    variable required
    foreach key $required {
        if {![dict exists $corner $key]} {
            Fail "$file line $start: the corner has no $key"
        }
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            Fail "$file line $start: corner [dict get $corner name]: $key must be a number,\
                got \"[dict get $corner $key]\""
        }
    }
    if {![regexp {^[A-Za-z0-9_]+$} [dict get $corner name]]} {
        Fail "$file line $start: corner name \"[dict get $corner name]\" must be letters, digits and underscores"
    }
    return $corner
}

# Find one corner by name
proc ::pamsize::limits::corner {file name} {
    set names {}
    foreach corner [corners $file] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
        lappend names [dict get $corner name]
    }
    Fail "$file: no corner \"$name\", the corners are: [join $names {, }]"
}
