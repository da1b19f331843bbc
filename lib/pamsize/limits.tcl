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

# Give one entry of a corner's params inline table, or nothing where it has none
proc ::pamsize::limits::param {corner key} {
    if {![dict exists $corner params]} {
        return ""
    }
    foreach entry [split [string trim [dict get $corner params] "{} "] ,] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $entry -> name value] && $name eq $key} {
            return [string trim $value \"]
        }
    }
    return ""
}

# Read every [[corner]] table of a limits or configuration file
#
# Only the corner tables are read. Every other line is passed over, so the
# file is left for signoff to judge in full. A configuration may add no
# corner, a limits file must hold at least one.
proc ::pamsize::limits::corners {file {optional 0}} {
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

    if {[llength $corners] == 0 && !$optional} {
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

# Give the corners that a block of a kit is sized and checked at
#
# These are the locked corners of the block, then the crossings that its
# signoff configuration adds. Each corner gets a tables key naming the corner
# whose device tables serve it. The tables depend on process and temperature
# only, so a corner takes those of the first corner of the kit, over all its
# blocks in the kit's order, at the same process and temperature.
proc ::pamsize::limits::kit_corners {kit_data {block ldo}} {
    set owners [table_corners $kit_data]
    return [lmap corner [Block_corners $kit_data $block] {
        foreach owner $owners {
            if {[Same_tables $owner $corner]} {
                dict set corner tables [dict get $owner name]
                break
            }
        }
        set corner
    }]
}

# Read the locked corners and the crossings of one block, refusing a repeated name
proc ::pamsize::limits::Block_corners {kit_data block} {
    set root [file dirname $::pamsize::kit::folder]
    set files [::pamsize::kit::block $kit_data $block]
    set limits [dict get $files limits]
    set config [dict get $files config]
    set locked [corners [file join $root $limits]]
    set crossings [corners [file join $root $config] 1]

    set names [lmap corner $locked {dict get $corner name}]
    foreach corner $crossings {
        set name [dict get $corner name]
        if {$name in $names} {
            Fail "$config: corner $name is also a corner of $limits"
        }
        lappend names $name
    }
    return [concat $locked $crossings]
}

proc ::pamsize::limits::Same_tables {a b} {
    return [expr {[dict get $a process] eq [dict get $b process] && [dict get $a temp] == [dict get $b temp]}]
}

# Give the corners that need device tables of their own
#
# The first corner of each process and temperature, over every block of the
# kit, owns the tables. A later corner of the same name at another process or
# temperature would need another table under the same file name, so it fails.
proc ::pamsize::limits::table_corners {kit_data} {
    set owners {}
    foreach block [dict keys [dict get $kit_data blocks]] {
        foreach corner [Block_corners $kit_data $block] {
            set shared 0
            foreach owner $owners {
                if {[Same_tables $owner $corner]} {
                    set shared 1
                    break
                }
            }
            if {$shared} {
                continue
            }
            foreach owner $owners {
                if {[dict get $owner name] eq [dict get $corner name]} {
                    Fail "kit [dict get $kit_data name]: corner [dict get $corner name] of $block is at\
                        [dict get $corner process], [dict get $corner temp] C, and another corner of that name\
                        is at [dict get $owner process], [dict get $owner temp] C"
                }
            }
            lappend owners [dict set corner tables [dict get $corner name]]
        }
    }
    return $owners
}
