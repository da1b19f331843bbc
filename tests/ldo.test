# LDO sizing and prediction tests

source [file join [file dirname [info script]] helpers.tcl]
lappend auto_path [file join $root lib]
package require pamsize

set ::pamsize::table::root [file join $root build]
set spec [pamsize::spec::read [file join $root specs ldo.tcl]]
set pi 3.141592653589793

proc kit {name} {
    return [pamsize::kit::load $name]
}

proc corner {kit name} {
    foreach corner [pamsize::table::corners [kit $kit]] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner $name"
}

proc built_sizes {kit} {
    return [pamsize::sizes::read [file join $::root build $kit ldo.sizes] $kit]
}

proc near {value wanted tolerance} {
    expr {abs($value - $wanted) <= $tolerance * abs($wanted)}
}

# Hand-made loop: beta gm1 = 60 uS into 10 Mohm, a pass stage of gain 100, Cc = 4 pF
set network [dict create gm1 6e-5 g1 1e-7 cg 2e-12 rz 1.0 cc 4e-12 cgd 0 gm2 1e-2 g2 1e-4 \
    cl 100e-12 outer_poles {} outer_zeros {}]

test ldo-1.1 {the loop solver gives the hand DC gain, beta gm1 Rout1 gm2 / g2 = 60,000} -body {
    lassign [pamsize::ldo::Gain $network 1e-3] re im
    near $re 6e4 0.001
} -result 1

test ldo-1.2 {the loop solver gives the hand unity-gain frequency beta gm1 / (2 pi Cc) within 10%} -body {
    set hand [expr {6e-5 / (2 * $pi * 4e-12)}]
    set ugf [pamsize::ldo::Crossover $network]
    list [format %.2f [expr {$hand / 1e6}]] [near $ugf $hand 0.1]
} -result {2.39 1}

test ldo-1.3 {the loop solver gives the hand margin, 90 deg less atan(UGF / p2), within 3 deg} -body {
    # p2 = gm2 Cc / (Cg CL + Cc (Cg + CL)) = 10.5 MHz
    set ugf [pamsize::ldo::Crossover $network]
    set p2 [expr {1e-2 * 4e-12 / (2 * $pi * (2e-12 * 100e-12 + 4e-12 * 102e-12))}]
    set hand [expr {90 - atan($ugf / $p2) * 180 / $pi}]
    set margin [expr {180 + [pamsize::ldo::Phase $network $ugf]}]
    list [format %.1f [expr {$p2 / 1e6}]] [expr {abs($margin - $hand) <= 3}]
} -result {10.5 1}

test ldo-1.4 {the rule UGF of the sized SKY130 LDO is beta gm1 A2 / (2 pi (Cc (1 + A2) + Cg)) from its own parts} -body {
    set kit [kit sky130]
    set corner [corner sky130 tt]
    set sizes [built_sizes sky130]
    set factors [pamsize::ldo::passives $kit $corner]
    set point [pamsize::ldo::operating_point $kit $spec $corner $sizes $factors 10e-3]
    set loop [pamsize::ldo::loop $kit $spec $sizes $factors $point]
    dict with loop {}
    set hand [expr {0.6 * $gm1 * $a2 / (2 * $pi * ($cc_total * (1 + $a2) + $cg))}]
    list [near $ugf_rule $hand 0.001] [near $ugf $hand 0.3]
} -result {1 1}

test ldo-1.5 {the predicted dropout carries the full load on the table's ID/W at the gate floor} -body {
    set kit [kit sky130]
    set corner [corner sky130 ss_hot]
    set sizes [built_sizes sky130]
    set factors [pamsize::ldo::passives $kit $corner]
    set point [pamsize::ldo::operating_point $kit $spec $corner $sizes $factors 10e-3]
    set vsd [pamsize::ldo::dropout $kit $spec $corner $sizes $factors $point]
    set vsg [expr {2.0 - 0.1 + $vsd - [pamsize::ldo::gate_floor $kit ss_hot $sizes $point]}]
    set density [dict get [pamsize::table::lookup sky130 pmos ss_hot 0.5 $vsg $vsd 0] id]
    set carried [expr {$density * 10 * [dict get $sizes pass_fingers]}]
    near $carried [expr {10e-3 + [dict get $point divider]}] 0.01
} -result 1

test ldo-1.6 {a pass width solved at the corner supply gives a dropout over the limit} -body {
    set kit [kit sky130]
    set corner [corner sky130 ss_hot]
    set sizes [built_sizes sky130]
    set factors [pamsize::ldo::passives $kit $corner]
    set point [pamsize::ldo::operating_point $kit $spec $corner $sizes $factors 10e-3]

    # Width from the 3.0 V supply in place of the input at the dropout point
    set vsg [expr {3.0 - [pamsize::ldo::gate_floor $kit ss_hot $sizes $point]}]
    set density [dict get [pamsize::table::lookup sky130 pmos ss_hot 0.5 $vsg 0.15 0] id]
    set wrong [expr {int(ceil((10e-3 + [dict get $point divider]) / ($density * 10)))}]
    dict set sizes pass_fingers $wrong
    set vsd [pamsize::ldo::dropout $kit $spec $corner $sizes $factors $point]
    list [expr {$wrong < [dict get [built_sizes sky130] pass_fingers]}] [expr {$vsd > 0.2}]
} -result {1 1}

