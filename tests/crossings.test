# Unity crossing tests

source [file join [file dirname [info script]] helpers.tcl]
lappend auto_path [file join $root lib]
package require pamsize

set pi 3.141592653589793

# Loop gain a0 (1 + jf/z)... / (1 + jf/p)... with poles and zeros in Hz
proc loop_gain {a0 poles zeros frequency} {
    set re [expr {double($a0)}]
    set im 0.0
    foreach pole $poles {
        set x [expr {$frequency / $pole}]
        set d [expr {1.0 + $x * $x}]
        lassign [list [expr {($re + $im * $x) / $d}] [expr {($im - $re * $x) / $d}]] re im
    }
    foreach zero $zeros {
        set x [expr {$frequency / $zero}]
        lassign [list [expr {$re - $im * $x}] [expr {$im + $re * $x}]] re im
    }
    return [list $re $im]
}

proc loop_magnitude {a0 poles zeros frequency} {
    set magnitude [expr {double($a0)}]
    foreach pole $poles {
        set magnitude [expr {$magnitude / hypot(1.0, $frequency / $pole)}]
    }
    foreach zero $zeros {
        set magnitude [expr {$magnitude * hypot(1.0, $frequency / $zero)}]
    }
    return $magnitude
}

# Phase in degrees of the same loop, a sum of arctangents that never wraps
proc loop_phase {poles zeros frequency} {
    set radians 0.0
    foreach pole $poles {
        set radians [expr {$radians - atan($frequency / $pole)}]
    }
    foreach zero $zeros {
        set radians [expr {$radians + atan($frequency / $zero)}]
    }
    return [expr {$radians * 180.0 / $::pi}]
}

# Band pass k / (1 + jq (x - 1/x)) with x = f / f0, at most k at f0
proc band_gain {k center q frequency} {
    set x [expr {$frequency / $center}]
    set y [expr {$q * ($x - 1.0 / $x)}]
    set d [expr {1.0 + $y * $y}]
    return [list [expr {$k / $d}] [expr {-$k * $y / $d}]]
}

# Notch k (1 + jq (x - 1/x)) / (1 + jf/p)^2, nearly k at f0 and large far from it
proc notch_gain {k center q pole frequency} {
    set x [expr {$frequency / $center}]
    set y [expr {$q * ($x - 1.0 / $x)}]
    lassign [loop_gain $k [list $pole $pole] {} $frequency] re im
    return [list [expr {$re - $im * $y}] [expr {$im + $re * $y}]]
}

# Find every crossing of a loop on a dense grid, bisecting each on the magnitude
proc brute {a0 poles zeros from to} {
    set crossings {}
    set steps [expr {int(round(log10(double($to) / $from) * 2000))}]
    set above [expr {[loop_magnitude $a0 $poles $zeros $from] >= 1.0}]
    set low $from
    for {set i 1} {$i <= $steps} {incr i} {
        set high [expr {$from * 10.0 ** ($i / 2000.0)}]
        set now [expr {[loop_magnitude $a0 $poles $zeros $high] >= 1.0}]
        if {$now != $above} {
            set a $low
            set b $high
            while {$b > $a * (1.0 + 1e-12)} {
                set middle [expr {sqrt($a * $b)}]
                if {([loop_magnitude $a0 $poles $zeros $middle] >= 1.0) == $above} {
                    set a $middle
                } else {
                    set b $middle
                }
            }
            lappend crossings [list [expr {$above ? "falling" : "rising"}] $a \
                [expr {180.0 + [loop_phase $poles $zeros $a]}]]
            set above $now
        }
        set low $high
    }
    return $crossings
}

# Longest stretch in decades where the loop stays within 1 dB of unity
proc shelf {a0 poles zeros from to} {
    set steps [expr {int(round(log10(double($to) / $from) * 2000))}]
    set longest 0
    set start ""
    for {set i 0} {$i <= $steps} {incr i} {
        set frequency [expr {$from * 10.0 ** ($i / 2000.0)}]
        set db [expr {20.0 * log10([loop_magnitude $a0 $poles $zeros $frequency])}]
        if {abs($db) <= 1.0} {
            if {$start eq ""} {
                set start $i
            }
            set longest [expr {max($longest, ($i - $start) / 2000.0)}]
        } else {
            set start ""
        }
    }
    return $longest
}

