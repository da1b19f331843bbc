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
    foreach corner [pamsize::limits::kit_corners [kit $kit]] {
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
    set judged [pamsize::crossings::judge [pamsize::crossings::sweep [list pamsize::ldo::Gain $network] 10 1e8 40]]
    list [format %.1f [expr {$p2 / 1e6}]] [expr {abs([dict get $judged pm] - $hand) <= 3}] [dict get $judged crossings]
} -result {10.5 1 1}

test ldo-1.13 {the loop from its polynomials equals the node solve from 10 Hz to 100 MHz} -body {
    set lead [dict replace $network rz 5e3 cgd 0.5e-12 outer_poles {3e7 5e7} outer_zeros {6e7}]
    set polynomials [pamsize::ldo::Polynomials $lead]
    set worst 0.0
    foreach frequency {10 1e3 1e5 1e6 3e6 1e7 3e7 1e8} {
        lassign [pamsize::ldo::Gain $lead $frequency] re im
        lassign [pamsize::ldo::Fast_gain $lead $polynomials $frequency] fast_re fast_im
        set worst [expr {max($worst, hypot($re - $fast_re, $im - $fast_im) / hypot($re, $im))}]
    }
    expr {$worst < 1e-9}
} -result 1

test ldo-1.14 {the load sense lowers the amplifier's output conductance by M gm_sense / (2 gm_mirror)} -body {
    set kit [kit ihp-sg13g2]
    set corner [corner ihp-sg13g2 tt]
    set sizes [dict replace [built_sizes ihp-sg13g2] adapt_units 2]
    set factors [pamsize::ldo::passives $kit $corner]
    set point [pamsize::ldo::operating_point $kit $spec $corner $sizes $factors 10e-3]
    set loop [pamsize::ldo::loop $kit $spec $sizes $factors $point]
    set diode [dict get $point diode]
    set mirror [expr {([dict get $diode gm] + [dict get $diode gds]) / [dict get $point adapt_gm]}]
    set hand [expr {[dict get $point sense gm] / ($mirror * 2 * [dict get $point mirror gm])}]
    set none [pamsize::ldo::loop $kit $spec [dict replace $sizes adapt_units 0] $factors \
        [dict replace $point adapt_gm 0.0]]
    puts "  sense gain [format %.3f [dict get $loop sense_gain]], by hand [format %.3f $hand],\
        DC gain [format %.2f [dict get $loop gain_db]] dB against [format %.2f [dict get $none gain_db]] dB"
    set rise [expr {[dict get $loop gain_db] - [dict get $none gain_db]}]
    list [near [dict get $loop sense_gain] $hand 1e-6] [expr {$hand > 0.05}] \
        [expr {abs($rise + 20 * log10(1 - $hand)) < 0.01}]
} -result {1 1 1}

test ldo-1.15 {the quiescent current adds the divider, the bias, the tail, the load sense, the start-up branch and the clamp pull-down} -body {
    set kit [kit sky130]
    set corner [corner sky130 tt]
    set sizes [built_sizes sky130]
    set factors [pamsize::ldo::passives $kit $corner]
    set one [pamsize::ldo::operating_point $kit $spec $corner $sizes $factors 10e-3]
    set two [pamsize::ldo::operating_point $kit $spec $corner [dict replace $sizes sense_units 2] $factors 10e-3]
    dict with one {}
    list [near $iq [expr {$divider + 2 * $ibias + $ifixed + $iadapt + $isense + $istart + $iclamp}] 1e-9] \
        [near $itail [expr {$ifixed + $iadapt}] 1e-9] \
        [near [dict get $two isense] [expr {2 * $isense}] 0.05] [expr {[dict get $two iadapt] > 1.5 * $iadapt}]
} -result {1 1 1 1}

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

# Corners of the sizing, the crossings of the configuration included
proc crossing {name process temp {res ""}} {
    set text "\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = 3.0\ntemp = $temp\n"
    if {$res ne ""} {
        append text "res = \"$res\"\ncap = \"$res\"\n"
    }
    return $text
}

proc with_config {text} {
    set file [file join /tmp pamsize-config-[pid].toml]
    write_file $file "include = \"signoff/ldo_sky130.limits.toml\"\n\n$text"
    set kit [kit sky130]
    dict set kit blocks ldo config $file
    return $kit
}

test ldo-3.1 {each kit is sized at its five locked corners and its crossings, each on the tables it shares} -body {
    lmap name {sky130 ihp-sg13g2} {
        lmap corner [pamsize::limits::kit_corners [kit $name]] {
            list [dict get $corner name] [dict get $corner tables]
        }
    }
} -result [lrepeat 2 {{tt tt} {ss_hot ss_hot} {ff_cold ff_cold} {sf_cold sf_cold} {fs_hot fs_hot} {fs_hot_rclow fs_hot} {sf_cold_rchigh sf_cold} {ss_cold_rchigh ss_cold_rchigh} {ff_cold_rchigh ff_cold} {sf_cold_highvin_rchigh sf_cold}}]

