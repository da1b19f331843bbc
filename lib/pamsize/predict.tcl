# Prediction check against ngspice

namespace eval ::pamsize::predict {
    # Each figure, by the name its bench prints, with its prediction column,
    # unit and tolerance, relative to the simulated figure or absolute in its unit
    variable figures {
        ugf            {column ugf_mhz unit MHz relative 0.3}
        pm             {column pm_deg unit deg absolute 10.0}
        gain_octave_db {column octave_db unit dB absolute 3.0}
        iq             {column iq_ua unit uA relative 0.3}
        dropout        {column dropout_mv unit mV relative 0.3}
        droop          {column droop_mv unit mV relative 0.3}
        ripple         {column ripple_mv unit mV relative 0.3}
        efficiency     {column efficiency_pct unit % absolute 5.0}
    }

    # Each block's benches, the columns its predictions must hold, the unit
    # of its loads (the scale from amperes) and its comparison. A bench under
    # together solves every predicted load in one ngspice process, in the deck
    # named beside it, so that the kit's models are read once, and conditions
    # names the specification's values that such a deck takes.
    variable blocks {
        ldo  {benches {op loop dropout} together {op predict_op loop predict_loop} conditions {cload}
              columns {corner iload_ma ugf_mhz pm_deg octave_db dropout_mv}
              load iload_ma scale 1e3 unit mA compare compare}
        pump {benches {pump} together {pump predict_pump} conditions {cload fclk}
              columns {corner iload_ua droop_mv ripple_mv efficiency_pct}
              load iload_ua scale 1e6 unit uA compare compare_pump stretch stretch_pump}
    }
    variable prefixes {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
}

# Give one entry of a block's check
proc ::pamsize::predict::Block {block key} {
    variable blocks
    if {![dict exists $blocks $block]} {
        Fail "no prediction check for block \"$block\""
    }
    return [dict get $blocks $block $key]
}

# Hold a predicted figure to its tolerance
proc ::pamsize::predict::Within {figure guess value} {
    variable figures
    set rule [dict get $figures $figure]
    if {[dict exists $rule absolute]} {
        return [expr {abs($guess - $value) <= [dict get $rule absolute]}]
    }
    return [expr {$value > 0 && abs($guess - $value) <= [dict get $rule relative] * $value}]
}

proc ::pamsize::predict::Fail {message} {
    return -code error -errorcode {PAMSIZE PREDICT} $message
}

# Read a prediction file into a dict keyed by corner and load, in the block's unit
proc ::pamsize::predict::read {file {block ldo}} {
    set required [Block $block columns]
    set load_column [Block $block load]
    if {[catch {open $file r} channel]} {
        Fail "cannot open the predictions $file: $channel"
    }
    set lines [split [string trimright [::read $channel] \n] \n]
    close $channel

    set columns {}
    set result [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[string index $line 0] eq "#" || $line eq ""} {
            continue
        }
        set fields [split $line \t]
        if {$columns eq ""} {
            set columns $fields
            foreach name $required {
                if {$name ni $columns} {
                    Fail "$file: the column line has no $name"
                }
            }
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            Fail "$file line $number: expected [llength $columns] columns, got [llength $fields]"
        }
        set row [dict create]
        foreach name $columns value $fields {
            if {$name ne "corner" && $value ne "-" && ![string is double -strict $value]} {
                Fail "$file line $number: $name \"$value\" is not a number"
            }
            dict set row $name $value
        }
        dict set result [dict get $row corner] [Load [dict get $row $load_column]] $row
    }
    if {[dict size $result] == 0} {
        Fail "$file: no prediction"
    }
    return $result
}

# Spell a load the same way everywhere
proc ::pamsize::predict::Load {milliamps} {
    return [format %g $milliamps]
}

