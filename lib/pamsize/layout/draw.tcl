# Drawing helpers

namespace eval ::pamsize::layout {
    # Layout entry of the kit, and Magic internal units per um
    variable rules {}
    variable per_um {}
}

# Take the kit's layout entry and the scale of the loaded technology
proc ::pamsize::layout::use_kit {kit} {
    variable rules
    variable per_um

    # The kits' start-up files set different input units, so every length goes through internal units
    units internal
    snap internal
    set rules [dict get $kit layout]
    set per_um [expr {1.0 / [cif scale out]}]
}

# Convert um to Magic internal units
proc ::pamsize::layout::internal {value} {
    variable per_um
    return [expr {int(round($value * $per_um))}]
}

# Convert internal units to um
proc ::pamsize::layout::microns {value} {
    variable per_um
    return [expr {$value / $per_um}]
}

# Read an entry of the kit's layout data
proc ::pamsize::layout::rule {key args} {
    variable rules
    if {![dict exists $rules $key {*}$args]} {
        error "the kit's layout data has no [join [list $key {*}$args] { }]"
    }
    return [dict get $rules $key {*}$args]
}

# Read a length of the kit's layout data in internal units
proc ::pamsize::layout::dim {key args} {
    return [internal [rule $key {*}$args]]
}

# Read half a length of the kit's layout data in internal units
proc ::pamsize::layout::half {key args} {
    return [expr {[dim $key {*}$args] / 2}]
}

# Name the kit layer that plays a role
proc ::pamsize::layout::layer {role} {
    return [rule roles $role]
}

# Paint a layer over a rectangle
proc ::pamsize::layout::rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Grow a rectangle on every side
proc ::pamsize::layout::grow {area by} {
    lassign $area x1 y1 x2 y2
    return [list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]]
}

# Move a rectangle by an offset
proc ::pamsize::layout::shift {area dx dy} {
    lassign $area x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Widen a rectangle about its centre until each side is at least a given length
proc ::pamsize::layout::at_least {area side} {
    lassign $area x1 y1 x2 y2
    if {$x2 - $x1 < $side} {
        set x1 [expr {($x1 + $x2 - $side) / 2}]
        set x2 [expr {$x1 + $side}]
    }
    if {$y2 - $y1 < $side} {
        set y1 [expr {($y1 + $y2 - $side) / 2}]
        set y2 [expr {$y1 + $side}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Merge two rectangles into the box around both
proc ::pamsize::layout::merge {first second} {
    if {$first eq {}} {
        return $second
    }
    lassign $first a1 b1 a2 b2
    lassign $second c1 d1 c2 d2
    return [list [expr {min($a1, $c1)}] [expr {min($b1, $d1)}] \
        [expr {max($a2, $c2)}] [expr {max($b2, $d2)}]]
}

# Centre a rectangle of the given size on a point
proc ::pamsize::layout::around {x y width height} {
    set half_width [expr {$width / 2}]
    set half_height [expr {$height / 2}]
    return [list [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x - $half_width + $width}] [expr {$y - $half_height + $height}]]
}

# Find the levels of two metals in the stack
proc ::pamsize::layout::levels {from to} {
    set metals [rule metals]
    set low [lsearch $metals $from]
    set high [lsearch $metals $to]
    if {$low < 0 || $high <= $low} {
        error "no via stack from $from to $to"
    }
    return [list $low $high]
}

# Find the largest cut of a stack, the side of its smallest via area
proc ::pamsize::layout::cut_side {from to} {
    lassign [levels $from $to] low high
    set side 0
    for {set level $low} {$level < $high} {incr level} {
        set side [expr {max($side, [dim cut_size [lindex [rule cuts] $level]])}]
    }
    return $side
}

# Centre the smallest via area of a stack on a point
proc ::pamsize::layout::via_spot {from to x y} {
    set side [cut_side $from $to]
    return [around $x $y $side $side]
}

# Stack cuts from one metal up to another over an area
proc ::pamsize::layout::vias {from to area} {
    set metals [rule metals]
    set cuts [rule cuts]
    lassign [levels $from $to] low high

    # Widen the area to the largest cut
    lassign [at_least $area [cut_side $from $to]] x1 y1 x2 y2

    # Paint the metal pads, then the cuts
    for {set level $low} {$level <= $high} {incr level} {
        set margin 0
        foreach below [list [expr {$level - 1}] $level] {
            if {$below >= $low && $below < $high} {
                set margin [expr {max($margin, [dim cut_margin [lindex $cuts $below]])}]
            }
        }
        set pad [grow [list $x1 $y1 $x2 $y2] $margin]
        lassign [at_least $pad [dim pad_size [lindex $metals $level]]] px1 py1 px2 py2
        rect [lindex $metals $level] $px1 $py1 $px2 $py2
    }
    for {set level $low} {$level < $high} {incr level} {
        rect [lindex $cuts $level] $x1 $y1 $x2 $y2
    }
    return [list $x1 $y1 $x2 $y2]
}

# Label a port on metal and give it its index, class and use
proc ::pamsize::layout::port_label {name layer area index class use} {
    rect $layer {*}$area
    box values {*}$area
    label $name c $layer
    port make $index
    port class $class
    port use $use
}

# Place a cell with its origin on a point
proc ::pamsize::layout::place {cell name x y {orientation 0}} {
    box values $x $y $x $y
    getcell $cell $orientation child 0 0
    identify $name
    select clear
}