test ldo-3.2 {a crossing shares the tables of the first corner at its process and temperature, in either order} -body {
    lmap order {{a b} {b a}} {
        set text ""
        foreach name $order {
            append text [crossing $name ss -40 high]
        }
        set result [lmap corner [pamsize::limits::kit_corners [with_config $text]] {
            if {[dict get $corner name] ni {a b}} continue
            list [dict get $corner name] [dict get $corner tables]
        }]
        set result
    }
} -cleanup {
    file delete [file join /tmp pamsize-config-[pid].toml]
} -result {{{a a} {b a}} {{b b} {a b}}}

test ldo-3.3 {the table sweeps are the locked corners and the one crossing with tables of its own} -body {
    lmap corner [pamsize::limits::table_corners [kit ihp-sg13g2]] {dict get $corner name}
} -result {tt ss_hot ff_cold sf_cold fs_hot ss_cold_rchigh}

test ldo-3.4 {a configuration without crossings gives the locked corners, and a repeated name, a garbled line and a missing file fail} -body {
    set none [llength [pamsize::limits::kit_corners [with_config ""]]]
    set repeated [catch {pamsize::limits::kit_corners [with_config [crossing tt tt 27]]} first]
    set garbled [catch {pamsize::limits::kit_corners [with_config [string map {"temp = 27" "temp 27"} [crossing x tt 27]]]} second]
    set kit [kit sky130]
    dict set kit blocks ldo config /tmp/pamsize-none-[pid].toml
    set missing [catch {pamsize::limits::kit_corners $kit} third]
    list $none $repeated [string match "*pamsize-config-*.toml: corner tt is also a corner of signoff/ldo_sky130.limits.toml" $first] \
        $garbled [string match "*line 7: cannot read the corner line \"temp 27\"" $second] \
        $missing [string match "cannot open limits file /tmp/pamsize-none-*" $third]
} -cleanup {
    file delete [file join /tmp pamsize-config-[pid].toml]
} -result {5 1 1 1 1 1 1}

# The sized SG13G2 LDO at the corners that bind it
set ihp [kit ihp-sg13g2]
set ihp_sizes [built_sizes ihp-sg13g2]
set ihp_corners [pamsize::limits::kit_corners $ihp]

proc light_point {name} {
    set corner [corner ihp-sg13g2 $name]
    set factors [pamsize::ldo::passives $::ihp $corner]
    set point [pamsize::ldo::operating_point $::ihp $::spec $corner $::ihp_sizes $factors 1e-4]
    return [list $point [pamsize::ldo::loop $::ihp $::spec $::ihp_sizes $factors $point]]
}

test ldo-3.5 {a current stop just under the largest predicted current is named at its corner and load, just over it passes} -body {
    set factors [pamsize::ldo::passives $ihp [corner ihp-sg13g2 fs_hot_rclow]]
    set iq [dict get [pamsize::ldo::operating_point $ihp $spec [corner ihp-sg13g2 fs_hot_rclow] $ihp_sizes \
        $factors 10e-3] iq]
    set over [pamsize::ldo::Conflicts $ihp [dict replace $spec iq_stop [expr {$iq * 0.999}]] $ihp_corners $ihp_sizes]
    set under [pamsize::ldo::Conflicts $ihp [dict replace $spec iq_stop [expr {$iq * 1.001}]] $ihp_corners $ihp_sizes]
    list [llength $over] [string match "fs_hot_rclow: quiescent current * at 10 mA, over*" [lindex $over 0]] $under
} -result {1 1 {}}

test ldo-3.6 {a margin target just over the least predicted margin is named at its corner and load, just under it passes} -body {
    set pm [dict get [lindex [light_point fs_hot_rclow] 1] pm]
    set over [pamsize::ldo::Conflicts $ihp [dict replace $spec pm_target [expr {$pm + 0.05}]] $ihp_corners $ihp_sizes]
    set under [pamsize::ldo::Conflicts $ihp [dict replace $spec pm_target [expr {$pm - 0.05}]] $ihp_corners $ihp_sizes]
    list [llength $over] [string match "fs_hot_rclow at 0.1 mA: phase margin*" [lindex $over 0]] $under
} -result {1 1 {}}

