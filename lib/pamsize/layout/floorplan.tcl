# LDO floorplan

namespace eval ::pamsize::layout {
    # Nets that reach the pass array and the compensation from the trunks
    variable fixed_trunks {VSS VIN GATE}
    variable ports {VIN VOUT SENSE VREF VSS}

    # Internal nets labelled in the top cell, so that the benches' node guesses still reach
    # them by name when a layout fault keeps LVS from naming the extracted nets
    variable named_nets {FB GATE CZ MIR TAIL NB PB RS ST SN CK}
}

# Plan every device group from the sizes
proc ::pamsize::layout::ldo_groups {sizes} {
    set unit_gap [dim floorplan unit_gap]
    set resistor_gap [dim floorplan resistor_gap]
    set row_limit [dim floorplan row_limit]
    set s $sizes

    # Lay the input pair between its dummies, tail units either side
    set pair [mos nmos [dict get $s pair_w] [dict get $s pair_l]]
    set tail [mos nmos [dict get $s bias_n_w] [dict get $s bias_n_l]]
    set middle [centroid_row $pair [dict get $s pair_units] XMDN {VSS VSS VSS} XM1 {MIR FB TAIL} XM2 {GATE VREF TAIL}]

    # Spread the sense diodes among the adaptive tail units, ahead of the fixed ones
    set tails {}
    set count {A 0 B 0}
    foreach letter [interleave [dict get $s sense_diode_units] [dict get $s adapt_units]] {
        dict incr count $letter
        if {$letter eq "A"} {
            lappend tails [unit XMSD_[dict get $count A] $tail {SN SN VSS}]
        } else {
            lappend tails [unit XMTA_[dict get $count B] $tail {TAIL SN VSS}]
        }
    }
    for {set k 1} {$k <= [dict get $s tail_units]} {incr k} {
        lappend tails [unit XMT_$k $tail {TAIL NB VSS}]
    }
    set half [expr {([llength $tails] + 1) / 2}]
    set row [concat [lrange $tails 0 [expr {$half - 1}]] $middle [lrange $tails $half end]]
    set limit [expr {max($row_limit, [dict get [row_plan $middle $unit_gap] width])}]
    if {[dict get [row_plan $row $unit_gap] width] <= $limit} {
        set rows [list $row]
    } else {
        set rows [concat [wrap $tails $unit_gap $limit] [list $middle]]
    }
    set amplifier [group_plan pamsize_ldo_amp nmos VSS $rows $unit_gap]

    # Lay the load sense units, then the mirror load between its dummies
    set sense [mos pmos [dict get $s sense_w] [dict get $s sense_l]]
    set row {}
    for {set k 1} {$k <= [dict get $s sense_units]} {incr k} {
        lappend row [unit XMSN_$k $sense {SN GATE VIN}]
    }
    set load [mos pmos [dict get $s mirror_w] [dict get $s mirror_l]]
    lappend row {*}[centroid_row $load [dict get $s mirror_units] XMDP {VIN VIN VIN} XM3 {MIR MIR VIN} XM4 {GATE MIR VIN}]

    # Add the clamp units past the mirror's dummy
    set clamp [mos pmos [dict get $s clamp_w] [dict get $s clamp_l]]
    for {set k 1} {$k <= [dict get $s clamp_units]} {incr k} {
        lappend row [unit XMC_$k $clamp {GATE CK VIN}]
    }
    set mirror [group_plan pamsize_ldo_mirror pmos VIN [list $row] $unit_gap]

    # Lay the bias NMOS, the diode in the middle, then the start-up pull-down and kick devices
    set bias_n [mos nmos [dict get $s bias_n_w] [dict get $s bias_n_l]]
    set ratio [dict get $s bias_ratio]
    set row {}
    set left [expr {($ratio + 1) / 2}]
    for {set k 1} {$k <= $ratio} {incr k} {
        if {$k == $left + 1} {
            lappend row [unit XMB1_1 $bias_n {NB NB VSS}]
        }
        lappend row [unit XMB2_$k $bias_n {PB NB RS}]
    }
    if {$ratio == $left} {
        lappend row [unit XMB1_1 $bias_n {NB NB VSS}]
    }
    lappend row [unit XMS2_1 [mos nmos [dict get $s start_pd_w] [dict get $s start_pd_l]] {ST NB VSS}]
    lappend row [unit XMS3_1 [mos nmos [dict get $s start_kick_w] [dict get $s start_kick_l]] {PB ST VSS}]
    set limit [expr {max($row_limit, [dict get [row_plan [lrange $row 0 end-2] $unit_gap] width])}]

    # Give the clamp pull-down and capacitor units rows of their own. On SG13G2 the first row is
    # as tall as XMS2, and a narrow device in it that is not beside the ring lies more than 20 um
    # from a tap (LU.b).
    set clamp [list [unit XMCD_1 [mos nmos [dict get $s clamp_pd_w] [dict get $s clamp_pd_l]] {CK ST VSS}]]
    set clamp_cap [mos nmos [dict get $s clamp_cap_w] [dict get $s clamp_cap_l]]
    for {set k 1} {$k <= [dict get $s clamp_cap_units]} {incr k} {
        lappend clamp [unit XMCC_$k $clamp_cap {VSS CK VSS}]
    }
    set rows [concat [wrap $row $unit_gap $limit] [wrap $clamp $unit_gap $limit]]
    set bias [group_plan pamsize_ldo_bias_n nmos VSS $rows $unit_gap]

    # Lay the bias PMOS pair, then the start-up pull-up chain and the clamp's copy of the diode
    set bias_p_unit [mos pmos [dict get $s bias_p_w] [dict get $s bias_p_l]]
    set count {A 0 B 0}
    set row {}
    foreach letter [common_centroid [dict get $s bias_p_units]] {
        dict incr count $letter
        if {$letter eq "A"} {
            lappend row [unit XMB3_[dict get $count A] $bias_p_unit {PB PB VIN}]
        } else {
            lappend row [unit XMB4_[dict get $count B] $bias_p_unit {NB PB VIN}]
        }
    }
    set pull_up [mos pmos [dict get $s start_pu_w] [dict get $s start_pu_l]]
    set chain {}
    set index 0
    foreach ends [::pamsize::netlist::chain [dict get $s start_pu_units] VIN ST ST] {
        incr index
        lassign $ends from to
        lappend chain [unit XMS1_$index $pull_up [list $to VSS $from]]
    }
    set copy [unit XMCU_1 $bias_p_unit {CK PB VIN}]
    set limit [expr {max($row_limit, [dict get [row_plan $row $unit_gap] width])}]
    set bias_p [group_plan pamsize_ldo_bias_p pmos VIN [wrap [concat $row $chain [list $copy]] $unit_gap $limit] $unit_gap]

    # Interleave the divider between its dummies, the bias resistor below
    set divider [resistor [dict get $s div_l]]
    set dummies [dict get $s div_dummies]
    set row {}
    for {set k 1} {$k <= $dummies} {incr k} {
        lappend row [unit XRD_$k $divider {VSS VSS}]
    }
    set upper [::pamsize::netlist::chain [dict get $s div_r1_units] SENSE FB DA]
    set lower [::pamsize::netlist::chain [dict get $s div_r2_units] FB VSS DB]
    set count {A 0 B 0}
    foreach letter [interleave [dict get $s div_r1_units] [dict get $s div_r2_units]] {
        dict incr count $letter
        set k [dict get $count $letter]
        if {$letter eq "A"} {
            lassign [lindex $upper [expr {$k - 1}]] from to
            lappend row [unit XR1_$k $divider [chain_ends $k $from $to]]
        } else {
            lassign [lindex $lower [expr {$k - 1}]] from to
            lappend row [unit XR2_$k $divider [chain_ends $k $from $to]]
        }
    }
    for {set k 1} {$k <= $dummies} {incr k} {
        lappend row [unit XRD_[expr {$dummies + $k}] $divider {VSS VSS}]
    }
    set others {}
    set k 0
    foreach ends [::pamsize::netlist::chain [dict get $s rbias_units] RS VSS RB] {
        incr k
        lappend others [unit XRB_$k [resistor [dict get $s rbias_l]] [chain_ends $k {*}$ends]]
    }
    set limit [expr {max($row_limit, [dict get [row_plan $row $resistor_gap] width])}]
    set resistors [group_plan pamsize_ldo_res resistor VSS \
        [concat [list $row] [wrap $others $resistor_gap $limit]] $resistor_gap]

    # List them in order of preference next to the trunks
    return [list $amplifier $mirror $bias $bias_p $resistors]
}

