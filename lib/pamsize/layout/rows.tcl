# Device rows and their routing channels

# Describe a unit of a row, a MOS device on nets drain gate source or a resistor on nets top bottom
proc ::pamsize::layout::unit {name info nets} {
    return [dict create name $name info $info nets $nets]
}

# List the pins of a unit relative to its cell origin: net, side, x, y and riser width
proc ::pamsize::layout::unit_pins {unit} {
    set riser_width [dim tracks riser]
    set inset [dim tracks pin_inset]
    set info [dict get $unit info]
    set nets [dict get $unit nets]
    set pins {}
    if {[dict exists $info stripes]} {
        lassign $nets drain gate source
        set pad [lindex [dict get $info gates] 0]
        lassign $pad x1 y1 x2 y2
        lappend pins [list $gate top [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] $riser_width]
        foreach stripe [dict get $info stripes] net [list $drain $source] {
            lassign $stripe x1 y1 x2 y2
            lappend pins [list $net bottom [expr {($x1 + $x2) / 2}] [expr {$y1 + $inset}] [expr {$x2 - $x1}]]
        }
    } else {
        lassign $nets upper lower
        foreach side {top bottom} net [list $upper $lower] {
            lassign [dict get $info $side] x1 y1 x2 y2
            set width [expr {$x2 - $x1}]
            if {$side eq "top"} {
                lappend pins [list $net top [expr {($x1 + $x2) / 2}] [expr {$y2 - $inset}] $width]
            } else {
                lappend pins [list $net bottom [expr {($x1 + $x2) / 2}] [expr {$y1 + $inset}] $width]
            }
        }
    }
    return $pins
}

# Lay units side by side from x = 0, centred on y = 0
proc ::pamsize::layout::row_plan {units gap} {
    set x 0
    set placed {}
    set pins {}
    set top 0
    set bottom 0
    foreach unit $units {
        lassign [dict get $unit info box] x1 y1 x2 y2
        set dx [expr {$x - $x1}]
        set dy [expr {-(($y1 + $y2) / 2)}]
        lappend placed [list $unit $dx $dy]
        foreach pin [unit_pins $unit] {
            lassign $pin net side px py width
            lappend pins [list $net $side [expr {$px + $dx}] [expr {$py + $dy}] $width]
        }
        set top [expr {max($top, $y2 + $dy)}]
        set bottom [expr {min($bottom, $y1 + $dy)}]
        set x [expr {$x + $x2 - $x1 + $gap}]
    }
    return [dict create placed $placed pins $pins width [expr {$x - $gap}] top $top bottom $bottom]
}

# List the nets of the channels above and below a row
proc ::pamsize::layout::row_channels {plan} {
    set channels {top {} bottom {}}
    foreach pin [dict get $plan pins] {
        lassign $pin net side
        if {$net ni [dict get $channels $side]} {
            dict lappend channels $side $net
        }
    }
    return $channels
}

# Pack net spans on tracks, first fit from the left, running nets with a trunk out to the left
proc ::pamsize::layout::assign_tracks {pins side exits left} {
    set track_spacing [dim tracks spacing]
    set reach [dim tracks reach]
    set spans {}
    set counts {}
    foreach pin $pins {
        lassign $pin net pin_side x
        if {$pin_side ne $side} {
            continue
        }
        dict incr counts $net
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x - $reach)}] [expr {max($high, $x + $reach)}]]
        } else {
            dict set spans $net [list [expr {$x - $reach}] [expr {$x + $reach}]]
        }
    }
    set order {}
    dict for {net span} $spans {
        lassign $span low high
        if {$net in $exits} {
            set low $left
        } elseif {[dict get $counts $net] < 2} {
            error "net $net has a single pin and no trunk"
        }
        lappend order [list $net $low $high]
    }
    set ends {}
    set tracks {}
    foreach span [lsort -integer -index 1 $order] {
        lassign $span net low high
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] + $track_spacing > $low} {
            incr index
        }
        if {$index == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $index $high
        }
        lappend tracks [list $net $low $high $index]
    }
    return [list [llength $ends] $tracks]
}

# Find the height of a channel of so many tracks
proc ::pamsize::layout::channel_height {count} {
    set track_pitch [dim tracks pitch]
    set track_clearance [dim tracks clearance]
    if {$count == 0} {
        return 0
    }
    return [expr {2 * $track_clearance + ($count - 1) * $track_pitch}]
}

# Draw the tracks of a channel and the risers that reach them, and give the exit levels and
# the track areas by net. The edge is the row's top or bottom, direction is 1 upwards or
# -1 downwards, and dx dy place the row.
proc ::pamsize::layout::draw_channel {pins side tracks edge direction dx dy exits} {
    set track_width [dim tracks width]
    set track_pitch [dim tracks pitch]
    set track_clearance [dim tracks clearance]
    set pin_metal [layer pin]
    set track_metal [layer track]
    set half [expr {$track_width / 2}]
    set level {}
    set exit_levels {}
    set areas {}
    foreach track $tracks {
        lassign $track net low high index
        set y [expr {$edge + $direction * ($track_clearance + $index * $track_pitch)}]
        set area [list [expr {$low + $dx}] [expr {$y - $half}] [expr {$high + $dx}] [expr {$y + $half}]]
        rect $track_metal {*}$area
        dict lappend areas $net $area
        dict lappend level $net [list $low $high $y]
        if {$net in $exits} {
            lappend exit_levels [list $net $y]
        }
    }

    # Run a riser from each pin to the track of its net
    foreach pin $pins {
        lassign $pin net pin_side x y width
        if {$pin_side ne $side} {
            continue
        }
        set target {}
        foreach span [dict get $level $net] {
            lassign $span low high ty
            if {$x >= $low && $x <= $high} {
                set target $ty
            }
        }
        set half_width [expr {$width / 2}]
        rect $pin_metal [expr {$x + $dx - $half_width}] [expr {$y + $dy}] \
            [expr {$x + $dx - $half_width + $width}] $target
        vias $pin_metal $track_metal [via_spot $pin_metal $track_metal [expr {$x + $dx}] $target]
    }
    return [dict create exits $exit_levels tracks $areas]
}