# Lowest predicted crossing at full load over the corners
proc lowest_heavy_ugf {kit sizes corners} {
    set lowest ""
    foreach corner $corners {
        set factors [pamsize::ldo::passives $kit $corner]
        set point [pamsize::ldo::operating_point $kit $::spec $corner $sizes $factors 10e-3]
        set ugf [dict get [pamsize::ldo::loop $kit $::spec $sizes $factors $point 0] ugf]
        if {$lowest eq "" || $ugf < $lowest} {
            set lowest $ugf
        }
    }
    return $lowest
}

test ldo-3.7 {the fewest fixed tail units hold the target and one fewer does not, in either corner order} -body {
    set forward [lindex [pamsize::ldo::Tail $ihp $spec $ihp_corners $ihp_sizes 1] 0]
    set backward [lindex [pamsize::ldo::Tail $ihp $spec [lreverse $ihp_corners] $ihp_sizes 1] 0]
    set target [dict get $spec ugf_target]
    set at [lowest_heavy_ugf $ihp [dict replace $ihp_sizes tail_units $forward] $ihp_corners]
    set below [lowest_heavy_ugf $ihp [dict replace $ihp_sizes tail_units [expr {$forward - 1}]] $ihp_corners]
    puts "  fewest fixed tail units $forward: [format %.3f [expr {$at / 1e6}]] MHz,\
        one fewer [format %.3f [expr {$below / 1e6}]] MHz"
    list [expr {$forward == $backward}] [expr {$at >= $target}] [expr {$below < $target}] \
        [expr {$forward <= [dict get $ihp_sizes tail_units]}]
} -result {1 1 1 1}

test ldo-3.8 {the worst margin is the least over every corner and load, in either corner order} -body {
    set chosen [list [corner ihp-sg13g2 fs_hot_rclow] [corner ihp-sg13g2 sf_cold_rchigh]]
    set each [lmap corner $chosen {
        pamsize::ldo::Worst_margin $ihp $spec [list $corner] $ihp_sizes
    }]
    set forward [pamsize::ldo::Worst_margin $ihp $spec $chosen $ihp_sizes]
    set backward [pamsize::ldo::Worst_margin $ihp $spec [lreverse $chosen] $ihp_sizes]
    list [expr {abs([lindex $each 0] - [lindex $each 1]) > 10}] \
        [expr {$forward == min([lindex $each 0], [lindex $each 1])}] [expr {$forward == $backward}]
} -result {1 1 1}

test ldo-3.9 {the fastest design is kept over the zero resistor lengths, whichever is listed first} -body {
    set chosen [list [corner ihp-sg13g2 fs_hot_rclow] [corner ihp-sg13g2 ss_cold_rchigh]]
    set designs [lmap lengths {{2 3} {3 2} 2 3} {
        set trial $ihp
        dict set trial sizing rz_lengths $lengths
        pamsize::ldo::compensate $trial $spec $chosen $ihp_sizes
    }]
    set scores [lmap design $designs {pamsize::ldo::Slowest $ihp $spec $chosen $design}]
    puts "  scores [lmap score $scores {format %.3f [expr {$score / 1e6}]}] MHz"
    list [expr {[lindex $designs 0] eq [lindex $designs 1]}] \
        [expr {[lindex $scores 0] == max([lindex $scores 2], [lindex $scores 3])}] \
        [expr {[lindex $scores 2] != [lindex $scores 3]}]
} -result {1 1 1}

test ldo-3.10 {a garbled or missing UGF measure and a bad zero resistor list stop the sizing} -body {
    set corners [list [corner ihp-sg13g2 tt]]
    set messages [lmap change {{ugf_measure miller} {rz_lengths {}} {rz_lengths {2 x}} {rz_lengths {0.2 2}}} {
        set trial $ihp
        dict set trial sizing {*}$change
        catch {pamsize::ldo::compensate $trial $spec $corners $ihp_sizes} message
        set message
    }]
    set trial $ihp
    dict unset trial sizing ugf_measure
    catch {pamsize::ldo::Tail $trial $spec $corners $ihp_sizes 1} message
    lappend messages $message
} -result {{kit ihp-sg13g2: ugf_measure "miller" must be rule or loop} {kit ihp-sg13g2: rz_lengths holds no length} {kit ihp-sg13g2: zero resistor length "x" is not a number} {kit ihp-sg13g2: zero resistor length 0.2 um is under the minimum 0.5 um} {kit ihp-sg13g2: the sizing entry has no ugf_measure}}