# List the nets that need a trunk, which are those on more than one channel and the ports
proc ::pamsize::layout::trunk_nets {groups} {
    variable fixed_trunks
    variable ports
    set seen {}
    foreach group $groups {
        foreach channel [group_channels $group] {
            foreach net $channel {
                dict incr seen $net
            }
        }
    }
    set trunks $fixed_trunks
    foreach net [lsort [dict keys $seen]] {
        if {$net in $trunks} {
            continue
        }
        if {[dict get $seen $net] > 1 || $net in $ports} {
            lappend trunks $net
        }
    }
    return $trunks
}

# List every way of putting groups in tiers of one or two, the wider of a pair first
proc ::pamsize::layout::pairings {indices widths} {
    if {[llength $indices] == 0} {
        return [list {}]
    }
    set first [lindex $indices 0]
    set rest [lrange $indices 1 end]
    set result {}
    foreach tail [pairings $rest $widths] {
        lappend result [concat [list [list $first]] $tail]
    }
    foreach other $rest {
        set pair [list $first $other]
        if {[lindex $widths $other] > [lindex $widths $first]} {
            set pair [list $other $first]
        }
        foreach tail [pairings [lsearch -all -inline -not -exact $rest $other] $widths] {
            lappend result [concat [list $pair] $tail]
        }
    }
    return $result
}

