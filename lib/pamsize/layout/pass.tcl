# Pass device array

namespace eval ::pamsize::layout {
    # Largest load current in mA, from the specification
    variable load_current {}
}

# Find the width of a strap on stacked metals that carries the load current with margin when hot
proc ::pamsize::layout::strap_width {current layers} {
    set capacity 0.0
    foreach layer $layers {
        set capacity [expr {$capacity + [rule current_density $layer] / [hot_derating]}]
    }
    return [internal [expr {$current * [rule current margin] / $capacity}]]
}

# Scale the kit's current figures from their temperature to the hottest corner by Black's law
proc ::pamsize::layout::hot_derating {} {
    set boltzmann 8.617333e-5
    set figure [expr {[rule current figure_temp] + 273.15}]
    set hot [expr {[rule current hot_temp] + 273.15}]
    return [expr {exp([rule current activation] / $boltzmann * (1.0 / $figure - 1.0 / $hot))}]
}

# Paint a strap on the strap metals, with the cuts between them over an area of their own
# or, by default, over the strap unless it is too short to need them
proc ::pamsize::layout::strap {area {cuts {}}} {
    set layers [rule straps]
    foreach layer $layers {
        rect $layer {*}$area
    }
    if {$cuts eq {}} {
        set cuts [grow $area [expr {-[dim pass strap_inset]}]]
    }
    lassign $cuts x1 y1 x2 y2
    set shortest [dim pass strap_cut_min]
    if {$x2 - $x1 >= $shortest && $y2 - $y1 >= $shortest} {
        foreach lower [lrange $layers 0 end-1] upper [lrange $layers 1 end] {
            vias $lower $upper $cuts
        }
    }
}

# Split the fingers into rows for an array about as tall as wide
proc ::pamsize::layout::pass_rows {fingers w l} {
    set pitch [expr {$l + [rule finger_space]}]
    set rows [expr {max(1, int(round(sqrt($fingers * $pitch / ($w + [rule pass row_overhead])))))}]
    set base [expr {$fingers / $rows}]
    set extra [expr {$fingers % $rows}]
    set counts {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend counts [expr {$base + ($row < $extra ? 1 : 0)}]
    }
    return $counts
}

# Place the rows in segments with well taps between them, gates contacted on both ends
proc ::pamsize::layout::pass_place {kind fingers w l} {
    set finger_pitch [expr {[internal $l] + [dim finger_space]}]
    set segment [dim pass segment]
    set tap_space [dim pass tap_space]
    set tap_width [ring_band]
    set y 0
    set rows {}
    set taps {}
    set index 0
    foreach count [pass_rows $fingers $w $l] {
        set parts [expr {max(1, int(ceil($count * $finger_pitch / double($segment))))}]
        set segments {}
        for {set part 0} {$part < $parts} {incr part} {
            lappend segments [mos $kind $w $l [expr {$count / $parts + ($part < $count % $parts ? 1 : 0)}] 1]
        }
        set width [expr {($parts - 1) * (2 * $tap_space + $tap_width)}]
        foreach info $segments {
            lassign [dict get $info diffusion] x1 y1 x2 y2
            set width [expr {$width + $x2 - $x1}]
        }
        lassign [dict get [lindex $segments 0] box] x1 y1 x2 y2
        set origin [expr {$y - $y1}]
        set x [expr {-$width / 2}]
        set part 0
        foreach info $segments {
            incr part
            lassign [dict get $info diffusion] dx1 dy1 dx2 dy2
            set ox [expr {$x - $dx1}]
            place [dict get $info cell] XMP_row${index}_$part $ox $origin
            lappend rows [list $info $origin $ox $index]
            set x [expr {$x + $dx2 - $dx1}]
            if {$part < $parts} {
                set tap_x1 [expr {$x + $tap_space}]
                lappend taps [list $tap_x1 [expr {$dy1 + $origin}] [expr {$tap_x1 + $tap_width}] [expr {$dy2 + $origin}] $index]
                set x [expr {$tap_x1 + $tap_width + $tap_space}]
            }
        }
        incr index
        set y [expr {$y + $y2 - $y1 + [dim pass row_space]}]
    }
    return [list $rows $taps]
}