test ldo-3.11 {the bias of the earlier SG13G2 template is solved at ss_cold_rchigh without leaving the tables} -body {
    set earlier [dict replace $ihp_sizes bias_n_w 5 bias_n_l 4 rbias_l 22.6]
    set corner [corner ihp-sg13g2 ss_cold_rchigh]
    set factors [pamsize::ldo::passives $ihp $corner]
    set current [pamsize::ldo::bias $ihp $corner $earlier $factors]
    set r [pamsize::ldo::resistance $ihp 22.6 [dict get $factors res]]
    list [expr {$current > 1e-7 && $current < 2e-6}] [expr {$current * $r < 2.0}] [expr {2e-5 * $r > 2.0}]
} -result {1 1 1}

test ldo-3.12 {the PMOS diode of a wide bias device is looked up within the tables at a 3.6 V input} -body {
    set corner [corner ihp-sg13g2 fs_hot_rclow]
    set factors [pamsize::ldo::passives $ihp $corner]
    set point [pamsize::ldo::operating_point $ihp $spec $corner $ihp_sizes $factors 1e-4]
    list [expr {3.6 - [dict get $point vgs_bias] > 3.0}] [expr {[dict get $point vsg_bias_p] > 0.5}]
} -result {1 1}

# Loop figures of the built SG13G2 LDO at every corner and load
proc loops {} {
    global ihp spec ihp_sizes ihp_corners
    set result {}
    foreach corner $ihp_corners {
        set factors [pamsize::ldo::passives $ihp $corner]
        foreach load [pamsize::ldo::Loads $spec] {
            set point [pamsize::ldo::operating_point $ihp $spec $corner $ihp_sizes $factors $load]
            lappend result [list [dict get $corner name] $load [pamsize::ldo::loop $ihp $spec $ihp_sizes $factors $point]]
        }
    }
    return $result
}

# Largest or least of one loop figure, with where it is
proc extreme {key sense} {
    set best ""
    foreach entry [loops] {
        lassign $entry name load loop
        set value [dict get $loop $key]
        if {$best eq "" || ($sense eq "max" ? $value > [lindex $best 0] : $value < [lindex $best 0])} {
            set best [list $value $name $load]
        }
    }
    return $best
}

test ldo-4.1 {an octave target just under the largest predicted octave gain is named, just over it passes} -body {
    lassign [extreme octave_db max] octave name load
    set result {}
    foreach target [list [expr {$octave - 0.01}] [expr {$octave + 0.01}]] {
        set pamsize::ldo::octave_target $target
        lappend result [pamsize::ldo::Conflicts $ihp $spec $ihp_corners $ihp_sizes]
    }
    set pamsize::ldo::octave_target -4.0
    list [llength [lindex $result 0]] \
        [string match "$name at [format %g [expr {$load * 1e3}]] mA: loop gain * dB an octave above*" \
            [lindex $result 0 0]] [lindex $result 1]
} -result {1 1 {}}

test ldo-4.2 {a limit just over the least margin with the gain scaled by 0.7 or 1.4 is named, just under it passes} -body {
    set result {}
    foreach {key scale} {pm_low 0.7 pm_high 1.4} {
        lassign [extreme $key min] margin name load
        set over [pamsize::ldo::Conflicts $ihp [dict replace $spec phase_margin [expr {$margin + 0.05}]] \
            $ihp_corners $ihp_sizes]
        set under [pamsize::ldo::Conflicts $ihp [dict replace $spec phase_margin [expr {$margin - 0.05}]] \
            $ihp_corners $ihp_sizes]
        lappend result [expr {[lsearch -glob $over "$name at * times $scale, under*"] >= 0}] \
            [expr {[lsearch -glob $under "* times $scale, under*"] < 0}]
    }
    set result
} -result {1 1 1 1}

test ldo-4.3 {a sense return just over the largest predicted one passes, just under it is named} -body {
    lassign [extreme sense_gain max] gain name load
    set result {}
    foreach limit [list [expr {$gain * 0.999}] [expr {$gain * 1.001}]] {
        set pamsize::ldo::max_sense_gain $limit
        lappend result [llength [lsearch -all -glob [pamsize::ldo::Conflicts $ihp $spec $ihp_corners $ihp_sizes] \
            "*load sense returns*"]]
    }
    set pamsize::ldo::max_sense_gain 0.5
    list [expr {[lindex $result 0] >= 1}] [lindex $result 1]
} -result {1 0}

