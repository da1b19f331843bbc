# LDO sizing and prediction

namespace eval ::pamsize::ldo {
    variable pi 3.141592653589793
    variable max_cc_units 16
    variable max_tail_units 40
    variable max_adapt_units 16
    variable min_tail_units 2

    # Highest start-up node with the bias running, and the longest pull-up chain
    variable startup_off 0.1
    variable max_startup_units 16

    # Start-up clamp: the input ramp that it must hold the gate through, the pass
    # current allowed meanwhile, its margin, the release delay once the bias runs,
    # and the largest clamp VSG once released
    variable ramp_time 1e-7
    variable hold_current 1e-6
    variable clamp_margin 2.0
    variable release_min 1e-6
    variable release_max 1e-5
    variable clamp_off 0.05
    variable max_clamp_units 16
    variable max_clamp_cap_units 32

    # Largest loop gain an octave above the first crossing, in dB
    variable octave_target -4.0

    # Largest share of the amplifier's output conductance that the load sense may cancel
    variable max_sense_gain 0.5

    # Frequencies over which the predicted loop is judged
    variable sweep_from 10.0
    variable sweep_to 1e8
    variable per_decade 40
}

proc ::pamsize::ldo::Fail {message} {
    return -code error -errorcode {PAMSIZE SIZING} $message
}

# Name the device tables of a corner, its own unless it shares another's
proc ::pamsize::ldo::Tables {corner} {
    if {[dict exists $corner tables]} {
        return [dict get $corner tables]
    }
    return [dict get $corner name]
}

# Resistor and capacitor factors at a corner
proc ::pamsize::ldo::passives {kit corner} {
    set factors {}
    foreach {kind key} {resistor res capacitor cap} {
        set data [dict get $kit $kind]
        set factor 1.0
        if {[dict exists $data temp]} {
            set factor [Interpolate [dict get $data temp] [dict get $corner temp]]
        }
        if {[dict exists $corner $key]} {
            set name [dict get $corner $key]
            if {![dict exists $data corner $name]} {
                Fail "kit [dict get $kit name]: no $kind factor for the $key corner \"$name\""
            }
            set factor [expr {$factor * [dict get $data corner $name]}]
        }
        dict set factors $key $factor
    }
    return $factors
}

# Interpolate a list of x y pairs, refusing a point outside it
proc ::pamsize::ldo::Interpolate {pairs x} {
    set xs [lmap {a b} $pairs {set a}]
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        Fail "temperature $x C is outside the kit's resistor data ([lindex $xs 0] to [lindex $xs end] C)"
    }
    foreach {x1 y1} $pairs {
        if {[info exists x0] && $x <= $x1} {
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
        }
        if {$x == $x1} {
            return $y1
        }
        set x0 $x1
        set y0 $y1
    }
}

# Resistance of one unit of length L at a corner
proc ::pamsize::ldo::resistance {kit length factor} {
    set data [dict get $kit resistor]
    return [expr {([dict get $data per_um] * $length + [dict get $data ends]) * $factor}]
}

# Length of a resistor unit for a value at 27 C, typical
proc ::pamsize::ldo::resistor_length {kit value} {
    set data [dict get $kit resistor]
    set length [expr {($value - [dict get $data ends]) / [dict get $data per_um]}]
    return [expr {max($length, [dict get $data min_l])}]
}

