# Node guess tests

source [file join [file dirname [info script]] helpers.tcl]
lappend auto_path [file join $root lib]
package require pamsize

set ::pamsize::table::root [file join $root build]
set spec [pamsize::spec::read [file join $root specs ldo.tcl]]

# Known guess a + b supply + c (celsius - 27) + d x + e x^2
set known {0.7 0.5 -0.002 0.03 -0.004}

# Tolerances of the start-up check, in V
set startup_tolerance 0.050
set bias_tolerance 0.060

# Passive libraries of each kit beside its MOS models
set passive_libraries {
    sky130     {}
    ihp-sg13g2 {cornerRES.lib res_typ cornerCAP.lib cap_typ}
}

set runs_count 0

proc known_voltage {supply celsius load} {
    lassign $::known a b c d e
    set x [expr {log($load / 1e-3)}]
    return [expr {$a + $b * $supply + $c * ($celsius - 27) + $d * $x + $e * $x * $x}]
}

# List the points of the known guess over supplies, temperatures and loads
proc grid {{supplies {3.0 3.3 3.6}}} {
    set points {}
    foreach supply $supplies {
        foreach celsius {-40 27 125} {
            foreach load {1e-4 1e-3 1e-2} {
                lappend points [list $supply $celsius $load [known_voltage $supply $celsius $load]]
            }
        }
    }
    return $points
}

# Move the voltage of one point
proc move {points index step} {
    lset points $index 3 [expr {[lindex $points $index 3] + $step}]
    return $points
}

proc worst {points} {
    return [dict get [pamsize::guess::fit $points] error]
}

# Give the error code and message of a call that must be refused
proc refusal {args} {
    if {![catch {{*}$args} message options]} {
        return [list accepted $message]
    }
    return [list [dict get $options -errorcode] $message]
}

# Give the points of two nodes, with a set of nodes left out at one point
proc two_node_points {{index -1} {dropped {}}} {
    set points {}
    foreach point [grid] {
        lassign $point supply celsius load voltage
        set nodes [dict create vout $voltage \
            mid [expr {1.0 + 0.1 * $supply - 0.001 * ($celsius - 27) + 0.02 * log($load / 1e-3) ** 2}]]
        lappend points [list $supply $celsius $load $nodes]
    }
    if {$index >= 0} {
        lset points $index 3 [dict remove [lindex $points $index 3] {*}$dropped]
    }
    return $points
}

# Make a fresh folder for one ngspice run
proc run_folder {} {
    set base /tmp
    if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
        set base $::env(TMPDIR)
    }
    set folder [file join $base pamsize-guess-[pid]-[incr ::runs_count]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Run ngspice on one deck in its own folder with one thread, giving its output
#
# Files is a dict of further file names and texts to lay beside the deck.
proc run_ngspice {deck {files {}} {environment {}}} {
    set folder [run_folder]
    try {
        write_file [file join $folder run.sp] $deck
        dict for {name text} $files {
            write_file [file join $folder $name] $text
        }
        set here [pwd]
        cd $folder
        try {
            set status [catch {exec env OMP_NUM_THREADS=1 {*}$environment ngspice -b run.sp 2>@1} output]
        } finally {
            cd $here
        }
    } finally {
        file delete -force $folder
    }
    if {$status != 0} {
        error "ngspice failed: [join [lrange [split $output \n] end-20 end] \n]"
    }
    return $output
}

# Read the printed node voltages of an ngspice output
proc printed {output} {
    set values {}
    foreach row [split $output \n] {
        if {[regexp {^v\(([^)]+)\) = (\S+)$} $row -> node value]} {
            dict set values $node $value
        }
    }
    return $values
}

proc corner {kit name} {
    foreach corner [pamsize::limits::kit_corners $kit] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "kit [dict get $kit name] has no corner $name"
}

# Predicted nodes of a built LDO at tt and 1 mA
proc predicted {kit_name} {
    set kit [pamsize::kit::load $kit_name]
    set sizes [pamsize::sizes::read [file join $::root build $kit_name ldo.sizes] $kit_name]
    return [pamsize::ldo::nodes $kit $::spec [corner $kit tt] $sizes 1e-3]
}

# Name the start-up nodes from VIN down, ST last
proc chain {nodes} {
    set numbered [lsort -integer [lmap name [dict keys $nodes] {
        if {![regexp {^st(\d+)$} $name -> index]} {
            continue
        }
        set index
    }]]
    return [concat [lmap index $numbered {string cat st $index}] st]
}