test ldo-4.4 {the score takes the slowest corner at each load, in either corner order} -body {
    set chosen [list [corner ihp-sg13g2 fs_hot_rclow] [corner ihp-sg13g2 ss_cold_rchigh]]
    set forward [pamsize::ldo::Slowest $ihp $spec $chosen $ihp_sizes]
    set backward [pamsize::ldo::Slowest $ihp $spec [lreverse $chosen] $ihp_sizes]
    set total 0.0
    foreach load [pamsize::ldo::Loads $spec] {
        set each [lmap corner $chosen {
            set factors [pamsize::ldo::passives $ihp $corner]
            set point [pamsize::ldo::operating_point $ihp $spec $corner $ihp_sizes $factors $load]
            dict get [pamsize::ldo::loop $ihp $spec $ihp_sizes $factors $point] ugf
        }]
        set total [expr {$total + log([tcl::mathfunc::min {*}$each])}]
    }
    set hand [expr {exp($total / 5)}]
    list [near $forward $hand 1e-9] [expr {$forward == $backward}]
} -result {1 1}

test ldo-4.5 {the most fixed tail units stay under the current stop, and one more does not} -body {
    set most [pamsize::ldo::Most_tail $ihp $spec $ihp_corners [dict replace $ihp_sizes tail_units 1]]
    list [pamsize::ldo::Within_current $ihp $spec $ihp_corners [dict replace $ihp_sizes tail_units $most]] \
        [pamsize::ldo::Within_current $ihp $spec $ihp_corners [dict replace $ihp_sizes tail_units [expr {$most + 1}]]] \
        [expr {$most >= [dict get $ihp_sizes tail_units]}]
} -result {1 0 1}

test ldo-4.6 {a predicted loop without a falling crossing stops with the loop named} -body {
    set flat [dict create gm1 1e-9 g1 1e-7 cg 2e-12 rz 1.0 cc 4e-12 cgd 0 gm2 1e-2 g2 1e-4 \
        cl 100e-12 outer_poles {} outer_zeros {}]
    set sweep [pamsize::crossings::sweep [list pamsize::ldo::Gain $flat] 10 1e8 40]
    list [catch {pamsize::ldo::Judge $sweep} message options] [dict get $options -errorcode] \
        [string match "predicted loop: *" $message]
} -result {1 {PAMSIZE SIZING} 1}


test ldo-4.7 {a corner's guess number is read from its params, and a garbled or repeated one fails} -body {
    set corner [corner ihp-sg13g2 ss_cold_rchigh]
    set plain [corner ihp-sg13g2 tt]
    set garbled [dict replace $corner params {{guess_corner = x}}]
    set repeated [list $corner [dict replace $plain params {{vddio = 3.0, guess_corner = 3}}]]
    list [pamsize::ldo::Guess_mark $corner] [pamsize::ldo::Guess_mark $plain] \
        [pamsize::ldo::Guess_mark [dict replace $plain params {{vddio = 3.0}}]] \
        [catch {pamsize::ldo::Guess_mark $garbled} message] $message \
        [catch {pamsize::ldo::guess_text $ihp $spec $repeated $ihp_sizes test} message] $message
} -result {3 0 0 1 {corner ss_cold_rchigh: guess_corner "x" is not a whole number of 1 or more} 1 {corner tt: guess_corner 3 is taken by another corner}}

test ldo-4.8 {a corner's params entry is read by name, and a missing entry or table gives nothing} -body {
    set corner [dict create name c params {{vddio = 3.0, guess_corner = 4, mode = "fast"}}]
    list [pamsize::limits::param $corner guess_corner] [pamsize::limits::param $corner vddio] \
        [pamsize::limits::param $corner mode] [pamsize::limits::param $corner guess] \
        [pamsize::limits::param [dict create name c] guess_corner]
} -result {4 3.0 fast {} {}}


# The start-up clamp of the built SG13G2 LDO, at the light load that sizes it
proc clamp_point {kit corner sizes} {
    set factors [pamsize::ldo::passives $kit $corner]
    return [pamsize::ldo::operating_point $kit $::spec $corner $sizes $factors [lindex [dict get $::spec iload] 0]]
}

# Find the least ratio of clamp current to need over the corners, with its corner
proc weakest_clamp {sizes} {
    global ihp spec ihp_corners
    set weakest ""
    foreach corner $ihp_corners {
        set need [pamsize::ldo::Clamp_need $ihp $spec $corner $sizes [clamp_point $ihp $corner $sizes]]
        set strength [pamsize::ldo::Clamp_strength $ihp $corner $sizes [dict get $need lag]]
        set ratio [expr {$strength / [dict get $need current]}]
        if {$weakest eq "" || $ratio < [lindex $weakest 0]} {
            set weakest [list $ratio [dict get $corner name]]
        }
    }
    return $weakest
}

