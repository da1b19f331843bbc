# Device cells from the kit generators

namespace eval ::pamsize::layout {
    # Cells made by the generators, by parameters, and the shapes read back from each
    variable generated {}
    variable shapes {}

    # Device names from the kit data
    variable device {}
}

# Make a device cell once for each set of parameters
proc ::pamsize::layout::generate {kind args} {
    variable generated
    variable device
    set key [list $kind {*}$args]
    if {[dict exists $generated $key]} {
        return [dict get $generated $key]
    }
    box values 0 0 0 0
    set cell [magic::gencell_makecell [rule generator]::[dict get $device $kind] {*}$args]
    if {$cell eq "" || [cellname list exists $cell] == 0} {
        error "the kit generator made no cell for $kind $args"
    }
    dict set generated $key $cell
    read_shapes $cell
    return $cell
}

# Read the rectangles of a generated cell back from its file
proc ::pamsize::layout::read_shapes {cell} {
    variable shapes

    # Magic has no command that lists a cell's rectangles, so the cell is written out
    # first, into the folder that receives it at the end anyway
    writeall force $cell
    set channel [open $cell.mag r]
    set text [read $channel]
    close $channel

    # Magic writes a cell at the coarsest grid its shapes allow, so scale by the file's own grid
    lassign [tech lambda] lambda_n lambda_d
    set file_n 1
    set file_d 1
    regexp -line {^magscale (\d+) (\d+)$} $text -> file_n file_d
    set factor [expr {$lambda_d * $file_n / ($lambda_n * $file_d)}]
    if {$factor * $lambda_n * $file_d != $lambda_d * $file_n} {
        error "generated cell $cell has a grid of $file_n/$file_d that does not fit the internal grid"
    }

    set layers {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> name]} {
            set layer $name
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $factor}}]
        }
    }
    if {[dict size $layers] == 0} {
        error "generated cell $cell has no shapes"
    }
    dict set shapes $cell $layers
}

# List the rectangles of one layer in a generated cell
proc ::pamsize::layout::layer_rects {cell layer} {
    variable shapes
    set layers [dict get $shapes $cell]
    if {![dict exists $layers $layer]} {
        return {}
    }
    return [dict get $layers $layer]
}

# Find the box around the drawn layers of a generated cell
proc ::pamsize::layout::cell_box {cell} {
    variable shapes
    set area {}
    dict for {layer rects} [dict get $shapes $cell] {
        if {$layer in {checkpaint error_p error_s error_ps properties}} {
            continue
        }
        foreach r $rects {
            set area [merge $area $r]
        }
    }
    return $area
}

# Find the box around a list of rectangles
proc ::pamsize::layout::union {rects} {
    set area {}
    foreach r $rects {
        set area [merge $area $r]
    }
    return $area
}

# Sort rectangles from left to right
proc ::pamsize::layout::by_x {rects} {
    return [lsort -integer -index 0 $rects]
}

# Make a thick-oxide MOS cell, gates contacted on top or on both ends, and find its terminals
proc ::pamsize::layout::mos {kind w l {fingers 1} {both_ends 0}} {
    set cell [generate $kind {*}[dict merge [rule mos] \
        [list w $w l $l nf $fingers m 1 botc $both_ends]]]

    # Find the source and drain stripes on the pin metal
    lassign [rule stripe_grow] - grow_x - grow_y
    set stripes {}
    foreach r [by_x [layer_rects $cell [rule ${kind}_contact]]] {
        lappend stripes [grow_xy $r [internal $grow_x] [internal $grow_y]]
    }

    # Find the gate pads on the pin metal, over the poly contacts
    lassign [rule gate_grow] - grow_x - grow_y
    set top {}
    set bottom {}
    set diffusion [union [concat {*}[lmap layer [rule ${kind}_diffusion] {layer_rects $cell $layer}]]]
    set middle [expr {([lindex $diffusion 1] + [lindex $diffusion 3]) / 2}]
    foreach r [by_x [layer_rects $cell [rule poly_contact]]] {
        set pad [grow_xy $r [internal $grow_x] [internal $grow_y]]
        if {[lindex $r 1] > $middle} {
            lappend top $pad
        } else {
            lappend bottom $pad
        }
    }
    if {[llength $stripes] != $fingers + 1 || [llength $top] != $fingers} {
        error "unexpected shapes in $cell: [llength $stripes] stripes, [llength $top] gate contacts"
    }
    return [dict create cell $cell box [cell_box $cell] diffusion $diffusion \
        stripes $stripes gates $top bottom_gates $bottom]
}

# Grow a rectangle by different amounts across and along
proc ::pamsize::layout::grow_xy {area dx dy} {
    lassign $area x1 y1 x2 y2
    return [list [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Make an upright high-resistance poly cell and find its end pads
proc ::pamsize::layout::resistor {l} {
    set cell [generate resistor {*}[dict merge [rule resistor] [list l $l]]]
    set pads {}
    foreach r [lsort -integer -index 1 [layer_rects $cell [rule resistor_contact]]] {
        lassign $r x1 y1 x2 y2
        set cuts [union [lmap c [layer_rects $cell [rule resistor_cut]] {
            if {[lindex $c 1] >= $y1 && [lindex $c 3] <= $y2} {set c} else continue
        }]]
        lappend pads [grow $cuts [dim resistor_grow]]
    }
    if {[llength $pads] != 2} {
        error "unexpected shapes in $cell: [llength $pads] end contacts"
    }
    return [dict create cell $cell box [cell_box $cell] \
        bottom [lindex $pads 0] top [lindex $pads 1]]
}

# Make a MIM capacitor cell and find its plates
proc ::pamsize::layout::capacitor {w l} {
    set cell [generate capacitor {*}[dict merge [rule capacitor] [list w $w l $l]]]
    set plate [union [layer_rects $cell [rule cap_contact]]]
    set top {}
    foreach r [layer_rects $cell [layer cap_top]] {
        if {[lindex $r 0] <= [lindex $plate 0] && [lindex $r 2] >= [lindex $plate 0]} {
            set top [merge $top $r]
        }
    }

    # Cover what the kit wants under the top plate metal
    foreach name [rule cap_cover] {
        set top [merge $top [union [layer_rects $cell $name]]]
    }
    return [dict create cell $cell box [cell_box $cell] \
        bottom [union [layer_rects $cell [layer cap_bottom]]] top $top]
}