# Widen the stripes and join them to bars over each row, VIN above the middle and VOUT below
proc ::pamsize::layout::pass_stripes {rows} {
    set pin [layer pin]
    set track [layer track]
    set reach [dim pass bar_reach]
    set split [dim pass bar_split]
    set edge [dim pass bar_edge]
    set via_split [dim pass via_split]
    set via_edge [dim pass via_edge]
    set half_stripe [half pass stripe_width]
    set half_via [expr {[cut_side $pin $track] / 2}]
    set row_ends {}
    foreach entry $rows {
        lassign $entry info origin ox index
        lassign [dict get $info diffusion] dx1 dy1 dx2 dy2
        set stripes [dict get $info stripes]
        set left [expr {[lindex $stripes 0 0] + $ox - $reach}]
        set right [expr {[lindex $stripes end 2] + $ox + $reach}]
        if {[dict exists $row_ends $index]} {
            lassign [dict get $row_ends $index] was_left was_right
            set left [expr {min($left, $was_left)}]
            set right [expr {max($right, $was_right)}]
        }
        dict set row_ends $index [list $left $right [expr {$dy1 + $origin}] [expr {$dy2 + $origin}]]
        set dy1 [expr {$dy1 + $origin}]
        set dy2 [expr {$dy2 + $origin}]
        set middle [expr {($dy1 + $dy2) / 2}]
        set stripe_index 0
        foreach stripe $stripes {
            set centre [expr {([lindex $stripe 0] + [lindex $stripe 2]) / 2 + $ox}]
            rect $pin [expr {$centre - $half_stripe}] [expr {[lindex $stripe 1] + $origin}] \
                [expr {$centre + $half_stripe}] [expr {[lindex $stripe 3] + $origin}]
            if {$stripe_index % 2 == 1} {
                vias $pin $track [list [expr {$centre - $half_via}] [expr {$middle + $via_split}] \
                    [expr {$centre + $half_via}] [expr {$dy2 - $via_edge}]]
            } else {
                vias $pin $track [list [expr {$centre - $half_via}] [expr {$dy1 + $via_edge}] \
                    [expr {$centre + $half_via}] [expr {$middle - $via_split}]]
            }
            incr stripe_index
        }
    }
    set bars {}
    dict for {index ends} $row_ends {
        lassign $ends left right dy1 dy2
        set middle [expr {($dy1 + $dy2) / 2}]
        set vin [list $left [expr {$middle + $split}] $right [expr {$dy2 - $edge}]]
        set vout [list $left [expr {$dy1 + $edge}] $right [expr {$middle - $split}]]
        rect $track {*}$vin
        rect $track {*}$vout
        lappend bars [list VIN $vin] [list VOUT $vout]
    }
    return [list $row_ends $bars]
}

# Draw the well taps between segments, tied up to the VIN bar of their row
proc ::pamsize::layout::pass_taps {taps} {
    set pin [layer pin]
    set track [layer track]
    set split [dim pass bar_split]
    set edge [dim pass bar_edge]
    set half_via [expr {[cut_side $pin $track] / 2}]
    foreach tap $taps {
        lassign $tap x1 y1 x2 y2
        set centre [expr {($x1 + $x2) / 2}]
        set middle [expr {($y1 + $y2) / 2}]
        tap_strip n $x1 $y1 $x2 $y2 [expr {$middle + $split}] [expr {$y2 - $edge}] \
            [expr {$middle + [dim pass via_split]}]
        vias $pin $track [list [expr {$centre - $half_via}] [expr {$middle + [dim pass tap_via_split]}] \
            [expr {$centre + $half_via}] [expr {$y2 - [dim pass tap_via_edge]}]]
    }
}

# Find the stripe extent over every row
proc ::pamsize::layout::pass_extent {rows} {
    set low {}
    set high {}
    foreach entry $rows {
        lassign $entry info origin ox
        set first [expr {[lindex [dict get $info stripes] 0 0] + $ox}]
        set last [expr {[lindex [dict get $info stripes] end 2] + $ox}]
        set low [expr {$low eq {} ? $first : min($low, $first)}]
        set high [expr {$high eq {} ? $last : max($high, $last)}]
    }
    return [list $low $high]
}