# List each corner's release, capacitor ratio, ST and CK drop at the headroom input
proc clamp_corners {sizes} {
    global ihp spec ihp_corners
    set size [dict remove $sizes kit cell]
    dict with size {}
    set least [lindex $::pamsize::table::vds_values 0]
    set vin [dict get $spec vin_headroom]
    set result {}
    foreach corner $ihp_corners {
        set point [clamp_point $ihp $corner $sizes]
        set table [pamsize::ldo::Tables $corner]
        set vdd [dict get $corner vdd]
        set capacitor [expr {[dict get [pamsize::table::lookup ihp-sg13g2 nmos $table $clamp_cap_l \
            [expr {$vdd / 2.0}] $least 0] cgg] * $clamp_cap_w * $clamp_cap_units}]
        set gate [expr {[dict get [pamsize::table::lookup ihp-sg13g2 pmos $table $clamp_l $vdd $least 0] cgg] \
            * $clamp_w * $clamp_units}]

        # Move the point to the headroom input, as the clamp check does
        set headroom [dict replace $point vin $vin]
        set st [dict get [pamsize::ldo::startup $ihp $corner $sizes $headroom] st]
        set ck [pamsize::ldo::Clamp_control $ihp $table $sizes $vin $st [dict get $point vsg_bias_p]]
        lappend result [dict create name [dict get $corner name] \
            release [pamsize::ldo::Release_time $ihp $corner $sizes $point] \
            cap_ratio [expr {$capacitor / $gate}] st $st drop [dict get $ck drop]]
    }
    return $result
}

# Find the largest or least of one clamp figure, with its corner
proc clamp_extreme {sizes key sense} {
    set best ""
    foreach entry [clamp_corners $sizes] {
        set value [dict get $entry $key]
        if {$best eq "" || ($sense eq "max" ? $value > [lindex $best 0] : $value < [lindex $best 0])} {
            set best [list $value [dict get $entry name]]
        }
    }
    return $best
}

# Size the clamp of the built design, giving the error code and message where it stops
proc clamp_run {{corners ""}} {
    if {$corners eq ""} {
        set corners $::ihp_corners
    }
    if {[catch {pamsize::ldo::Clamp $::ihp $::spec $corners $::ihp_sizes} result options]} {
        return [list [dict get $options -errorcode] $result]
    }
    return [list ok $result]
}

test ldo-5.1 {the fewest clamp units hold the gate at every corner and one fewer does not, in either corner order} -body {
    lassign [clamp_run] code forward
    lassign [clamp_run [lreverse $ihp_corners]] code backward
    set units [dict get $forward clamp_units]
    lassign [weakest_clamp [dict replace $ihp_sizes clamp_units $units]] at name
    lassign [weakest_clamp [dict replace $ihp_sizes clamp_units [expr {$units - 1}]]] below
    puts "  fewest clamp units $units: [format %.3f $at] times the need at $name,\
        one fewer [format %.3f $below] times"
    list [expr {$units == [dict get $backward clamp_units]}] \
        [expr {[dict get $forward clamp_cap_units] == [dict get $backward clamp_cap_units]}] \
        [expr {$at >= 2.0}] [expr {$below < 2.0}] [expr {$units == [dict get $ihp_sizes clamp_units]}]
} -result {1 1 1 1 1}

test ldo-5.2 {a clamp margin just over the ratio of the chosen count at its binding corner adds one unit, just under it keeps the count} -body {
    set units [dict get [lindex [clamp_run] 1] clamp_units]
    lassign [weakest_clamp [dict replace $ihp_sizes clamp_units $units]] ratio name
    set counts {}
    foreach margin [list [expr {$ratio * 1.001}] [expr {$ratio * 0.999}]] {
        set pamsize::ldo::clamp_margin $margin
        lappend counts [expr {[dict get [lindex [clamp_run] 1] clamp_units] - $units}]
    }

    # Cap the count at the chosen one so that the margin just over must name the binding corner
    set pamsize::ldo::clamp_margin [expr {$ratio * 1.001}]
    set pamsize::ldo::max_clamp_units $units
    lassign [clamp_run] code message
    list {*}$counts $code \
        [string match "with $units clamp units the gate is not held through the ramp at $name: * uA needed" $message]
} -cleanup {
    set pamsize::ldo::clamp_margin 2.0
    set pamsize::ldo::max_clamp_units 16
} -result {1 0 {PAMSIZE SIZING} 1}

test ldo-5.3 {the fewest capacitor units on CK outweigh the clamp gates four times and hold the release minimum, and one fewer does not} -body {
    set chosen [lindex [clamp_run] 1]
    set units [dict get $chosen clamp_cap_units]
    set short 0
    foreach entry [clamp_corners [dict replace $chosen clamp_cap_units [expr {$units - 1}]]] {
        if {[dict get $entry cap_ratio] < 4 || [dict get $entry release] < 1e-6} {
            set short 1
        }
    }
    lassign [clamp_extreme $chosen cap_ratio min] least_ratio
    lassign [clamp_extreme $chosen release min] shortest name
    puts "  $units capacitor units: least capacitor ratio [format %.2f $least_ratio],\
        shortest release [format %.3f [expr {$shortest * 1e6}]] us at $name"
    list [expr {$least_ratio >= 4}] [expr {$shortest >= 1e-6}] $short
} -result {1 1 1}