# Simulate the built schematic at tt, 3.3 V, 27 C and 1 mA, giving the voltage of each node named
#
# The nodesets of the built guess include start Newton's method, because
# from ngspice's own start the SG13G2 operating point is not found.
proc simulated {kit_name names} {
    global root
    set kit [pamsize::kit::load $kit_name]
    set build [file join $root build $kit_name]
    foreach file {ldo_guess.spice pamsize_ldo.spice} {
        if {![file exists [file join $build $file]]} {
            error "build/$kit_name/$file is missing, run make first"
        }
    }
    set models [pamsize::kit::path $kit models]

    # Write the deck
    set lines [list "* start-up branch of the built [dict get $kit title] LDO at tt, 3.3 V, 27 C, 1 mA"]
    lappend lines ".lib $models [dict get $kit sections tt]"
    foreach {library section} [dict get $::passive_libraries $kit_name] {
        lappend lines ".lib [file join [file dirname $models] $library] $section"
    }
    lappend lines ".temp 27" \
        ".param vdd=3.3 iload=1m guess_scale=1 guess_load=1m" \
        ".include [file join $build ldo_guess.spice]" \
        ".include [file join $build pamsize_ldo.spice]" \
        "VIN vin 0 {vdd}" \
        "VREF vref 0 1.2" \
        "XDUT vin vout vout vref 0 pamsize_ldo" \
        "BL vout 0 i = {iload} * min(1, max(v(vout), 0) / 1.5)" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "print [join [lmap name $names {string cat v(xdut. $name )}]]" \
        ".endc" \
        ".end"

    # Copy the kit's .spiceinit in, where it has one
    set files {}
    set environment [list PDK=[dict get $kit pdk]]
    if {[dict get $kit spiceinit] ne ""} {
        dict set files .spiceinit [read_file [pamsize::kit::path $kit spiceinit]]
    }
    puts "  running ngspice on the built [dict get $kit title] LDO"
    flush stdout
    set values [printed [run_ngspice [join $lines \n]\n $files $environment]]

    set result {}
    foreach name $names {
        if {![dict exists $values xdut.$name]} {
            error "ngspice printed no v(xdut.$name)"
        }
        dict set result $name [dict get $values xdut.$name]
    }
    return $result
}

# Predict and simulate a kit once, giving both
proc startup_check {kit_name} {
    global startup_runs
    if {![info exists startup_runs] || ![dict exists $startup_runs $kit_name]} {
        set nodes [predicted $kit_name]
        set names [concat [chain $nodes] nb gate sn]
        dict set startup_runs $kit_name [list $nodes [simulated $kit_name $names]]
    }
    return [dict get $startup_runs $kit_name]
}

# Name the nodes whose prediction is off the simulation by more than the tolerance
proc misses {predicted simulated names tolerance} {
    return [lmap name $names {
        if {abs([dict get $predicted $name] - [dict get $simulated $name]) <= $tolerance} {
            continue
        }
        set name
    }]
}

# Print each node's prediction, simulation and difference
proc report {kit_name predicted simulated names} {
    foreach name $names {
        set got [dict get $predicted $name]
        set wanted [dict get $simulated $name]
        puts [format "  %s %-5s predicted %.4f V, simulated %.4f V, off %+.1f mV" \
            $kit_name $name $got $wanted [expr {($got - $wanted) * 1e3}]]
    }
    flush stdout
}

# Fit known coefficients

test guess-1.1 {the fit recovers known coefficients to 1e-9 from 27 points, with no error left} -body {
    set result [pamsize::guess::fit [grid]]
    set far {}
    foreach got [dict get $result coefficients] wanted $known name {a b c d e} {
        if {abs($got - $wanted) > 1e-9} {
            lappend far "$name $got"
        }
    }
    list $far [expr {[dict get $result error] < 1e-12}]
} -result {{} 1}

test guess-1.2 {the fitted guess gives the known voltage between the points} -body {
    set coefficients [dict get [pamsize::guess::fit [grid]] coefficients]
    lmap point {{3.15 -10 3e-4} {3.45 60 3e-3} {3.6 100 7e-3}} {
        lassign $point supply celsius load
        expr {abs([pamsize::guess::evaluate $coefficients $supply $celsius $load] \
            - [known_voltage $supply $celsius $load]) < 1e-9}
    }
} -result {1 1 1}

