# Compensation capacitor and zero resistor

# Draw the capacitor units in columns of at most so many rows
proc ::pamsize::layout::cap_draw {cell units w l rows} {
    set cap_gap [dim compensation cap_gap]
    set cap_spine [dim compensation cap_spine]
    set cap_bar [dim compensation cap_bar]
    set bottom_metal [layer cap_bottom]
    set top_metal [layer cap_top]
    cellname create $cell
    load $cell
    set info [capacitor $w $l]
    lassign [dict get $info box] x1 y1 x2 y2
    set unit_width [expr {$x2 - $x1}]
    set unit_height [expr {$y2 - $y1}]

    # Find the columns for the rows, then balance the rows
    set columns [expr {($units + $rows - 1) / $rows}]
    set rows [expr {($units + $columns - 1) / $columns}]

    # Place the units, cover their top contacts and merge their bottom plates, column by column and across the gaps
    set sheet {}
    set placed 0
    set half_gap [expr {$cap_gap / 2}]
    lassign [dict get $info top] tx1 ty1 tx2 ty2
    for {set column 0} {$column < $columns} {incr column} {
        set plates {}
        for {set row 0} {$row < $rows && $placed < $units} {incr row} {
            incr placed
            set ox [expr {$column * ($unit_width + $cap_gap) - $x1}]
            set oy [expr {$row * ($unit_height + $cap_gap) - $y1}]
            place [dict get $info cell] XCC_$placed $ox $oy
            rect $top_metal [expr {$tx1 + $ox}] [expr {$ty1 + $oy}] [expr {$tx2 + $ox}] [expr {$ty2 + $oy}]
            lassign [dict get $info bottom] bx1 by1 bx2 by2
            set plates [merge $plates [list [expr {$bx1 + $ox}] [expr {$by1 + $oy}] \
                [expr {$bx2 + $ox}] [expr {$by2 + $oy}]]]
        }
        lassign $plates bx1 by1 bx2 by2
        set bx1 [expr {$column > 0 ? $bx1 - $half_gap : $bx1}]
        set bx2 [expr {$column < $columns - 1 ? $bx2 + $half_gap : $bx2}]
        rect $bottom_metal $bx1 $by1 $bx2 $by2
        set sheet [merge $sheet $plates]
    }

    # Join the top plates with a spine in each column and a bar above
    set bar_y1 [expr {[lindex $sheet 3] + [dim compensation bar_clear]}]
    set bar_y2 [expr {$bar_y1 + $cap_bar}]
    for {set column 0} {$column < $columns} {incr column} {
        set ox [expr {$column * ($unit_width + $cap_gap) - $x1}]
        set oy [expr {-$y1}]
        rect $top_metal [expr {$tx1 + $ox}] [expr {$ty1 + $oy}] [expr {$tx1 + $ox + $cap_spine}] $bar_y2
    }
    rect $top_metal [expr {$tx1 - $x1}] $bar_y1 [lindex $sheet 2] $bar_y2

    select top cell
    set box [box values]
    select clear
    return [dict create cell $cell box $box cz [expr {($bar_y1 + $bar_y2) / 2}]]
}

# Draw the zero resistor chain lying flat in its own ring, with GATE leaving upwards and CZ downwards
proc ::pamsize::layout::rz_draw {cell units l} {
    set pin [layer pin]
    set track [layer track]
    set clear [dim compensation exit_clear]
    set reach [dim compensation exit_reach]
    set half_wire [half compensation wire]
    set half_track [half tracks width]
    cellname create $cell
    load $cell
    set info [resistor $l]
    lassign [dict get $info box] x1 y1 x2 y2
    set pitch [expr {$x2 - $x1 + [dim compensation rz_gap]}]

    # Stack the units upwards, turned a quarter with the top end to the right
    set ends {}
    set content {}
    set index 0
    foreach nodes [::pamsize::netlist::chain $units GATE CZ RZ] {
        incr index
        set ox [expr {-$y1}]
        set oy [expr {($index - 1) * $pitch + $x2}]
        place [dict get $info cell] XRZ_$index $ox $oy 90
        set content [merge $content [list [expr {$y1 + $ox}] [expr {$oy - $x2}] [expr {$y2 + $ox}] [expr {$oy - $x1}]]]
        foreach side {top bottom} net [chain_ends $index {*}$nodes] {
            lassign [dict get $info $side] px1 py1 px2 py2
            lappend ends [list $net $index [list [expr {$py1 + $ox}] [expr {$oy - $px2}] [expr {$py2 + $ox}] [expr {$oy - $px1}]]]
        }
    }

    # Join the ends that share a node, which lie above each other
    set pads {}
    foreach end $ends {
        lassign $end net index pad
        dict lappend pads $net $pad
    }
    dict for {net list} $pads {
        if {$net in {GATE CZ}} {
            continue
        }
        lassign $list first second
        rect $pin [lindex $first 0] [lindex $first 1] [lindex $first 2] [lindex $second 3]
    }

    # Draw the ring, tied to VSS on its lower right corner
    set centre [grow $content [expr {[dim groups clearance] + [ring_band] / 2}]]
    set outer [ring p $centre]
    lassign $centre cx1 cy1 cx2 cy2
    lassign $outer ox1 oy1 ox2 oy2
    ring_tie $cx2 $cy1
    rect $track $cx2 [expr {$cy1 - $half_track}] [expr {$ox2 + $clear}] [expr {$cy1 + $half_track}]

    # Take GATE out through the top and CZ through the bottom, from opposite ends of their pads
    # so that the two never meet when both lie on the same side
    lassign [lindex [dict get $pads GATE] 0] gx1 gy1 gx2 gy2
    set gate_x [expr {$gx2 - $reach}]
    set gate_y [expr {($gy1 + $gy2) / 2}]
    vias $pin $track [via_spot $pin $track $gate_x $gate_y]
    rect $track [expr {$gate_x - $half_wire}] $gate_y [expr {$gate_x + $half_wire}] [expr {$oy2 + $clear}]
    lassign [lindex [dict get $pads CZ] 0] zx1 zy1 zx2 zy2
    set cz_x [expr {$zx1 + $reach}]
    set cz_y [expr {($zy1 + $zy2) / 2}]
    vias $pin $track [via_spot $pin $track $cz_x $cz_y]
    rect $track [expr {$cz_x - $half_wire}] [expr {$oy1 - $clear}] [expr {$cz_x + $half_wire}] $cz_y

    select top cell
    set box [box values]
    select clear
    return [dict create cell $cell box $box gate [list $gate_x [expr {$oy2 + $clear}]] \
        cz [list $cz_x [expr {$oy1 - $clear}]] vss [list [expr {$ox2 + $clear}] $cy1]]
}
