# Charge-pump doubler sizing and prediction

namespace eval ::pamsize::pump {
    variable max_fly_units 40
    variable max_units 400

    # The switches' on-resistance is read at this drain voltage, the table's lowest
    variable probe_vds 0.05
}

proc ::pamsize::pump::Fail {message} {
    return -code error -errorcode {PAMSIZE SIZING} $message
}

# Give one entry of the kit's pump template
proc ::pamsize::pump::Template {kit key} {
    set block [::pamsize::kit::block $kit pump]
    if {![dict exists $block sizing $key]} {
        Fail "kit [dict get $kit name]: the pump sizing entry has no $key"
    }
    return [dict get $block sizing $key]
}

# On-resistance of one um of width in ohm um, at a small drain voltage
proc ::pamsize::pump::Resistance {kit device corner l vgs vsb} {
    variable probe_vds
    set point [::pamsize::table::lookup [dict get $kit name] $device [::pamsize::ldo::Tables $corner] \
        $l $vgs $probe_vds $vsb]
    return [expr {$probe_vds / [dict get $point id]}]
}

# Threshold of the charge switch, its source lifted to VDD over a body at VSS
proc ::pamsize::pump::threshold {kit corner l vsb} {
    variable probe_vds
    set vdd [dict get $corner vdd]
    set point [::pamsize::table::lookup [dict get $kit name] nmos [::pamsize::ldo::Tables $corner] \
        $l $vdd $probe_vds $vsb]
    return [dict get $point vth]
}

# Capacitance of one flying capacitor at a corner
proc ::pamsize::pump::flying {kit corner sizes} {
    set factors [::pamsize::ldo::passives $kit $corner]
    return [expr {[dict get $sizes fly_units] * [dict get $kit capacitor per_um2] \
        * [dict get $sizes fly_w] * [dict get $sizes fly_l] * [dict get $factors cap]}]
}

# The charge-switch rule at one corner: the gate falls by a' = I/(2 f Cfly)
# by the end of the half period, and must still lie switch_margin above the
# threshold at VSB = VDD. Give a' and the most that it may be.
proc ::pamsize::pump::rule {kit spec corner sizes {vsb ""}} {
    set vdd [dict get $corner vdd]
    if {$vsb eq ""} {
        set vsb $vdd
    }
    set load [lindex [dict get $spec iload] 1]
    set droop [expr {$load / (2.0 * [dict get $spec fclk] * [flying $kit $corner $sizes])}]
    set vth [threshold $kit $corner [dict get $sizes charge_l] $vsb]
    return [dict create droop $droop vth $vth most [expr {$vdd - $vth - [dict get $spec switch_margin]}]]
}

# Per-um resistances of the four elements in the two half periods at a load
proc ::pamsize::pump::Resistances {kit spec corner sizes load} {
    set vdd [dict get $corner vdd]
    set fall [expr {$load / (2.0 * [dict get $spec fclk] * [flying $kit $corner $sizes])}]
    set drive [expr {$vdd - $fall}]
    set l [dict get $sizes charge_l]
    return [dict create \
        charge [Resistance $kit nmos $corner $l $drive $vdd] \
        transfer [Resistance $kit pmos $corner [dict get $sizes transfer_l] $drive 0] \
        drive_n [Resistance $kit nmos $corner [dict get $sizes drive_n_l] $vdd 0] \
        drive_p [Resistance $kit pmos $corner [dict get $sizes drive_p_l] $vdd 0]]
}

# Width of a part in um
proc ::pamsize::pump::Width {sizes part} {
    return [expr {[dict get $sizes ${part}_w] * [dict get $sizes ${part}_units]}]
}

# Capacitance that each top plate carries besides its flying capacitor
#
# The gates of the charge and transfer switches that the top plate drives
# sit over channels tied to the other top plate, which moves the other way,
# so their charge changes by twice the swing.
proc ::pamsize::pump::parasitic {kit spec corner sizes} {
    variable probe_vds
    set vdd [dict get $corner vdd]
    set tables [::pamsize::ldo::Tables $corner]
    set name [dict get $kit name]
    set n [::pamsize::table::lookup $name nmos $tables [dict get $sizes charge_l] $vdd $probe_vds $vdd]
    set p [::pamsize::table::lookup $name pmos $tables [dict get $sizes transfer_l] $vdd $probe_vds 0]
    return [expr {2 * ([dict get $n cgg] * [Width $sizes charge] + [dict get $p cgg] * [Width $sizes transfer])}]
}