# Read the figures that signoff sim printed, keyed by corner and load, the
# load in amperes times scale
proc ::pamsize::predict::parse {bench text {scale 1e3}} {
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp "^$bench (\\S+) (\[^:\]*): (.*)\$" $line -> corner where figures]} {
            continue
        }
        if {[string match *mismatch* $where]} {
            continue
        }
        if {![regexp {iload=([0-9.eE+-]+)([munp]?)} $where -> value prefix]} {
            Fail "$bench $corner: no load in \"$where\""
        }
        set factor [dict get {"" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12} $prefix]
        set load [Load [expr {$value * $factor * $scale}]]
        foreach pair [split $figures ,] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name number] || ![string is double -strict $number]} {
                Fail "$bench $corner: cannot read \"[string trim $pair]\" in \"$line\""
            }
            dict set result $corner $load $name $number
        }
    }
    return $result
}

# Give the signoff options that run a deck's loads in one run, light to heavy,
# with the conditions that its rows would set, taken from the specification
proc ::pamsize::predict::options {loads values keys} {
    if {[llength $loads] == 0} {
        Fail "no load to run"
    }
    foreach load $loads {
        if {![string is double -strict $load] || $load < 0} {
            Fail "load \"$load\" is not a current in A"
        }
    }
    set result {}
    set slot 0
    foreach load [lsort -real -unique $loads] {
        lappend result --at load_[incr slot]=[format %.6g $load]
    }
    foreach key $keys {
        if {![dict exists $values $key]} {
            Fail "the specification gives no $key for the decks that run every load at once"
        }
        lappend result --at $key=[format %.6g [dict get $values $key]]
    }
    return $result
}

# Read the figures of a run that solved several loads in turn, keyed by
# corner and load, the load in amperes times scale
#
# The loads are in A, light to heavy. The deck gives each figure the slot of
# its load as a suffix, as pm_2, and prints the load of each slot as iload_2,
# which must be the load asked for.
proc ::pamsize::predict::parse_loads {bench text loads {scale 1e3}} {
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp "^$bench (\\S+)\[^:\]*: (.*)\$" $line -> corner figures]} {
            continue
        }
        if {[dict exists $result $corner]} {
            Fail "$bench $corner: figures printed twice"
        }

        # Sort the figures by slot
        set slots [dict create]
        foreach pair [split $figures ,] {
            if {![regexp {^\s*(\w+)_([1-9][0-9]*)=(\S+)\s*$} $pair -> name slot number]
                    || ![string is double -strict $number]} {
                Fail "$bench $corner: cannot read \"[string trim $pair]\" in \"$line\""
            }
            if {$slot > [llength $loads]} {
                Fail "$bench $corner: \"[string trim $pair]\" is at slot $slot, and the last slot asked for is [llength $loads]"
            }
            dict set slots $slot $name $number
        }

        # Key each slot by the load asked for, once the deck has shown that it ran there
        dict set result $corner [dict create]
        set slot 0
        foreach load $loads {
            incr slot
            if {![dict exists $slots $slot iload]} {
                Fail "$bench $corner: slot $slot printed no iload, so the load of $load A has no figures"
            }
            set ran [dict get $slots $slot iload]
            if {abs($ran - $load) > 1e-4 * abs($load) + 1e-15} {
                Fail "$bench $corner: slot $slot ran at $ran A, not at the load of $load A"
            }
            set key [Load [expr {$load * $scale}]]
            dict for {name number} [dict remove [dict get $slots $slot] iload] {
                dict set result $corner $key $name $number
            }
        }
    }
    return $result
}