test ldo-5.4 {a release minimum just past the shortest release of the chosen capacitor count adds one unit, just under it keeps the count} -body {
    set chosen [lindex [clamp_run] 1]
    set units [dict get $chosen clamp_cap_units]
    lassign [clamp_extreme $chosen release min] shortest name
    set counts {}
    foreach limit [list [expr {$shortest * 1.001}] [expr {$shortest * 0.999}]] {
        set pamsize::ldo::release_min $limit
        lappend counts [expr {[dict get [lindex [clamp_run] 1] clamp_cap_units] - $units}]
    }
    set counts
} -cleanup {
    set pamsize::ldo::release_min 1e-6
} -result {1 0}

test ldo-5.5 {a release maximum just under the slowest release stops the clamp sizing at that corner, just over it passes} -body {
    lassign [clamp_extreme [lindex [clamp_run] 1] release max] slowest name
    set pamsize::ldo::release_max [expr {$slowest * 0.999}]
    lassign [clamp_run] over message
    set pamsize::ldo::release_max [expr {$slowest * 1.001}]
    lassign [clamp_run] under
    list $over [string match "the clamp takes * us to let go at $name, over * us" $message] $under
} -cleanup {
    set pamsize::ldo::release_max 1e-5
} -result {{PAMSIZE SIZING} 1 ok}

test ldo-5.6 {a CK drop limit just under the largest drop at a 1.9 V input is named at its corner, just over it passes (the drop is leakage alone, under 1 uV)} -body {
    lassign [clamp_extreme [lindex [clamp_run] 1] drop max] drop name
    set pamsize::ldo::clamp_off [expr {$drop * 0.99}]
    lassign [clamp_run] over message
    set pamsize::ldo::clamp_off [expr {$drop * 1.01}]
    lassign [clamp_run] under
    puts "  largest CK drop [format %.3g $drop] V at $name"
    list [expr {$drop > 0 && $drop < 1e-6}] $over \
        [string match "corner $name: CK stands * V under VIN at a 1.9 V input, so the clamp is not released" $message] \
        $under
} -cleanup {
    set pamsize::ldo::clamp_off 0.05
} -result {1 {PAMSIZE SIZING} 1 ok}

test ldo-5.7 {a start-up limit just under the highest start-up node at a 1.9 V input is named at its corner, just over it passes} -body {
    lassign [clamp_extreme [lindex [clamp_run] 1] st max] st name
    set pamsize::ldo::startup_off [expr {$st * 0.999}]
    lassign [clamp_run] over message
    set pamsize::ldo::startup_off [expr {$st * 1.001}]
    lassign [clamp_run] under
    list $over [string match "corner $name: the start-up node stands at * V at a 1.9 V input, over *" $message] $under
} -cleanup {
    set pamsize::ldo::startup_off 0.1
} -result {{PAMSIZE SIZING} 1 ok}

test ldo-5.8 {the clamp need at ss_hot is the gate capacitance times VDD over 0.1 us plus the fixed tail, and its lag carries the hold current} -body {
    set corner [corner ihp-sg13g2 ss_hot]
    set table [pamsize::ldo::Tables $corner]
    set factors [pamsize::ldo::passives $ihp $corner]
    set point [clamp_point $ihp $corner $ihp_sizes]
    set need [pamsize::ldo::Clamp_need $ihp $spec $corner $ihp_sizes $point]
    set size [dict remove $ihp_sizes kit cell]
    dict with size {}
    set vdd [dict get $corner vdd]
    set vds [expr {min($vdd, [lindex $::pamsize::table::vds_values end])}]
    set width [expr {$pass_w * $pass_fingers}]

    # Add Cc to the gate-drain capacitance of the pass array held off
    set off [pamsize::table::lookup ihp-sg13g2 pmos $table $pass_l 0 $vds 0]
    set cc [expr {$cc_units * $cc_w * $cc_l * [dict get $ihp capacitor per_um2] * [dict get $factors cap]}]
    set hand [expr {($cc + [dict get $off cgd] * $width) * $vdd / 1e-7 + [dict get $point ifixed]}]
    set carried [expr {[dict get [pamsize::table::lookup ihp-sg13g2 pmos $table $pass_l [dict get $need lag] \
        $vds 0] id] * $width}]
    puts "  need [format %.2f [expr {[dict get $need current] * 1e6}]] uA, by hand\
        [format %.2f [expr {$hand * 1e6}]] uA, lag [format %.1f [expr {[dict get $need lag] * 1e3}]] mV\
        carries [format %.3f [expr {$carried * 1e6}]] uA"
    list [near [dict get $need current] $hand 0.01] [near $carried 1e-6 0.02]
} -result {1 1}