# Predict droop and ripple at one corner and load
#
# With e1 and e2 the fractions of the error left at the end of the charge and
# transfer half periods, a capacitor that gives Q = I/(2f) each cycle needs
# a droop of Q/C (1 - e1 e2) / ((1 - e1)(1 - e2)) below 2 VDD, and the top
# plate's own capacitance takes VDD Cp/(C + Cp) of its swing. The output
# rises while the transfer current, falling with R2 C Cload/(C + Cload),
# exceeds the load, and falls after; the peak of that gives the ripple and
# its mean lifts the average output.
proc ::pamsize::pump::point {kit spec corner sizes load} {
    set vdd [dict get $corner vdd]
    set half [expr {0.5 / [dict get $spec fclk]}]
    set cload [dict get $spec cload]
    set c [flying $kit $corner $sizes]
    set cp [parasitic $kit $spec $corner $sizes]
    set r [Resistances $kit $spec $corner $sizes $load]
    set r1 [expr {[dict get $r charge] / [Width $sizes charge] + [dict get $r drive_n] / [Width $sizes drive_n]}]
    set r2 [expr {[dict get $r transfer] / [Width $sizes transfer] + [dict get $r drive_p] / [Width $sizes drive_p]}]
    set e1 [expr {exp(-$half / ($r1 * $c))}]
    set e2 [expr {exp(-$half / ($r2 * $c))}]
    set share [expr {$vdd * $cp / ($c + $cp)}]
    set transfer [expr {$load * $half / $c * (1 - $e1 * $e2) / ((1 - $e1) * (1 - $e2))}]

    # Output waveform over one half period, in units of I/(2 f (C + Cload))
    set tau [expr {$r2 * $c * $cload / ($c + $cload)}]
    set big [expr {exp(-$half / $tau)}]
    set u [expr {$tau * (1 - $big) / $half}]
    set peak [expr {(1 - $u) / (1 - $big) + $tau * log($u) / $half}]
    set mean [expr {1 / (1 - $big) - $tau / $half - 0.5}]
    set step [expr {$load * $half / ($c + $cload)}]

    return [dict create fly $c parasitic $cp r1 $r1 r2 $r2 e1 $e1 e2 $e2 \
        droop [expr {$share + $transfer - $step * $mean}] ripple [expr {$step * $peak}]]
}

# Size the switches and drivers for a flying capacitance
#
# Each half period has a series resistance of at most R = 1/(2 f C ln(1/settling)),
# so that the error left is under settling. The driver takes driver_share of
# it and the switch the rest, at the corner that needs the widest device.
proc ::pamsize::pump::Switches {kit spec corners sizes} {
    variable max_units
    set half [expr {0.5 / [dict get $spec fclk]}]
    set share [Template $kit driver_share]
    set load [lindex [dict get $spec iload] 1]
    set widest [dict create charge 0 transfer 0 drive_n 0 drive_p 0]
    foreach corner $corners {
        set c [flying $kit $corner $sizes]
        set budget [expr {$half / ($c * log(1.0 / [dict get $spec settling]))}]
        dict for {part ohm_um} [Resistances $kit $spec $corner $sizes $load] {
            set part_share [expr {[string match drive_* $part] ? $share : 1 - $share}]
            set width [expr {$ohm_um / ($part_share * $budget)}]
            if {$width > [dict get $widest $part]} {
                dict set widest $part $width
            }
        }
    }
    dict for {part width} $widest {
        set units [expr {max(1, int(ceil($width / [dict get $sizes ${part}_w] - 1e-9)))}]
        if {$units > $max_units} {
            Fail "the $part device needs $units units of [dict get $sizes ${part}_w] um, more than $max_units"
        }
        dict set sizes ${part}_units $units
    }

    # The second inverter of each clock chain drives its bottom driver at a fan-out
    set fanout [Template $kit fanout]
    foreach {stage driver} {pre_n drive_n pre_p drive_p} {
        dict set sizes ${stage}_units [expr {max(1, int(ceil([dict get $sizes ${driver}_units] / double($fanout))))}]
    }
    return $sizes
}

# Check the rule and the targets at every corner; give the reasons it misses
proc ::pamsize::pump::Misses {kit spec corners sizes} {
    set load [lindex [dict get $spec iload] 1]
    set misses {}
    foreach corner $corners {
        set name [dict get $corner name]
        set rule [rule $kit $spec $corner $sizes]
        if {[dict get $rule droop] > [dict get $rule most]} {
            lappend misses "$name: a' [format %.3f [dict get $rule droop]] V over [format %.3f [dict get $rule most]] V"
            continue
        }
        set point [point $kit $spec $corner $sizes $load]
        foreach {figure target} {droop droop_target ripple ripple_target} {
            if {[dict get $point $figure] > [dict get $spec $target]} {
                lappend misses "$name: $figure [format %.4f [dict get $point $figure]] V over $target"
            }
        }
    }
    return $misses
}