# Compare a judged loop with its dense crossings, naming the first miss
proc agree {judged dense} {
    set found {}
    foreach key {falling rising} {
        foreach crossing [dict get $judged $key] {
            lappend found [list $key {*}$crossing]
        }
    }
    set found [lsort -real -index 1 $found]
    if {[llength $found] != [llength $dense] || [dict get $judged crossings] != [llength $dense]} {
        return "[dict get $judged crossings] crossings counted, [llength $found] listed, [llength $dense] dense"
    }
    foreach got $found wanted $dense {
        lassign $got kind frequency margin
        lassign $wanted dense_kind dense_frequency dense_margin
        if {$kind ne $dense_kind || abs($frequency / $dense_frequency - 1.0) > 0.005
                || abs($margin - $dense_margin) > 0.2} {
            return "found {$got}, dense {$wanted}"
        }
    }
    set least [tcl::mathfunc::min {*}[lmap crossing $dense {
        if {[lindex $crossing 0] ne "falling"} continue
        lindex $crossing 2
    }]]
    if {abs([dict get $judged pm] - $least) > 0.2} {
        return "pm [dict get $judged pm], dense least margin $least"
    }
    return agree
}

proc show {test judged} {
    set text [lmap crossing [dict get $judged falling] {
        lassign $crossing frequency margin
        format "%.4g Hz with %.2f deg" $frequency $margin
    }]
    puts "  $test: [dict get $judged crossings] crossings, falling at [join $text {, }]"
}

# Give the error code and message of a refusal, or what was returned
proc refusal {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [dict get $options -errorcode] $message]
    }
    return [list returned $message]
}

proc judge_loop {a0 poles zeros} {
    return [pamsize::crossings::judge [pamsize::crossings::sweep [list loop_gain $a0 $poles $zeros] 10 1e8 40]]
}

# Two-pole loop of 60 dB with poles at 1 kHz and 1 MHz
#
# |T| = 1 gives u^2 + (p1^2 + p2^2) u - (A0^2 - 1) p1^2 p2^2 = 0 in u = f^2, so
# f_u = sqrt((sqrt((p1^2 + p2^2)^2 + 4 (A0^2 - 1) p1^2 p2^2) - (p1^2 + p2^2)) / 2)
#     = 786.15 kHz
# and the margin is 180 - atan(f_u / p1) - atan(f_u / p2) = 180 - 89.93 - 38.17 = 51.90 deg.
set two_pole {1000 {1e3 1e6} {}}
set sum [expr {1e3 ** 2 + 1e6 ** 2}]
set hand_ugf [expr {sqrt((sqrt($sum ** 2 + 4 * (1000.0 ** 2 - 1) * 1e3 ** 2 * 1e6 ** 2) - $sum) / 2)}]
set hand_pm [expr {180 - (atan($hand_ugf / 1e3) + atan($hand_ugf / 1e6)) * 180 / $pi}]
set two_pole_sweep [pamsize::crossings::sweep [list loop_gain {*}$two_pole] 10 1e8 40]

# One clean crossing

test crossings-1.1 {a two-pole loop crosses once at the hand frequency and margin} -body {
    set judged [pamsize::crossings::judge $two_pole_sweep]
    puts [format "  crossings-1.1: %.2f kHz with %.3f deg, by hand %.2f kHz with %.3f deg" \
        [expr {[dict get $judged ugf] / 1e3}] [dict get $judged pm] [expr {$hand_ugf / 1e3}] $hand_pm]
    list [format %.2f [expr {$hand_ugf / 1e3}]] [format %.2f $hand_pm] \
        [dict get $judged crossings] [llength [dict get $judged falling]] \
        [expr {abs([dict get $judged ugf] / $hand_ugf - 1) <= 0.005}] \
        [expr {abs([dict get $judged pm] - $hand_pm) <= 0.2}] \
        [expr {[dict get $judged falling] eq [list [list [dict get $judged ugf] [dict get $judged pm]]]}]
} -result {786.15 51.90 1 1 1 1 1}