# Join the gates with bars between rows and spines at both ends of the array
proc ::pamsize::layout::pass_gates {rows row_count low high} {
    set pin [layer pin]
    set gap [dim pass spine_gap]
    set spine [dim pass spine]
    set reach [dim pass gate_reach]
    set spine_left [list [expr {$low - $gap - $spine}] [expr {$low - $gap}]]
    set spine_right [list [expr {$high + $gap}] [expr {$high + $gap + $spine}]]
    set gate_low {}
    set gate_high {}
    for {set row 0} {$row <= $row_count} {incr row} {
        if {$row > 0} {
            lassign [lindex $rows [row_first $rows [expr {$row - 1}]]] info origin
            set pad [lindex [dict get $info gates] 0]
            set bar_y1 [expr {[lindex $pad 1] + $origin}]
            set bar_y2 [expr {[lindex $pad 3] + $origin + $reach}]
        }
        if {$row < $row_count} {
            lassign [lindex $rows [row_first $rows $row]] info origin
            set pad [lindex [dict get $info bottom_gates] 0]
            if {$row == 0} {
                set bar_y1 [expr {[lindex $pad 1] + $origin - $reach}]
            }
            set bar_y2 [expr {[lindex $pad 3] + $origin}]
        }
        rect $pin [lindex $spine_left 0] $bar_y1 [lindex $spine_right 1] $bar_y2
        if {$gate_low eq {}} {
            set gate_low $bar_y1
        }
        set gate_high $bar_y2
    }
    rect $pin [lindex $spine_left 0] $gate_low [lindex $spine_left 1] $gate_high
    rect $pin [lindex $spine_right 0] $gate_low [lindex $spine_right 1] $gate_high
    return [list $spine_left $spine_right $gate_low $gate_high]
}

# Draw the well ring, tied to VIN, and the substrate ring around the well
proc ::pamsize::layout::pass_rings {rows content} {
    foreach entry $rows {
        lassign $entry info origin ox
        lassign [dict get $info box] x1 y1 x2 y2
        set content [merge $content [list [expr {$x1 + $ox}] [expr {$y1 + $origin}] [expr {$x2 + $ox}] [expr {$y2 + $origin}]]]
    }
    set band [ring_band]
    set well_centre [grow $content [expr {[dim groups clearance] + $band / 2}]]
    set well [grow [ring n $well_centre] [dim groups well_margin]]
    rect [layer well] {*}$well
    set substrate_centre [grow $well [expr {[dim pass ring_gap] + $band / 2}]]
    set substrate [ring p $substrate_centre]
    return [list $well_centre $substrate_centre $substrate]
}

# Draw the straps, VIN and VOUT taking turns, each joined to the bars of its net
proc ::pamsize::layout::pass_straps {low high strap_top strap_bottom vin_bottom vout_top bars well_centre} {
    set pin [layer pin]
    set track [layer track]
    set first [lindex [rule straps] 0]
    set inset [dim pass joint_inset]
    set strap_inset [dim pass strap_inset]
    set span [expr {$high - $low}]
    set gap [dim pass strap_gap]
    set count [expr {2 * max(1, int(round($span / (2.0 * [dim pass strap_target]))))}]
    set pitch [expr {($span + $gap) / double($count)}]
    set straps {}
    for {set strap 0} {$strap < $count} {incr strap} {
        set x1 [expr {$low + int(round($strap * $pitch))}]
        set x2 [expr {$low + int(round(($strap + 1) * $pitch)) - $gap}]
        if {$strap % 2 == 0} {
            set net VIN
            set area [list $x1 $vin_bottom $x2 $strap_top]
        } else {
            set net VOUT
            set area [list $x1 $strap_bottom $x2 $vout_top]
        }
        strap $area
        lappend straps [list $net $x1 $x2]

        # Join the strap to the bars of its net
        foreach bar $bars {
            lassign $bar bar_net bar_area
            if {$bar_net ne $net} {
                continue
            }
            lassign $bar_area bx1 by1 bx2 by2
            set cx1 [expr {max($x1, $bx1) + $inset}]
            set cx2 [expr {min($x2, $bx2) - $inset}]
            if {$cx2 - $cx1 >= [cut_side $track $first]} {
                vias $track $first [list $cx1 [expr {$by1 + $inset}] $cx2 [expr {$by2 - $inset}]]
            }
        }

        # Tie the well ring under each VIN strap
        if {$net eq "VIN"} {
            set ring_y [lindex $well_centre 3]
            set half [expr {[cut_side $pin $first] / 2}]
            vias $pin $first [list [expr {$x1 + $strap_inset}] [expr {$ring_y - $half}] \
                [expr {$x2 - $strap_inset}] [expr {$ring_y + $half}]]
        }
    }
    return $straps
}

