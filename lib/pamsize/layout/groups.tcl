# Device groups in their guard rings

# Plan the rows of an nmos, pmos or resistor group
proc ::pamsize::layout::group_plan {name kind ring_net rows gap} {
    set plans {}
    set width 0
    foreach units $rows {
        set plan [row_plan $units $gap]
        lappend plans $plan
        set width [expr {max($width, [dict get $plan width])}]
    }
    return [dict create name $name kind $kind ring_net $ring_net plans $plans width $width]
}

# List the nets of every channel of a group
proc ::pamsize::layout::group_channels {group} {
    set result {}
    foreach plan [dict get $group plans] {
        set channels [row_channels $plan]
        lappend result [dict get $channels top] [dict get $channels bottom]
    }
    return $result
}

# Draw a group in its own cell, every net with a trunk leaving on the left
proc ::pamsize::layout::group_draw {group trunks} {
    set ring_clearance [dim groups clearance]
    set well_margin [dim groups well_margin]
    set exit_overhang [dim groups exit_overhang]
    set row_gap [dim tracks row_gap]
    set ring_band [ring_band]
    set half_track [half tracks width]
    set cell [dict get $group name]
    cellname create $cell
    load $cell
    set width [dict get $group width]

    # Find the left side of the ring, where the exits leave
    set ring_left [expr {-$ring_clearance - $ring_band / 2}]
    set exit_x [expr {$ring_left - $ring_band / 2 - $exit_overhang}]

    # Stack the rows upwards, each between its two channels
    set y 0
    set exits {}
    set tracks {}
    set bars {}
    foreach plan [dict get $group plans] {
        if {$y > 0 && [dict get $group kind] ne "resistor"} {
            # Leave room for a tap bar between rows, so that no device is far from a tap
            set y [expr {$y - $row_gap + $ring_clearance + $ring_band / 2}]
            lappend bars $y
            set y [expr {$y + $ring_band / 2 + $ring_clearance}]
        }
        set dx [expr {($width - [dict get $plan width]) / 2}]
        set left [expr {$exit_x - $dx}]
        set pins [dict get $plan pins]
        lassign [assign_tracks $pins bottom $trunks $left] below_count below
        lassign [assign_tracks $pins top $trunks $left] above_count above

        set dy [expr {$y + [channel_height $below_count] - [dict get $plan bottom]}]
        foreach entry [dict get $plan placed] {
            lassign $entry unit ux uy
            place [dict get $unit info cell] [dict get $unit name] [expr {$ux + $dx}] [expr {$uy + $dy}]
        }
        set bottom_edge [expr {[dict get $plan bottom] + $dy}]
        set top_edge [expr {[dict get $plan top] + $dy}]
        foreach {side assigned edge direction} [list bottom $below $bottom_edge -1 top $above $top_edge 1] {
            set channel [draw_channel $pins $side $assigned $edge $direction $dx $dy $trunks]
            lappend exits {*}[dict get $channel exits]
            dict for {net areas} [dict get $channel tracks] {
                dict lappend tracks $net {*}$areas
            }
        }
        set y [expr {$top_edge + [channel_height $above_count] + $row_gap}]
    }
    set y [expr {$y - $row_gap}]

    # Draw the guard ring around the rows and channels, tied on its lower left corner
    set centre [list $ring_left [expr {-$ring_clearance - $ring_band / 2}] \
        [expr {$width + $ring_clearance + $ring_band / 2}] [expr {$y + $ring_clearance + $ring_band / 2}]]
    set kind [dict get $group kind]
    set tap [expr {$kind eq "pmos" ? "n" : "p"}]
    set outer [ring $tap $centre]
    lassign $centre x1 y1 x2
    foreach bar $bars {
        ring_bar $tap $x1 $x2 $bar
    }
    ring_tie $x1 $y1
    rect [layer track] $exit_x [expr {$y1 - $half_track}] $x1 [expr {$y1 + $half_track}]
    lappend exits [list [dict get $group ring_net] $y1]
    if {$kind eq "pmos"} {
        set outer [grow $outer $well_margin]
        rect [layer well] {*}$outer
    }
    return [dict create cell $cell box $outer exits $exits exit_x $exit_x tracks $tracks]
}