test crossings-1.2 {the octave gain of the two-pole loop is its hand value at twice the crossing} -body {
    # 20 log10(1000 / sqrt((1 + (2 f_u / 1 kHz)^2) (1 + (2 f_u / 1 MHz)^2))) = -9.337 dB
    set f [expr {2 * $hand_ugf}]
    set hand [expr {20 * log10(1000 / sqrt((1 + ($f / 1e3) ** 2) * (1 + ($f / 1e6) ** 2)))}]
    set judged [pamsize::crossings::judge $two_pole_sweep]
    puts [format "  crossings-1.2: %.3f dB, by hand %.3f dB" [dict get $judged octave_db] $hand]
    list [format %.3f $hand] [expr {abs([dict get $judged octave_db] - $hand) <= 0.05}]
} -result {-9.337 1}

test crossings-1.3 {a third pole before the crossing gives a negative margin, the phase unwrapped past -180 deg} -body {
    set judged [judge_loop 1000 {1e3 1e4 2e4} {}]
    show crossings-1.3 $judged
    list [expr {[dict get $judged pm] < 0}] [agree $judged [brute 1000 {1e3 1e4 2e4} {} 10 1e8]]
} -result {1 agree}

test crossings-1.4 {a first point on the negative real axis is taken at +180 deg, not -180} -body {
    dict get [pamsize::crossings::judge {{10 -2.0 -0.0} {100 -0.5 0.0} {1000 -0.25 -0.0}}] pm
} -result 360.0

# A shelf near unity

test crossings-2.1 {a shelf within 1 dB of unity for over a decade crosses where the dense evaluation does} -body {
    # pole at 100 Hz, zero at 100 kHz to level the gain at 0 dB, then poles at 10 and 20 MHz
    set loop {1000 {100 1e7 2e7} {1e5}}
    set judged [judge_loop {*}$loop]
    show crossings-2.1 $judged
    list [expr {[shelf {*}$loop 10 1e8] >= 1.0}] [agree $judged [brute {*}$loop 10 1e8]]
} -result {1 agree}

test crossings-2.2 {a shelf rippled across unity by a doublet gives every crossing and the least margin} -body {
    # shelf at -0.63 dB, lifted 1.58 dB from 1 MHz by a zero below a pole at 1.2 MHz
    set loop {930 {100 1.2e6 6e6 1e7} {1e5 1e6}}
    set judged [judge_loop {*}$loop]
    show crossings-2.2 $judged
    list [expr {[shelf {*}$loop 10 1e8] >= 1.0}] [dict get $judged crossings] \
        [agree $judged [brute {*}$loop 10 1e8]]
} -result {1 3 agree}

# Three crossings

test crossings-3.1 {falling, rising, falling with the worse margin first gives that margin} -body {
    # two poles before the first crossing, three zeros that lift the gain again, two more poles
    set loop {100 {1e3 1e4 1e6 3e6} {6e4 8e4 1e5}}
    set judged [judge_loop {*}$loop]
    show crossings-3.1 $judged
    set margins [lmap crossing [dict get $judged falling] {lindex $crossing 1}]
    list [dict get $judged crossings] [llength [dict get $judged rising]] \
        [expr {[dict get $judged pm] == [lindex $margins 0] && [lindex $margins 0] < [lindex $margins 1]}] \
        [agree $judged [brute {*}$loop 10 1e8]]
} -result {3 1 1 agree}