# Report the worst error

test guess-2.1 {one point 50 mV high gives a worst error over 0 and no more than 50 mV} -body {
    set error [worst [move [grid] 13 0.05]]
    list [expr {$error > 0}] [expr {$error <= 0.05}]
} -result {1 1}

test guess-2.2 {one point 50 mV low gives a worst error over 0 and no more than 50 mV} -body {
    set error [worst [move [grid] 13 -0.05]]
    list [expr {$error > 0}] [expr {$error <= 0.05}]
} -result {1 1}

test guess-2.3 {unequal errors at two points give the same worst error in either order} -body {
    # Put the moved points first and last, so that a worst kept from either end differs between the orders
    set points [move [move [grid] 0 0.02] end -0.045]
    set forward [worst $points]
    set backward [worst [lreverse $points]]
    list [expr {$forward > 0}] [expr {abs($forward - $backward) < 1e-12}]
} -result {1 1}

# Refuse points that cannot be fitted

test guess-3.1 {fewer points than terms fail} -body {
    refusal pamsize::guess::fit [lrange [grid] 0 3]
} -result {{PAMSIZE GUESS} {4 points cannot fix 5 terms}}

test guess-3.2 {points all at one supply fail} -body {
    refusal pamsize::guess::fit [grid 3.3]
} -result {{PAMSIZE GUESS} {the points do not fix every term of the fit}}

test guess-3.3 {35 points all at one supply fail as well as 9} -body {
    set points {}
    foreach celsius {-40 -20 0 27 50 85 125} {
        foreach load {1e-4 3.16227766e-4 1e-3 3.16227766e-3 1e-2} {
            lappend points [list 3.3 $celsius $load 1.0]
        }
    }
    refusal pamsize::guess::fit $points
} -result {{PAMSIZE GUESS} {the points do not fix every term of the fit}}

test guess-3.4 {a point with a word for a number or the wrong count of values fails} -body {
    set points [grid]
    lmap point {{3.3V 27 1e-3 2.0} {3.3 27 1e-3 two} {3.3 27 1e-3} {3.3 27 1e-3 2.0 1}} {
        lindex [refusal pamsize::guess::fit [lreplace $points 4 4 $point]] 0
    }
} -result {{PAMSIZE GUESS} {PAMSIZE GUESS} {PAMSIZE GUESS} {PAMSIZE GUESS}}

test guess-3.5 {a point that is not a finite number fails} -body {
    set points [grid]
    lmap point {{3.3 27 1e-3 NaN} {3.3 27 Inf 2.0}} {
        lindex [refusal pamsize::guess::fit [lreplace $points 4 4 $point]] 0
    }
} -result {{PAMSIZE GUESS} {PAMSIZE GUESS}}

test guess-3.6 {a load of 0 or below fails} -body {
    set points [grid]
    list [refusal pamsize::guess::fit [lreplace $points 4 4 {3.3 27 0 2.0}]] \
        [refusal pamsize::guess::fit [lreplace $points 4 4 {3.3 27 -1e-3 2.0}]] \
        [refusal pamsize::guess::evaluate $known 3.3 27 0]
} -result {{{PAMSIZE GUESS} {load 0 A must be positive}} {{PAMSIZE GUESS} {load -1e-3 A must be positive}} {{PAMSIZE GUESS} {load 0 A must be positive}}}

# Write the guess include

test guess-4.1 {a node missing from a later point fails with the node named} -body {
    refusal pamsize::guess::text "Two nodes" test xdut [two_node_points 5 mid]
} -result {{PAMSIZE GUESS} {no prediction of node mid at 3.0 V, 27 C and 1e-2 A}}

test guess-4.2 {a node missing from the first point fails with the node named} -body {
    refusal pamsize::guess::text "Two nodes" test xdut [two_node_points 0 mid]
} -match glob -result {{PAMSIZE GUESS} {*node mid*}}

test guess-4.3 {no points fail} -body {
    lindex [refusal pamsize::guess::text "Two nodes" test xdut {}] 0
} -result {PAMSIZE GUESS}

test guess-4.4 {a function writes each coefficient and a rounding under 1e-12 as 0} -body {
    pamsize::guess::function mid {1.25 0.5 1e-13 -2e-3 -3e-14}
} -result {.func guess_mid(supply, celsius, load, corner) {1.25 + 0.5 * supply + 0 * (celsius - 27) + -0.002 * ln(load / 1m) + 0 * ln(load / 1m) * ln(load / 1m) + (0)}}

