# Charge-pump doubler sizing and prediction

namespace eval ::pamsize::pump {
    variable max_fly_units 40
    variable max_units 400

    # The switches' on-resistance is read at this drain voltage, the table's lowest
    variable probe_vds 0.05

    # The pump is predicted at these shares of the heaviest load
    variable load_shares {0 0.2 0.5 1}

    # Time steps of the crossover integral over one clock edge
    variable edge_steps 100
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
# threshold at VSB = VDD. Give a' and the most that it may be, at the
# heaviest load unless another is given.
proc ::pamsize::pump::rule {kit spec corner sizes {vsb ""} {load ""}} {
    set vdd [dict get $corner vdd]
    if {$vsb eq ""} {
        set vsb $vdd
    }
    if {$load eq ""} {
        set load [lindex [dict get $spec iload] 1]
    }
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

# Width of a part in um, one unit where the sizes give no count
proc ::pamsize::pump::Width {sizes part} {
    set units 1
    if {[dict exists $sizes ${part}_units]} {
        set units [dict get $sizes ${part}_units]
    }
    return [expr {[dict get $sizes ${part}_w] * $units}]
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
    set pmos_width [expr {[Width $sizes transfer] + [Width $sizes well]}]
    return [expr {2 * ([dict get $n cgg] * [Width $sizes charge] + [dict get $p cgg] * $pmos_width)}]
}

# Gate capacitance of a part in F, at VGS = VDD
proc ::pamsize::pump::Gate {kit corner sizes part device} {
    variable probe_vds
    set vdd [dict get $corner vdd]
    set point [::pamsize::table::lookup [dict get $kit name] $device [::pamsize::ldo::Tables $corner] \
        [dict get $sizes ${part}_l] $vdd $probe_vds 0]
    return [expr {[dict get $point cgg] * [Width $sizes $part]}]
}

# Mean current of a part in A at VGS = VDD, over VDS from VDD down to VDD/2
proc ::pamsize::pump::Drive {kit corner sizes part device} {
    set vdd [dict get $corner vdd]
    set tables [::pamsize::ldo::Tables $corner]
    set l [dict get $sizes ${part}_l]
    set total 0.0
    foreach vds [list $vdd [expr {$vdd / 2}]] {
        set point [::pamsize::table::lookup [dict get $kit name] $device $tables $l $vdd $vds 0]
        set total [expr {$total + [dict get $point id]}]
    }
    return [expr {$total / 2 * [Width $sizes $part]}]
}

# Time in s that a bottom plate takes to cross the supply at a clock edge
#
# The bottom-plate driver follows its gate, so the edge is the time that the
# PMOS of the second inverter takes to carry the gate charge of the driver.
proc ::pamsize::pump::edge {kit corner sizes} {
    set gates [expr {[Gate $kit $corner $sizes drive_n nmos] + [Gate $kit $corner $sizes drive_p pmos]}]
    return [expr {[dict get $corner vdd] * $gates / [Drive $kit $corner $sizes pre_p pmos]}]
}

# Current in A that a transfer switch carries from VOUT back into its plate
proc ::pamsize::pump::Backflow {kit corner sizes vsg vsd} {
    variable probe_vds
    if {$vsd <= 0} {
        return 0.0
    }
    set point [::pamsize::table::lookup [dict get $kit name] pmos [::pamsize::ldo::Tables $corner] \
        [dict get $sizes transfer_l] [expr {max(0.0, $vsg)}] [expr {max($probe_vds, $vsd)}] 0]
    set current [expr {[dict get $point id] * [Width $sizes transfer]}]

    # Below the table's lowest drain voltage the channel acts as a resistor
    if {$vsd < $probe_vds} {
        set current [expr {$current * $vsd / $probe_vds}]
    }
    return $current
}

# Charge in C that VOUT gives back to the top plates at one clock edge
#
# The plates cross in antiphase within the edge time, the high one starting
# from VOUT and the low one from VDD, and the falling plate starts lead
# seconds before the rising one. Each transfer switch carries charge from
# VOUT into its own plate while that plate lies below VOUT and its gate, the
# other plate, lies a threshold below VOUT.
proc ::pamsize::pump::crossover {kit corner sizes vout swing edge {lead 0.0}} {
    variable edge_steps
    set vdd [dict get $corner vdd]
    set start [expr {min(0.0, $lead)}]
    set step [expr {($edge + abs($lead)) / $edge_steps}]
    set charge 0.0
    for {set k 0} {$k < $edge_steps} {incr k} {
        set time [expr {$start + ($k + 0.5) * $step}]
        set falling [expr {$vout - $swing * max(0.0, min(1.0, $time / $edge))}]
        set rising [expr {$vdd + $swing * max(0.0, min(1.0, ($time - $lead) / $edge))}]
        set into_falling [Backflow $kit $corner $sizes [expr {$vout - $rising}] [expr {$vout - $falling}]]
        set into_rising [Backflow $kit $corner $sizes [expr {$vout - $falling}] [expr {$vout - $rising}]]
        set charge [expr {$charge + ($into_falling + $into_rising) * $step}]
    }
    return $charge
}

# Refuse a load, clock or corner at which the charge switch no longer turns on
#
# The gate of the charge switch falls by a' over its half period. Once a'
# reaches VDD - Vth(VSB = VDD), the switch is off at the end of it and the
# settling that the model rests on no longer takes place.
proc ::pamsize::pump::Holds {kit spec corner sizes load} {
    set rule [rule $kit $spec $corner $sizes "" $load]
    set room [expr {[dict get $corner vdd] - [dict get $rule vth]}]
    if {[dict get $rule droop] >= $room} {
        Fail "corner [dict get $corner name], [format %g [expr {$load * 1e6}]] uA, clock\
            [format %g [expr {[dict get $spec fclk] / 1e6}]] MHz: a' = I/(2 f Cfly) =\
            [format %.3f [dict get $rule droop]] V reaches VDD - Vth(VSB = VDD) = [format %.3f $room] V,\
            where the charge switch no longer turns on and the model does not hold"
    }
    return $rule
}

# Time in s by which the falling top plate leads the rising one, at the edge
# where CLK rises and at the one where it falls
#
# Chain B takes its clock through the complement inverter, one stage more
# than chain A. Each stage is taken to switch in C VDD/(2 I), with C the
# gates and plates that it drives and I the mean current of the device that
# pulls its output.
proc ::pamsize::pump::leads {kit spec corner sizes} {
    set vdd [dict get $corner vdd]
    set inverter [expr {[Gate $kit $corner $sizes in_n nmos] + [Gate $kit $corner $sizes in_p pmos]}]
    set loads [dict create \
        complement $inverter \
        first [expr {[Gate $kit $corner $sizes pre_n nmos] + [Gate $kit $corner $sizes pre_p pmos]}] \
        second [expr {[Gate $kit $corner $sizes drive_n nmos] + [Gate $kit $corner $sizes drive_p pmos] + $inverter}] \
        driver [parasitic $kit $spec $corner $sizes]]
    set delays [dict create]
    foreach {stage part device} {
        complement in_n nmos complement in_p pmos first in_n nmos first in_p pmos
        second pre_n nmos second pre_p pmos driver drive_n nmos driver drive_p pmos
    } {
        dict set delays $stage,$device \
            [expr {[dict get $loads $stage] * $vdd / (2 * [Drive $kit $corner $sizes $part $device])}]
    }

    # Add up the stages of each chain from CLK to its bottom plate
    set a_rises [expr {[dict get $delays first,nmos] + [dict get $delays second,pmos] + [dict get $delays driver,nmos]}]
    set b_rises [expr {[dict get $delays complement,nmos] + [dict get $delays first,pmos] \
        + [dict get $delays second,nmos] + [dict get $delays driver,pmos]}]
    set a_falls [expr {[dict get $delays first,pmos] + [dict get $delays second,nmos] + [dict get $delays driver,pmos]}]
    set b_falls [expr {[dict get $delays complement,pmos] + [dict get $delays first,nmos] \
        + [dict get $delays second,pmos] + [dict get $delays driver,nmos]}]

    # Give the leads, plate A falling when CLK rises
    return [list [expr {$b_rises - $a_rises}] [expr {$a_falls - $b_falls}]]
}

# Predict droop, ripple and efficiency at one corner and load
#
# With e1 and e2 the fractions of the error left at the end of the charge and
# transfer half periods, a capacitor that gives Q = I/(2f) each cycle needs
# a droop of Q/C (1 - e1 e2) / ((1 - e1)(1 - e2)) below 2 VDD, and the top
# plate's own capacitance takes VDD Cp/(C + Cp) of its swing. The output
# rises while the transfer current, falling with R2 C Cload/(C + Cload),
# exceeds the load, and falls after; the mean of that lifts the average output.
#
# At each clock edge VOUT first gives the crossover charge Qx back to the
# plates, a dip of Qx/Cload, and the rising plate then gives the load's
# charge and Qx (1 + C/Cload), so that the half period ends where it began.
# The ripple is the largest dip and the largest rise above the level before
# its edge.
proc ::pamsize::pump::point {kit spec corner sizes load} {
    Holds $kit $spec $corner $sizes $load
    set vdd [dict get $corner vdd]
    set fclk [dict get $spec fclk]
    set half [expr {0.5 / $fclk}]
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

    # Find the mean output rise over one half period, in units of I/(2 f (C + Cload))
    set tau [expr {$r2 * $c * $cload / ($c + $cload)}]
    set big [expr {exp(-$half / $tau)}]
    set mean [expr {1 / (1 - $big) - $tau / $half - 0.5}]
    set droop [expr {$share + $transfer - $load * $half / ($c + $cload) * $mean}]

    # Find the crossover at both edges, with VOUT at its predicted level
    set swing [expr {$vdd * $c / ($c + $cp)}]
    set edge [edge $kit $corner $sizes]
    set leads [leads $kit $spec $corner $sizes]
    set crossovers [lmap lead $leads {
        crossover $kit $corner $sizes [expr {2 * $vdd - $droop}] $swing $edge $lead
    }]

    # Take the dip at each edge and the peak of the rise after it
    set dip 0.0
    set above 0.0
    foreach crossover $crossovers {
        set given [expr {$load * $half + $crossover * (1 + $c / $cload)}]
        set rise [expr {$given / ($c + $cload)}]
        if {$load > 0} {
            # The transfer current falls to the load where exp(-t/tau) is at_peak
            set at_peak [expr {$load * $tau * (1 - $big) / $given}]
            set rise 0.0
            if {$at_peak < 1} {
                set rise [expr {($given * (1 - $at_peak) / (1 - $big) + $load * $tau * log($at_peak)) / ($c + $cload)}]
            }
        }
        set dip [expr {max($dip, $crossover / $cload)}]
        set above [expr {max($above, $rise - $crossover / $cload)}]
    }

    lassign $leads lead_rise lead_fall
    lassign $crossovers crossover_rise crossover_fall
    set result [dict create fly $c parasitic $cp r1 $r1 r2 $r2 e1 $e1 e2 $e2 edge $edge \
        lead_rise $lead_rise lead_fall $lead_fall crossover_rise $crossover_rise crossover_fall $crossover_fall \
        crossover [expr {($crossover_rise + $crossover_fall) / 2}] droop $droop ripple [expr {$dip + $above}]]
    return [dict merge $result [efficiency $kit $spec $corner $sizes $load $result]]
}

# Predict the efficiency, output power over the power of VDD and CLK
#
# Each cycle VDD gives the load's charge twice, once through the charge
# switches and once through the drivers. The drivers also swing the top
# plates' parasitic, the bottom plates' parasitic and the crossover charge of
# both edges, the second inverters charge the drivers' gates and the latch's,
# and the first inverters and the complement inverter charge the gates of
# the next stage. CLK drives gates straight from its source, which takes back
# on the falling edge what it gave on the rising one, so it is left out.
# Give also the part of VOUT/(2 VDD) that each of these takes away, in
# percentage points.
proc ::pamsize::pump::efficiency {kit spec corner sizes load point} {
    set vdd [dict get $corner vdd]
    set fclk [dict get $spec fclk]
    set vout [expr {2 * $vdd - [dict get $point droop]}]
    set swing [expr {$vdd * [dict get $point fly] / ([dict get $point fly] + [dict get $point parasitic])}]
    set inverter [expr {[Gate $kit $corner $sizes in_n nmos] + [Gate $kit $corner $sizes in_p pmos]}]

    # The SKY130 MIM model has no bottom-plate capacitance and the kit gives
    # none, so this part is zero on the schematic
    set bottom 0.0
    if {[dict exists $kit capacitor bottom_per_um2]} {
        set bottom [expr {[dict get $kit capacitor bottom_per_um2] * [dict get $sizes fly_units] \
            * [dict get $sizes fly_w] * [dict get $sizes fly_l]}]
    }

    # Sum the charge that VDD gives each cycle besides the load's
    set gates [expr {[Gate $kit $corner $sizes drive_n nmos] + [Gate $kit $corner $sizes drive_p pmos] + $inverter}]
    set chain [expr {2 * [Gate $kit $corner $sizes pre_n nmos] + 2 * [Gate $kit $corner $sizes pre_p pmos] + $inverter}]
    set parts [dict create \
        top [expr {2 * [dict get $point parasitic] * $swing}] \
        bottom [expr {2 * $bottom * $vdd}] \
        crossover [expr {2 * [dict get $point crossover]}] \
        gates [expr {2 * $gates * $vdd}] \
        chain [expr {$chain * $vdd}]]
    set load_power [expr {2 * $vdd * $load}]
    set power $load_power
    dict for {part charge} $parts {
        set power [expr {$power + $vdd * $charge * $fclk}]
    }

    set result [dict create efficiency [expr {100 * $vout * $load / $power}]]
    dict for {part charge} $parts {
        set loss 0.0
        if {$load > 0} {
            set loss [expr {100 * $vout * $load * $vdd * $charge * $fclk / ($load_power * $power)}]
        }
        dict set result loss_$part $loss
    }
    return $result
}

# Junction capacitance in F of the p+ regions in the shared well
#
# The transfer switches and the well switches sit in one n-well, and each of
# their drains and sources adds a p+ junction that the well switches charge.
proc ::pamsize::pump::well_load {kit sizes} {
    set area [Template $kit junction_area]
    set perimeter [Template $kit junction_perimeter]
    set total 0.0
    foreach part {transfer well} {
        set unit [::pamsize::netlist::junctions $kit [dict get $sizes ${part}_w] 1]
        set each [expr {([dict get $unit AD] + [dict get $unit AS]) * $area \
            + ([dict get $unit PD] + [dict get $unit PS]) * $perimeter}]
        set total [expr {$total + 2 * [dict get $sizes ${part}_units] * $each}]
    }
    return $total
}

# Size the well switches
#
# The well must follow the rising top plate within its edge, so the well
# switch, driven by the full swing between the plates, must charge the
# well's junctions with a time constant under well_settling of the edge.
# The unit count and the well's own junctions grow together, so the count is
# raised until the rule holds at every corner.
proc ::pamsize::pump::Wells {kit spec corners sizes} {
    variable max_units
    set fraction [Template $kit well_settling]
    for {set units 1} {$units <= $max_units} {incr units} {
        dict set sizes well_units $units
        set load [well_load $kit $sizes]
        set held 1
        foreach corner $corners {
            set vdd [dict get $corner vdd]
            set ohm [expr {[Resistance $kit pmos $corner [dict get $sizes well_l] $vdd 0] / [Width $sizes well]}]
            if {$ohm * $load > $fraction * [edge $kit $corner $sizes]} {
                set held 0
                break
            }
        }
        if {$held} {
            return $sizes
        }
    }
    Fail "the well switch needs more than $max_units units of [dict get $sizes well_w] um"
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
    dict set sizes well_w [Template $kit well_w]
    dict set sizes well_l $l
    dict set sizes well_units 1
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
        set sizes [Wells $kit $spec $corners $sizes]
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

# The loads at which the pump is predicted, shares of the specification's range
proc ::pamsize::pump::loads {spec} {
    variable load_shares
    lassign [dict get $spec iload] low high
    return [lmap share $load_shares {expr {$low + $share * ($high - $low)}}]
}

# Predict droop, ripple and efficiency at each corner and load, with the rule's figures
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
# The crossover charge and the lead of the falling plate are given for the
# edge where CLK rises and the one where it falls, and the losses in
# percentage points of VOUT/(2 VDD).
proc ::pamsize::pump::predict_text {rows source} {
    set columns {corner iload_ua fly_pf parasitic_ff r1_ohm r2_ohm e1 e2 vth_v rule_droop_v rule_most_v
        edge_ps lead_rise_ps lead_fall_ps crossover_rise_fc crossover_fall_fc droop_mv ripple_mv
        efficiency_pct top_pt bottom_pt crossover_pt gates_pt chain_pt}
    set lines [list "# Charge-pump predictions, generated by pamsize from $source" [join $columns \t]]
    foreach row $rows {
        set load [format %g [expr {[dict get $row iload] * 1e6}]]
        if {[dict exists $row unsolved]} {
            lappend lines "# [dict get $row corner] $load uA not solved: [dict get $row unsolved]"
            lappend lines [join [concat [dict get $row corner] $load [lrepeat [expr {[llength $columns] - 2}] -]] \t]
            continue
        }
        dict with row {}
        set fields [list $corner $load [format %.3f [expr {$fly * 1e12}]] [format %.1f [expr {$parasitic * 1e15}]] \
            [format %.1f $r1] [format %.1f $r2] [format %.4f $e1] [format %.4f $e2] [format %.4f $vth] \
            [format %.4f $rule_droop] [format %.4f $rule_most]]
        foreach time [list $edge $lead_rise $lead_fall] {
            lappend fields [format %.0f [expr {$time * 1e12}]]
        }
        foreach charge [list $crossover_rise $crossover_fall] {
            lappend fields [format %.1f [expr {$charge * 1e15}]]
        }
        lappend fields [format %.2f [expr {$droop * 1e3}]] [format %.3f [expr {$ripple * 1e3}]] \
            [format %.1f $efficiency]
        foreach part {top bottom crossover gates chain} {
            lappend fields [format %.2f [dict get $row loss_$part]]
        }
        lappend lines [join $fields \t]
    }
    return [join $lines \n]\n
}

# Name the rows that could not be solved
proc ::pamsize::pump::unsolved {rows} {
    return [::pamsize::sizes::unsolved $rows 1e6 uA]
}