test crossings-3.2 {falling, rising, falling with the worse margin last gives that margin} -body {
    # one pole before the first crossing, two zeros that lift the gain again, four more poles
    set loop {10 {1e4 2e6 2.5e6 3e6 4e6} {2e5 3e5}}
    set judged [judge_loop {*}$loop]
    show crossings-3.2 $judged
    set margins [lmap crossing [dict get $judged falling] {lindex $crossing 1}]
    list [dict get $judged crossings] [llength [dict get $judged rising]] \
        [expr {[dict get $judged pm] == [lindex $margins 1] && [lindex $margins 1] < [lindex $margins 0]}] \
        [expr {[dict get $judged ugf] == [lindex [dict get $judged falling] 0 0]}] \
        [agree $judged [brute {*}$loop 10 1e8]]
} -result {3 1 1 1 agree}

# No crossing

test crossings-4.1 {a loop that stays under unity fails} -body {
    refusal {judge_loop 0.5 {1e3} {}}
} -result {{PAMSIZE CROSSING} {the loop gain never falls through unity from 10 Hz to 1e+08 Hz, it peaks at -6.021 dB at 10 Hz}}

test crossings-4.2 {a loop that stays above unity to the end of the sweep fails} -body {
    # 1e8 / (1 + jf / 10 Hz) is still 20 dB at 100 MHz
    refusal {judge_loop 1e8 {10} {}}
} -match glob -result {{PAMSIZE CROSSING} {the sweep ends at 1e+08 Hz with the loop gain at +20.000 dB, at or above unity*}}

test crossings-4.3 {a loop held at exactly unity counts as above it and fails} -body {
    refusal {pamsize::crossings::judge [pamsize::crossings::sweep {apply {{f} {list 1.0 0.0}}} 10 1e8 40]}
} -match glob -result {{PAMSIZE CROSSING} {the sweep ends at 1e+08 Hz with the loop gain at +0.000 dB*}}

# Garbled and truncated sweeps

test crossings-5.1 {a field that is not a number fails} -body {
    set sweep $two_pole_sweep
    lset sweep 80 1 abc
    refusal {pamsize::crossings::judge $sweep}
} -match glob -result {{PAMSIZE CROSSING} {point 81 "1000.0 abc *": the real part "abc" is not a number}}

test crossings-5.2 {a point with a missing field fails} -body {
    set sweep $two_pole_sweep
    lset sweep 80 [lrange [lindex $sweep 80] 0 1]
    refusal {pamsize::crossings::judge $sweep}
} -match glob -result {{PAMSIZE CROSSING} {point 81 "1000.0 *" has 2 fields, not a frequency, a real and an imaginary part}}

test crossings-5.3 {a frequency that falls fails} -body {
    set sweep [lreplace $two_pole_sweep 80 81 [lindex $two_pole_sweep 81] [lindex $two_pole_sweep 80]]
    refusal {pamsize::crossings::judge $sweep}
} -match glob -result {{PAMSIZE CROSSING} {point 82: the frequency 1000.0 Hz does not rise above 1059.25* Hz}}

test crossings-5.4 {a NaN fails} -body {
    set sweep $two_pole_sweep
    lset sweep 80 2 NaN
    refusal {pamsize::crossings::judge $sweep}
} -match glob -result {{PAMSIZE CROSSING} {point 81 "1000.0 * NaN": the imaginary part is NaN}}

test crossings-5.5 {an infinite field fails} -body {
    set sweep $two_pole_sweep
    lset sweep end 0 Inf
    refusal {pamsize::crossings::judge $sweep}
} -match glob -result {{PAMSIZE CROSSING} {point 281 "Inf *": the frequency is infinite}}

test crossings-5.6 {a sweep of fewer than two points fails} -body {
    list [refusal {pamsize::crossings::judge {}}] \
        [refusal {pamsize::crossings::judge [lrange $two_pole_sweep 0 0]}]
} -result {{{PAMSIZE CROSSING} {the sweep has no points, at least two are needed}} {{PAMSIZE CROSSING} {the sweep has one point, at least two are needed}}}

