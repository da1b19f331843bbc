# Sizes file reader

namespace eval ::pamsize::sizes {
    variable kits_folder [file normalize [file join [file dirname [info script]] .. .. kits]]

    # Each block's keys, in the order written
    variable blocks {
        ldo {
        kit cell
        pass_w pass_l pass_fingers
        pair_w pair_l pair_units
        mirror_w mirror_l mirror_units
        tail_units
        sense_w sense_l sense_units sense_diode_units adapt_units
        bias_n_w bias_n_l bias_ratio
        bias_p_w bias_p_l bias_p_units
        rbias_l rbias_units
        start_pu_w start_pu_l start_pu_units
        start_pd_w start_pd_l
        start_kick_w start_kick_l
        clamp_w clamp_l clamp_units
        clamp_pd_w clamp_pd_l
        clamp_cap_w clamp_cap_l clamp_cap_units
        cc_w cc_l cc_units
        rz_l rz_units
        div_l div_r1_units div_r2_units div_dummies
        }
        pump {
        kit cell
        fly_w fly_l fly_units
        charge_w charge_l charge_units
        transfer_w transfer_l transfer_units
        well_w well_l well_units
        drive_n_w drive_n_l drive_n_units
        drive_p_w drive_p_l drive_p_units
        pre_n_w pre_n_l pre_n_units
        pre_p_w pre_p_l pre_p_units
        in_n_w in_n_l in_p_w in_p_l
        }
    }
    variable keys [dict get $blocks ldo]

    # State of the file being read, used by the recording aliases
    variable kit ""
    variable line 0
    variable values {}
    variable first_line {}
}

# List the kits that have a data file
proc ::pamsize::sizes::known_kits {} {
    variable kits_folder
    set names {}
    foreach file [glob -nocomplain -directory $kits_folder *.tcl] {
        lappend names [file rootname [file tail $file]]
    }
    return [lsort $names]
}

# Name what a key must hold
proc ::pamsize::sizes::expected {key} {
    switch -regexp -- $key {
        {^kit$} { return "a kit name" }
        {^cell$} { return "a cell name" }
        {_units$|_fingers$|^bias_ratio$|^div_dummies$} { return "a positive integer" }
        default { return "a positive length in um" }
    }
}

proc ::pamsize::sizes::Fail {message} {
    return -code error -errorcode {PAMSIZE SIZES} $message
}