# Choose the tiers and the capacitor rows that give the smallest block, with room (width and
# height) for the zero resistor over the capacitors and for the routes and header on top.
# A block more than twice as wide as tall counts as larger by that excess.
proc ::pamsize::layout::plan_floor {boxes left_width left_height top cap_box cap_units extra gap} {
    set cap_gap [dim compensation cap_gap]
    set widths {}
    foreach box $boxes {
        lappend widths [expr {[lindex $box 2] - [lindex $box 0]}]
    }
    lassign $cap_box cx1 cy1 cx2 cy2
    set unit_width [expr {$cx2 - $cx1 + $cap_gap}]
    set unit_height [expr {$cy2 - $cy1 + $cap_gap}]
    set best {}
    set best_area {}
    foreach tiers [pairings [lsearch -all [lrepeat [llength $boxes] x] x] $widths] {
        set tiers_width 0
        set tiers_height 0
        foreach tier $tiers {
            set width 0
            set height 0
            foreach index $tier {
                lassign [lindex $boxes $index] x1 y1 x2 y2
                set width [expr {$width + $x2 - $x1 + 2 * $gap}]
                set height [expr {max($height, $y2 - $y1)}]
            }
            set tiers_width [expr {max($tiers_width, $width)}]
            set tiers_height [expr {$tiers_height + $height + $gap}]
        }
        for {set rows 1} {$rows <= $cap_units} {incr rows} {
            set columns [expr {($cap_units + $rows - 1) / $rows}]
            set height [expr {max($tiers_height, max($left_height, $rows * $unit_height + [lindex $extra 1]) + $top)}]
            set middle [expr {max($columns * $unit_width, [lindex $extra 0])}]
            set width [expr {double($left_width + $middle + $tiers_width)}]
            set area [expr {$width * $height * max(1.0, $width / $height / 2.0)}]
            if {$best_area eq {} || $area < $best_area} {
                set best_area $area
                set best [list [lsort -command compare_tiers $tiers] $rows]
            }
        }
    }
    return $best
}

# Order tiers by their first group
proc ::pamsize::layout::compare_tiers {first second} {
    return [expr {[tcl::mathfunc::min {*}$first] - [tcl::mathfunc::min {*}$second]}]
}

# Raise a track exit to the metal over the trunks, its pads drawn long along the track to keep the track pitch
proc ::pamsize::layout::raise_exit {x y} {
    set metals [rule metals]
    set cuts [rule cuts]
    lassign [levels [layer track] [layer over]] low high
    set half_length [half floorplan raise_length]
    set half_height [half floorplan raise_height]
    set half_track [half tracks width]
    rect [layer track] [expr {$x - $half_length}] [expr {$y - $half_track}] [expr {$x + $half_length}] [expr {$y + $half_track}]
    for {set level [expr {$low + 1}]} {$level <= $high} {incr level} {
        rect [lindex $metals $level] [expr {$x - $half_length}] [expr {$y - $half_height}] \
            [expr {$x + $half_length}] [expr {$y + $half_height}]
    }
    for {set level $low} {$level < $high} {incr level} {
        set side [dim cut_size [lindex $cuts $level]]
        rect [lindex $cuts $level] {*}[around $x $y $side $side]
    }
}