test crossings-5.7 {a frequency of zero or below fails} -body {
    set zero $two_pole_sweep
    lset zero 0 0 0
    set negative $two_pole_sweep
    lset negative 0 0 -10
    list [refusal {pamsize::crossings::judge $zero}] [refusal {pamsize::crossings::judge $negative}]
} -result {{{PAMSIZE CROSSING} {point 1: the frequency 0 Hz is not positive}} {{PAMSIZE CROSSING} {point 1: the frequency -10 Hz is not positive}}}

test crossings-5.8 {a point of zero gain fails} -body {
    set sweep $two_pole_sweep
    lset sweep 4 1 0.0
    lset sweep 4 2 0.0
    refusal {pamsize::crossings::judge $sweep}
} -match glob -result {{PAMSIZE CROSSING} {point 5: the loop gain at 12.58* Hz is zero}}

test crossings-5.9 {a sweep or a point that is not a list fails} -body {
    list [refusal {pamsize::crossings::judge "{10 1 0} \{100"}] \
        [refusal {pamsize::crossings::judge [list {10 1 0} "\{100 1 0"]}]
} -match glob -result {{{PAMSIZE CROSSING} {the sweep is not a list: *}} {{PAMSIZE CROSSING} {point 2 is not a list: *}}}

test crossings-5.10 {a sweep cut just before the only crossing fails} -body {
    set judged [pamsize::crossings::judge $two_pole_sweep]
    set last [lsearch -real -sorted -bisect -index 0 $two_pole_sweep [dict get $judged ugf]]
    refusal {pamsize::crossings::judge [lrange $two_pole_sweep 0 $last]}
} -match glob -result {{PAMSIZE CROSSING} {the sweep ends at 749894 Hz with the loop gain at +0.* dB, at or above unity, so a crossing may lie past it}}

test crossings-5.11 {a sweep cut between the crossing and twice its frequency fails} -body {
    set judged [pamsize::crossings::judge $two_pole_sweep]
    set last [lsearch -real -sorted -bisect -index 0 $two_pole_sweep [expr {1.9 * [dict get $judged ugf]}]]
    refusal {pamsize::crossings::judge [lrange $two_pole_sweep 0 $last]}
} -match glob -result {{PAMSIZE CROSSING} {the sweep ends at 1.41254e+06 Hz, before twice the first crossing at 786085 Hz}}

# Octave gain

test crossings-6.1 {a one-pole loop falls 6 dB in the octave above its crossing} -body {
    # A0 = 1000, p = 1 kHz: f_u = p sqrt(A0^2 - 1) = 999.9995 kHz, and
    # 20 log10(A0 / sqrt(1 + (2 f_u / p)^2)) = 20 log10(1000 / sqrt(3999997)) = -6.0206 dB
    set hand [expr {20 * log10(1000 / sqrt(1 + (2 * 1e3 * sqrt(1000.0 ** 2 - 1) / 1e3) ** 2))}]
    set judged [judge_loop 1000 {1e3} {}]
    puts [format "  crossings-6.1: %.4f dB, by hand %.4f dB" [dict get $judged octave_db] $hand]
    list [format %.4f $hand] [expr {abs([dict get $judged octave_db] + 6.0) <= 0.2}] \
        [expr {abs([dict get $judged octave_db] - $hand) <= 0.01}]
} -result {-6.0206 1 1}

# Just past each limit

test crossings-7.1 {a gain that rises to 0.999 and falls back has no crossing and fails} -body {
    refusal {pamsize::crossings::judge [pamsize::crossings::sweep {band_gain 0.999 1e4 0.01} 10 1e8 40]}
} -result {{PAMSIZE CROSSING} {the loop gain never falls through unity from 10 Hz to 1e+08 Hz, it peaks at -0.009 dB at 10000 Hz}}

test crossings-7.2 {a gain that rises to 1.001 and falls back crosses twice} -body {
    set judged [pamsize::crossings::judge [pamsize::crossings::sweep {band_gain 1.001 1e4 0.01} 10 1e8 40]]
    show crossings-7.2 $judged
    list [dict get $judged crossings] [llength [dict get $judged rising]] [llength [dict get $judged falling]]
} -result {2 1 1}