# Check one value against its key
proc ::pamsize::sizes::Check {key value} {
    variable kit
    set wanted [expected $key]
    switch -- $wanted {
        "a kit name" {
            set known [known_kits]
            if {$value ni $known} {
                Fail "kit: unknown kit \"$value\", expected one of: [join $known {, }]"
            }
            if {$kit ne "" && $value ne $kit} {
                Fail "kit: the file is for kit $value but kit $kit was asked for"
            }
        }
        "a cell name" {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
                Fail "cell: expected $wanted, got \"$value\""
            }
        }
        "a positive integer" {
            if {![regexp {^[1-9][0-9]*$} $value]} {
                Fail "$key: expected $wanted, got \"$value\""
            }
        }
        default {
            if {![regexp {^-?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                Fail "$key: expected a number (a positive length in um), got \"$value\""
            }

            # Compare through scan so that a leading zero is not taken as octal
            scan $value %g number
            if {!($number > 0)} {
                Fail "$key: expected $wanted, got $value"
            }
        }
    }
}

# Record one key line
proc ::pamsize::sizes::Record {key args} {
    variable values
    variable first_line
    variable line
    if {[llength $args] != 1} {
        Fail "$key: expected one value ([expected $key]), got [llength $args]"
    }
    if {[dict exists $values $key]} {
        Fail "$key: repeated key, first given on line [dict get $first_line $key]"
    }
    set value [lindex $args 0]
    Check $key $value
    dict set values $key $value
    dict set first_line $key $line
    return
}

# Refuse any other command name
proc ::pamsize::sizes::Unknown {name args} {
    variable keys
    Fail "unknown key \"$name\", expected one of: [join $keys {, }]"
}

# Strip a safe interpreter down to nothing
proc ::pamsize::sizes::Seal {interp} {
    $interp eval {foreach name [info globals] {unset $name}}
    set namespaces [$interp eval {namespace children ::}]
    foreach command [$interp eval {info commands}] {
        $interp hide $command
    }
    foreach space $namespaces {
        $interp invokehidden namespace delete $space
    }
}

# Evaluate a key file command by command in a sealed interpreter
#
# Each command runs an alias given in commands, or the unknown handler. The
# line of the command under way is kept in the variable named by line_name,
# for the messages of the aliases.
proc ::pamsize::sizes::evaluate {file text commands unknown errorcode line_name} {
    upvar #0 $line_name line
    set interp [interp create -safe]
    try {
        Seal $interp
        dict for {name target} $commands {
            $interp alias $name {*}$target
        }
        $interp alias unknown $unknown

        set command ""
        set number 0
        foreach row [split $text \n] {
            incr number
            if {$command eq ""} {
                set line $number
            }
            append command $row \n
            if {![info complete $command]} {
                continue
            }
            if {[catch {$interp eval $command} message options]} {
                if {[dict get $options -errorcode] ne $errorcode} {
                    set message "cannot read the line: $message"
                }
                return -code error -errorcode $errorcode "$file line $line: $message"
            }
            set command ""
        }
        if {[string trim $command] ne ""} {
            return -code error -errorcode $errorcode \
                "$file line $line: unfinished line, a brace or quote is not closed"
        }
    } finally {
        interp delete $interp
    }
}

# Give the keys of a block's sizes
proc ::pamsize::sizes::keys {block} {
    variable blocks
    if {![dict exists $blocks $block]} {
        Fail "no sizes keys for block \"$block\", the blocks are: [join [dict keys $blocks] {, }]"
    }
    return [dict get $blocks $block]
}

# Read a sizes file of a block into a dict
proc ::pamsize::sizes::read {file {wanted_kit ""} {block ldo}} {
    variable keys [keys $block]
    variable kit $wanted_kit
    variable line 0
    variable values {}
    variable first_line {}

    if {[catch {open $file r} channel]} {
        Fail "cannot open sizes file $file: $channel"
    }
    set text [::read $channel]
    close $channel

    set commands [dict create]
    foreach key $keys {
        dict set commands $key [list ::pamsize::sizes::Record $key]
    }
    evaluate $file $text $commands ::pamsize::sizes::Unknown {PAMSIZE SIZES} ::pamsize::sizes::line

    # Check that every key was given
    set missing {}
    foreach key $keys {
        if {![dict exists $values $key]} {
            lappend missing "$key ([expected $key])"
        }
    }
    if {[llength $missing] == 1} {
        Fail "$file: missing key [lindex $missing 0]"
    } elseif {[llength $missing] > 1} {
        Fail "$file: missing keys [join $missing {, }]"
    }

    set result [dict create]
    foreach key $keys {
        dict set result $key [dict get $values $key]
    }
    return $result
}

# Write the text of a block's sizes file
proc ::pamsize::sizes::text {block sizes title source} {
    set lines [list "# $title, generated by pamsize size from $source" ""]
    foreach key [keys $block] {
        lappend lines [format "%-17s %s" $key [dict get $sizes $key]]
    }
    return [join $lines \n]\n
}

# Name the prediction rows that could not be solved, the load in a unit of A
proc ::pamsize::sizes::unsolved {rows scale unit} {
    set result {}
    foreach row $rows {
        if {[dict exists $row unsolved]} {
            lappend result "[dict get $row corner] [format %g [expr {[dict get $row iload] * $scale}]] $unit:\
                [dict get $row unsolved]"
        }
    }
    return $result
}

# Run one prediction step, keeping a PAMSIZE error as the row's reason
proc ::pamsize::sizes::solve {row_name script} {
    upvar 1 $row_name row
    if {[catch {uplevel 1 $script} message options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "PAMSIZE"} {
            return -options $options $message
        }
        dict set row unsolved $message
    }
}