# Land a raised exit on its trunk, one level under the metal over the trunks
proc ::pamsize::layout::land_exit {tx ey x} {
    set cut [lindex [rule cuts] [lindex [levels [layer trunk] [layer over]] 0]]
    set side [dim cut_size $cut]
    set half_height [half floorplan raise_height]
    set half_trunk [half floorplan trunk_width]
    rect [layer over] [expr {$tx - $half_trunk}] [expr {$ey - $half_height}] $x [expr {$ey + $half_height}]
    rect [layer trunk] [expr {$tx - $side / 2}] [expr {$ey - $half_height}] [expr {$tx + $side / 2}] [expr {$ey + $half_height}]
    rect $cut {*}[around $tx $ey $side $side]
}

# Find the lowest level from a start where a wire of a height clears every blocked span
proc ::pamsize::layout::free_level {start height blocked} {
    set level $start
    set moved 1
    while {$moved} {
        set moved 0
        foreach span $blocked {
            lassign $span low high
            if {$level < $high && $level + $height > $low} {
                set level $high
                set moved 1
            }
        }
    }
    return $level
}

# Add levels where a trunk is reached
proc ::pamsize::layout::add_reach {plan net args} {
    set levels {}
    if {[dict exists $plan reach $net]} {
        set levels [dict get $plan reach $net]
    }
    dict set plan reach $net [concat $levels $args]
    return $plan
}

# Draw the modules, each in its own cell, and choose the tiers of groups and the capacitor rows
proc ::pamsize::layout::ldo_modules {sizes} {
    variable load_current
    set s $sizes
    puts "pamsize layout: pass array of [dict get $s pass_fingers] fingers"
    set pass [pass_draw pamsize_ldo_pass pmos [dict get $s pass_fingers] \
        [dict get $s pass_w] [dict get $s pass_l]]
    lassign [dict get $pass box] px1 py1 px2 py2
    puts "pamsize layout: amplifier, bias and divider groups"
    set groups [ldo_groups $s]
    set trunks [trunk_nets $groups]
    set drawn {}
    foreach group $groups {
        lappend drawn [group_draw $group $trunks]
    }

    # Draw the zero resistor, to sit over the capacitors
    set rz [rz_draw pamsize_ldo_rz [dict get $s rz_units] [dict get $s rz_l]]
    lassign [dict get $rz box] rx1 ry1 rx2 ry2

    # Leave room beside the pass array for the trunks, under it for the VOUT footer, over it for the header
    set block_gap [dim floorplan block_gap]
    set strap_height [strap_width $load_current [rule straps]]
    set footer_y1 [expr {[dict get $pass strap_bottom] - $strap_height}]
    set channel_width [expr {[llength $trunks] * [dim floorplan trunk_pitch] + 2 * $block_gap}]
    set boxes [lmap group $drawn {dict get $group box}]
    set extra [list [expr {$rx2 - $rx1}] [expr {$ry2 - $ry1 + 2 * $block_gap}]]
    lassign [plan_floor $boxes [expr {$px2 - $px1 + $channel_width}] [expr {$py2 - $footer_y1}] \
        [expr {$strap_height + [dim floorplan header_room]}] [dict get [capacitor [dict get $s cc_w] [dict get $s cc_l]] box] \
        [dict get $s cc_units] $extra [dim floorplan group_gap]] tiers rows
    puts "pamsize layout: [dict get $s cc_units] capacitor units in $rows rows"
    set caps [cap_draw pamsize_ldo_cc [dict get $s cc_units] [dict get $s cc_w] [dict get $s cc_l] $rows]
    return [dict create pass $pass drawn $drawn trunks $trunks rz $rz caps $caps tiers $tiers \
        strap_height $strap_height footer_y1 $footer_y1]
}

