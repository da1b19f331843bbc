# Unity crossings of a loop gain

namespace eval ::pamsize::crossings {
    variable degrees [expr {180.0 / acos(-1.0)}]
}

proc ::pamsize::crossings::Fail {message} {
    return -code error -errorcode {PAMSIZE CROSSING} $message
}

# Tell whether a value is a finite number
#
# Tcl's expr refuses NaN and non-numeric operands, and refuses Inf times
# zero, so one product tells all three apart from a finite number.
proc ::pamsize::crossings::Finite {value} {
    return [expr {![catch {expr {$value * 0.0}}]}]
}

# Name the fault of a garbled point
proc ::pamsize::crossings::Garbled {number point} {
    foreach name {frequency "real part" "imaginary part"} value $point {
        if {![string is double -strict $value]} {
            Fail "point $number \"$point\": the $name \"$value\" is not a number"
        }
        if {[catch {expr {double($value)}}]} {
            Fail "point $number \"$point\": the $name is NaN"
        }
        if {![Finite $value]} {
            Fail "point $number \"$point\": the $name is infinite"
        }
    }
    Fail "point $number \"$point\" cannot be read as numbers"
}

# Name a command fully, as the caller two levels up would find it
#
# Resolve the name in the caller's namespace before evaluating it here, or
# a caller's own Gain, say, would find the one of this namespace.
proc ::pamsize::crossings::Resolve {command} {
    set name [uplevel 2 [list namespace which [lindex $command 0]]]
    if {$name eq ""} {
        Fail "the loop gain command \"[lindex $command 0]\" does not exist"
    }
    return [lreplace $command 0 0 $name]
}

# Evaluate a loop gain on a log grid, both ends included
proc ::pamsize::crossings::sweep {command from to per_decade} {
    set command [Resolve $command]
    foreach {name value} [list start $from end $to] {
        if {![Finite $value] || $value <= 0} {
            Fail "the sweep's $name \"$value\" is not a positive frequency"
        }
    }
    if {$to <= $from} {
        Fail "the sweep's end $to Hz is not above its start $from Hz"
    }
    if {![string is integer -strict $per_decade] || $per_decade < 1} {
        Fail "\"$per_decade\" points a decade is not a whole number of at least one"
    }

    # Shave the step count so that rounding error adds no sliver step at the end
    set steps [expr {max(1, int(ceil(log10(double($to) / $from) * $per_decade - 1e-6)))}]
    set result {}
    for {set i 0} {$i <= $steps} {incr i} {
        if {$i < $steps} {
            set frequency [expr {$from * 10.0 ** (double($i) / $per_decade)}]
        } else {
            set frequency [expr {double($to)}]
        }
        set gain [{*}$command $frequency]
        if {[llength $gain] != 2} {
            Fail "the loop gain at $frequency Hz is \"$gain\", not a real and an imaginary part"
        }
        lappend result [list $frequency {*}$gain]
    }
    return $result
}

# Judge the unity crossings of a sweep
proc ::pamsize::crossings::judge {sweep} {
    variable degrees
    if {[catch {llength $sweep} count]} {
        Fail "the sweep is not a list: $count"
    }
    if {$count < 2} {
        Fail "the sweep has [expr {$count ? "one point" : "no points"}], at least two are needed"
    }

    # Read and check each point
    set logs {}
    set decibels {}
    set phases {}
    set number 0
    set previous 0.0
    set phase 0.0
    foreach point $sweep {
        incr number
        if {[catch {llength $point} fields]} {
            Fail "point $number is not a list: $fields"
        }
        if {$fields != 3} {
            Fail "point $number \"$point\" has $fields fields, not a frequency, a real and an imaginary part"
        }
        lassign $point frequency re im
        if {[catch {expr {$frequency * 0.0 + $re * 0.0 + $im * 0.0}}]} {
            Garbled $number $point
        }
        if {$frequency <= $previous} {
            if {$frequency <= 0} {
                Fail "point $number: the frequency $frequency Hz is not positive"
            }
            Fail "point $number: the frequency $frequency Hz does not rise above $previous Hz"
        }
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0} {
            Fail "point $number: the loop gain at $frequency Hz is zero"
        }
        set angle [expr {atan2($im, $re) * $degrees}]
        if {$number == 1} {
            set phase [expr {$angle > -180.0 ? $angle : $angle + 360.0}]
        } else {
            set step [expr {$angle - $phase}]
            set phase [expr {$phase + $step - 360.0 * round($step / 360.0)}]
        }
        lappend logs [expr {log($frequency)}]
        lappend decibels [expr {20.0 * log10($magnitude)}]
        lappend phases $phase
        set previous $frequency
    }

    # Refuse a truncated sweep
    set last [lindex $decibels end]
    if {$last >= 0} {
        Fail [format "the sweep ends at %.6g Hz with the loop gain at %+.3f dB, at or above unity,\
            so a crossing may lie past it" $previous $last]
    }

    # Interpolate each crossing in log frequency
    set falling {}
    set rising {}
    set first ""
    for {set i 1} {$i < $count} {incr i} {
        set low [lindex $decibels [expr {$i - 1}]]
        set high [lindex $decibels $i]
        if {($low >= 0) == ($high >= 0)} {
            continue
        }
        set fraction [expr {$low / ($low - $high)}]
        set log_low [lindex $logs [expr {$i - 1}]]
        set phase_low [lindex $phases [expr {$i - 1}]]
        set frequency [expr {exp($log_low + $fraction * ([lindex $logs $i] - $log_low))}]
        set margin [expr {180.0 + $phase_low + $fraction * ([lindex $phases $i] - $phase_low)}]
        set falls [expr {$low >= 0}]
        if {$falls} {
            lappend falling [list $frequency $margin]
            if {$first eq ""} {
                set first $i
            }
        } else {
            lappend rising [list $frequency $margin]
        }
    }
    if {$first eq ""} {
        set peak [tcl::mathfunc::max {*}$decibels]
        set where [lindex $sweep [lsearch -exact -real $decibels $peak] 0]
        Fail [format "the loop gain never falls through unity from %.6g Hz to %.6g Hz,\
            it peaks at %+.3f dB at %.6g Hz" [lindex $sweep 0 0] $previous $peak $where]
    }
    set ugf [lindex $falling 0 0]
    set pm [tcl::mathfunc::min {*}[lmap crossing $falling {lindex $crossing 1}]]

    # Interpolate the octave gain
    set target [expr {log(2.0 * $ugf)}]
    if {$target > [lindex $logs end]} {
        Fail [format "the sweep ends at %.6g Hz, before twice the first crossing at %.6g Hz" \
            $previous $ugf]
    }
    set i $first
    while {[lindex $logs $i] < $target} {
        incr i
    }
    set log_low [lindex $logs [expr {$i - 1}]]
    set db_low [lindex $decibels [expr {$i - 1}]]
    set octave_db [expr {$db_low + ($target - $log_low) / ([lindex $logs $i] - $log_low) \
        * ([lindex $decibels $i] - $db_low)}]

    return [dict create crossings [expr {[llength $falling] + [llength $rising]}] \
        falling $falling rising $rising ugf $ugf pm $pm octave_db $octave_db]
}
