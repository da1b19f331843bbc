# Guard rings and wells

# Name the layer of each band and cut of a p or n tap, lowest first, with its width
proc ::pamsize::layout::tap_stack {kind} {
    set bands {}
    foreach {name width} [rule ring_bands] {
        if {$name eq "tap"} {
            set name [rule taps ${kind}_tap]
        }
        lappend bands $name [internal $width]
    }
    set cuts {}
    foreach {name width} [rule ring_cuts] {
        if {$name eq "contact"} {
            set name [rule taps ${kind}_contact]
        }
        lappend cuts $name [internal $width]
    }
    return [list $bands $cuts]
}

# Find the width of a ring's tap band
proc ::pamsize::layout::ring_band {} {
    return [dim ring_bands tap]
}

# Draw a tap ring on a centre line, contacted on all four sides, and return its outer box
proc ::pamsize::layout::ring {kind centre} {
    lassign $centre x1 y1 x2 y2
    lassign [tap_stack $kind] bands cuts
    set corner [dim ring_corner]

    # Paint the bands from the tap up to the pin metal
    foreach {layer width} $bands {
        set half [expr {$width / 2}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }

    # Contact each side, clear of the corners
    foreach {cut width} $cuts {
        set half [expr {$width / 2}]
        rect $cut [expr {$x1 + $corner}] [expr {$y1 - $half}] [expr {$x2 - $corner}] [expr {$y1 + $half}]
        rect $cut [expr {$x1 + $corner}] [expr {$y2 - $half}] [expr {$x2 - $corner}] [expr {$y2 + $half}]
        rect $cut [expr {$x1 - $half}] [expr {$y1 + $corner}] [expr {$x1 + $half}] [expr {$y2 - $corner}]
        rect $cut [expr {$x2 - $half}] [expr {$y1 + $corner}] [expr {$x2 + $half}] [expr {$y2 - $corner}]
    }
    return [grow $centre [expr {[ring_band] / 2}]]
}

# Draw a tap bar across a ring, joining its left and right sides
proc ::pamsize::layout::ring_bar {kind x1 x2 y} {
    lassign [tap_stack $kind] bands cuts
    set corner [dim ring_corner]
    foreach {layer width} $bands {
        set half [expr {$width / 2}]
        rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }
    foreach {cut width} $cuts {
        set half [expr {$width / 2}]
        rect $cut [expr {$x1 + $corner}] [expr {$y - $half}] [expr {$x2 - $corner}] [expr {$y + $half}]
    }
}

# Draw an upright tap strip whose pin metal, and the cut under it, cover only its upper part
proc ::pamsize::layout::tap_strip {kind x1 y1 x2 y2 metal_y1 metal_y2 cut_y1} {
    lassign [tap_stack $kind] bands cuts
    set corner [dim ring_corner]
    set centre [expr {($x1 + $x2) / 2}]
    set last_band [expr {[llength $bands] / 2 - 1}]
    set last_cut [expr {[llength $cuts] / 2 - 1}]
    set index 0
    foreach {layer width} $bands {
        set half [expr {$width / 2}]
        if {$index == $last_band} {
            rect $layer [expr {$centre - $half}] $metal_y1 [expr {$centre + $half}] $metal_y2
        } elseif {$index == 0} {
            rect $layer $x1 $y1 $x2 $y2
        } else {
            rect $layer [expr {$centre - $half}] $y1 [expr {$centre + $half}] $y2
        }
        incr index
    }
    set index 0
    foreach {cut width} $cuts {
        set half [expr {$width / 2}]
        set bottom [expr {$index == $last_cut ? $cut_y1 : $y1 + $corner}]
        rect $cut [expr {$centre - $half}] $bottom [expr {$centre + $half}] [expr {$y2 - $corner}]
        incr index
    }
}

# Tie a ring to the track metal at a point on it
proc ::pamsize::layout::ring_tie {x y} {
    return [vias [layer pin] [layer track] [via_spot [layer pin] [layer track] $x $y]]
}