# Place the pass array on the left, the capacitors on its right, both on the VOUT footer,
# and the zero resistor over the capacitors, joined to the top plates
proc ::pamsize::layout::place_blocks {plan} {
    set block_gap [dim floorplan block_gap]
    set pass [dict get $plan pass]
    set caps [dict get $plan caps]
    set rz [dict get $plan rz]
    lassign [dict get $pass box] px1 py1 px2 py2
    lassign [dict get $caps box] cx1 cy1 cx2 cy2
    lassign [dict get $rz box] rx1 ry1 rx2 ry2
    place [dict get $pass cell] pass 0 0
    set caps_x [expr {$px2 + $block_gap - $cx1}]
    set caps_y [expr {[dict get $plan footer_y1] - $cy1}]
    place [dict get $caps cell] compensation $caps_x $caps_y
    set rz_x [expr {$cx1 + $caps_x - $rx1}]
    set rz_y [expr {$cy2 + $caps_y + $block_gap - $ry1}]
    place [dict get $rz cell] zero $rz_x $rz_y

    set track [layer track]
    set cz_bar [expr {[dict get $caps cz] + $caps_y}]
    lassign [dict get $rz cz] rz_cz_x rz_cz_y
    set rz_cz_x [expr {$rz_cz_x + $rz_x}]
    set half_wire [half compensation wire]
    set cz_wire [list [expr {$rz_cz_x - $half_wire}] $cz_bar [expr {$rz_cz_x + $half_wire}] [expr {$rz_cz_y + $rz_y}]]
    rect $track {*}$cz_wire
    vias $track [layer cap_top] [via_spot $track [layer cap_top] $rz_cz_x $cz_bar]
    dict set plan wires CZ [list $track $cz_wire]

    dict set plan caps_x $caps_x
    dict set plan rz_x $rz_x
    dict set plan rz_y $rz_y
    dict set plan caps_right [expr {max($cx2 + $caps_x, $rx2 + $rz_x)}]
    dict set plan caps_top [expr {$ry2 + $rz_y}]
    return $plan
}

# Set the trunks between the compensation and the groups
proc ::pamsize::layout::place_trunks {plan} {
    set trunk_pitch [dim floorplan trunk_pitch]
    set trunk_x0 [expr {[dict get $plan caps_right] + [dim floorplan block_gap]}]
    set trunk_x {}
    set index 0
    foreach net [dict get $plan trunks] {
        dict set trunk_x $net [expr {$trunk_x0 + $index * $trunk_pitch + [dim floorplan trunk_width] / 2}]
        incr index
    }
    dict set plan trunk_x $trunk_x
    dict set plan channel_end [expr {$trunk_x0 + $index * $trunk_pitch}]
    return $plan
}

# Place the groups in tiers, the first of a tier exiting on the track metal and the second
# on the metal over the trunks
proc ::pamsize::layout::place_tiers {plan} {
    set track [layer track]
    set trunk [layer trunk]
    set half_track [half tracks width]
    set half_trunk [half floorplan trunk_width]
    set half_length [half floorplan raise_length]
    set half_height [half floorplan raise_height]
    set group_gap [dim floorplan group_gap]
    set trunks [dict get $plan trunks]
    set drawn [dict get $plan drawn]
    set reach {}
    set raised {}
    set joined {}
    set tracks {}
    set y [dict get $plan footer_y1]
    foreach tier [dict get $plan tiers] {
        set x [dict get $plan channel_end]
        set height 0
        set first 1
        foreach index $tier {
            set group [lindex $drawn $index]
            lassign [dict get $group box] gx1 gy1 gx2 gy2
            set ox [expr {$x - [dict get $group exit_x]}]
            set oy [expr {$y - $gy1}]
            place [dict get $group cell] [dict get $group cell] $ox $oy
            dict for {net areas} [dict get $group tracks] {
                foreach area $areas {
                    dict lappend tracks $net [shift $area $ox $oy]
                }
            }
            foreach exit [dict get $group exits] {
                lassign $exit net ey
                set ey [expr {$ey + $oy}]
                set tx [dict get $plan trunk_x $net]
                if {$first} {
                    rect $track [expr {$tx - $half_trunk}] [expr {$ey - $half_track}] $x [expr {$ey + $half_track}]
                    vias $track $trunk [via_spot $track $trunk $tx $ey]
                    dict lappend joined $net $ey
                } else {
                    raise_exit [expr {$x - $half_length}] $ey
                    lappend raised [list [lsearch $trunks $net] [expr {$ey - $half_height}] [expr {$ey + $half_height}]]
                    land_exit $tx $ey $x
                }
                dict lappend reach $net $ey
            }
            set x [expr {$gx2 + $ox + $group_gap + 2 * $half_length}]
            set height [expr {max($height, $gy2 - $gy1)}]
            set first 0
        }
        set y [expr {$y + $height + $group_gap}]
    }
    dict set plan reach $reach
    dict set plan raised $raised
    dict set plan joined $joined
    dict set plan tracks $tracks
    dict set plan groups_top [expr {$y - $group_gap}]
    return $plan
}