# Size the pump: the fewest flying capacitor units that meet the rule and the targets
proc ::pamsize::pump::size {kit spec corners} {
    variable max_fly_units
    foreach corner $corners {
        lassign [dict get $spec vdd] low high
        set vdd [dict get $corner vdd]
        if {$vdd < $low - 1e-9 || $vdd > $high + 1e-9} {
            Fail "corner [dict get $corner name]: VDD $vdd V is outside the specification's $low V to $high V"
        }
    }
    set unit [Template $kit unit_w]
    set l [Template $kit switch_l]
    set sizes [dict create kit [dict get $kit name] cell pamsize_pump \
        fly_w [Template $kit fly_w] fly_l [Template $kit fly_l] fly_units 1]
    foreach part {charge transfer drive_n drive_p pre_n pre_p} {
        dict set sizes ${part}_w $unit
        dict set sizes ${part}_l $l
        dict set sizes ${part}_units 1
    }
    dict set sizes in_n_w [Template $kit in_n_w]
    dict set sizes in_n_l $l
    dict set sizes in_p_w [Template $kit in_p_w]
    dict set sizes in_p_l $l

    for {set units 1} {$units <= $max_fly_units} {incr units} {
        dict set sizes fly_units $units
        set ruled 1
        foreach corner $corners {
            set rule [rule $kit $spec $corner $sizes]
            if {[dict get $rule droop] > [dict get $rule most]} {
                set ruled 0
                break
            }
        }
        if {!$ruled} {
            continue
        }
        set sizes [Switches $kit $spec $corners $sizes]
        set misses [Misses $kit $spec $corners $sizes]
        if {[llength $misses] == 0} {
            return [Ordered $sizes]
        }
    }
    Fail "no flying capacitance up to $max_fly_units units meets the rule and the targets:\
        [join [Misses $kit $spec $corners $sizes] {; }]"
}

# Put the sizes in the order of the sizes file
proc ::pamsize::pump::Ordered {sizes} {
    set result [dict create]
    foreach key [::pamsize::sizes::keys pump] {
        dict set result $key [dict get $sizes $key]
    }
    return $result
}

# The two loads of the specification
proc ::pamsize::pump::loads {spec} {
    return [dict get $spec iload]
}

# Predict droop and ripple at each corner and load, with the rule's figures
proc ::pamsize::pump::predict {kit spec corners sizes} {
    set rows {}
    foreach corner $corners {
        set rule [rule $kit $spec $corner $sizes]
        foreach load [loads $spec] {
            set row [dict create corner [dict get $corner name] iload $load \
                rule_droop [dict get $rule droop] rule_most [dict get $rule most] vth [dict get $rule vth]]
            ::pamsize::sizes::solve row {
                set row [dict merge $row [point $kit $spec $corner $sizes $load]]
            }
            lappend rows $row
        }
    }
    return $rows
}

# Say the chosen sizes in one line
proc ::pamsize::pump::summary {sizes} {
    return "[dict get $sizes fly_units] flying capacitor units a side,\
        [dict get $sizes charge_units] charge and [dict get $sizes transfer_units] transfer switch units,\
        drivers of [dict get $sizes drive_n_units] NMOS and [dict get $sizes drive_p_units] PMOS units"
}

# Write the sizes file text
proc ::pamsize::pump::sizes_text {sizes source} {
    return [::pamsize::sizes::text pump $sizes "Charge-pump sizes" $source]
}

# Write the prediction file text
#
# The ripple at no load comes from the crossover at the clock edges, which the
# model leaves out, so it is written as not predicted.
proc ::pamsize::pump::predict_text {rows source} {
    set columns {corner iload_ua fly_pf parasitic_ff r1_ohm r2_ohm e1 e2 vth_v rule_droop_v rule_most_v
        droop_mv ripple_mv}
    set lines [list "# Charge-pump predictions, generated by pamsize from $source" [join $columns \t]]
    foreach row $rows {
        set load [format %g [expr {[dict get $row iload] * 1e6}]]
        if {[dict exists $row unsolved]} {
            lappend lines "# [dict get $row corner] $load uA not solved: [dict get $row unsolved]"
            lappend lines [join [concat [dict get $row corner] $load [lrepeat [expr {[llength $columns] - 2}] -]] \t]
            continue
        }
        dict with row {}
        lappend lines [join [list $corner $load [format %.3f [expr {$fly * 1e12}]] \
            [format %.1f [expr {$parasitic * 1e15}]] [format %.1f $r1] [format %.1f $r2] \
            [format %.4f $e1] [format %.4f $e2] [format %.4f $vth] [format %.4f $rule_droop] \
            [format %.4f $rule_most] [format %.2f [expr {$droop * 1e3}]] \
            [expr {$iload > 0 ? [format %.3f [expr {$ripple * 1e3}]] : "-"}]] \t]
    }
    return [join $lines \n]\n
}

# Name the rows that could not be solved
proc ::pamsize::pump::unsolved {rows} {
    return [::pamsize::sizes::unsolved $rows 1e6 uA]
}