test guess-4.7 {two numbered corners at a shared supply and temperature get their own offsets, and ngspice picks them} -body {
    # Copy the 3.0 V, -40 C points twice, 100 mV up as corner 1 and 80 mV down as corner 2
    set points [two_node_points]
    foreach point [two_node_points] {
        lassign $point supply celsius load nodes
        if {$supply == 3.0 && $celsius == -40} {
            foreach {mark step} {1 0.1 2 -0.08} {
                lappend points [list $supply $celsius $load [dict map {name value} $nodes {expr {$value + $step}}] $mark]
            }
        }
    }
    set include [pamsize::guess::text "Two nodes" test xdut $points]
    set errors [regexp -all -inline {within (\S+) V} $include]
    set deck [join {
        "* numbered corner guesses"
        ".param vdd=3.0 guess_scale=1 guess_load=1m"
        ".include guess.spice"
        "VIN vout 0 {vdd}"
        "XDUT vout 0 divider"
        ".subckt divider top bottom"
        "R1 top mid 1k"
        "R2 mid bottom 1k"
        ".ends"
        ".control"
        "set num_threads=1"
        "alterparam guess_temp = -40"
        "reset"
        "listing e"
        "op"
        ".endc"
        ".param guess_corner=2"
        ".end"
    } \n]\n
    puts "  running ngspice on the guesses of corner 2"
    flush stdout
    set output [run_ngspice $deck [dict create guess.spice $include]]
    set value ""
    foreach row [split $output \n] {
        if {[string match -nocase *.nodeset* $row]} {
            regexp {v\(xdut\.mid\)=\s*(\S+)} $row -> value
        }
    }
    set wanted [expr {1.0 + 0.1 * 3.0 - 0.001 * (-40 - 27) - 0.08}]
    list [lsort -unique [lmap {- error} $errors {expr {$error < 0.0005}}]] \
        [string match "*corner == 1 ? 0.1 : corner == 2 ? -0.08 : 0*" $include] \
        [expr {$value ne "" && abs($value - $wanted) < 1e-3}] \
        [lindex [refusal pamsize::guess::text "Two nodes" test xdut [list [concat [lindex $points 0] x]]] 0]
} -result {1 1 1 {PAMSIZE GUESS}}