# Run the substrate ring bus under the capacitors to the VSS trunk, and tie the zero resistor ring to it
proc ::pamsize::layout::tie_vss {plan} {
    set track [layer track]
    set trunk [layer trunk]
    set half_bus [half pass bus]
    set half_track [half tracks width]
    set half_trunk [half floorplan trunk_width]
    lassign [dict get $plan pass vss] vss_x vss_y
    set tx [dict get $plan trunk_x VSS]
    rect $track [expr {$vss_x - [dim floorplan bus_overlap]}] [expr {$vss_y - $half_bus}] \
        [expr {$tx + $half_trunk}] [expr {$vss_y + $half_bus}]
    set plan [join_trunk $plan VSS $vss_y]

    lassign [dict get $plan rz vss] rz_vss_x rz_vss_y
    set rz_vss_y [expr {$rz_vss_y + [dict get $plan rz_y]}]
    rect $track [expr {$rz_vss_x + [dict get $plan rz_x] - [dim floorplan tie_overlap]}] [expr {$rz_vss_y - $half_track}] \
        [expr {$tx + $half_trunk}] [expr {$rz_vss_y + $half_track}]
    set plan [join_trunk $plan VSS $rz_vss_y]
    return $plan
}

# Join a track wire to its trunk and bridge it to the levels nearby. Where a level joined on
# the track metal lies within the bridge's reach, the cut is left out and the bridge carries
# the wire, because two cuts that close break the cut spacing rule.
proc ::pamsize::layout::join_trunk {plan net y} {
    set near [expr {2 * [dim tracks pitch]}]
    set levels {}
    if {[dict exists $plan joined $net]} {
        set levels [dict get $plan joined $net]
    }
    set close 0
    foreach level $levels {
        if {abs($level - $y) < $near} {
            set close 1
        }
    }
    if {!$close} {
        vias [layer track] [layer trunk] [via_spot [layer track] [layer trunk] [dict get $plan trunk_x $net] $y]
        dict set plan joined $net [concat $levels [list $y]]
    }
    bridge $plan $net $y
    return [add_reach $plan $net $y]
}

# Bridge a new level on a trunk to the earlier levels of the same net that lie too close to
# leave a legal space between their wires. Only the leftmost trunk may be bridged, because
# the track wires of every other trunk run across the trunks to their left.
proc ::pamsize::layout::bridge {plan net y} {
    if {[lsearch [dict get $plan trunks] $net] != 0} {
        error "net $net is not on the leftmost trunk, so its levels cannot be bridged"
    }
    set tx [dict get $plan trunk_x $net]
    set near [expr {2 * [dim tracks pitch]}]
    set half [half floorplan trunk_width]
    foreach level [dict get $plan reach $net] {
        if {$level != $y && abs($level - $y) < $near} {
            rect [layer track] [expr {$tx - $half}] [expr {min($level, $y) - $half}] \
                [expr {$tx + $half}] [expr {max($level, $y) + $half}]
        }
    }
}