# Notch of q = 1 at 10 kHz with two poles at 100 kHz, which take 1% off the dip
proc dip {k} {
    set sweep [pamsize::crossings::sweep [list notch_gain $k 1e4 1 1e5] 10 1e8 40]
    set least [tcl::mathfunc::min {*}[lmap point $sweep {
        if {[lindex $point 0] > 1e5} break
        expr {hypot([lindex $point 1], [lindex $point 2])}
    }]]
    return [list [format %.4f $least] [pamsize::crossings::judge $sweep]]
}

test crossings-7.3 {a gain that dips to 1.001 before its crossing crosses once} -body {
    lassign [dip 1.0110] least judged
    show crossings-7.3 $judged
    list $least [dict get $judged crossings]
} -result {1.0010 1}

test crossings-7.4 {a gain that dips to 0.999 before its crossing crosses three times} -body {
    lassign [dip 1.0090] least judged
    show crossings-7.4 $judged
    list $least [dict get $judged crossings] [llength [dict get $judged falling]]
} -result {0.9990 3 2}

# Sweep grid

test crossings-8.1 {10 Hz to 100 MHz at 40 a decade gives 281 points, both ends exact, on even log steps} -body {
    set frequencies [lmap point $two_pole_sweep {lindex $point 0}]
    set ratios [lmap low [lrange $frequencies 0 end-1] high [lrange $frequencies 1 end] {
        expr {abs(log10($high / $low) * 40 - 1) < 1e-9}
    }]
    list [llength $frequencies] [lindex $frequencies 0] [lindex $frequencies 120] [lindex $frequencies end] \
        [lsort -unique $ratios]
} -result {281 10.0 10000.0 100000000.0 1}

test crossings-8.2 {a span of no whole number of steps ends on its end with a shorter step} -body {
    lmap point [pamsize::crossings::sweep {apply {{f} {list 1.0 0.0}}} 10 250 2] {
        format %.4g [lindex $point 0]
    }
} -result {10 31.62 100 250}

test crossings-8.3 {the sweep refuses a bad range and a bad density} -body {
    set command [list loop_gain {*}$two_pole]
    lmap arguments [list {0 1e8 40} {10 NaN 40} {1e8 10 40} {10 1e8 0} {10 1e8 2.5} {10 1e8 abc}] {
        lindex [refusal {pamsize::crossings::sweep $command {*}$arguments}] 1
    }
} -result {{the sweep's start "0" is not a positive frequency} {the sweep's end "NaN" is not a positive frequency} {the sweep's end 10 Hz is not above its start 1e8 Hz} {"0" points a decade is not a whole number of at least one} {"2.5" points a decade is not a whole number of at least one} {"abc" points a decade is not a whole number of at least one}}

test crossings-8.4 {the sweep refuses a gain of one part} -body {
    refusal {pamsize::crossings::sweep {apply {{f} {list 1.0}}} 10 1e8 40}
} -result {{PAMSIZE CROSSING} {the loop gain at 10.0 Hz is "1.0", not a real and an imaginary part}}

test crossings-8.5 {a command named in the caller's namespace is found there, even one called Gain} -setup {
    namespace eval ::crossings_probe {
        proc Gain {frequency} {
            return [::loop_gain 1000 {1e3 1e6} {} $frequency]
        }
    }
} -body {
    namespace eval ::crossings_probe {
        set judged [pamsize::crossings::judge [pamsize::crossings::sweep Gain 10 1e8 40]]
        list [dict get $judged crossings] [format %.1f [dict get $judged pm]] \
            [llength [pamsize::crossings::sweep Gain 10 1e8 40]]
    }
} -cleanup {
    namespace delete ::crossings_probe
} -result {1 51.9 281}

test crossings-8.6 {a command that does not exist fails} -body {
    refusal {pamsize::crossings::sweep {no_such_loop 1 2} 10 1e8 40}
} -result {{PAMSIZE CROSSING} {the loop gain command "no_such_loop" does not exist}}

cleanupTests