# Check that each net's straps together carry the load current
proc ::pamsize::layout::check_straps {straps} {
    variable load_current
    set needed [strap_width $load_current [rule straps]]
    foreach net {VIN VOUT} {
        set total 0
        foreach strap $straps {
            lassign $strap strap_net x1 x2
            if {$strap_net eq $net} {
                incr total [expr {$x2 - $x1}]
            }
        }
        if {$total < $needed} {
            error "the $net straps of the pass array are [microns $total] um wide, [microns $needed] um are needed"
        }
    }
}

# Draw the pass array in its own cell, with VOUT on even stripes and VIN on odd ones
proc ::pamsize::layout::pass_draw {cell kind fingers w l} {
    cellname create $cell
    load $cell
    set pin [layer pin]
    set track [layer track]

    lassign [pass_place $kind $fingers $w $l] rows taps
    lassign [pass_stripes $rows] row_ends bars
    pass_taps $taps
    lassign [pass_extent $rows] low high
    set row_count [dict size $row_ends]
    lassign [pass_gates $rows $row_count $low $high] spine_left spine_right gate_low gate_high
    set content [list [lindex $spine_left 0] $gate_low [lindex $spine_right 1] $gate_high]
    lassign [pass_rings $rows $content] well_centre substrate_centre substrate

    # Draw the straps clear of the substrate ring
    set clear [dim pass strap_clear]
    set strap_top [expr {[lindex $substrate 3] + $clear}]
    set strap_bottom [expr {[lindex $substrate 1] - $clear}]
    set vin_bottom [lindex [dict get $row_ends 0] 2]
    set vout_top [lindex [dict get $row_ends [expr {$row_count - 1}]] 3]
    set straps [pass_straps $low $high $strap_top $strap_bottom $vin_bottom $vout_top $bars $well_centre]

    # Tie the substrate ring along its bottom side to the VSS bus
    set vss_y [lindex $substrate_centre 1]
    lassign $substrate sx1 sy1 sx2 sy2
    set half_bus [half pass bus]
    set bus_inset [dim pass bus_inset]
    set half_via [expr {[cut_side $pin $track] / 2}]
    rect $track $sx1 [expr {$vss_y - $half_bus}] $sx2 [expr {$vss_y + $half_bus}]
    vias $pin $track [list [expr {$sx1 + $bus_inset}] [expr {$vss_y - $half_via}] \
        [expr {$sx2 - $bus_inset}] [expr {$vss_y + $half_via}]]

    # Take the gate out over the rings on the track metal
    set gate_x [expr {([lindex $spine_right 0] + [lindex $spine_right 1]) / 2}]
    set gate_y [expr {$sy2 + $clear}]
    set via_y [expr {$gate_high - [dim pass bar_reach]}]
    set half_wire [half pass gate_wire]
    vias $pin $track [via_spot $pin $track $gate_x $via_y]
    rect $track [expr {$gate_x - $half_wire}] [expr {$via_y - [dim tracks width] / 2}] \
        [expr {$gate_x + $half_wire}] $gate_y

    check_straps $straps

    select top cell
    set box [box values]
    select clear
    return [dict create cell $cell box $box straps $straps strap_top $strap_top \
        strap_bottom $strap_bottom gate [list $gate_x $gate_y] vss [list $sx2 $vss_y]]
}

# Find the first segment of a row
proc ::pamsize::layout::row_first {rows index} {
    set position 0
    foreach entry $rows {
        if {[lindex $entry 3] == $index} {
            return $position
        }
        incr position
    }
    error "pass array has no row $index"
}
