# Node guesses for the testbenches

namespace eval ::pamsize::guess {
    # Terms of each fitted guess, in the order of its coefficients
    variable terms {1 supply celsius load load_squared}
}

proc ::pamsize::guess::Fail {message} {
    return -code error -errorcode {PAMSIZE GUESS} $message
}

# Refuse anything but a plain finite number, NaN and Inf included
proc ::pamsize::guess::Number {value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        Fail "\"$value\" is not a number"
    }
}

# Give the terms of one point: constant, supply, temperature and the log of the load to second order
proc ::pamsize::guess::Row {supply celsius load} {
    foreach value [list $supply $celsius $load] {
        Number $value
    }
    if {!($load > 0)} {
        Fail "load $load A must be positive"
    }
    set decades [expr {log($load / 1e-3)}]
    return [list 1.0 $supply [expr {$celsius - 27.0}] $decades [expr {$decades * $decades}]]
}

# Solve a square system by Gaussian elimination with partial pivoting
#
# A pivot under 1e-9 of its column's diagonal is taken as zero, because the
# rounding left in a term that the points do not fix grows with their count.
proc ::pamsize::guess::Solve {matrix vector} {
    set size [llength $vector]
    set scales {}
    for {set column 0} {$column < $size} {incr column} {
        lappend scales [expr {abs([lindex $matrix $column $column])}]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-9 * [lindex $scales $column]} {
            Fail "the points do not fix every term of the fit"
        }

        # Swap the pivot row up
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set swap [lindex $vector $column]
        lset vector $column [lindex $vector $pivot]
        lset vector $pivot $swap

        # Clear the column under the pivot
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }

    # Substitute back
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Fit a + b supply + c (celsius - 27) + d x + e x^2, with x = ln(load / 1 mA), by least squares
#
# Each point is a list of supply, temperature, load and voltage. The result
# holds the coefficients and the largest error over the points.
proc ::pamsize::guess::fit {points} {
    variable terms
    set size [llength $terms]
    if {[llength $points] < $size} {
        Fail "[llength $points] points cannot fix [llength $terms] terms"
    }
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    foreach point $points {
        if {[llength $point] != 4} {
            Fail "expected supply, temperature, load and voltage, got \"$point\""
        }
        lassign $point supply celsius load voltage
        foreach value $point {
            if {[catch {Number $value}]} {
                Fail "\"$value\" in \"$point\" is not a number"
            }
        }
        set row [Row $supply $celsius $load]
        for {set i 0} {$i < $size} {incr i} {
            for {set k 0} {$k < $size} {incr k} {
                lset matrix $i $k [expr {[lindex $matrix $i $k] + [lindex $row $i] * [lindex $row $k]}]
            }
            lset vector $i [expr {[lindex $vector $i] + [lindex $row $i] * $voltage}]
        }
    }
    set coefficients [Solve $matrix $vector]
    return [dict merge [dict create coefficients $coefficients] [Spread $coefficients {} $points]]
}

# Find the worst error of a fit over its points, and the most it lies above and below one
#
# A point may carry a corner number after its voltage, whose offset is added.
proc ::pamsize::guess::Spread {coefficients offsets points} {
    set worst 0.0
    set above 0.0
    set below 0.0
    foreach point $points {
        lassign $point supply celsius load voltage mark
        set guess [evaluate $coefficients $supply $celsius $load]
        if {$mark ne "" && $mark != 0} {
            set guess [expr {$guess + [dict get $offsets $mark]}]
        }
        set error [expr {$guess - $voltage}]
        set worst [expr {max($worst, abs($error))}]
        set above [expr {max($above, $error)}]
        set below [expr {max($below, -$error)}]
    }
    return [dict create error $worst above $above below $below]
}

# Evaluate a fitted guess
proc ::pamsize::guess::evaluate {coefficients supply celsius load} {
    set value 0.0
    foreach coefficient $coefficients term [Row $supply $celsius $load] {
        set value [expr {$value + $coefficient * $term}]
    }
    return $value
}

# Write one fitted guess as an ngspice function of the bench's supply, temperature, load and corner
#
# A coefficient under 1e-12 is written as 0, because it is the rounding left
# by the fit of a term that the node does not follow. Each marked corner adds
# its own offset, chosen by the corner's number.
proc ::pamsize::guess::function {name coefficients {offsets {}}} {
    lassign [lmap value $coefficients {
        format %.6g [expr {abs($value) < 1e-12 ? 0.0 : $value}]
    }] a b c d e
    set choice 0
    foreach mark [lsort -integer -decreasing [dict keys $offsets]] {
        set choice "corner == $mark ? [format %.6g [dict get $offsets $mark]] : $choice"
    }
    return ".func guess_${name}(supply, celsius, load, corner) {$a + $b * supply + $c * (celsius - 27)\
        + $d * ln(load / 1m) + $e * ln(load / 1m) * ln(load / 1m) + ($choice)}"
}