# Route the gate on the metal over the compensation, clear of the raised exits that reach
# a trunk as far left as its own, and find the level of the VIN header the same way
proc ::pamsize::layout::route_gate {plan} {
    set track [layer track]
    set over [layer over]
    set trunks [dict get $plan trunks]
    set route [dim floorplan gate_route]
    set half_route [expr {$route / 2}]
    set half_wire [half compensation wire]
    set blocked {}
    foreach net {GATE VIN} {
        set index [lsearch $trunks $net]
        set spans {}
        foreach exit [dict get $plan raised] {
            lassign $exit target low high
            if {$target <= $index} {
                lappend spans [list [expr {$low - [dim floorplan route_clear]}] [expr {$high + [dim floorplan route_clear]}]]
            }
        }
        dict set blocked $net $spans
    }
    set start [expr {max([dict get $plan caps_top], [dict get $plan pass strap_top]) + [dim floorplan header_clear]}]
    set gate_y [expr {[free_level $start $route [dict get $blocked GATE]] + $half_route}]
    dict set plan header_y1 [free_level [expr {$gate_y + [dim floorplan header_gap]}] \
        [dict get $plan strap_height] [dict get $blocked VIN]]

    lassign [dict get $plan pass gate] gate_x gate_from
    rect $track [expr {$gate_x - $half_wire}] [expr {$gate_from - $half_wire}] [expr {$gate_x + $half_wire}] $gate_y
    vias $track $over [via_spot $track $over $gate_x $gate_y]
    lassign [dict get $plan rz gate] rz_gate_x rz_gate_y
    set rz_gate_x [expr {$rz_gate_x + [dict get $plan rz_x]}]
    rect $track [expr {$rz_gate_x - $half_wire}] [expr {$rz_gate_y + [dict get $plan rz_y] - $half_wire}] \
        [expr {$rz_gate_x + $half_wire}] $gate_y
    vias $track $over [via_spot $track $over $rz_gate_x $gate_y]
    set tx [dict get $plan trunk_x GATE]
    rect $over [expr {$gate_x - $half_route}] [expr {$gate_y - $half_route}] [expr {$tx + $half_route}] [expr {$gate_y + $half_route}]
    vias [layer trunk] $over [via_spot [layer trunk] $over $tx $gate_y]
    set plan [add_reach $plan GATE $gate_y]
    return $plan
}

# Draw the VIN header over the pass array and the VOUT footer under it, joined to the pass
# straps, the VIN trunk and the bottom plates
proc ::pamsize::layout::draw_supplies {plan} {
    set over [layer over]
    set trunk [layer trunk]
    set strap_height [dict get $plan strap_height]
    set header_y1 [dict get $plan header_y1]
    set header_y2 [expr {$header_y1 + $strap_height}]
    set footer_y1 [dict get $plan footer_y1]
    set footer_y2 [expr {$footer_y1 + $strap_height}]
    set pass [dict get $plan pass]
    lassign [dict get $pass box] px1 py1 px2 py2
    set vin_trunk [dict get $plan trunk_x VIN]
    set inset [dim floorplan header_inset]
    set side [cut_side $trunk $over]

    # Draw the header, and carry it on the metal over the trunks to the VIN trunk
    strap [list $px1 $header_y1 $px2 $header_y2]
    rect $over $px2 $header_y1 [expr {$vin_trunk + [dim floorplan trunk_width]}] $header_y2
    vias $trunk $over [list [expr {$vin_trunk - $side / 2}] [expr {$header_y1 + $inset}] \
        [expr {$vin_trunk + $side / 2}] [expr {$header_y2 - $inset}]]
    set plan [add_reach $plan VIN $header_y1 $header_y2]

    # Draw the footer, joined to the bottom plates
    strap [list $px1 $footer_y1 $px2 $footer_y2]
    rect [layer cap_bottom] $px2 $footer_y1 \
        [expr {[lindex [dict get $plan caps box] 0] + [dict get $plan caps_x] + [dim floorplan footer_overlap]}] $footer_y2

    # Extend the pass straps to the header and the footer
    set overlap [dim floorplan strap_overlap]
    set strap_inset [dim pass strap_inset]
    foreach strap [dict get $pass straps] {
        lassign $strap net x1 x2
        if {$net eq "VIN"} {
            # Start the cuts clear of those in the pass cell, since each cell lays out its own
            set strap_top [dict get $pass strap_top]
            strap [list $x1 [expr {$strap_top - $overlap}] $x2 $header_y1] \
                [list [expr {$x1 + $strap_inset}] [expr {$strap_top + [dim floorplan cut_clear]}] \
                    [expr {$x2 - $strap_inset}] [expr {$header_y1 - $strap_inset}]]
        } else {
            strap [list $x1 $footer_y2 $x2 [expr {[dict get $pass strap_bottom] + $overlap}]]
        }
    }
    dict set plan header_y2 $header_y2
    return $plan
}

