# Bench deck tests

source [file join [file dirname [info script]] helpers.tcl]

# Run one bench deck on a stand-in cell and give the figures it printed
#
# The header plays the part of the sign-off command's: parameters, temperature
# and the cell. The stand-in cells need no kit models.
proc run_bench {bench cell parameters} {
    global root cases
    set folder [scratch]
    try {
        set header "* [file rootname $bench] on [file rootname $cell]\n.temp 27\n"
        foreach {name value} $parameters {
            append header ".param $name=$value\n"
        }
        append header ".include [file join $cases $cell]\n"
        set deck [split [read_file [file join $root benches $bench]] \n]
        write_file [file join $folder run.sp] "$header[join [lrange $deck 1 end] \n]"
        write_file [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\n"

        set here [pwd]
        cd $folder
        catch {exec ngspice -b run.sp 2>@1} output
        cd $here
    } finally {
        file delete -force $folder
    }

    set figures {}
    foreach row [split $output \n] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} $row -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $figures $output]
}

proc figure {result name} {
    lassign $result figures output
    if {![dict exists $figures $name]} {
        error "no figure $name in:\n$output"
    }
    return [dict get $figures $name]
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Run the start-up deck at the heavier sign-off load
proc run_startup {cell} {
    run_bench startup.sp $cell {vdd 3.3 iload 10m cload 100p}
}

# Hold a start-up peak to its sign-off row, at most 2.2 V
proc startup_passes {peak} {
    expr {$peak <= 2.2}
}

# Find the unity-gain frequency and margin of 1000 / ((1 + s/p1)(1 + s/p2))
proc two_pole_margin {gain pole1 pole2} {
    set low $pole1
    set high [expr {$gain * $pole1 * 10}]
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set magnitude [expr {$gain / sqrt((1 + ($middle / $pole1) ** 2) * (1 + ($middle / $pole2) ** 2))}]
        if {$magnitude > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set pi [expr {acos(-1)}]
    set margin [expr {180 - (atan($middle / $pole1) + atan($middle / $pole2)) * 180 / $pi}]
    return [list $middle $margin]
}

# Give the gain in dB and the phase in degrees of gain (1 + jf/z)... / (1 + jf/p)... at f Hz
proc loop_gain {gain zeros poles hertz} {
    set db [expr {20 * log10($gain)}]
    set radians 0.0
    foreach zero $zeros {
        set db [expr {$db + 10 * log10(1 + ($hertz / $zero) ** 2)}]
        set radians [expr {$radians + atan($hertz / $zero)}]
    }
    foreach pole $poles {
        set db [expr {$db - 10 * log10(1 + ($hertz / $pole) ** 2)}]
        set radians [expr {$radians - atan($hertz / $pole)}]
    }
    return [list $db [expr {$radians * 180 / acos(-1)}]]
}

# List the unity crossings of that loop gain from 10 Hz to 1 GHz as direction, frequency and margin
proc unity_crossings {gain zeros poles} {
    set result {}
    set before [lindex [loop_gain $gain $zeros $poles 10.0] 0]
    for {set step 1} {$step <= 8000} {incr step} {
        set low [expr {10 * 10 ** (($step - 1) / 1000.0)}]
        set high [expr {10 * 10 ** ($step / 1000.0)}]
        set after [lindex [loop_gain $gain $zeros $poles $high] 0]
        if {($before >= 0) != ($after >= 0)} {
            # Bisect the step in log frequency
            for {set halving 0} {$halving < 60} {incr halving} {
                set middle [expr {sqrt($low * $high)}]
                if {([lindex [loop_gain $gain $zeros $poles $middle] 0] >= 0) == ($before >= 0)} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            set phase [lindex [loop_gain $gain $zeros $poles $middle] 1]
            lappend result [expr {$before >= 0 ? "falling" : "rising"}] $middle [expr {180 + $phase}]
        }
        set before $after
    }
    return $result
}

# Give the gain and pole of the stand-ins' 10 ohm output into the bench's load,
# which is a conductance below 1.5 V, and the sense line's 1 Meg
proc output_divider {iload cload} {
    set conductance [expr {$iload / 1.5 + 1e-6}]
    set pi [expr {acos(-1)}]
    return [list [expr {1 / (1 + 10 * $conductance)}] [expr {(1 + 10 * $conductance) / (2 * $pi * 10 * $cload)}]]
}

# Give gain, zeros and poles of a two-lead stand-in at 1 mA and 100 pF
#
# The values are those of tests/cases/bench_lead_*_ldo.spice: 1000 with a
# pole at 1 Meg and 353.678 pF, and two leads of rlead and clead over 1 k,
# each loss made up by its buffer.
proc lead_loop {rlead clead} {
    set pi [expr {acos(-1)}]
    lassign [output_divider 1e-3 100e-12] divider divider_pole
    set zero [expr {1 / (2 * $pi * $rlead * $clead)}]
    set pole [expr {$zero * ($rlead + 1e3) / 1e3}]
    return [list [expr {1000 * $divider}] [list $zero $zero] \
        [list [expr {1 / (2 * $pi * 1e6 * 353.678e-12)}] $pole $pole $divider_pole]]
}

# Run the loop deck on a two-lead stand-in and hold it to the hand crossings
#
# Gives the count of crossings, whether the margin and first crossing match,
# and which falling crossing has the least margin by hand.
proc lead_check {test cell rlead clead} {
    set crossings [unity_crossings {*}[lead_loop $rlead $clead]]
    set margins {}
    set unity ""
    foreach {direction hertz margin} $crossings {
        if {$direction eq "falling"} {
            lappend margins $margin
            if {$unity eq ""} {
                set unity $hertz
            }
        }
    }
    set least [tcl::mathfunc::min {*}$margins]
    set result [run_bench loop.sp $cell {vdd 3.3 iload 1m cload 100p}]
    puts [format "  %s: %g crossings, %.3f MHz with %.2f deg, by hand %d crossings, %.3f MHz, margins %s deg" \
        $test [figure $result crossings] [figure $result ugf] [figure $result pm] [expr {[llength $crossings] / 3}] \
        [expr {$unity / 1e6}] [join [lmap margin $margins {format %.2f $margin}] " and "]]
    list [format %g [figure $result crossings]] \
        [expr {abs([figure $result pm] - $least) < 1.0}] \
        [within [figure $result ugf] [expr {$unity / 1e6}] 0.02] \
        [lindex {first second third} [lsearch -exact $margins $least]]
}

# Give the trimmed lines of a deck between its crossing measure comments
proc crossing_measures {bench} {
    set lines [lmap line [split [read_file [file join $::root benches $bench]] \n] {string trim $line}]
    set first [lsearch -exact $lines "* crossing measures"]
    set last [lsearch -exact $lines "* end of crossing measures"]
    if {$first < 0 || $last < $first} {
        error "$bench has no crossing measures between its marking comments"
    }
    return [lrange $lines $first $last]
}

# Run the pump's start-up deck at the heavier sign-off load
proc run_pump_startup {cell} {
    run_bench pump_startup.sp $cell {vdd 1.8 iload 50u fclk 10meg cload 100p}
}

# Read the limit of a row of the pump's sign-off configuration
proc pump_row_max {row} {
    set text [read_file [file join $::root signoff pump_sky130.toml]]
    foreach block [lrange [split [string map {{[[spec]]} \x01} $text] \x01] 1 end] {
        if {[regexp -line "^name = \"$row\"\$" $block] && [regexp -line {^max = ([-+0-9.eE]+)$} $block -> limit]} {
            return $limit
        }
    }
    error "signoff/pump_sky130.toml has no row $row with a max"
}

# Print the start-up figures of a stand-in
proc say_forward {test result} {
    puts [format "  %s: forward_bias %.4f V at %.4f us, well %.4f V, substrate %.4f V, VDD well %.4f V" $test \
        [figure $result forward_bias] [expr {[figure $result forward_time] * 1e6}] [figure $result forward_well] \
        [figure $result forward_substrate] [figure $result forward_vdd_well]]
}

# Give the settling of a square wave of pp volts rising by slope V/s,
# read from 4 us to 8 us against its peak to peak from 6 us to 8 us
#
# Both windows hold whole periods, so the square adds nothing to the means. The
# highest point is the end of the last high level, 50 ns before 8 us, and the
# lowest the low level at 6 us.
proc square_settling {pp slope} {
    set drift [expr {$slope * 2e-6}]
    set ripple [expr {$pp + $slope * (7.95e-6 - 6e-6)}]
    return [expr {$drift / $ripple}]
}

# Run both pump decks on a stand-in and give settling and settling_1 to settling_4
proc pump_settling {cell} {
    set single [run_bench pump.sp $cell {vdd 1.8 iload 50u fclk 10meg cload 100p}]
    set slotted [run_bench predict_pump.sp $cell {vdd 1.8}]
    return [list [figure $single settling] {*}[lmap slot {1 2 3 4} {figure $slotted settling_$slot}]]
}

test bench-1.1 {op gives the quiescent current of a known resistor in uA} -body {
    # 3.3 V over 330 k is 10 uA, and 1.3 k drops 1.3 V at 1 mA so VOUT sits at 2.0 V
    set result [run_bench op.sp bench_resistor_ldo.spice {vdd 3.3 iload 1m cload 100p}]
    list [within [figure $result iq] 10.0 0.001] [within [figure $result vout] 2.0 0.001]
} -result {1 1}

test bench-1.2 {op quiescent current follows the supply, not the load} -body {
    # 3.6 V over 330 k is 10.91 uA, and at 0.1 mA VOUT is 3.6 - 0.13 = 3.47 V
    set result [run_bench op.sp bench_resistor_ldo.spice {vdd 3.6 iload 0.1m cload 100p}]
    list [within [figure $result iq] [expr {3.6 / 330e3 * 1e6}] 0.001] [within [figure $result vout] 3.47 0.001]
} -result {1 1}

test bench-2.1 {dropout of a stand-in that drops out 150 mV below its input} -body {
    set result [run_bench dropout.sp bench_dropout_ldo.spice {vdd 3.3 iload 10m cload 100p}]
    within [figure $result dropout] 150 0.02
} -result 1

test bench-2.2 {an output with no crossing above 1.8 V gives a failed measure, never a figure} -body {
    set result [run_bench dropout.sp bench_stiff_ldo.spice {vdd 3.3 iload 10m cload 100p}]
    lassign $result figures output
    list [dict exists $figures dropout] [regexp {t_drop.*(failed|out of interval)} $output]
} -result {0 1}

test bench-3.1 {loop gain by both injections matches a two-pole hand calculation} -body {
    lassign [two_pole_margin 1000 1e3 1e6] unity margin
    set result [run_bench loop.sp bench_two_pole_ldo.spice {vdd 3.3 iload 1m cload 100p}]
    list [within [figure $result ugf] [expr {$unity / 1e6}] 0.02] \
        [expr {abs([figure $result pm] - $margin) < 1.0}] \
        [within [figure $result dc_gain_db] 60.0 0.01] [format %g [figure $result crossings]]
} -result {1 1 1 1}

test bench-3.2 {a loop that falls through unity twice gives the worse margin, here at the second fall} -body {
    lead_check bench-3.2 bench_lead_30meg_ldo.spice 14e3 5.68411e-12
} -result {3 1 1 second}

test bench-3.3 {the same loop with its leads ending at 20 MHz gives the worse margin at the first fall} -body {
    lead_check bench-3.3 bench_lead_20meg_ldo.spice 9e3 8.84194e-12
} -result {3 1 1 first}

test bench-3.4 {a one-pole loop loses 6 dB an octave above its crossing} -body {
    # 1000 with a pole at 1 kHz, far below the crossing near 1 MHz, so -6.02 dB
    set pi [expr {acos(-1)}]
    lassign [output_divider 1e-3 100e-12] divider divider_pole
    set factors [list [expr {1000 * $divider}] {} [list [expr {1 / (2 * $pi * 1e6 * 159.155e-12)}] $divider_pole]]
    set unity [lindex [unity_crossings {*}$factors] 1]
    set hand [lindex [loop_gain {*}$factors [expr {2 * $unity}]] 0]
    set result [run_bench loop.sp bench_one_pole_ldo.spice {vdd 3.3 iload 1m cload 100p}]
    puts [format "  bench-3.4: %.3f dB at %.3f MHz, by hand %.3f dB" [figure $result gain_octave_db] \
        [expr {2 * [figure $result ugf]}] $hand]
    list [expr {abs([figure $result gain_octave_db] - $hand) < 0.2}] [format %g [figure $result crossings]]
} -result {1 1}

test bench-3.5 {a loop gain that never reaches unity prints no margin, unity-gain frequency or octave gain, and no crossing} -body {
    # 0.5 at DC, so -6.08 dB with the output divider
    set result [run_bench loop.sp bench_low_gain_ldo.spice {vdd 3.3 iload 1m cload 100p}]
    lassign $result figures
    puts "  bench-3.5: printed [join [dict keys $figures] {, }]"
    list [dict exists $figures pm] [dict exists $figures ugf] [dict exists $figures gain_octave_db] \
        [format %g [figure $result crossings]] [within [figure $result dc_gain_db] -6.08 0.01]
} -result {0 0 0 0 1}

test bench-3.6 {the one-run loop deck measures as the loop deck, apart from the slot suffix} -body {
    set single [crossing_measures loop.sp]
    set slotted [crossing_measures predict_loop.sp]
    puts "  bench-3.6: [llength $single] lines in loop.sp, [llength $slotted] in predict_loop.sp"
    list [expr {[lmap line $slotted {string map {_$index ""} $line}] eq $single}] \
        [expr {"print pm_\$index" in $slotted}]
} -result {1 1}

test bench-4.1 {line regulation of the resistor stand-in is its supply ratio} -body {
    # VOUT moves with the supply, 0.6 V of 3.3 V scaled by nothing but the load
    set result [run_bench line.sp bench_resistor_ldo.spice {vdd 3.3 iload 1m cload 100p}]
    within [figure $result line_reg] [expr {0.6 / 2.0 * 100}] 0.01
} -result 1

test bench-4.2 {the resistor stand-in follows the input down by 600 mV on the 1 us steps and comes back without a rise} -body {
    # VOUT = VIN - 1.3 V at 1 mA, and CL on 1.3 k lags the 1 us ramps by 78 mV at most
    set result [run_bench line.sp bench_resistor_ldo.spice {vdd 3.3 iload 1m cload 100p}]
    puts [format "  bench-4.2: rise %.3f mV, fall %.3f mV, by hand 0 and 600" \
        [figure $result line_step_rise] [figure $result line_step_fall]]
    list [near [figure $result line_step_fall] 600 1.0] [near [figure $result line_step_rise] 0 1.0]
} -result {1 1}

# Say the line step figures of a stand-in against the 100 mV goal of their rows
proc line_steps {cell} {
    set result [run_bench line.sp $cell {vdd 3.3 iload 0.1m cload 100p}]
    set rise [figure $result line_step_rise]
    set fall [figure $result line_step_fall]
    puts [format "  %s: rise %.3f mV, fall %.3f mV" $cell $rise $fall]
    list [format %.0f $rise] [format %.0f $fall] [expr {$rise <= 100}] [expr {$fall <= 100}]
}

test bench-4.3 {a rise of 101 mV beside a fall of 99 mV is read as such, the rise past the goal} -body {
    line_steps bench_line_step_rise_ldo.spice
} -result {101 99 0 1}

test bench-4.4 {a fall of 101 mV beside a rise of 99 mV is read as such, the fall past the goal} -body {
    line_steps bench_line_step_fall_ldo.spice
} -result {99 101 1 0}

test bench-4.5 {a run that stops before the input steps back up prints no step figure} -body {
    lassign [run_bench line.sp bench_line_step_broken_ldo.spice {vdd 3.3 iload 0.1m cload 100p}] figures output
    list [dict exists $figures line_step_rise] [dict exists $figures line_step_fall]
} -result {0 0}

test bench-5.1 {the supply gain of a divider stand-in is its ratio, at the low end of the sweep} -body {
    # 1 k over 1 k holds 1.6 V at 0.1 mA, where the load is a fixed current,
    # so the supply reaches the output halved, and 100 pF on 500 ohms puts a pole at 3.18 MHz
    set result [run_bench psrr.sp bench_divider_ldo.spice {vdd 3.3 iload 0.1m cload 100p}]
    set hand [expr {20 * log10(0.5)}]
    set rejection [expr {-$hand + 10 * log10(1 + (1e6 * 2 * acos(-1) * 500 * 100e-12) ** 2)}]
    puts [format "  bench-5.1: supply gain %.3f dB, by hand %.3f dB; rejection at 1 MHz %.3f dB, by hand %.3f dB" \
        [figure $result supply_gain] $hand [figure $result psrr] $rejection]
    list [expr {abs([figure $result supply_gain] - $hand) < 0.2}] [expr {abs([figure $result psrr] - $rejection) < 0.2}]
} -result {1 1}

test bench-6.1 {the release overshoot of 2.0 V behind 10 ohms is the drop that 9.9 mA leaves} -body {
    # 10 ohms drop 1 mV at 0.1 mA and 100 mV at 10 mA. With 100 pF the output
    # settles in 1 ns, far inside the 1 us edges, so the capacitor does not count.
    set result [run_bench step.sp bench_output_resistance_ldo.spice {vdd 3.3 tedge 1u cload 100p}]
    set overshoot [expr {9.9e-3 * 10 / 1.9 * 100}]
    set undershoot [expr {9.9e-3 * 10 / 1.999 * 100}]
    puts [format "  bench-6.1: overshoot %.4f%%, by hand %.4f%%; undershoot %.4f%%, by hand %.4f%%" \
        [figure $result overshoot] $overshoot [figure $result undershoot] $undershoot]
    list [within [figure $result overshoot] $overshoot 0.05] [within [figure $result undershoot] $undershoot 0.05]
} -result {1 1}

test bench-6.2 {the 100 ns step of 2.0 V behind 10 ohms gives 4.952% undershoot and 5.211% overshoot, as its 1 us step does} -body {
    # 9.9 mA through 10 ohms moves VOUT 99 mV, from 1.999 V on the step and from 1.9 V on the release.
    # The figures may differ by 0.05 points, which is 1 mV on VOUT.
    set result [run_bench step.sp bench_output_resistance_ldo.spice {vdd 3.3 tedge 1u cload 100p}]
    set undershoot [expr {9.9e-3 * 10 / 1.999 * 100}]
    set overshoot [expr {9.9e-3 * 10 / 1.9 * 100}]
    puts [format "  bench-6.2: 100 ns undershoot %.4f%%, overshoot %.4f%%; 1 us undershoot %.4f%%, overshoot %.4f%%; by hand %.4f%% and %.4f%%" \
        [figure $result undershoot_fast] [figure $result overshoot_fast] [figure $result undershoot] \
        [figure $result overshoot] $undershoot $overshoot]
    list [near [figure $result undershoot_fast] $undershoot 0.05] [near [figure $result overshoot_fast] $overshoot 0.05] \
        [near [figure $result undershoot_fast] [figure $result undershoot] 0.05] \
        [near [figure $result overshoot_fast] [figure $result overshoot] 0.05]
} -result {1 1 1 1}

test bench-6.3 {a stand-in with no operating point at 100 ns edges prints no undershoot_fast} -body {
    set result [run_bench step.sp bench_no_fast_step_ldo.spice {vdd 3.3 tedge 1u cload 100p}]
    lassign $result figures
    puts "  bench-6.3: printed [join [dict keys $figures] {, }]"
    list [dict exists $figures undershoot_fast] [catch {figure $result undershoot_fast}] [format %g [figure $result undershoot]]
} -result {0 1 0}

test bench-7.1 {a stand-in that reaches 2.19 V in the 0.1 us ramp gives startup_peak 2.19 V, which passes} -body {
    set result [run_startup bench_startup_2v19_ldo.spice]
    puts [format "  bench-7.1: startup_peak %.4f V" [figure $result startup_peak]]
    list [near [figure $result startup_peak] 2.19 1e-3] [startup_passes [figure $result startup_peak]]
} -result {1 1}

test bench-7.2 {a stand-in that reaches 2.21 V in the 0.1 us ramp gives startup_peak 2.21 V, which fails} -body {
    set result [run_startup bench_startup_2v21_ldo.spice]
    puts [format "  bench-7.2: startup_peak %.4f V" [figure $result startup_peak]]
    list [near [figure $result startup_peak] 2.21 1e-3] [startup_passes [figure $result startup_peak]]
} -result {1 0}

test bench-7.3 {startup_peak is the later and higher peak, 2.15 V at 15 us after 2.10 V at 1 us} -body {
    set result [run_startup bench_late_peak_ldo.spice]
    puts [format "  bench-7.3: startup_peak %.4f V" [figure $result startup_peak]]
    near [figure $result startup_peak] 2.15 1e-3
} -result 1

test bench-7.4 {startup_peak is the earlier and higher peak, 2.15 V at 1 us before 2.10 V at 15 us} -body {
    set result [run_startup bench_early_peak_ldo.spice]
    puts [format "  bench-7.4: startup_peak %.4f V" [figure $result startup_peak]]
    near [figure $result startup_peak] 2.15 1e-3
} -result 1

test bench-7.5 {ramp_peak of the 10 us ramp is also the later and higher peak, 2.15 V at 15 us} -body {
    # The stand-in follows time alone, so the 50 us run sees both peaks and ends at 2.0 V
    set result [run_startup bench_late_peak_ldo.spice]
    puts [format "  bench-7.5: ramp_peak %.4f V, vout %.4f V" [figure $result ramp_peak] [figure $result vout]]
    near [figure $result ramp_peak] 2.15 1e-3
} -result 1

test bench-7.6 {vout_fast is the 1.97 V that VOUT holds at 15 us, the end of the fast ramp run, and vout the 2.03 V at 50 us} -body {
    set result [run_startup bench_settled_ldo.spice]
    puts [format "  bench-7.6: vout_fast %.4f V, vout %.4f V" [figure $result vout_fast] [figure $result vout]]
    list [near [figure $result vout_fast] 1.97 1e-3] [near [figure $result vout] 2.03 1e-3]
} -result {1 1}

test bench-7.7 {a stand-in with no operating point in the 0.1 us ramp prints no startup_peak} -body {
    set result [run_startup bench_no_fast_start_ldo.spice]
    lassign $result figures
    puts "  bench-7.7: printed [join [dict keys $figures] {, }]"
    list [dict exists $figures startup_peak] [catch {figure $result startup_peak}] [format %g [figure $result vout]]
} -result {0 1 2}

test bench-8.1 {a stand-in whose top plate stands 0.31 V above the well gives forward_bias 0.31 V, which fails} -body {
    set result [run_pump_startup bench_well_0v31_pump.spice]
    say_forward bench-8.1 $result
    list [near [figure $result forward_bias] 0.31 1e-4] [near [figure $result forward_time] 1.51e-6 1e-9] \
        [expr {[figure $result forward_bias] <= [pump_row_max forward_bias]}]
} -result {1 1 0}

test bench-8.2 {a stand-in whose top plate stands 0.29 V above the well gives forward_bias 0.29 V, which passes} -body {
    set result [run_pump_startup bench_well_0v29_pump.spice]
    say_forward bench-8.2 $result
    list [near [figure $result forward_bias] 0.29 1e-4] [expr {[figure $result forward_bias] <= [pump_row_max forward_bias]}]
} -result {1 1}

test bench-8.3 {forward_bias is the larger bias, 0.25 V in the well before 0.15 V over the substrate} -body {
    set result [run_pump_startup bench_well_larger_pump.spice]
    say_forward bench-8.3 $result
    list [near [figure $result forward_bias] 0.25 1e-4] [near [figure $result forward_well] 0.25 1e-4] \
        [near [figure $result forward_substrate] 0.15 1e-4] [near [figure $result forward_time] 1.51e-6 1e-9]
} -result {1 1 1 1}

test bench-8.4 {forward_bias is the larger bias, 0.25 V over the substrate after 0.15 V in the well} -body {
    set result [run_pump_startup bench_substrate_larger_pump.spice]
    say_forward bench-8.4 $result
    list [near [figure $result forward_bias] 0.25 1e-4] [near [figure $result forward_well] 0.15 1e-4] \
        [near [figure $result forward_substrate] 0.25 1e-4] [near [figure $result forward_time] 2.51e-6 1e-9]
} -result {1 1 1 1}

test bench-8.5 {a clock complement 0.2 V below ground gives forward_substrate and forward_bias 0.2 V} -body {
    set result [run_pump_startup bench_below_ground_pump.spice]
    say_forward bench-8.5 $result
    list [near [figure $result forward_substrate] 0.2 1e-4] [near [figure $result forward_bias] 0.2 1e-4] \
        [near [figure $result forward_time] 2.01e-6 1e-9]
} -result {1 1 1}

test bench-8.6 {a chain node 0.2 V above VDD gives forward_vdd_well and forward_bias 0.2 V} -body {
    set result [run_pump_startup bench_above_supply_pump.spice]
    say_forward bench-8.6 $result
    list [near [figure $result forward_vdd_well] 0.2 1e-4] [near [figure $result forward_bias] 0.2 1e-4] \
        [near [figure $result forward_time] 2.01e-6 1e-9]
} -result {1 1 1}

test bench-8.7 {a stand-in with no net WELL prints no forward_bias and no part of it} -body {
    set result [run_pump_startup bench_no_well_pump.spice]
    lassign $result figures output
    puts "  bench-8.7: printed [join [dict keys $figures] {, }]"
    list [catch {figure $result forward_bias}] [dict exists $figures forward_well] [dict exists $figures forward_substrate] \
        [dict exists $figures forward_vdd_well] [regexp -line {^Error: .*well} $output]
} -result {1 0 0 0 1}

test bench-9.1 {a settled square ripple gives a settling near 0 in both pump decks} -body {
    set hand [square_settling 0.01 0]
    set values [pump_settling bench_settled_pump.spice]
    puts "  bench-9.1: settling [join [lmap value $values {format %.5f $value}] {, }], by hand [format %.5f $hand]"
    lmap value $values {expr {[near $value $hand 1e-3] && $value <= [pump_row_max settling]}}
} -result {1 1 1 1 1}

test bench-9.2 {a ripple that still rises 1 mV a microsecond gives a settling of 2/11.95, which fails, in both pump decks} -body {
    set hand [square_settling 0.01 1e3]
    set values [pump_settling bench_drifting_pump.spice]
    puts "  bench-9.2: settling [join [lmap value $values {format %.5f $value}] {, }], by hand [format %.5f $hand]"
    lmap value $values {expr {[within $value $hand 0.002] && $value > [pump_row_max settling]}}
} -result {1 1 1 1 1}

cleanupTests