# Fit one node over its points, each marked corner with an offset of its own
#
# The terms are fitted over the unmarked points alone, and each marked corner
# takes the mean of its points' errors, because a corner that shares its supply
# and temperature with another cannot be told apart by the terms.
proc ::pamsize::guess::Fit_marked {data} {
    set plain {}
    set marked [dict create]
    foreach point $data {
        lassign $point supply celsius load voltage mark
        if {$mark == 0} {
            lappend plain [lrange $point 0 3]
        } else {
            dict lappend marked $mark [lrange $point 0 3]
        }
    }
    set coefficients [dict get [fit $plain] coefficients]
    set offsets [dict create]
    dict for {mark points} $marked {
        set sum 0.0
        foreach point $points {
            lassign $point supply celsius load voltage
            set sum [expr {$sum + $voltage - [evaluate $coefficients $supply $celsius $load]}]
        }
        dict set offsets $mark [expr {$sum / [llength $points]}]
    }
    return [dict merge [dict create coefficients $coefficients offsets $offsets] \
        [Spread $coefficients $offsets $data]]
}

# Build the guess include of a block from its predicted nodes
#
# Points is a list of supply, temperature, load, a dict of node voltages and,
# where a corner names itself to the guesses, its number (0 where it does not).
# The bench sets guess_scale (1 where it starts at the supply, 0 where it
# powers up from 0 V) and guess_load, and moves guess_temp to the run's
# temperature by alterparam, because a .param cannot read .temp. A corner of
# the signoff configuration sets guess_corner to its number.
#
# Each node in lowered is moved down by the most that its fit lies above a
# point, so that its guess is never above the prediction, and each node in
# raised is moved up in the same way.
proc ::pamsize::guess::text {title source instance points {lowered {}} {raised {}}} {
    if {[llength $points] == 0} {
        Fail "no predicted operating point to fit the guesses to"
    }
    foreach point $points {
        set mark [expr {[llength $point] > 4 ? [lindex $point 4] : 0}]
        if {![string is integer -strict $mark] || $mark < 0} {
            Fail "corner number \"$mark\" in \"$point\" is not a whole number of 0 or more"
        }
    }

    # Take every node that any point names, so that one missing elsewhere is caught
    set names {}
    foreach point $points {
        foreach name [dict keys [lindex $point 3]] {
            if {$name ni $names} {
                lappend names $name
            }
        }
    }
    set lines [list "* $title node guesses, generated by pamsize size from $source" \
        "* Each guess is fitted over [llength $points] predicted operating points as" \
        "* a + b vdd + c (temp - 27) + d x + e x^2 with x = ln(iload / 1 mA), plus an offset for each" \
        "* numbered corner, and its largest error is given."]
    lappend lines ".param guess_temp = 27"
    lappend lines ".param guess_corner = 0"
    set nodesets {}
    foreach name $names {
        set data [lmap point $points {
            lassign $point supply celsius load nodes mark
            if {![dict exists $nodes $name]} {
                Fail "no prediction of node $name at $supply V, $celsius C and $load A"
            }
            list $supply $celsius $load [dict get $nodes $name] [expr {$mark eq "" ? 0 : $mark}]
        }]
        set result [Fit_marked $data]
        set coefficients [dict get $result coefficients]
        if {$name in $lowered} {
            set shift [dict get $result above]
            lset coefficients 0 [expr {[lindex $coefficients 0] - $shift}]
            lappend lines "* $name within [format %.3f [dict get $result error]] V, lowered by\
                [format %.3f $shift] V so that it lies at or below every point"
        } elseif {$name in $raised} {
            set shift [dict get $result below]
            lset coefficients 0 [expr {[lindex $coefficients 0] + $shift}]
            lappend lines "* $name within [format %.3f [dict get $result error]] V, raised by\
                [format %.3f $shift] V so that it lies at or above every point"
        } else {
            lappend lines "* $name within [format %.3f [dict get $result error]] V"
        }
        lappend lines [function $name $coefficients [dict get $result offsets]]
        set node [expr {$name eq "vout" ? "vout" : "$instance.$name"}]
        lappend nodesets "v($node)={guess_scale * guess_${name}(vdd, guess_temp, guess_load, guess_corner)}"
    }
    lappend lines ".nodeset [lindex $nodesets 0]"
    foreach nodeset [lrange $nodesets 1 end] {
        lappend lines "+ $nodeset"
    }
    return [join $lines \n]\n
}