# Solve a monotonic function for zero by bisection on a log scale
proc ::pamsize::ldo::Bisect {function low high {steps 60}} {
    set f_low [{*}$function $low]
    set f_high [{*}$function $high]
    if {$f_low * $f_high > 0} {
        return ""
    }
    for {set i 0} {$i < $steps} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        set f_middle [{*}$function $middle]
        if {$f_middle * $f_low > 0} {
            set low $middle
            set f_low $f_middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Look up a device by its whole width and current
proc ::pamsize::ldo::Device {kit device corner l width current vds vsb} {
    set name [dict get $kit name]
    set vgs [::pamsize::table::vgs_for_current $name $device $corner $l \
        [expr {$current / double($width)}] $vds $vsb]
    set point [::pamsize::table::lookup $name $device $corner $l $vgs $vds $vsb]
    foreach key {id gm gds cgg cgd} {
        dict set point $key [expr {[dict get $point $key] * $width}]
    }
    return $point
}

# Look up a diode-connected device, its VDS set to its own VGS
proc ::pamsize::ldo::Diode {kit device corner l width current} {
    set point [Device $kit $device $corner $l $width $current 1.0 0]
    return [Device $kit $device $corner $l $width $current [dict get $point vgs] 0]
}

# Current of the constant-gm reference, solved on the tables
proc ::pamsize::ldo::Bias_error {kit corner sizes r current} {
    set size [dict remove $sizes kit cell]
    dict with size {}
    set first [Diode $kit nmos $corner $bias_n_l $bias_n_w $current]
    set drop [expr {$current * $r}]
    set second [Device $kit nmos $corner $bias_n_l [expr {$bias_n_w * $bias_ratio}] $current 1.0 $drop]
    return [expr {[dict get $first vgs] - [dict get $second vgs] - $drop}]
}

proc ::pamsize::ldo::bias {kit corner sizes factors} {
    variable bias_cache
    set size [dict remove $sizes kit cell]
    dict with size {}
    set key [list [dict get $kit name] [dict get $corner name] $factors $bias_n_w $bias_n_l \
        $bias_ratio $rbias_l $rbias_units]
    if {[info exists bias_cache] && [dict exists $bias_cache $key]} {
        return [dict get $bias_cache $key]
    }
    set r [expr {$rbias_units * [resistance $kit $rbias_l [dict get $factors res]]}]
    set name [dict get $corner name]

    # Search no higher than the current that lifts the source past the tables' last VSB
    set highest [expr {min(2e-5, [lindex $::pamsize::table::vsb_values end] / $r)}]
    set current [Bisect [list ::pamsize::ldo::Bias_error $kit [Tables $corner] $sizes $r] 1e-8 $highest]
    if {$current eq ""} {
        Fail "corner $name: the bias reference has no operating point between 10 nA and\
            [format %.3g [expr {$highest * 1e6}]] uA with R = [format %.0f $r] ohm"
    }
    dict set bias_cache $key $current
    return $current
}

# Operating point of the amplifier and the pass device at one load
#
# The compensation does not move it, so it is kept for the next capacitor
# count and zero resistor tried.
proc ::pamsize::ldo::operating_point {kit spec corner sizes factors load {vin ""}} {
    variable point_cache
    set key [list [dict get $kit name] [dict get $kit resistor] $corner $factors $load $vin $spec \
        [dict remove $sizes cc_units cc_w cc_l rz_l rz_units]]
    if {[info exists point_cache] && [dict exists $point_cache $key]} {
        return [dict get $point_cache $key]
    }
    set point [Operating_point $kit $spec $corner $sizes $factors $load $vin]
    dict set point_cache $key $point
    return $point
}

proc ::pamsize::ldo::Operating_point {kit spec corner sizes factors load vin} {
    set size [dict remove $sizes kit cell]
    dict with size {}
    set name [dict get $corner name]
    set table [Tables $corner]
    if {$vin eq ""} {
        set vin [dict get $corner vdd]
    }
    set vout [dict get $spec vout]
    set vref [dict get $spec vref]
    set rdiv [expr {([dict get $spec r1] + [dict get $spec r2]) * [dict get $factors res]}]
    set divider [expr {$vout / $rdiv}]

    set ibias [bias $kit $corner $sizes $factors]
    set vgs_bias [dict get [Diode $kit nmos $table $bias_n_l $bias_n_w $ibias] vgs]

    # Hold the PMOS diode's drain within the tables, where a low NMOS VGS at 3.6 V would leave them
    set vds_bias_p [expr {min($vin - $vgs_bias, [lindex $::pamsize::table::vds_values end])}]
    set bias_p [Device $kit pmos $table $bias_p_l [expr {$bias_p_w * $bias_p_units}] $ibias $vds_bias_p 0]
    set drop [expr {$ibias * $rbias_units * [resistance $kit $rbias_l [dict get $factors res]]}]
    set bias_n [Device $kit nmos $table $bias_n_l [expr {$bias_n_w * $bias_ratio}] $ibias 1.0 $drop]

    # Pass device carries the load and the divider
    set vsd [expr {$vin - $vout}]
    set pass_width [expr {$pass_w * $pass_fingers}]
    set pass [Device $kit pmos $table $pass_l $pass_width [expr {$load + $divider}] $vsd 0]
    set vgate [expr {$vin - [dict get $pass vgs]}]

    # Load sense and its diode, iterated on the diode voltage
    set vsense 0.6
    for {set i 0} {$i < 4} {incr i} {
        set sense [::pamsize::table::lookup [dict get $kit name] pmos $table $sense_l [dict get $pass vgs] \
            [expr {min($vin - $vsense, [lindex $::pamsize::table::vds_values end])}] 0]
        set isense [expr {[dict get $sense id] * $sense_w * $sense_units}]
        set diode [Device $kit nmos $table $bias_n_l [expr {$bias_n_w * $sense_diode_units}] $isense $vsense 0]
        set vsense [dict get $diode vgs]
    }
    foreach key {gm gds} {
        dict set sense $key [expr {[dict get $sense $key] * $sense_w * $sense_units}]
    }

    # Tail, pair and mirror, iterated on the tail voltage
    set vtail 0.3
    set vsg_mirror 1.0
    for {set i 0} {$i < 4} {incr i} {
        set tail_width [expr {$bias_n_w * $tail_units}]
        set tail [::pamsize::table::lookup [dict get $kit name] nmos $table $bias_n_l $vgs_bias \
            [expr {max($vtail, 0.05)}] 0]
        set adapt [::pamsize::table::lookup [dict get $kit name] nmos $table $bias_n_l $vsense \
            [expr {max($vtail, 0.05)}] 0]
        set ifixed [expr {[dict get $tail id] * $tail_width}]
        set iadapt [expr {[dict get $adapt id] * $bias_n_w * $adapt_units}]
        set itail [expr {$ifixed + $iadapt}]
        set half [expr {$itail / 2}]
        set mirror [Device $kit pmos $table $mirror_l [expr {$mirror_w * $mirror_units}] $half $vsg_mirror 0]
        set vsg_mirror [dict get $mirror vgs]
        set vmir [expr {$vin - $vsg_mirror}]
        set pair [Device $kit nmos $table $pair_l [expr {$pair_w * $pair_units}] $half \
            [expr {max($vmir - $vtail, 0.05)}] $vtail]
        set vtail [expr {$vref - [dict get $pair vgs]}]
        if {$vtail < 0.05} {
            Fail "corner $name: the tail has [format %.3f $vtail] V, the pair leaves no headroom"
        }
    }
    set output [Device $kit nmos $table $pair_l [expr {$pair_w * $pair_units}] $half \
        [expr {max($vgate - $vtail, 0.05)}] $vtail]
    set load_side [Device $kit pmos $table $mirror_l [expr {$mirror_w * $mirror_units}] $half \
        [expr {max($vin - $vgate, 0.05)}] 0]

    # Released clamp, its gate at VIN, and what the start-up branch and the clamp draw
    set clamp [Clamp_released $kit $table $sizes $vin $vgate]
    set start [startup $kit $corner $sizes [dict create vin $vin vgs_bias $vgs_bias]]
    set ck [Clamp_control $kit $table $sizes $vin [dict get $start st] [dict get $bias_p vgs]]

    return [dict create vin $vin ibias $ibias itail $itail divider $divider rdiv $rdiv \
        vtail $vtail vmir $vmir vgate $vgate vgs_bias $vgs_bias vsg_bias_p [dict get $bias_p vgs] \
        vdsat_bias_p [dict get $bias_p vdsat] vdsat_bias_n [dict get $bias_n vdsat] drop_bias $drop \
        pass $pass pair $output mirror $mirror load_side $load_side tail $tail \
        vsense $vsense isense $isense sense $sense diode $diode ifixed $ifixed iadapt $iadapt \
        adapt_gm [expr {[dict get $adapt gm] * $bias_n_w * $adapt_units}] \
        clamp_cgd [dict get $clamp cgd] clamp_leak [dict get $clamp id] \
        st [dict get $start st] istart [dict get $start current] ck_drop [dict get $ck drop] \
        iclamp [dict get $ck current] \
        iq [expr {$divider + 2 * $ibias + $itail + $isense + [dict get $start current] + [dict get $ck current]}]]
}

# Small-signal loop at one corner and load, with its margin unless told to leave it out
proc ::pamsize::ldo::loop {kit spec sizes factors point {margin 1}} {
    variable pi
    set size [dict remove $sizes kit cell]
    dict with size {}
    set beta [expr {[dict get $spec r2] / ([dict get $spec r1] + [dict get $spec r2])}]
    set extraction [expr {1 + [dict get $spec extraction]}]
    set pass [dict get $point pass]
    set pair [dict get $point pair]
    set mirror [dict get $point mirror]
    set load_side [dict get $point load_side]

    set gm1 [dict get $pair gm]
    set gm_pass [dict get $pass gm]

    # The load sense moves the tail, and the mirror node moves with the tail. The
    # output follows the mirror node through the amplifier's own output conductance,
    # so the sense path lowers that conductance by the factor below.
    set diode [dict get $point diode]
    set sense_gain [expr {[dict get $point sense gm] * [dict get $point adapt_gm]
        / (([dict get $diode gm] + [dict get $diode gds]) * 2 * [dict get $mirror gm])}]
    if {$sense_gain >= 1} {
        Fail "the load sense returns [format %.2f $sense_gain] of the amplifier's output conductance, so the\
            amplifier latches"
    }
    set rout1 [expr {1.0 / (([dict get $pair gds] + [dict get $load_side gds]) * (1 - $sense_gain))}]
    set a2 [expr {$gm_pass / ([dict get $pass gds] + 1.0 / [dict get $point rdiv])}]
    set cgd [expr {[dict get $pass cgd] * $extraction}]
    set cg [expr {([dict get $pass cgg] - [dict get $pass cgd] + [dict get $point clamp_cgd]) * $extraction}]
    set cc [expr {$cc_units * $cc_w * $cc_l * [dict get $kit capacitor per_um2] * [dict get $factors cap]}]
    set cc_total [expr {$cc + $cgd}]
    set cl [dict get $spec cload]
    set rz [expr {$rz_units * [resistance $kit $rz_l [dict get $factors res]]}]

    set gain [expr {$beta * $gm1 * $rout1 * $a2}]
    set p1 [expr {1.0 / (2 * $pi * $rout1 * ($cg + $cc_total * (1 + $a2)))}]
    set p2 [expr {$gm_pass * $cc_total / (2 * $pi * ($cg * $cl + $cc_total * ($cg + $cl)))}]
    set p3 [expr {($cg + $cc) / (2 * $pi * $rz * $cg * $cc)}]
    set p_mirror [expr {[dict get $mirror gm] / (2 * $pi * 2 * [dict get $mirror cgg])}]
    set r_fb [expr {[dict get $spec r1] * [dict get $spec r2] / ([dict get $spec r1] + [dict get $spec r2])
        * [dict get $factors res]}]
    set p_feedback [expr {1.0 / (2 * $pi * $r_fb * [dict get $pair cgg] / 2)}]

    # A zero left of the axis once Rz passes 1/gm of the pass device
    set zero [expr {1.0 / (2 * $pi * $cc * ($rz - 1.0 / $gm_pass))}]

    # Solve the two-stage loop with Cc and Rz node by node, the mirror and feedback poles outside it
    set network [dict create gm1 [expr {$beta * $gm1}] g1 [expr {1.0 / $rout1}] cg $cg rz $rz cc $cc \
        cgd $cgd gm2 $gm_pass g2 [expr {[dict get $pass gds] + 1.0 / [dict get $point rdiv]}] cl $cl \
        outer_poles [list $p_mirror $p_feedback] outer_zeros [list [expr {2 * $p_mirror}]]]
    set result [dict create gain $gain gain_db [expr {20 * log10($gain)}] a2 $a2 gm1 $gm1 \
        gm_pass $gm_pass cg $cg cc $cc cc_total $cc_total rz $rz sense_gain $sense_gain \
        p1 $p1 p2 $p2 p3 $p3 mirror $p_mirror feedback $p_feedback zero $zero \
        ugf_rule [expr {$beta * $gm1 * $a2 / (2 * $pi * ($cc_total * (1 + $a2) + $cg))}]]
    if {!$margin} {
        return [dict merge $result [dict create ugf [Crossover $network]]]
    }

    # Judge the loop over frequency, then with its gain scaled up and down
    variable loop_cache
    set cache_key [list $network $result]
    if {[info exists loop_cache] && [dict exists $loop_cache $cache_key]} {
        return [dict get $loop_cache $cache_key]
    }
    variable sweep_from
    variable sweep_to
    variable per_decade
    set sweep [::pamsize::crossings::sweep [list ::pamsize::ldo::Fast_gain $network [Polynomials $network]] \
        $sweep_from $sweep_to $per_decade]
    set judged [Judge $sweep]
    foreach key {ugf pm crossings octave_db} {
        dict set result $key [dict get $judged $key]
    }
    foreach {key scale} {pm_high 1.4 pm_low 0.7} {
        set scaled [lmap point $sweep {
            lassign $point f re im
            list $f [expr {$re * $scale}] [expr {$im * $scale}]
        }]
        dict set result $key [dict get [Judge $scaled] pm]
    }
    dict set loop_cache $cache_key $result
    return $result
}

# Judge a predicted sweep, naming the loop in the error where it has no clean crossing
proc ::pamsize::ldo::Judge {sweep} {
    if {[catch {::pamsize::crossings::judge $sweep} judged options]} {
        if {[dict get $options -errorcode] ne {PAMSIZE CROSSING}} {
            return -options $options $judged
        }
        Fail "predicted loop: $judged"
    }
    return $judged
}

# Complex arithmetic on {real imaginary} pairs
proc ::pamsize::ldo::Multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc ::pamsize::ldo::Divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc ::pamsize::ldo::Subtract {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

# Multiply and add polynomials in s, lowest power first
proc ::pamsize::ldo::Times {a b} {
    set product [lrepeat [expr {[llength $a] + [llength $b] - 1}] 0.0]
    set i 0
    foreach x $a {
        set j $i
        foreach y $b {
            lset product $j [expr {[lindex $product $j] + $x * $y}]
            incr j
        }
        incr i
    }
    return $product
}

proc ::pamsize::ldo::Plus {a b} {
    set sum {}
    foreach x [concat $a [lrepeat [expr {max(0, [llength $b] - [llength $a])}] 0.0]] \
            y [concat $b [lrepeat [expr {max(0, [llength $a] - [llength $b])}] 0.0]] {
        lappend sum [expr {$x + $y}]
    }
    return $sum
}

# Numerator and denominator of the output over the amplifier's current, as polynomials in s
#
# The matrix is that of Gain below. The output is gm1 times the cofactor of
# the first row and last column over the determinant, by Cramer's rule.
proc ::pamsize::ldo::Polynomials {network} {
    dict with network {}
    set grz [expr {1.0 / $rz}]
    set y [list \
        [list [list [expr {$g1 + $grz}] [expr {$cg + $cgd}]] [list [expr {-$grz}] 0.0] [list 0.0 [expr {-$cgd}]]] \
        [list [list [expr {-$grz}] 0.0] [list $grz $cc] [list 0.0 [expr {-$cc}]]] \
        [list [list $gm2 [expr {-$cgd}]] [list 0.0 [expr {-$cc}]] [list $g2 [expr {$cl + $cc + $cgd}]]]]
    set determinant {0.0}
    foreach {i j k sign} {0 1 2 1 0 2 1 -1 1 0 2 -1 1 2 0 1 2 0 1 1 2 1 0 -1} {
        set term [Times [Times [lindex $y 0 $i] [lindex $y 1 $j]] [lindex $y 2 $k]]
        set determinant [Plus $determinant [lmap c $term {expr {$sign * $c}}]]
    }
    set cofactor [Plus [Times [lindex $y 1 0] [lindex $y 2 1]] \
        [lmap c [Times [lindex $y 1 1] [lindex $y 2 0]] {expr {-$c}}]]
    return [list [lmap c $cofactor {expr {$gm1 * $c}}] $determinant]
}

# Value of a real polynomial at s = j w, as {real imaginary}
proc ::pamsize::ldo::At {polynomial w} {
    set re 0.0
    set im 0.0
    foreach c [lreverse $polynomial] {
        lassign [list [expr {-$im * $w + $c}] [expr {$re * $w}]] re im
    }
    return [list $re $im]
}

# Loop gain at one frequency from the polynomials, with the outer poles and zeros
proc ::pamsize::ldo::Fast_gain {network polynomials frequency} {
    variable pi
    set w [expr {2 * $pi * $frequency}]
    lassign $polynomials numerator denominator
    return [Outer $network $frequency [Multiply {-1.0 0.0} [Divide [At $numerator $w] [At $denominator $w]]]]
}

# Apply the mirror and feedback poles and the mirror's zero, which lie outside the network
proc ::pamsize::ldo::Outer {network frequency gain} {
    foreach pole [dict get $network outer_poles] {
        set gain [Divide $gain [list 1.0 [expr {$frequency / $pole}]]]
    }
    foreach zero [dict get $network outer_zeros] {
        set gain [Multiply $gain [list 1.0 [expr {$frequency / $zero}]]]
    }
    return $gain
}

# Loop gain at one frequency
#
# The nodes are the pass gate, the node between Rz and Cc, and the output.
# The amplifier drives the gate with beta gm1 per volt at the output, and
# the loop gain is minus the output it returns.
proc ::pamsize::ldo::Gain {network frequency} {
    variable pi
    dict with network {}
    set w [expr {2 * $pi * $frequency}]
    set grz [expr {1.0 / $rz}]
    set matrix [list \
        [list [list [expr {$g1 + $grz}] [expr {$w * ($cg + $cgd)}]] [list [expr {-$grz}] 0.0] \
            [list 0.0 [expr {-$w * $cgd}]]] \
        [list [list [expr {-$grz}] 0.0] [list $grz [expr {$w * $cc}]] [list 0.0 [expr {-$w * $cc}]]] \
        [list [list $gm2 [expr {-$w * $cgd}]] [list 0.0 [expr {-$w * $cc}]] \
            [list $g2 [expr {$w * ($cl + $cc + $cgd)}]]]]
    set right [list [list $gm1 0.0] {0.0 0.0} {0.0 0.0}]

    # Eliminate below the diagonal, then solve upward
    for {set k 0} {$k < 3} {incr k} {
        for {set i [expr {$k + 1}]} {$i < 3} {incr i} {
            set factor [Divide [lindex $matrix $i $k] [lindex $matrix $k $k]]
            for {set j $k} {$j < 3} {incr j} {
                lset matrix $i $j [Subtract [lindex $matrix $i $j] [Multiply $factor [lindex $matrix $k $j]]]
            }
            lset right $i [Subtract [lindex $right $i] [Multiply $factor [lindex $right $k]]]
        }
    }
    set solution {{0.0 0.0} {0.0 0.0} {0.0 0.0}}
    for {set i 2} {$i >= 0} {incr i -1} {
        set sum [lindex $right $i]
        for {set j [expr {$i + 1}]} {$j < 3} {incr j} {
            set sum [Subtract $sum [Multiply [lindex $matrix $i $j] [lindex $solution $j]]]
        }
        lset solution $i [Divide $sum [lindex $matrix $i $i]]
    }
    return [Outer $network $frequency [Multiply {-1.0 0.0} [lindex $solution 2]]]
}

# Frequency where the loop gain magnitude falls to one
proc ::pamsize::ldo::Crossover {network} {
    set magnitude [list apply {{network frequency} {
        lassign [::pamsize::ldo::Gain $network $frequency] re im
        return [expr {0.5 * log($re * $re + $im * $im)}]
    }} $network]
    set ugf [Bisect $magnitude 1.0 1e10]
    if {$ugf eq ""} {
        Fail "the loop gain does not cross unity between 1 Hz and 10 GHz"
    }
    return $ugf
}

# Dropout at full load: the input drop where the output has fallen 100 mV
proc ::pamsize::ldo::dropout {kit spec corner sizes factors point} {
    set size [dict remove $sizes kit cell]
    dict with size {}
    set name [dict get $corner name]
    set table [Tables $corner]
    set load [lindex [dict get $spec iload] 1]
    set current [expr {$load + [dict get $point divider]}]
    set vout [expr {[dict get $spec vout] - 0.1}]
    set width [expr {$pass_w * $pass_fingers}]
    set error [list apply {{kit name sizes point vout width current vsd} {
        set size [dict remove $sizes kit cell]
        dict with size {}
        set vin [expr {$vout + $vsd}]
        set vsg [expr {$vin - [::pamsize::ldo::gate_floor $kit $name $sizes $point]}]
        set vsg [expr {min($vsg, 3.6)}]
        set density [dict get [::pamsize::table::lookup [dict get $kit name] pmos $name $pass_l \
            $vsg $vsd 0] id]
        return [expr {$density * $width - $current}]
    }} $kit $table $sizes $point $vout $width $current]
    set vsd [Bisect $error 0.05 1.0]
    if {$vsd eq ""} {
        Fail "corner $name: the pass device cannot carry [format %.1f [expr {$current * 1e3}]] mA\
            with 50 mV to 1 V across it"
    }
    return $vsd
}

# Lowest gate voltage the amplifier can pull the pass gate to
proc ::pamsize::ldo::gate_floor {kit name sizes point} {
    set size [dict remove $sizes kit cell]
    dict with size {}
    set pair [dict get $point pair]
    return [expr {[dict get $point vtail] + [dict get $pair vdsat]}]
}

# Lowest input at which every branch keeps its current
#
# Each branch of the reference has one diode and one current source, so it
# needs the diode's VGS and the other device's saturation voltage.
proc ::pamsize::ldo::headroom {kit spec corner sizes factors} {
    set point [operating_point $kit $spec $corner $sizes $factors [lindex [dict get $spec iload] 0] 3.0]
    dict with point {}
    set diode_n [expr {$vgs_bias + $vdsat_bias_p}]
    set diode_p [expr {$vsg_bias_p + $vdsat_bias_n + $drop_bias}]
    set amplifier [expr {[dict get $mirror vgs] + $vtail + [dict get $pair vdsat]}]
    return [expr {max($diode_n, $diode_p, $amplifier)}]
}

# Pass fingers for the dropout target at the input of the dropout point
proc ::pamsize::ldo::pass_fingers {kit spec corner sizes factors} {
    set size [dict remove $sizes kit cell]
    dict with size {}
    set name [dict get $corner name]
    set vsd [dict get $spec dropout_target]
    set vin [expr {[dict get $spec vout] - 0.1 + $vsd}]
    set load [lindex [dict get $spec iload] 1]

    # The gate floor depends on the amplifier only, so a first guess of the width serves
    set point [operating_point $kit $spec $corner $sizes $factors [lindex [dict get $spec iload] 0] \
        [dict get $corner vdd]]
    set current [expr {$load + [dict get $point divider]}]
    set vsg [expr {$vin - [gate_floor $kit $name $sizes $point]}]
    set density [dict get [::pamsize::table::lookup [dict get $kit name] pmos [Tables $corner] $pass_l \
        $vsg $vsd 0] id]
    return [expr {int(ceil($current / ($density * $pass_w)))}]
}

# Size the LDO from the specification on the tables
proc ::pamsize::ldo::size {kit spec corners} {
    set template [dict get $kit sizing]
    set sizes [dict create kit [dict get $kit name] cell pamsize_ldo]
    foreach key {pass_w pass_l pair_w pair_l pair_units mirror_w mirror_l mirror_units
            bias_n_w bias_n_l bias_ratio bias_p_w bias_p_l bias_p_units rbias_l rbias_units
            start_pu_w start_pu_l start_pu_units start_pd_w start_pd_l start_kick_w start_kick_l
            clamp_w clamp_l clamp_pd_w clamp_pd_l clamp_cap_w clamp_cap_l
            sense_w sense_l sense_units sense_diode_units cc_w cc_l} {
        dict set sizes $key [dict get $template $key]
    }

    # Divider units of equal value
    set unit [dict get $template div_unit]
    foreach {key part} {div_r1_units r1 div_r2_units r2} {
        set units [expr {[dict get $spec $part] / $unit}]
        if {abs($units - round($units)) > 1e-6} {
            Fail "$part = [dict get $spec $part] ohm is not a whole number of [format %.0f $unit] ohm units"
        }
        dict set sizes $key [expr {round($units)}]
    }
    dict set sizes div_l [format %.2f [resistor_length $kit $unit]]
    dict set sizes div_dummies [dict get $template div_dummies]

    # Start from one unit of everything that is solved below
    dict set sizes pass_fingers 1
    dict set sizes tail_units 4
    dict set sizes adapt_units 0
    dict set sizes cc_units 1
    dict set sizes rz_l [dict get $kit resistor min_l]
    dict set sizes rz_units 1
    dict set sizes clamp_units 1
    dict set sizes clamp_cap_units 1

    # The gate floor moves with the tail, so the pass width and the amplifier are solved in turn
    for {set round 1} {$round <= 4} {incr round} {
        set fingers [widest $kit $spec $corners $sizes]
        if {$round > 1 && $fingers == [dict get $sizes pass_fingers]} {
            set sizes [Startup_chain $kit $spec $corners $sizes]
            set clamped [Clamp $kit $spec $corners $sizes]

            # Compensate again with a wider clamp, which loads the gate
            if {[dict get $clamped clamp_units] != [dict get $sizes clamp_units]} {
                set sizes [compensate $kit $spec $corners $clamped]
                set clamped [Clamp $kit $spec $corners $sizes]
                if {[dict get $clamped clamp_units] != [dict get $sizes clamp_units]} {
                    Fail "the clamp and the compensation do not settle"
                }
            }
            return $clamped
        }
        puts "pamsize: $fingers pass fingers for the dropout target"
        dict set sizes pass_fingers $fingers
        set sizes [compensate $kit $spec $corners $sizes]
    }
    Fail "the pass width and the amplifier do not settle in 4 rounds"
}

# Fewest pull-up units, from the template's count, that let the pull-down hold
# the start-up node low once the bias runs, at the corner's input and at the
# headroom input, so that the kick device and the clamp's pull-down stay off
proc ::pamsize::ldo::Startup_chain {kit spec corners sizes} {
    variable startup_off
    variable max_startup_units
    set light [lindex [dict get $spec iload] 0]
    for {set units [dict get $sizes start_pu_units]} {$units <= $max_startup_units} {incr units} {
        dict set sizes start_pu_units $units
        set highest ""
        foreach corner $corners {
            set factors [passives $kit $corner]
            set point [operating_point $kit $spec $corner $sizes $factors $light]
            foreach vin [list [dict get $point vin] [dict get $spec vin_headroom]] {
                dict set point vin $vin
                set st [dict get [startup $kit $corner $sizes $point] st]
                if {$highest eq "" || $st > [lindex $highest 0]} {
                    set highest [list $st "[dict get $corner name], $vin V"]
                }
            }
        }
        if {[lindex $highest 0] <= $startup_off} {
            puts "pamsize: $units start-up pull-up units, start-up node at most\
                [format %.3f [lindex $highest 0]] V ([lindex $highest 1])"
            return $sizes
        }
    }
    Fail "with $max_startup_units start-up pull-up units the start-up node stands at\
        [format %.3f [lindex $highest 0]] V at [lindex $highest 1] once the bias runs, over $startup_off V"
}

# Widest pass device over the corners
proc ::pamsize::ldo::widest {kit spec corners sizes} {
    set fingers 1
    foreach corner $corners {
        set factors [passives $kit $corner]
        set fingers [expr {max($fingers, [pass_fingers $kit $spec $corner $sizes $factors])}]
    }
    return $fingers
}

# Choose Cc, Rz, the fixed tail and the load-following tail for a given pass device
#
# The fewest capacitor units win. At that count every count of adaptive tail
# units and every zero resistor length is tried. The fewest fixed tail units
# hold the unity-gain frequency at full load, and the most that the current
# stop allows give the fastest loop at light load. Between the two, the most
# fixed units that meet every margin target are found by halving, since more
# fixed tail raises the light-load crossing towards the output pole. Of those,
# the design with the fastest slowest crossings over the corners is kept.
proc ::pamsize::ldo::compensate {kit spec corners sizes} {
    variable max_cc_units
    variable max_adapt_units
    variable min_tail_units
    set closest ""
    for {set cc_units 1} {$cc_units <= $max_cc_units} {incr cc_units} {
        dict set sizes cc_units $cc_units
        set best ""
        for {set adapt 0} {$adapt <= $max_adapt_units} {incr adapt} {
            dict set sizes adapt_units $adapt
            foreach length [RzLengths $kit] {
                dict set sizes rz_l $length
                lassign [Tail $kit $spec $corners $sizes $min_tail_units] low reason
                if {$low eq ""} {
                    set closest [Closer $closest [list 3 [list $reason] $sizes]]
                    continue
                }
                dict set sizes tail_units $low
                set conflicts [Conflicts $kit $spec $corners $sizes 1]
                if {[llength $conflicts] > 0} {
                    set closest [Closer $closest [list [lindex $conflicts 0] [lrange $conflicts 1 end] $sizes]]
                    continue
                }
                set high [Most_tail $kit $spec $corners $sizes]
                while {$low < $high} {
                    set middle [expr {($low + $high + 1) / 2}]
                    dict set sizes tail_units $middle
                    if {[llength [Conflicts $kit $spec $corners $sizes 1]] == 0} {
                        set low $middle
                    } else {
                        set high [expr {$middle - 1}]
                    }
                }
                dict set sizes tail_units $low
                set slowest [Slowest $kit $spec $corners $sizes]
                if {$best eq "" || $slowest > [lindex $best 0]} {
                    set best [list $slowest $sizes]
                }
            }
        }
        if {$best ne ""} {
            lassign $best slowest sizes
            puts "pamsize: $cc_units capacitor units, [dict get $sizes tail_units] fixed and\
                [dict get $sizes adapt_units] adaptive tail units, Rz length [dict get $sizes rz_l] um:\
                every target met, slowest crossings [format %.2f [expr {$slowest / 1e6}]] MHz in the mean,\
                least margin [format %.1f [Worst_margin $kit $spec $corners $sizes]] deg"
            return $sizes
        }
        puts "pamsize: $cc_units capacitor units: no zero resistor and tail meet every target"
    }

    # Name the conflicts of the design that came closest, all of them
    lassign $closest rank reasons closest_sizes
    if {$rank < 3} {
        set reasons [Conflicts $kit $spec $corners $closest_sizes 0]
    }
    Fail "no capacitor of 1 to $max_cc_units units meets the unity-gain frequency, phase margin\
        and quiescent current together; closest with [dict get $closest_sizes cc_units] capacitor units,\
        Rz length [dict get $closest_sizes rz_l] um, [dict get $closest_sizes tail_units] fixed and\
        [dict get $closest_sizes adapt_units] adaptive tail units: [join $reasons {; }]"
}

# Most fixed tail units that keep the quiescent current under the stop at every corner and load
#
# The sizes given must meet the stop already.
proc ::pamsize::ldo::Most_tail {kit spec corners sizes} {
    variable max_tail_units
    set low [dict get $sizes tail_units]
    set high $max_tail_units
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        dict set sizes tail_units $middle
        if {[Within_current $kit $spec $corners $sizes]} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    return $low
}

proc ::pamsize::ldo::Within_current {kit spec corners sizes} {
    foreach corner $corners {
        set factors [passives $kit $corner]
        foreach load [Loads $spec] {
            if {[catch {operating_point $kit $spec $corner $sizes $factors $load} point options]} {
                if {[dict get $options -errorcode] ne {PAMSIZE SIZING}} {
                    return -options $options $point
                }
                return 0
            }
            if {[dict get $point iq] > [dict get $spec iq_stop]} {
                return 0
            }
        }
    }
    return 1
}

# Score a design by its slowest crossing at each load, over every corner
#
# The score is the mean of their logarithms, so that a faster loop at one load
# counts as much as at another. It gives the geometric mean in Hz.
proc ::pamsize::ldo::Slowest {kit spec corners sizes} {
    set total 0.0
    set loads [Loads $spec]
    foreach load $loads {
        set slowest ""
        foreach corner $corners {
            set factors [passives $kit $corner]
            set point [operating_point $kit $spec $corner $sizes $factors $load]
            set ugf [dict get [loop $kit $spec $sizes $factors $point] ugf]
            if {$slowest eq "" || $ugf < $slowest} {
                set slowest $ugf
            }
        }
        set total [expr {$total + log($slowest)}]
    }
    return [expr {exp($total / [llength $loads])}]
}

# Keep the candidate of lower rank: 0 margin missed with gain scaled, 1 octave,
# 2 margin, 3 current or unity-gain frequency
proc ::pamsize::ldo::Closer {closest candidate} {
    if {$closest eq "" || [lindex $candidate 0] <= [lindex $closest 0]} {
        return $candidate
    }
    return $closest
}

# Name the corners and loads that miss a target
#
# With first set, the search stops at the first miss and gives its rank
# ahead of the reason, so that a rejected candidate costs little.
proc ::pamsize::ldo::Conflicts {kit spec corners sizes {first 0}} {
    set conflicts {}
    set loads [Loads $spec]

    # Check the current first, which needs no sweep
    foreach corner $corners {
        set name [dict get $corner name]
        set factors [passives $kit $corner]
        foreach load $loads {
            set point [operating_point $kit $spec $corner $sizes $factors $load]
            if {[dict get $point iq] > [dict get $spec iq_stop]} {
                set reason "$name: quiescent current [format %.1f [expr {[dict get $point iq] * 1e6}]] uA at\
                    [Milliamps $load] mA, over [format %.1f [expr {[dict get $spec iq_stop] * 1e6}]] uA"
                if {$first} {
                    return [list 3 $reason]
                }
                lappend conflicts $reason
            }
        }
    }

    # Judge every loop over frequency
    set target [dict get $spec pm_target]
    set floor [dict get $spec phase_margin]
    variable octave_target
    variable max_sense_gain
    foreach corner [Hardest_first $corners] {
        set name [dict get $corner name]
        set factors [passives $kit $corner]
        foreach load $loads {
            set where "$name at [Milliamps $load] mA"
            set point [operating_point $kit $spec $corner $sizes $factors $load]
            if {[catch {loop $kit $spec $sizes $factors $point} small options]} {
                if {[dict get $options -errorcode] ne {PAMSIZE SIZING}} {
                    return -options $options $small
                }
                set misses [list 2 "$where: $small"]
            } else {
                set misses {}
                if {[dict get $small pm] < $target} {
                    lappend misses 2 "$where: phase margin [format %.1f [dict get $small pm]] deg, under $target deg"
                }
                if {[dict get $small sense_gain] > $max_sense_gain} {
                    lappend misses 1 "$where: the load sense returns [format %.2f [dict get $small sense_gain]]\
                        of the amplifier's output conductance, over $max_sense_gain"
                }
                if {[dict get $small octave_db] > $octave_target} {
                    lappend misses 1 "$where: loop gain [format %.1f [dict get $small octave_db]] dB an octave\
                        above the crossing, over $octave_target dB"
                }
                foreach {key scale} {pm_low 0.7 pm_high 1.4} {
                    if {[dict get $small $key] < $floor} {
                        lappend misses 0 "$where: phase margin [format %.1f [dict get $small $key]] deg with the\
                            loop gain times $scale, under $floor deg"
                    }
                }
            }
            foreach {rank reason} $misses {
                if {$first} {
                    Hardest $name
                    return [list $rank $reason]
                }
                lappend conflicts $reason
            }
        }
    }
    return $conflicts
}

# Order the corners so that the one that last missed a target comes first
proc ::pamsize::ldo::Hardest_first {corners} {
    variable hardest
    set front {}
    set rest {}
    foreach corner $corners {
        if {[info exists hardest] && [dict get $corner name] eq $hardest} {
            lappend front $corner
        } else {
            lappend rest $corner
        }
    }
    return [concat $front $rest]
}

proc ::pamsize::ldo::Hardest {name} {
    variable hardest $name
}

proc ::pamsize::ldo::Milliamps {load} {
    return [format %g [expr {$load * 1e3}]]
}

# Fewest fixed tail units that hold the unity-gain frequency at full load at every corner
#
# The kit's template names the measure. The Miller rule ignores the zero, so
# it is kept only where the zero resistor is too short to move the crossover.
proc ::pamsize::ldo::Tail {kit spec corners sizes first} {
    variable max_tail_units
    set heavy [lindex [dict get $spec iload] 1]
    set measure [Template $kit ugf_measure]
    if {$measure ni {rule loop}} {
        Fail "kit [dict get $kit name]: ugf_measure \"$measure\" must be rule or loop"
    }
    set key [dict get {rule ugf_rule loop ugf} $measure]
    for {set tail $first} {$tail <= $max_tail_units} {incr tail} {
        dict set sizes tail_units $tail
        set lowest ""
        foreach corner $corners {
            set factors [passives $kit $corner]
            if {[catch {operating_point $kit $spec $corner $sizes $factors $heavy} point options]} {
                if {[dict get $options -errorcode] ne {PAMSIZE SIZING}} {
                    return -options $options $point
                }
                return [list "" "$tail tail units: $point"]
            }
            if {[catch {loop $kit $spec $sizes $factors $point 0} small options]} {
                if {[dict get $options -errorcode] ne {PAMSIZE SIZING}} {
                    return -options $options $small
                }
                return [list "" "$tail tail units at [dict get $corner name]: $small"]
            }
            set ugf [dict get $small $key]
            if {$lowest eq "" || $ugf < $lowest} {
                set lowest $ugf
            }
        }
        if {$lowest >= [dict get $spec ugf_target]} {
            return [list $tail ""]
        }
    }
    return [list "" "unity-gain frequency [format %.2f [expr {$lowest / 1e6}]] MHz with $max_tail_units tail units"]
}

# Lowest predicted margin over every corner and load
proc ::pamsize::ldo::Worst_margin {kit spec corners sizes} {
    set worst ""
    foreach corner $corners {
        set factors [passives $kit $corner]
        foreach load [Loads $spec] {
            set point [operating_point $kit $spec $corner $sizes $factors $load]
            set margin [dict get [loop $kit $spec $sizes $factors $point] pm]
            if {$worst eq "" || $margin < $worst} {
                set worst $margin
            }
        }
    }
    return $worst
}

# Give one entry of the kit's sizing template
proc ::pamsize::ldo::Template {kit key} {
    if {![dict exists $kit sizing $key]} {
        Fail "kit [dict get $kit name]: the sizing entry has no $key"
    }
    return [dict get $kit sizing $key]
}

# Lengths tried for the zero resistor, from the kit's template
#
# No longer length is tried, because the loop model has been held to ngspice
# only up to the longest one listed.
proc ::pamsize::ldo::RzLengths {kit} {
    set minimum [dict get $kit resistor min_l]
    set lengths [Template $kit rz_lengths]
    if {[llength $lengths] == 0} {
        Fail "kit [dict get $kit name]: rz_lengths holds no length"
    }
    foreach length $lengths {
        if {![string is double -strict $length]} {
            Fail "kit [dict get $kit name]: zero resistor length \"$length\" is not a number"
        }
        if {$length < $minimum} {
            Fail "kit [dict get $kit name]: zero resistor length $length um is under the minimum $minimum um"
        }
    }
    return $lengths
}

# Predict the figures at each corner and load
#
# A corner and load that cannot be solved gives a row of blanks with the
# reason, so that a check can name it beside the rest.
proc ::pamsize::ldo::predict {kit spec corners sizes} {
    set rows {}
    foreach corner $corners {
        set factors [passives $kit $corner]
        foreach load [Loads $spec] {
            set row [dict create corner [dict get $corner name] iload $load]
            ::pamsize::sizes::solve row {
                set point [operating_point $kit $spec $corner $sizes $factors $load]
                set small [loop $kit $spec $sizes $factors $point]
                foreach key {gain_db p1 p2 p3 mirror feedback zero ugf pm crossings octave_db} {
                    dict set row $key [dict get $small $key]
                }
                dict set row iq [dict get $point iq]
                dict set row istart [expr {[dict get $point istart] + [dict get $point iclamp]}]
                dict set row release [Release_time $kit $corner $sizes $point]
                dict set row vin_min [headroom $kit $spec $corner $sizes $factors]
                if {$load == [lindex [dict get $spec iload] 1]} {
                    dict set row dropout [dropout $kit $spec $corner $sizes $factors $point]
                } else {
                    dict set row dropout ""
                }
            }
            lappend rows $row
        }
    }
    return $rows
}

# The loads of the sizing and the benches, light to full
proc ::pamsize::ldo::Loads {spec} {
    lassign [dict get $spec iload] light heavy
    return [list $light [expr {3 * $light}] [expr {sqrt($light * $heavy)}] [expr {0.3 * $heavy}] $heavy]
}

# Say the chosen sizes in one line
proc ::pamsize::ldo::summary {sizes} {
    return "[dict get $sizes pass_fingers] pass fingers, [dict get $sizes cc_units] capacitor units,\
        [dict get $sizes tail_units] tail units, Rz length [dict get $sizes rz_l] um"
}

# Write the sizes file text
proc ::pamsize::ldo::sizes_text {sizes source} {
    return [::pamsize::sizes::text ldo $sizes "LDO sizes" $source]
}

# Write the prediction file text
proc ::pamsize::ldo::predict_text {rows source} {
    set columns {corner iload_ma dc_gain_db p1_hz p2_hz p3_hz mirror_hz feedback_hz zero_hz
        ugf_mhz pm_deg crossings octave_db iq_ua startup_ua release_us dropout_mv vin_min_v}
    set lines [list "# LDO predictions, generated by pamsize from $source" [join $columns \t]]
    foreach row $rows {
        set load [format %g [expr {[dict get $row iload] * 1e3}]]
        if {[dict exists $row unsolved]} {
            lappend lines "# [dict get $row corner] $load mA not solved: [dict get $row unsolved]"
            lappend lines [join [concat [dict get $row corner] $load [lrepeat [expr {[llength $columns] - 2}] -]] \t]
            continue
        }
        dict with row {}
        lappend lines [join [list $corner $load [format %.2f $gain_db] \
            [format %.4g $p1] [format %.4g $p2] [format %.4g $p3] [format %.4g $mirror] \
            [format %.4g $feedback] [format %.4g $zero] [format %.4f [expr {$ugf / 1e6}]] \
            [format %.2f $pm] $crossings [format %.2f $octave_db] [format %.3f [expr {$iq * 1e6}]] \
            [format %.3f [expr {$istart * 1e6}]] [format %.2f [expr {$release * 1e6}]] \
            [expr {$dropout eq "" ? "-" : [format %.2f [expr {$dropout * 1e3}]]}] \
            [format %.3f $vin_min]] \t]
    }
    return [join $lines \n]\n
}

# Name the rows that could not be solved
proc ::pamsize::ldo::unsolved {rows} {
    return [::pamsize::sizes::unsolved $rows 1e3 mA]
}

# Drain current of a device of a given width at one bias
#
# Below the tables' least VDS the current is taken as linear in VDS, because
# the start-up node and the chain above it sit there in deep triode.
proc ::pamsize::ldo::Current {kit device table l width vgs vds vsb} {
    set least [lindex $::pamsize::table::vds_values 0]
    set point [::pamsize::table::lookup [dict get $kit name] $device $table $l $vgs \
        [expr {max($vds, $least)}] $vsb]
    set current [expr {[dict get $point id] * $width}]
    if {$vds < $least} {
        set current [expr {$current * $vds / $least}]
    }
    return $current
}

# Stand a long device in for one longer than the tables hold, at equal W/L
proc ::pamsize::ldo::Long {kit l width} {
    set longest [lindex [lsort -real [dict get $kit tables lengths]] end]
    if {$l <= $longest} {
        return [list $l $width]
    }
    return [list $longest [expr {$width * $longest / double($l)}]]
}

# Node voltages down the start-up pull-up chain at one current, ST last
#
# Each unit has its gate at VSS and its body at VIN. An empty list means that
# the chain cannot carry the current within the tables.
proc ::pamsize::ldo::Chain {kit table sizes vin current} {
    set size [dict remove $sizes kit cell]
    dict with size {}
    lassign [Long $kit $start_pu_l $start_pu_w] l width
    set highest [lindex $::pamsize::table::vds_values end]
    set nodes {}
    set source $vin
    for {set i 0} {$i < $start_pu_units} {incr i} {
        set vsb [expr {$vin - $source}]
        set error [list apply {{kit table l width source vsb current vsd} {
            expr {[::pamsize::ldo::Current $kit pmos $table $l $width $source $vsd $vsb] - $current}
        }} $kit $table $l $width $source $vsb $current]
        if {[catch {Bisect $error 1e-9 [expr {min($source, $highest)}] 40} vsd options]} {
            if {[lrange [dict get $options -errorcode] 0 1] ne {PAMSIZE TABLE}} {
                return -options $options $vsd
            }
            return {}
        }
        if {$vsd eq ""} {
            return {}
        }
        set source [expr {$source - $vsd}]
        lappend nodes $source
    }
    return $nodes
}

# Start-up node where the pull-down, driven from NB, sinks what the chain gives
proc ::pamsize::ldo::Pull_down {kit table sizes vgs current} {
    set size [dict remove $sizes kit cell]
    dict with size {}
    set error [list apply {{kit table l width vgs current vds} {
        expr {[::pamsize::ldo::Current $kit nmos $table $l $width $vgs $vds 0] - $current}
    }} $kit $table $start_pd_l $start_pd_w $vgs $current]
    return [Bisect $error 1e-9 [lindex $::pamsize::table::vds_values end] 40]
}

# Operating point of the start-up branch once the bias runs
proc ::pamsize::ldo::startup {kit corner sizes point} {
    variable startup_cache
    set table [Tables $corner]
    set vin [dict get $point vin]
    set vgs [dict get $point vgs_bias]
    set key [list [dict get $kit name] $table $vin $vgs [dict filter $sizes key start_*]]
    if {[info exists startup_cache] && [dict exists $startup_cache $key]} {
        return [dict get $startup_cache $key]
    }
    set error [list apply {{kit table sizes vin vgs current} {
        set nodes [::pamsize::ldo::Chain $kit $table $sizes $vin $current]
        if {[llength $nodes] == 0} {
            return -$vin
        }
        set st [::pamsize::ldo::Pull_down $kit $table $sizes $vgs $current]
        if {$st eq ""} {
            set st $vin
        }
        return [expr {[lindex $nodes end] - $st}]
    }} $kit $table $sizes $vin $vgs]
    set current [Bisect $error 1e-13 1e-5 40]
    if {$current eq ""} {
        Fail "corner [dict get $corner name]: the start-up branch has no operating point\
            between 0.1 pA and 10 uA"
    }
    set nodes [Chain $kit $table $sizes $vin $current]
    set start [dict create current $current st [lindex $nodes end] chain [lrange $nodes 0 end-1]]
    dict set startup_cache $key $start
    return $start
}

# Clamp device with its gate at VIN, as it stands once released
#
# Its drain sits at the pass gate, so its gate-drain capacitance loads the
# gate, and what it leaks flows into the amplifier's output.
proc ::pamsize::ldo::Clamp_released {kit table sizes vin vgate} {
    set size [dict remove $sizes kit cell]
    dict with size {}
    set least [lindex $::pamsize::table::vds_values 0]
    set point [::pamsize::table::lookup [dict get $kit name] pmos $table $clamp_l 0 \
        [expr {max($vin - $vgate, $least)}] 0]
    set width [expr {$clamp_w * $clamp_units}]
    return [dict create cgd [expr {[dict get $point cgd] * $width}] id [expr {[dict get $point id] * $width}]]
}

# CK once the bias runs: the pull-down's leakage, and the drop it leaves across the pull-up
#
# The pull-up copies the bias PMOS diode, so it sits in deep triode with the
# diode's VSG, and the drop is linear in the current there.
proc ::pamsize::ldo::Clamp_control {kit table sizes vin st vsg} {
    set size [dict remove $sizes kit cell]
    dict with size {}
    set highest [lindex $::pamsize::table::vds_values end]
    set least [lindex $::pamsize::table::vds_values 0]
    set leak [Current $kit nmos $table $clamp_pd_l $clamp_pd_w $st [expr {min($vin, $highest)}] 0]
    set pull_up [Current $kit pmos $table $bias_p_l $bias_p_w $vsg $least 0]
    return [dict create current $leak drop [expr {$least * $leak / $pull_up}]]
}

# What the clamp must carry through a fast ramp at one corner
#
# The pass device may lag its gate by no more than the VSG at which it carries
# hold_current with the whole input across it. Meanwhile the clamp feeds the
# gate's capacitance to the output as the input ramps, and the tail.
proc ::pamsize::ldo::Clamp_need {kit spec corner sizes point} {
    variable ramp_time
    variable hold_current
    set size [dict remove $sizes kit cell]
    dict with size {}
    set table [Tables $corner]
    set vdd [dict get $corner vdd]
    set vds [expr {min($vdd, [lindex $::pamsize::table::vds_values end])}]
    set width [expr {$pass_w * $pass_fingers}]
    set error [list apply {{kit table l width vds current vgs} {
        expr {[::pamsize::ldo::Current $kit pmos $table $l $width $vgs $vds 0] - $current}
    }} $kit $table $pass_l $width $vds $hold_current]
    set lag [Bisect $error 1e-3 1.5 40]
    if {$lag eq ""} {
        Fail "corner [dict get $corner name]: the pass device carries no [format %.2g $hold_current] A\
            for any gate lag up to 1.5 V"
    }
    set off [::pamsize::table::lookup [dict get $kit name] pmos $table $pass_l 0 $vds 0]
    set factors [passives $kit $corner]
    set cc [expr {$cc_units * $cc_w * $cc_l * [dict get $kit capacitor per_um2] * [dict get $factors cap]}]
    set capacitance [expr {$cc + [dict get $off cgd] * $width}]
    set current [expr {$capacitance * $vdd / $ramp_time + [dict get $point ifixed]}]
    return [dict create lag $lag current $current capacitance $capacitance]
}

# Current the clamp gives with half the supply on its gate and the pass lag across it
proc ::pamsize::ldo::Clamp_strength {kit corner sizes lag} {
    set size [dict remove $sizes kit cell]
    dict with size {}
    return [Current $kit pmos [Tables $corner] $clamp_l [expr {$clamp_w * $clamp_units}] \
        [expr {[dict get $corner vdd] / 2.0}] $lag 0]
}

# Time from the bias running to the clamp letting go, with CK charged by a copy of the bias current
proc ::pamsize::ldo::Release_time {kit corner sizes point} {
    set size [dict remove $sizes kit cell]
    dict with size {}
    set table [Tables $corner]
    set vdd [dict get $corner vdd]
    set least [lindex $::pamsize::table::vds_values 0]
    set name [dict get $kit name]
    set capacitor [::pamsize::table::lookup $name nmos $table $clamp_cap_l [expr {$vdd / 2.0}] $least 0]
    set gate [::pamsize::table::lookup $name pmos $table $clamp_l $vdd $least 0]
    set capacitance [expr {[dict get $capacitor cgg] * $clamp_cap_w * $clamp_cap_units
        + [dict get $gate cgg] * $clamp_w * $clamp_units}]
    set current [expr {[dict get $point ibias] / $bias_p_units}]
    return [expr {$capacitance * ($vdd - abs([dict get $gate vth])) / $current}]
}

# Fewest clamp units that hold the gate through the fast ramp, then the fewest
# capacitor units on CK that keep the clamp on until the bias has settled
#
# The capacitor must also outweigh the clamp's own gate, which the ramp drags
# up with VIN.
proc ::pamsize::ldo::Clamp {kit spec corners sizes} {
    variable clamp_margin
    variable release_min
    variable release_max
    variable max_clamp_units
    variable max_clamp_cap_units
    set light [lindex [dict get $spec iload] 0]
    set points {}
    set needs {}
    foreach corner $corners {
        set point [operating_point $kit $spec $corner $sizes [passives $kit $corner] $light]
        lappend points $point
        lappend needs [Clamp_need $kit $spec $corner $sizes $point]
    }

    # Clamp units
    for {set units 1} {$units <= $max_clamp_units} {incr units} {
        dict set sizes clamp_units $units
        set short ""
        foreach corner $corners need $needs {
            set strength [Clamp_strength $kit $corner $sizes [dict get $need lag]]
            if {$strength < $clamp_margin * [dict get $need current]} {
                set short "[dict get $corner name]: [format %.0f [expr {$strength * 1e6}]] uA at\
                    [format %.0f [expr {[dict get $need lag] * 1e3}]] mV, against\
                    [format %.0f [expr {[dict get $need current] * 1e6}]] uA needed"
                break
            }
        }
        if {$short eq ""} {
            break
        }
    }
    if {$short ne ""} {
        Fail "with $max_clamp_units clamp units the gate is not held through the ramp at $short"
    }

    # Capacitor units
    set least [lindex $::pamsize::table::vds_values 0]
    for {set units 1} {$units <= $max_clamp_cap_units} {incr units} {
        dict set sizes clamp_cap_units $units
        set short ""
        foreach corner $corners point $points {
            set table [Tables $corner]
            set vdd [dict get $corner vdd]
            set capacitor [expr {[dict get [::pamsize::table::lookup [dict get $kit name] nmos $table \
                [dict get $sizes clamp_cap_l] [expr {$vdd / 2.0}] $least 0] cgg] * [dict get $sizes clamp_cap_w] * $units}]
            set gate [expr {[dict get [::pamsize::table::lookup [dict get $kit name] pmos $table \
                [dict get $sizes clamp_l] $vdd $least 0] cgg] * [dict get $sizes clamp_w] * [dict get $sizes clamp_units]}]
            set release [Release_time $kit $corner $sizes $point]
            if {$capacitor < 4 * $gate || $release < $release_min} {
                set short [dict get $corner name]
                break
            }
        }
        if {$short eq ""} {
            break
        }
    }
    if {$short ne ""} {
        Fail "with $max_clamp_cap_units capacitor units on CK the clamp lets go too early at $short"
    }

    # The slowest release and the release down to the headroom input
    set slowest ""
    foreach corner $corners point $points {
        set release [Release_time $kit $corner $sizes $point]
        if {$slowest eq "" || $release > [lindex $slowest 0]} {
            set slowest [list $release [dict get $corner name]]
        }
        Clamp_headroom $kit $spec $corner $sizes $point
    }
    if {[lindex $slowest 0] > $release_max} {
        Fail "the clamp takes [format %.2f [expr {[lindex $slowest 0] * 1e6}]] us to let go at\
            [lindex $slowest 1], over [format %.2f [expr {$release_max * 1e6}]] us"
    }
    puts "pamsize: [dict get $sizes clamp_units] clamp units, [dict get $sizes clamp_cap_units] capacitor\
        units on CK, release within [format %.2f [expr {[lindex $slowest 0] * 1e6}]] us\
        ([lindex $slowest 1])"
    return $sizes
}

# Refuse a clamp that does not stay released at the headroom input
#
# The start-up node must stay low there, so that its pull-down on CK stays off.
proc ::pamsize::ldo::Clamp_headroom {kit spec corner sizes point} {
    variable clamp_off
    variable startup_off
    set vin [dict get $spec vin_headroom]
    dict set point vin $vin
    set st [dict get [startup $kit $corner $sizes $point] st]
    set name [dict get $corner name]
    if {$st > $startup_off} {
        Fail "corner $name: the start-up node stands at [format %.3f $st] V at a $vin V input, over $startup_off V"
    }
    set ck [Clamp_control $kit [Tables $corner] $sizes $vin $st [dict get $point vsg_bias_p]]
    if {[dict get $ck drop] > $clamp_off} {
        Fail "corner $name: CK stands [format %.3f [dict get $ck drop]] V under VIN at a $vin V input,\
            so the clamp is not released"
    }
}

# Predicted voltage of every node that the benches guess, at one corner and load
proc ::pamsize::ldo::nodes {kit spec corner sizes load} {
    set factors [passives $kit $corner]
    set point [operating_point $kit $spec $corner $sizes $factors $load]
    set start [startup $kit $corner $sizes $point]
    set vin [dict get $point vin]
    set nodes [dict create \
        vout [dict get $spec vout] \
        fb [dict get $spec vref] \
        gate [dict get $point vgate] \
        cz [dict get $point vgate] \
        mir [dict get $point vmir] \
        tail [dict get $point vtail] \
        nb [dict get $point vgs_bias] \
        pb [expr {$vin - [dict get $point vsg_bias_p]}] \
        rs [dict get $point drop_bias] \
        sn [dict get $point vsense] \
        ck [expr {$vin - [dict get $point ck_drop]}] \
        st [dict get $start st]]
    set i 0
    foreach voltage [dict get $start chain] {
        dict set nodes st[incr i] $voltage
    }
    return $nodes
}

# Give the number by which a corner names itself to the node guesses, 0 where it does not
proc ::pamsize::ldo::Guess_mark {corner} {
    set mark [::pamsize::limits::param $corner guess_corner]
    if {$mark eq ""} {
        return 0
    }
    if {![string is integer -strict $mark] || $mark < 1} {
        Fail "corner [dict get $corner name]: guess_corner \"$mark\" is not a whole number of 1 or more"
    }
    return $mark
}

# Write the node guesses of the benches, fitted over every corner and load
proc ::pamsize::ldo::guess_text {kit spec corners sizes source} {
    set points {}
    set marks {}
    foreach corner $corners {
        set mark [Guess_mark $corner]
        if {$mark > 0 && $mark in $marks} {
            Fail "corner [dict get $corner name]: guess_corner $mark is taken by another corner"
        }
        lappend marks $mark
        foreach load [Loads $spec] {
            lappend points [list [dict get $corner vdd] [dict get $corner temp] $load \
                [nodes $kit $spec $corner $sizes $load] $mark]
        }
    }
    # Guess the pass gate low and the sense diode high, so that the guess errs on
    # a pass device driven hard with its sense current to match. Newton failed
    # from a gate guessed 70 mV high, and from a gate guessed low with the sense
    # diode guessed low, at the cold SG13G2 corners.
    return [::pamsize::guess::text "LDO on [dict get $kit title]" $source xdut $points {gate cz} {sn}]
}