# Draw each trunk over the span it serves, the inputs up to the top of the block
proc ::pamsize::layout::draw_trunks {plan} {
    set half_trunk [half floorplan trunk_width]
    set reach_out [dim floorplan trunk_reach]
    set block_top [expr {max([dict get $plan header_y2], [dict get $plan groups_top])}]
    foreach net [dict get $plan trunks] {
        if {![dict exists $plan reach $net]} {
            error "net $net has a trunk but nothing on it"
        }
        set levels [dict get $plan reach $net]
        set low [expr {[tcl::mathfunc::min {*}$levels] - $reach_out}]
        set high [expr {[tcl::mathfunc::max {*}$levels] + $reach_out}]
        if {$net in {SENSE VREF}} {
            set high $block_top
        }
        set tx [dict get $plan trunk_x $net]
        set area [list [expr {$tx - $half_trunk}] $low [expr {$tx + $half_trunk}] $high]
        rect [layer trunk] {*}$area
        dict set plan wires $net [list [layer trunk] $area]
    }
    dict set plan block_top $block_top
    return $plan
}

# Label the ports on metal, in the order of the schematic
proc ::pamsize::layout::label_ports {plan} {
    set over [layer over]
    set length [dim floorplan label_length]
    set half_trunk [half floorplan trunk_width]
    set half_bus [half pass bus]
    set strap_height [dict get $plan strap_height]
    lassign [dict get $plan pass box] px1
    set header_y1 [dict get $plan header_y1]
    set footer_y1 [dict get $plan footer_y1]
    set block_top [dict get $plan block_top]
    port_label VIN $over [list $px1 $header_y1 [expr {$px1 + $length}] [expr {$header_y1 + $strap_height}]] 1 inout power
    port_label VOUT $over [list $px1 $footer_y1 [expr {$px1 + $length}] [expr {$footer_y1 + $strap_height}]] 2 output power
    foreach {net index} {SENSE 3 VREF 4} {
        set tx [dict get $plan trunk_x $net]
        port_label $net [layer trunk] [list [expr {$tx - $half_trunk}] [expr {$block_top - [dim floorplan label_height]}] \
            [expr {$tx + $half_trunk}] $block_top] $index input analog
    }
    lassign [dict get $plan pass vss] vss_x vss_y
    set label_x2 [expr {$vss_x - [dim floorplan bus_overlap]}]
    port_label VSS [layer track] [list [expr {$label_x2 - $length}] [expr {$vss_y - $half_bus}] $label_x2 [expr {$vss_y + $half_bus}]] \
        5 inout ground
}

# Label the internal nets by their schematic names, each on the foot of its wire in the top
# cell or else over the middle of its track in a group. A label in the top cell needs paint
# of its own layer there, so a track is first covered with a patch of the same metal, which
# lies inside the track and changes neither the shapes nor the connections.
proc ::pamsize::layout::label_nets {plan sizes} {
    variable named_nets
    set height [dim floorplan label_height]
    set reach [dim tracks reach]
    set nets $named_nets
    foreach ends [lrange [::pamsize::netlist::chain [dict get $sizes start_pu_units] VIN ST ST] 0 end-1] {
        lappend nets [lindex $ends 1]
    }
    foreach net $nets {
        if {[dict exists $plan wires $net]} {
            lassign [dict get $plan wires $net] layer wire
            lassign $wire x1 y1 x2 y2
            set area [list $x1 $y1 $x2 [expr {min($y2, $y1 + $height)}]]
        } elseif {[dict exists $plan tracks $net]} {
            set layer [layer track]
            lassign [lindex [dict get $plan tracks $net] 0] x1 y1 x2 y2
            set middle [expr {($x1 + $x2) / 2}]
            set area [list [expr {$middle - $reach}] $y1 [expr {$middle + $reach}] $y2]
        } else {
            error "net $net has no wire or track to carry its label"
        }
        rect $layer {*}$area
        box values {*}$area
        label $net c $layer
    }
}

# Draw the whole LDO into the top cell
proc ::pamsize::layout::ldo_draw {top sizes} {
    set plan [ldo_modules $sizes]
    load $top
    set plan [place_blocks $plan]
    set plan [place_trunks $plan]
    set plan [place_tiers $plan]
    set plan [tie_vss $plan]
    set plan [route_gate $plan]
    set plan [draw_supplies $plan]
    set plan [draw_trunks $plan]
    label_ports $plan
    label_nets $plan $sizes
}
