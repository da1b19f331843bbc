# Specification reader

namespace eval ::pamsize::spec {
    # Each block's keys with their unit and shape: a value, a range, or a
    # range that may start at zero
    variable blocks {
        ldo {
            vin             {V range}
            vout            {V value}
            vref            {V value}
            r1              {Ohm value}
            r2              {Ohm value}
            iload           {A range}
            cload           {F value}
            dropout         {V value}
            dropout_target  {V value}
            ugf             {Hz value}
            ugf_target      {Hz value}
            phase_margin    {deg value}
            pm_target       {deg value}
            iq              {A value}
            iq_stop         {A value}
            vin_headroom    {V value}
            extraction      {% value}
        }
        pump {
            vdd             {V range}
            fclk            {Hz value}
            iload           {A range_from_zero}
            cload           {F value}
            droop           {V value}
            ripple          {V value}
            droop_target    {V value}
            ripple_target   {V value}
            switch_margin   {V value}
            settling        {% value}
        }
    }
    # Each block's design targets with the limit each must stay inside, and
    # the sense in which a target is refused
    variable targets {
        ldo {
            dropout_target  dropout         above
            ugf_target      ugf             below
            pm_target       phase_margin    below
            iq_stop         iq              above
            vin_headroom    vout_at_dropout above
        }
        pump {
            droop_target    droop           above
            ripple_target   ripple          above
        }
    }
    variable keys {}
    variable prefixes {T 1e12 G 1e9 M 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}

    variable values {}
    variable first_line {}
    variable line 0
}

proc ::pamsize::spec::Fail {message} {
    return -code error -errorcode {PAMSIZE SPEC} $message
}

# Turn one number with its prefix and unit into a plain number
proc ::pamsize::spec::quantity {text unit} {
    variable prefixes
    set number {[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?}
    set wanted [expr {$unit eq "Ohm" ? "(Ohm)?" : [string map {% \\%} $unit]}]
    if {![regexp "^($number)(\[TGMkmunpf\]?)$wanted\$" $text -> value - - prefix]} {
        Fail "expected a number in $unit, got \"$text\""
    }
    scan $value %g value
    if {$prefix ne ""} {
        set value [expr {$value * [dict get $prefixes $prefix]}]
    }
    if {$unit eq "%"} {
        set value [expr {$value / 100.0}]
    }
    return $value
}

# Record one key line
proc ::pamsize::spec::Record {key args} {
    variable keys
    variable values
    variable first_line
    variable line
    if {[dict exists $values $key]} {
        Fail "$key: repeated key, first given on line [dict get $first_line $key]"
    }
    set unit [lindex [dict get $keys $key] 0]
    set shape [lindex [dict get $keys $key] 1]
    if {$shape in {range range_from_zero}} {
        if {[llength $args] != 1 || [llength [lindex $args 0]] != 2} {
            Fail "$key: expected a range of two values in $unit, such as {1$unit 2$unit}"
        }
        lassign [lindex $args 0] low high
        set low [Value $key $low $unit [expr {$shape eq "range_from_zero"}]]
        set high [Value $key $high $unit]
        if {!($low < $high)} {
            Fail "$key: the range is swapped or empty, expected the low end first"
        }
        set value [list $low $high]
    } else {
        if {[llength $args] != 1} {
            Fail "$key: expected one value in $unit, got [llength $args]"
        }
        set value [Value $key [lindex $args 0] $unit]
    }
    dict set values $key $value
    dict set first_line $key $line
    return
}

proc ::pamsize::spec::Value {key text unit {zero 0}} {
    if {[catch {quantity $text $unit} message]} {
        Fail "$key: $message"
    }
    if {$zero && $message == 0} {
        return 0.0
    }
    if {!($message > 0)} {
        Fail "$key: expected [expr {$zero ? "zero or a positive value" : "a positive value"}] in $unit, got \"$text\""
    }
    return $message
}

proc ::pamsize::spec::Unknown {name args} {
    variable keys
    Fail "unknown key \"$name\", expected one of: [join [dict keys $keys] {, }]"
}

# Read the specification of a block into a dict of plain numbers
proc ::pamsize::spec::read {file {block ldo}} {
    variable blocks
    variable keys
    if {![dict exists $blocks $block]} {
        Fail "no specification keys for block \"$block\", the blocks are: [join [dict keys $blocks] {, }]"
    }
    set keys [dict get $blocks $block]
    variable values {}
    variable first_line {}
    variable line 0

    if {[catch {open $file r} channel]} {
        Fail "cannot open specification $file: $channel"
    }
    set text [::read $channel]
    close $channel

    set commands [dict create]
    foreach key [dict keys $keys] {
        dict set commands $key [list ::pamsize::spec::Record $key]
    }
    ::pamsize::sizes::evaluate $file $text $commands ::pamsize::spec::Unknown {PAMSIZE SPEC} \
        ::pamsize::spec::line

    set missing {}
    dict for {key info} $keys {
        if {![dict exists $values $key]} {
            lappend missing "$key ([lindex $info 0][expr {[string match range* [lindex $info 1]] ? " range" : ""}])"
        }
    }
    if {[llength $missing] > 0} {
        Fail "$file: missing [expr {[llength $missing] == 1 ? "key" : "keys"}] [join $missing {, }]"
    }

    # Keep the targets inside their limits
    Targets $file $block $values

    # Check the pump's settling
    if {$block eq "pump"} {
        if {[dict get $values settling] >= 1} {
            Fail "$file: settling must be under 100%"
        }
        return $values
    }

    # Recompute the output from the divider
    set vout [expr {[dict get $values vref] * (1 + [dict get $values r1] / [dict get $values r2])}]
    set error [expr {abs($vout / [dict get $values vout] - 1)}]
    if {$error > 0.001} {
        Fail "$file: vref (1 + r1/r2) gives [format %.4f $vout] V, [format %.2f [expr {$error * 100}]]%\
            from vout [dict get $values vout] V, more than 0.1%"
    }
    return $values
}

# Keep each design target inside its limit
proc ::pamsize::spec::Targets {file block values} {
    variable targets

    # Derive the limits that are not keys
    #
    # The output at the dropout point sits 100 mV under vout. A vin_headroom
    # above it would leave the input where dropout is read outside the
    # headroom check.
    set limits $values
    if {$block eq "ldo"} {
        dict set limits vout_at_dropout [expr {[dict get $values vout] - 0.1}]
    }

    # Refuse each target past its limit
    foreach {target limit sense} [dict get $targets $block] {
        set value [dict get $values $target]
        set bound [dict get $limits $limit]

        # Allow a part in 10^9 so that a target written equal to its limit in
        # other units, such as 700mV against 0.7V, still passes after rounding.
        set slack [expr {1e-9 * abs($bound)}]
        if {($sense eq "above" && $value > $bound + $slack) || ($sense eq "below" && $value < $bound - $slack)} {
            # Show six digits, or the prefix arithmetic prints 40.1mV as 0.040100000000000004.
            lassign [lmap number [list $value $bound] {expr {double([format %.6g $number])}}] value bound
            Fail "$file: $target $value is $sense the limit $limit $bound"
        }
    }
}