# Compare predictions with simulated figures, giving one row a comparison
#
# Each row is {corner load figure predicted simulated status}. The margin's
# sense against load is compared only between loads whose predicted margins
# differ by more than twice the tolerance.
proc ::pamsize::predict::compare {predicted simulated corners} {
    variable figures
    set pm_tolerance [dict get $figures pm absolute]
    set rows {}
    foreach corner $corners {
        if {![dict exists $predicted $corner]} {
            Fail "no prediction for corner $corner"
        }
        set loads [lsort -real [dict keys [dict get $predicted $corner]]]
        foreach load $loads {
            set row [dict get $predicted $corner $load]
            set wanted {ugf pm gain_octave_db iq}
            if {[dict get $row dropout_mv] ne "-" || ($load == [lindex $loads end] && [dict get $row ugf_mhz] eq "-")} {
                lappend wanted dropout
            }
            foreach figure $wanted {
                if {![dict exists $simulated $corner $load $figure]} {
                    Fail "$corner [format %g $load] mA: ngspice gave no $figure"
                }
                set guess [dict get $row [dict get $figures $figure column]]
                set value [dict get $simulated $corner $load $figure]
                if {$guess eq "-"} {
                    lappend rows [list $corner $load $figure - $value fail]
                    continue
                }
                set good [Within $figure $guess $value]
                lappend rows [list $corner $load $figure $guess $value [expr {$good ? "pass" : "fail"}]]
            }
        }

        # Sense of the margin against load
        foreach first $loads {
            foreach second $loads {
                if {!($first < $second)} {
                    continue
                }
                set high [dict get $predicted $corner $second pm_deg]
                set low [dict get $predicted $corner $first pm_deg]
                if {$high eq "-" || $low eq "-"} {
                    continue
                }
                set guess [expr {$high - $low}]
                if {abs($guess) <= 2 * $pm_tolerance} {
                    continue
                }
                set value [expr {[dict get $simulated $corner $second pm] - [dict get $simulated $corner $first pm]}]
                set good [expr {$guess * $value > 0}]
                lappend rows [list $corner "$first-$second" pm_sense $guess $value [expr {$good ? "pass" : "fail"}]]
            }
        }
    }
    return $rows
}

# Say one comparison row in words, the load in the block's unit
proc ::pamsize::predict::describe {row {load_unit mA}} {
    variable figures
    lassign $row corner load figure guess value status
    switch -- $figure {
        pm_sense {
            set rule "same sign"
            set unit "deg of change"
        }
        droop_sense {
            set rule "same sign, rising"
            set unit "mV of change"
        }
        default {
            set tolerance [dict get $figures $figure]
            set unit [dict get $tolerance unit]
            if {[dict exists $tolerance absolute] && $unit eq "%"} {
                set rule "within [format %g [dict get $tolerance absolute]] percentage points"
            } elseif {[dict exists $tolerance absolute]} {
                set rule "within [format %g [dict get $tolerance absolute]] $unit"
            } else {
                set rule "within [expr {round([dict get $tolerance relative] * 100)}]%"
            }
        }
    }
    if {$guess eq "-"} {
        return [format "%-7s %-13s %-9s %-14s not predicted, simulated %9.3f %s" \
            [string toupper $status] $corner "$load $load_unit" $figure $value $unit]
    }
    return [format "%-7s %-13s %-9s %-14s predicted %9.3f, simulated %9.3f %s, %s" \
        [string toupper $status] $corner "$load $load_unit" $figure $guess $value $unit $rule]
}

# Run the benches on the schematic, a corner at a time, side by side
#
# A bench under together runs every predicted load, in A, in one signoff run,
# the loads passed as load_1, load_2 and on. Another bench runs as its rows ask.
proc ::pamsize::predict::simulate {config corners folder block loads values} {
    set benches [Block $block benches]
    set together [Block $block together]
    set scale [Block $block scale]
    set options [options $loads $values [Block $block conditions]]
    set loads [lsort -real -unique $loads]
    set asked [dict create]
    dict for {bench deck} $together {
        dict set asked $bench [dict create deck $deck loads $loads options $options]
    }

    # Start every run
    set runs {}
    foreach corner $corners {
        foreach bench $benches {
            set out [file join $folder ${bench}_$corner]
            set name $bench
            set options {}
            if {[dict exists $asked $bench]} {
                set name [dict get $asked $bench deck]
                set options [dict get $asked $bench options]
            }
            set channel [open |[list signoff sim $config $name --schematic --corner $corner \
                --samples 0 -j 1 --out $out {*}$options 2>@1] r]
            lappend runs $corner $bench $channel
        }
    }

    # Read every run, even after one has failed, so that none is left running
    set result [dict create]
    set errors {}
    foreach {corner bench channel} $runs {
        set text [::read $channel]
        set status [catch {close $channel}]
        if {[regexp -line {^SIGNOFF ERROR.*$} $text error] || [regexp -line {^.*internal error.*$} $text error]} {
            lappend errors "$bench at $corner: $error"
            continue
        }
        if {[dict exists $asked $bench]} {
            set name [dict get $asked $bench deck]
            set loads [dict get $asked $bench loads]
            set failed [catch {parse_loads $name $text $loads $scale} figures]
            puts "pamsize: ran $name at $corner, [llength $loads] loads in one ngspice run"
        } else {
            set failed [catch {parse $bench $text $scale} figures]
            puts "pamsize: ran $bench at $corner"
        }
        flush stdout
        if {$failed} {
            lappend errors "$bench at $corner: $figures"
            continue
        }
        if {![dict exists $figures $corner]} {
            lappend errors "$bench at $corner printed no figures (exit status $status):\n$text"
            continue
        }
        dict for {load values} [dict get $figures $corner] {
            dict for {name value} $values {
                dict set result $corner $load $name $value
            }
        }
    }
    if {[llength $errors] > 0} {
        Fail "signoff sim failed: [join $errors {; }]"
    }
    return $result
}