test ldo-1.7 {the widest pass device is kept whichever corner comes first} -body {
    set kit [kit sky130]
    set corners [list [corner sky130 tt] [corner sky130 ss_hot]]
    set forward [pamsize::ldo::size $kit $spec $corners]
    set backward [pamsize::ldo::size $kit $spec [lreverse $corners]]
    set each [lmap corner $corners {
        pamsize::ldo::pass_fingers $kit $spec $corner $forward [pamsize::ldo::passives $kit $corner]
    }]
    list [expr {[lindex $each 0] != [lindex $each 1]}] \
        [expr {[dict get $forward pass_fingers] == max(1, [lindex $each 0], [lindex $each 1])}] \
        [expr {$forward eq $backward}]
} -result {1 1 1}

test ldo-1.8 {the sizing stops and names the conflict when the current cannot be held} -body {
    set kit [kit sky130]
    set tight [dict replace $spec iq_stop 12e-6]
    catch {pamsize::ldo::size $kit $tight [list [corner sky130 fs_hot]]} message
    string match "no capacitor of 1 to 16 units meets*quiescent current*" $message
} -result 1

test ldo-1.9 {the passive factors follow the corner's temperature and passive corner} -body {
    set sky [pamsize::ldo::passives [kit sky130] [corner sky130 ss_hot]]
    set ihp [pamsize::ldo::passives [kit ihp-sg13g2] [corner ihp-sg13g2 ss_hot]]
    list [format %.4f [dict get $sky res]] [format %.4f [dict get $sky cap]] \
        [format %.4f [dict get $ihp res]] [format %.4f [dict get $ihp cap]]
} -result {1.1480 1.1220 0.9914 1.0997}

test ldo-1.10 {an unknown passive corner and a temperature outside the kit data fail} -body {
    list [catch {pamsize::ldo::passives [kit sky130] {name x process tt temp 27 res wcs}} first] $first \
        [catch {pamsize::ldo::passives [kit sky130] {name x process tt temp 150}} second] $second
} -result {1 {kit sky130: no resistor factor for the res corner "wcs"} 1 {temperature 150 C is outside the kit's resistor data (-40 to 125 C)}}

test ldo-1.11 {the divider is 8 and 12 units of 25 k, a length for each kit} -body {
    lmap name {sky130 ihp-sg13g2} {
        set sizes [built_sizes $name]
        list [dict get $sizes div_r1_units] [dict get $sizes div_r2_units] [dict get $sizes div_l]
    }
} -result {{8 12 3.42} {8 12 7.62}}

test ldo-1.12 {a divider that is not a whole number of units stops the sizing} -body {
    catch {pamsize::ldo::size [kit sky130] [dict replace $spec r1 210e3 r2 315e3] [list [corner sky130 tt]]} message
    set message
} -result {r1 = 210e3 ohm is not a whole number of 25000 ohm units}

# The sized designs against their targets, from the predictions that make wrote
proc predictions {kit} {
    set file [file join $::root build $kit ldo.predict]
    return [pamsize::predict::read $file]
}

test ldo-2.1 {the sized LDOs are predicted to meet UGF, margin, dropout and current at every corner} -body {
    set misses {}
    foreach kit {sky130 ihp-sg13g2} {
        dict for {corner loads} [predictions $kit] {
            dict for {load row} $loads {
                dict with row {}
                if {$pm_deg < 55} { lappend misses "$kit $corner $load mA margin $pm_deg" }
                if {$iq_ua > 27} { lappend misses "$kit $corner $load mA current $iq_ua" }
                if {$load == 10 && $ugf_mhz < 1.2} { lappend misses "$kit $corner UGF $ugf_mhz" }
                if {$load == 10 && $dropout_mv > 200} { lappend misses "$kit $corner dropout $dropout_mv" }
            }
        }
    }
    set misses
} -result {}

test ldo-2.2 {every bias and amplifier branch of the sized SKY130 LDO works down to a 1.9 V input} -body {
    set over {}
    dict for {corner loads} [predictions sky130] {
        set need [dict get $loads 0.1 vin_min_v]
        if {$need > 1.9} {
            lappend over "$corner needs $need V"
        }
    }
    set over
} -result {}

test ldo-2.3 {every bias and amplifier branch of the sized SG13G2 LDO works down to a 1.9 V input} -body {
    set over {}
    dict for {corner loads} [predictions ihp-sg13g2] {
        set need [dict get $loads 0.1 vin_min_v]
        if {$need > 1.9} {
            lappend over "$corner needs $need V"
        }
    }
    set over
} -result {}

test ldo-2.4 {the headroom takes each branch's own stack, never the two diodes of different branches} -body {
    set kit [kit sky130]
    set corner [corner sky130 sf_cold]
    set sizes [built_sizes sky130]
    set factors [pamsize::ldo::passives $kit $corner]
    set point [pamsize::ldo::operating_point $kit $spec $corner $sizes $factors 1e-4 3.0]
    dict with point {}
    set stacks [list [expr {$vgs_bias + $vdsat_bias_p}] [expr {$vsg_bias_p + $vdsat_bias_n + $drop_bias}] \
        [expr {[dict get $mirror vgs] + $vtail + [dict get $pair vdsat]}]]
    set need [pamsize::ldo::headroom $kit $spec $corner $sizes $factors]
    list [expr {$need == [tcl::mathfunc::max {*}$stacks]}] [expr {$need < $vgs_bias + $vsg_bias_p - 0.2}]
} -result {1 1}

cleanupTests