test guess-4.6 {a lowered node lies at or below every point and a raised one at or above, each saying so} -body {
    set result {}
    foreach step {0.05 -0.05} {
        set points [move [grid] 4 $step]
        set wrapped [lmap point $points {
            lassign $point supply celsius load voltage
            list $supply $celsius $load [dict create gate $voltage mid $voltage]
        }]
        set text [pamsize::guess::text test cases xdut $wrapped gate]
        set raised [pamsize::guess::text test cases xdut $wrapped {} mid]
        set fit [pamsize::guess::fit $points]
        set shift [dict get $fit above]
        set coefficients [dict get $fit coefficients]
        lset coefficients 0 [expr {[lindex $coefficients 0] - $shift}]
        set gaps [lmap point $points {
            lassign $point supply celsius load voltage
            expr {[pamsize::guess::evaluate $coefficients {*}[lrange $point 0 2]] - $voltage}
        }]
        set highest [tcl::mathfunc::max {*}$gaps]
        set lowest [tcl::mathfunc::min {*}$gaps]
        lappend result [expr {$highest <= 1e-12}] [expr {$lowest >= -2 * [dict get $fit error] - 1e-12}] \
            [string match "*gate within * V, lowered by [format %.3f $shift] V*" $text] \
            [expr {[string match "*mid within * V, lowered*" $text] == 0}] \
            [expr {[string first [pamsize::guess::function gate $coefficients] $text] >= 0}]

        # Raise the other node by the most that its fit lies below a point
        set up [dict get $fit coefficients]
        lset up 0 [expr {[lindex $up 0] + [dict get $fit below]}]
        set gaps [lmap point $points {
            lassign $point supply celsius load voltage
            expr {[pamsize::guess::evaluate $up {*}[lrange $point 0 2]] - $voltage}
        }]
        lappend result [expr {[tcl::mathfunc::min {*}$gaps] >= -1e-12}] \
            [string match "*mid within * V, raised by [format %.3f [dict get $fit below]] V*" $raised] \
            [expr {[string first [pamsize::guess::function mid $up] $raised] >= 0}]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test guess-4.5 {ngspice reads the nodesets of two nodes at 125 C within 1 mV of the fitted guesses} -body {
    set points [two_node_points]
    set include [pamsize::guess::text "Two nodes" test xdut $points]
    set deck [join {
        "* two node guesses"
        ".param vdd=3.3 guess_scale=1 guess_load=1m"
        ".include guess.spice"
        "VIN vout 0 {vdd}"
        "XDUT vout 0 divider"
        ".subckt divider top bottom"
        "R1 top mid 1k"
        "R2 mid bottom 1k"
        ".ends"
        ".control"
        "set num_threads=1"
        "alterparam guess_temp = 125"
        "reset"
        "listing e"
        "op"
        ".endc"
        ".end"
    } \n]\n
    puts "  running ngspice on two node guesses"
    flush stdout
    set output [run_ngspice $deck [dict create guess.spice $include]]

    # Read the nodeset values of the expanded deck
    set nodesets {}
    foreach row [split $output \n] {
        if {[string match -nocase *.nodeset* $row]} {
            foreach {- node value} [regexp -all -inline {v\(([^)]+)\)=\s*(\S+)} $row] {
                dict set nodesets $node $value
            }
        }
    }

    # Compare each with the fit of its node
    set result {}
    foreach {name node} {vout vout mid xdut.mid} {
        set data [lmap point $points {
            lassign $point supply celsius load nodes
            list $supply $celsius $load [dict get $nodes $name]
        }]
        set wanted [pamsize::guess::evaluate [dict get [pamsize::guess::fit $data] coefficients] 3.3 125 1e-3]
        if {![dict exists $nodesets $node]} {
            lappend result "$node missing"
            continue
        }
        lappend result $node [expr {abs([dict get $nodesets $node] - $wanted) <= 1e-3}]
    }
    set result
} -result {vout 1 xdut.mid 1}

# Hold the start-up prediction against ngspice

foreach {kit_name title} {sky130 SKY130 ihp-sg13g2 {IHP SG13G2}} number {1 2} {
    test guess-5.$number.1 "the $title start-up nodes at tt and 1 mA are within 50 mV of ngspice" -body {
        lassign [startup_check $kit_name] predicted simulated
        set names [chain $predicted]
        report $kit_name $predicted $simulated $names
        misses $predicted $simulated $names $startup_tolerance
    } -result {}

    test guess-5.$number.2 "the $title NB, gate and load sense at tt and 1 mA are within 60 mV of ngspice" -body {
        lassign [startup_check $kit_name] predicted simulated
        report $kit_name $predicted $simulated {nb gate sn}
        misses $predicted $simulated {nb gate sn} $bias_tolerance
    } -result {}

    # A node within the tolerance T of the simulation moves by its own voltage when
    # doubled, so it misses by more than T wherever it is predicted above 2 T. Reversed,
    # every node but a middle one takes a node's place that is more than 2 T away,
    # wherever the chain steps by more than 2 T.
    test guess-5.$number.3 "a doubled or reversed $title start-up prediction fails the same check" -body {
        lassign [startup_check $kit_name] predicted simulated
        set names [chain $predicted]
        set voltages [lmap name $names {dict get $predicted $name}]

        # Check that the tolerances leave both mistakes outside
        set steps [lmap upper [lrange $voltages 0 end-1] lower [lrange $voltages 1 end] {
            expr {$upper - $lower > 2 * $startup_tolerance}
        }]
        set high [expr {[lindex $voltages 0] > 2 * $startup_tolerance}]
        set bias_high [lmap name {nb gate sn} {expr {[dict get $predicted $name] > 2 * $bias_tolerance}}]

        # Double the prediction and reverse its chain
        set doubled [dict map {name value} $predicted {expr {2 * $value}}]
        set reversed $predicted
        foreach name $names value [lreverse $voltages] {
            dict set reversed $name $value
        }
        list [lsort -unique $steps] $high $bias_high \
            [expr {[llength [misses $doubled $simulated $names $startup_tolerance]] > 0}] \
            [expr {[llength [misses $reversed $simulated $names $startup_tolerance]] > 0}] \
            [misses $doubled $simulated {nb gate sn} $bias_tolerance]
    } -result {1 1 {1 1 1} 1 1 {nb gate sn}}
}

cleanupTests