# Compare the pump's predictions with simulated figures, one row a comparison
#
# The bench prints the droop in V, the ripple in mV and the efficiency in %.
# Each row is {corner load figure predicted simulated status}, the load in
# uA, and the status pass or fail. The droop must rise from the second
# heaviest load to the heaviest in both the prediction and the simulation.
# The efficiency is compared apart, by stretch_pump.
proc ::pamsize::predict::compare_pump {predicted simulated corners} {
    set rows {}
    foreach corner $corners {
        if {![dict exists $predicted $corner]} {
            Fail "no prediction for corner $corner"
        }
        set loads [lsort -real [dict keys [dict get $predicted $corner]]]
        foreach load $loads {
            set row [dict get $predicted $corner $load]
            foreach {figure scale} {droop 1e3 ripple 1} {
                if {![dict exists $simulated $corner $load $figure]} {
                    Fail "$corner [format %g $load] uA: ngspice gave no $figure"
                }
                set guess [dict get $row ${figure}_mv]
                set value [expr {[dict get $simulated $corner $load $figure] * $scale}]
                if {$guess eq "-"} {
                    lappend rows [list $corner $load $figure - $value fail]
                    continue
                }
                set good [Within $figure $guess $value]
                lappend rows [list $corner $load $figure $guess $value [expr {$good ? "pass" : "fail"}]]
            }
        }

        # Check that the droop rises between the two heaviest loads
        if {[llength $loads] >= 2} {
            lassign [lrange $loads end-1 end] first second
            set high [dict get $predicted $corner $second droop_mv]
            set low [dict get $predicted $corner $first droop_mv]
            set rise [expr {[dict get $simulated $corner $second droop] - [dict get $simulated $corner $first droop]}]
            set value [expr {1e3 * $rise}]
            if {$high eq "-" || $low eq "-"} {
                lappend rows [list $corner "$first-$second" droop_sense - $value fail]
            } else {
                set guess [expr {$high - $low}]
                set good [expr {$guess > 0 && $value > 0}]
                lappend rows [list $corner "$first-$second" droop_sense $guess $value [expr {$good ? "pass" : "fail"}]]
            }
        }
    }
    return $rows
}

# Compare the predicted efficiency at each corner's heaviest load with the
# bench's, within 5 percentage points, as a stretch comparison
#
# Each row is {corner load efficiency predicted simulated status}, the status
# "stretch met" or "stretch missed".
proc ::pamsize::predict::stretch_pump {predicted simulated corners} {
    set rows {}
    foreach corner $corners {
        if {![dict exists $predicted $corner]} {
            Fail "no prediction for corner $corner"
        }
        set load [lindex [lsort -real [dict keys [dict get $predicted $corner]]] end]
        if {![dict exists $simulated $corner $load efficiency]} {
            Fail "$corner [format %g $load] uA: ngspice gave no efficiency"
        }
        set guess [dict get $predicted $corner $load efficiency_pct]
        set value [dict get $simulated $corner $load efficiency]
        set met [expr {$guess ne "-" && [Within efficiency $guess $value]}]
        lappend rows [list $corner $load efficiency $guess $value [expr {$met ? "stretch met" : "stretch missed"}]]
    }
    return $rows
}