test ldo-5.9 {a hold current just over what the pass array carries at a 1.5 V lag stops the need at its corner, just under it gives a lag} -body {
    set corner [corner ihp-sg13g2 tt]
    set table [pamsize::ldo::Tables $corner]
    set point [clamp_point $ihp $corner $ihp_sizes]
    set vds [expr {min([dict get $corner vdd], [lindex $::pamsize::table::vds_values end])}]
    set width [expr {[dict get $ihp_sizes pass_w] * [dict get $ihp_sizes pass_fingers]}]
    set most [expr {[dict get [pamsize::table::lookup ihp-sg13g2 pmos $table [dict get $ihp_sizes pass_l] 1.5 \
        $vds 0] id] * $width}]
    set pamsize::ldo::hold_current [expr {$most * 1.01}]
    set over [catch {pamsize::ldo::Clamp_need $ihp $spec $corner $ihp_sizes $point} message]
    set message [string map [list [format %.2g $pamsize::ldo::hold_current] HOLD] $message]
    set pamsize::ldo::hold_current [expr {$most * 0.99}]
    set lag [dict get [pamsize::ldo::Clamp_need $ihp $spec $corner $ihp_sizes $point] lag]
    list $over $message [expr {$lag > 1.4 && $lag < 1.5}]
} -cleanup {
    set pamsize::ldo::hold_current 1e-6
} -result {1 {corner tt: the pass device carries no HOLD A for any gate lag up to 1.5 V} 1}

test ldo-5.10 {the release at tt is C (VDD - |Vth|) / I, CK's capacitor and the clamp gates charged by one bias current} -body {
    set corner [corner ihp-sg13g2 tt]
    set table [pamsize::ldo::Tables $corner]
    set point [clamp_point $ihp $corner $ihp_sizes]
    set release [pamsize::ldo::Release_time $ihp $corner $ihp_sizes $point]
    set size [dict remove $ihp_sizes kit cell]
    dict with size {}
    set vdd [dict get $corner vdd]
    set least [lindex $::pamsize::table::vds_values 0]

    # Take the capacitor at half the supply and the clamp gates at the whole supply
    set capacitor [pamsize::table::lookup ihp-sg13g2 nmos $table $clamp_cap_l [expr {$vdd / 2.0}] $least 0]
    set gate [pamsize::table::lookup ihp-sg13g2 pmos $table $clamp_l $vdd $least 0]
    set c [expr {[dict get $capacitor cgg] * $clamp_cap_w * $clamp_cap_units + [dict get $gate cgg] * $clamp_w * $clamp_units}]
    set i [expr {[dict get $point ibias] / $bias_p_units}]
    set hand [expr {$c * ($vdd - abs([dict get $gate vth])) / $i}]
    puts "  release [format %.3f [expr {$release * 1e6}]] us, by hand [format %.3f [expr {$hand * 1e6}]] us,\
        C [format %.3f [expr {$c * 1e12}]] pF, I [format %.3f [expr {$i * 1e6}]] uA"
    list [near $release $hand 1e-6] [expr {$c > 0 && $i > 0}]
} -result {1 1}

test ldo-5.11 {the loop's gate capacitance grows by the added clamp gate-drain capacitance times 1 + extraction} -body {
    set kit [kit sky130]
    set corner [corner sky130 tt]
    set sizes [built_sizes sky130]
    set factors [pamsize::ldo::passives $kit $corner]
    set units [dict get $sizes clamp_units]
    set loops {}
    set cgds {}
    foreach count [list $units [expr {$units + 3}]] {
        set trial [dict replace $sizes clamp_units $count]
        set point [pamsize::ldo::operating_point $kit $spec $corner $trial $factors 1e-4]
        lappend cgds [dict get $point clamp_cgd]
        lappend loops [dict get [pamsize::ldo::loop $kit $spec $trial $factors $point 0] cg]
    }
    set growth [expr {[lindex $loops 1] - [lindex $loops 0]}]
    set hand [expr {([lindex $cgds 1] - [lindex $cgds 0]) * (1 + [dict get $spec extraction])}]
    list [near $growth $hand 1e-6] [expr {$growth > 0}] \
        [near [lindex $cgds 1] [expr {[lindex $cgds 0] * ($units + 3) / double($units)}] 1e-9]
} -result {1 1 1}

cleanupTests
