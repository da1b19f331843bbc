# Charge-pump tests

source [file join [file dirname [info script]] helpers.tcl]
lappend auto_path [file join $root lib]
package require pamsize

set ::pamsize::table::root [file join $root build]
set project_spec [read_file [file join $root specs pump.tcl]]
set spec [pamsize::spec::read [file join $root specs pump.tcl] pump]
set sky [pamsize::kit::load sky130]
set corners [pamsize::limits::kit_corners $sky pump]
set names [lmap corner $corners {dict get $corner name}]
set sizes [pamsize::sizes::read [file join $root build sky130 pump.sizes] sky130 pump]
set small [read_file [file join $cases pump_small.sizes]]
set work [file join /tmp pamsize-pump-[pid]]
file mkdir $work

proc corner {name} {
    foreach corner $::corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner $name"
}

proc near {value wanted tolerance} {
    expr {abs($value - $wanted) <= $tolerance * abs($wanted)}
}

# Hand figures at tt and 50 uA
# 7 units of 30 um by 30 um at 2.02 fF/um2, a 10 MHz clock and 100 pF of load
set hand_fly [expr {7 * 30 * 30 * 2.02e-15}]
set hand_droop [expr {50e-6 / (2 * 10e6 * $hand_fly)}]
set hand_ripple [expr {50e-6 / (2 * 10e6 * ($hand_fly + 100e-12))}]

test pump-1.1 {the flying capacitance at tt is 7 units of 900 um2 at 2.02 fF/um2, within 0.1%} -body {
    list [dict get $sizes fly_units] [format %.3f [expr {$hand_fly * 1e12}]] \
        [near [pamsize::pump::flying $sky [corner tt] $sizes] $hand_fly 0.001]
} -result {7 12.726 1}

test pump-1.2 {the droop at tt and 50 uA is I/(2 f Cfly) and the top plate's share of VDD within 15%, and twice or half of it is not} -body {
    set point [pamsize::pump::point $sky $spec [corner tt] $sizes 50e-6]
    set parasitic [dict get $point parasitic]
    set hand [expr {$hand_droop + 1.8 * $parasitic / ($hand_fly + $parasitic)}]
    set droop [dict get $point droop]
    list [format %.4f $hand_droop] \
        [lmap value [list $droop [expr {2 * $droop}] [expr {$droop / 2}]] {near $value $hand 0.15}]
} -result {0.1964 {1 0 0}}

test pump-1.3 {the ripple at tt and 50 uA lies within 0.4 to 1.0 of I/(2 f (Cfly + Cload)), and twice or half of it does not} -body {
    set ripple [dict get [pamsize::pump::point $sky $spec [corner tt] $sizes 50e-6] ripple]
    list [format %.2f [expr {$hand_ripple * 1e3}]] \
        [lmap value [list $ripple [expr {2 * $ripple}] [expr {$ripple / 2}]] {
            expr {$value >= 0.4 * $hand_ripple && $value <= $hand_ripple}
        }]
} -result {22.18 {1 0 0}}

# Prediction check against the ngspice figures of the built sizes
set simulated [pamsize::predict::parse pump [read_file [file join $cases pump_simulated.txt]] 1e6]
set measured [pamsize::predict::parse_loads predict_pump [read_file [file join $cases pump_four_loads.txt]] \
    {0 1e-5 2.5e-5 5e-5} 1e6]

# Predict, write and read back as check-predict does
proc predicted {sizes {spec ""}} {
    if {$spec eq ""} {
        set spec $::spec
    }
    set file [file join $::work pump.predict]
    set rows [pamsize::pump::predict $::sky $spec $::corners $sizes]
    write_file $file [pamsize::pump::predict_text $rows pump.test]
    return [pamsize::predict::read $file pump]
}

# Give the comparisons of one status, as figure, corner and load
proc failures {predicted {wanted fail} {measured ""}} {
    if {$measured eq ""} {
        set measured $::measured
    }
    set result {}
    foreach row [pamsize::predict::compare_pump $predicted $measured $::names] {
        lassign $row corner load figure guess value status
        if {$status eq $wanted} {
            lappend result "$figure $corner $load"
        }
    }
    return $result
}

test pump-2.1 {the sign-off bench's figures read by corner and load, droop in V and ripple in mV} -body {
    list [dict keys $simulated] [dict keys [dict get $simulated ss_cold_rclow]] [dict get $simulated tt 50]
} -result {{tt ss_hot ff_cold ss_cold_rclow} {0 50} {droop 0.21077 ripple 14.413}}

test pump-2.2 {the four loads of one run read by corner and load in uA} -body {
    list [dict keys $measured] [dict keys [dict get $measured tt]] [dict get $measured ss_cold_rclow 50]
} -result {{tt ss_hot ff_cold ss_cold_rclow} {0 10 25 50} {droop 0.24282 ripple 14.007 efficiency 80.182}}

test pump-2.3 {a prediction from half the flying capacitance fails, the droop at 50 uA at every corner} -body {
    set half [failures [predicted [dict replace $sizes fly_w 15]]]
    list [expr {[llength $half] > 0}] [lsearch -all -inline -glob $half "droop * 50"]
} -result {1 {{droop tt 50} {droop ss_hot 50} {droop ff_cold 50} {droop ss_cold_rclow 50}}}

test pump-2.4 {a ripple doubled or halved fails at every corner and load} -body {
    set built [predicted $sizes]
    set loads {0 10 25 50}
    lmap factor {2.0 0.5} {
        set edited $built
        foreach name $names {
            foreach load $loads {
                dict set edited $name $load ripple_mv [expr {[dict get $built $name $load ripple_mv] * $factor}]
            }
        }
        llength [lsearch -all -inline -glob [failures $edited] "ripple *"]
    }
} -result {16 16}

test pump-2.5 {the built sizes pass every comparison that check-predict makes, the ripple at no load among them} -body {
    set built [predicted $sizes]
    set rows [pamsize::predict::compare_pump $built $measured $names]
    foreach row $rows {
        lassign $row corner load figure guess value
        if {$figure eq "ripple"} {
            puts [format "  pump-2.5: %-13s %2s uA ripple predicted %6.3f mV, ngspice %6.3f mV (%+.0f%%)" \
                $corner $load $guess $value [expr {100 * ($guess - $value) / $value}]]
        }
    }
    list [llength $rows] [failures $built] [lsort -unique [lmap row $rows {lindex $row 2}]]
} -result {36 {} {droop droop_sense ripple}}

test pump-2.6 {a droop not predicted fails, and so does a ripple not predicted, with or without load} -body {
    set edited [predicted $sizes]
    dict set edited tt 0 droop_mv -
    dict set edited ss_hot 0 ripple_mv -
    dict set edited ff_cold 50 ripple_mv -
    failures $edited
} -result {{droop tt 0} {ripple ss_hot 0} {ripple ff_cold 50}}

# Fewest flying capacitor units that meet the charge-switch rule at all the corners
proc fewest {corners vsb} {
    set trial $::sizes
    for {set units 1} {$units <= 40} {incr units} {
        dict set trial fly_units $units
        set met 1
        foreach corner $corners {
            set rule [pamsize::pump::rule $::sky $::spec $corner $trial $vsb]
            if {[dict get $rule droop] > [dict get $rule most]} {
                set met 0
            }
        }
        if {$met} {
            return $units
        }
    }
    error "no unit count up to 40 meets the rule"
}

test pump-3.1 {the rule at VSB = 0 takes fewer units than at VSB = VDD, and those units fail the real rule at ss_cold_rclow} -body {
    set body [fewest $corners 0]
    set rule [pamsize::pump::rule $sky $spec [corner ss_cold_rclow] [dict replace $sizes fly_units $body]]
    list $body [fewest $corners ""] [expr {[dict get $rule droop] > [dict get $rule most]}]
} -result {3 7 1}

test pump-3.2 {the rule binds at ss_cold_rclow, and the count over the corners is the same in either order} -body {
    list [lmap corner $corners {fewest [list $corner] ""}] [fewest $corners ""] [fewest [lreverse $corners] ""]
} -result {{3 3 3 7} 7 7}

test pump-3.3 {a switch margin just inside the rule at ss_cold_rclow passes, just past it is named} -body {
    set corner [corner ss_cold_rclow]
    set rule [pamsize::pump::rule $sky $spec $corner $sizes]
    set room [expr {[dict get $corner vdd] - [dict get $rule vth] - [dict get $rule droop]}]
    set inside [pamsize::pump::Misses $sky [dict replace $spec switch_margin [expr {$room - 0.001}]] $corners $sizes]
    set past [pamsize::pump::Misses $sky [dict replace $spec switch_margin [expr {$room + 0.001}]] $corners $sizes]
    list $inside [llength $past] [string match "ss_cold_rclow: a' 0.222 V over 0.221 V" [lindex $past 0]]
} -result {{} 1 1}

test pump-3.4 {the sizing keeps the corner that needs the most flying units, in either order} -body {
    set pair [list [corner tt] [corner ss_cold_rclow]]
    set each [lmap corner $pair {dict get [pamsize::pump::size $sky $spec [list $corner]] fly_units}]
    set forward [pamsize::pump::size $sky $spec $pair]
    set backward [pamsize::pump::size $sky $spec [lreverse $pair]]
    list $each [dict get $forward fly_units] [expr {$forward eq $backward}]
} -result {{6 7} 7 1}

# Size the pump in a scratch folder from a specification, leaving build/ as it was
proc size_with {text {kit sky130}} {
    set folder [scratch]
    try {
        file mkdir [file join $folder specs]
        file copy [file join $::root specs pump.tcl] [file join $folder specs]
        foreach name {pump_sky130.toml ldo_sky130.toml} {
            file copy [file join $::root signoff $name] [file join $folder signoff]
        }
        write_file [file join $folder bad.tcl] $text
        write_file [file join $folder build sky130 pump.sizes] "older sizes\n"
        set before [snapshot [file join $folder build]]
        lassign [pamsize $folder size pump $kit --spec bad.tcl] code message
        set same [expr {[snapshot [file join $folder build]] eq $before ? "build unchanged" : "build changed"}]
    } finally {
        file delete -force $folder
    }
    return "exit $code, $same: $message"
}

proc change {key value} {
    if {![regsub -line "^$key\[ \t\].*\$" $::project_spec "$key $value" text]} {
        error "no line for $key"
    }
    return $text
}

test pump-4.1 {the project specification reads into plain numbers, the load from zero} -body {
    list [dict get $spec vdd] [lindex [dict get $spec iload] 0] [dict get $spec fclk] [dict get $spec cload] \
        [dict get $spec droop_target] [dict get $spec settling]
} -result {{1.62 1.98} 0.0 10000000.0 1e-10 0.3 0.05}

test pump-4.2 {a missing key and an unknown key are refused} -body {
    list [size_with [regsub -line {^cload.*\n} $project_spec ""]] [size_with "$project_spec\nvin {3.0V 3.6V}\n"]
} -match glob -result {{exit 1, build unchanged: pamsize: bad.tcl: missing key cload (F)} {exit 1, build unchanged: pamsize: bad.tcl line 19: unknown key "vin", expected one of: vdd, fclk, iload, *}}

test pump-4.3 {a word for a number and a swapped range are refused} -body {
    list [size_with [change fclk ten]] [size_with [change vdd {{1.98V 1.62V}}]]
} -result {{exit 1, build unchanged: pamsize: bad.tcl line 5: fclk: expected a number in Hz, got "ten"} {exit 1, build unchanged: pamsize: bad.tcl line 4: vdd: the range is swapped or empty, expected the low end first}}

test pump-4.4 {a negative load and a target above its limit are refused} -body {
    list [size_with [change iload {{-10uA 50uA}}]] [size_with [change droop_target 500mV]]
} -result {{exit 1, build unchanged: pamsize: bad.tcl line 6: iload: expected zero or a positive value in A, got "-10uA"} {exit 1, build unchanged: pamsize: bad.tcl: droop_target 0.5 is above the limit droop 0.4}}

test pump-4.5 {the kit nokit is refused} -body {
    size_with $project_spec nokit
} -result {exit 1, build unchanged: pamsize: no kit "nokit": there is no kits/nokit.tcl, the kits are: ihp-sg13g2, sky130}

# Read a pump sizes text, giving the sizes or the message
proc read_sizes {text {kit sky130}} {
    set file [file join $::work pump.sizes]
    write_file $file $text
    if {[catch {pamsize::sizes::read $file $kit pump} result]} {
        return [list error [string map [list $file sizes] $result]]
    }
    return $result
}

test pump-5.1 {the sizes read every key, and a missing key, a unit count that is not an integer and the wrong kit fail} -body {
    list [dict size [read_sizes $small]] [read_sizes [drop_key $small transfer_units]] \
        [read_sizes [set_key $small fly_units 2.5]] [read_sizes $small ihp-sg13g2]
} -result {30 {error {sizes: missing key transfer_units (a positive integer)}} {error {sizes line 7: fly_units: expected a positive integer, got "2.5"}} {error {sizes line 3: kit: the file is for kit sky130 but kit ihp-sg13g2 was asked for}}}

test pump-5.2 {the netlist is one subckt on VDD CLK VOUT VSS without a multiplier} -body {
    set text [pamsize::netlist::pump [read_sizes $small] $sky pump_small.sizes]
    set lines [split [string trimright $text \n] \n]
    list [lindex $lines 1] [lindex $lines end] [regexp -nocase {(^|\s)m\s*=} $text]
} -result {{.subckt pamsize_pump VDD CLK VOUT VSS} {.ends pamsize_pump} 0}

test pump-5.3 {each side has as many flying capacitors as fly_units} -body {
    lmap sizes [list [read_sizes $small] $sizes] {
        set text [pamsize::netlist::pump $sizes $sky test]
        list [dict get $sizes fly_units] [regexp -all -line {^XCA_} $text] [regexp -all -line {^XCB_} $text]
    }
} -result {{3 3 3} {7 7 7}}

# Part of each instance group of the netlist
set groups {
    XI0N in_n XI0P in_p XIA1N in_n XIA1P in_p XIB1N in_n XIB1P in_p
    XIA2N pre_n XIA2P pre_p XIB2N pre_n XIB2P pre_p
    XDAN drive_n XDAP drive_p XDBN drive_n XDBP drive_p
    XLAN in_n XLAP in_p XLBN in_n XLBP in_p
    XCA fly XCB fly XMNA charge XMNB charge XMPA transfer XMPB transfer
    XMWA well XMWB well
}

test pump-5.4 {every instance takes its device, W, L and unit count from the sizes} -body {
    set parts [read_sizes $small]
    set counts [dict create]
    set wrong {}
    foreach line [split [pamsize::netlist::pump $parts $sky pump_small.sizes] \n] {
        if {![regexp {^(X[A-Z0-9]+)_[0-9]+ .* (\S+) W=(\S+) L=(\S+)$} $line -> group device w l]} {
            continue
        }
        dict incr counts $group
        set part [dict get $groups $group]
        set kind [expr {$part eq "fly" ? "capacitor" : ($part eq "charge" || [string match *_n $part] ? "nmos" : "pmos")}]
        if {$device ne [dict get $sky $kind device] || $w ne [dict get $parts ${part}_w] || $l ne [dict get $parts ${part}_l]} {
            lappend wrong $line
        }
    }
    set miscounted {}
    dict for {group part} $groups {
        set wanted [expr {[dict exists $parts ${part}_units] ? [dict get $parts ${part}_units] : 1}]
        if {![dict exists $counts $group] || [dict get $counts $group] != $wanted} {
            lappend miscounted $group
        }
    }
    list $wrong $miscounted [expr {[dict size $counts] == [dict size $groups]}]
} -result {{} {} 1}

test pump-6.1 {the pump is sized at the three locked corners and one crossing, on the tables it shares} -body {
    lmap corner $corners {list [dict get $corner name] [dict get $corner tables]}
} -result {{tt tt} {ss_hot ss_hot} {ff_cold ff_cold} {ss_cold_rclow ss_cold_rchigh}}

test pump-6.2 {ihp-sg13g2 has no pump} -body {
    catch {pamsize::kit::block [pamsize::kit::load ihp-sg13g2] pump} message
    set message
} -result {kit ihp-sg13g2 has no pump, its blocks are: ldo}

test pump-6.3 {a block without its configuration file fails the kit check} -body {
    set blocks [dict get $sky blocks]
    set whole [pamsize::kit::check_blocks sky130 kits/sky130.tcl $blocks]
    dict unset blocks pump config
    list $whole [catch {pamsize::kit::check_blocks sky130 kits/sky130.tcl $blocks} message] $message
} -result {{} 1 {kit sky130: kits/sky130.tcl: block pump has no config file}}

# Read a pump prediction text, giving ok or the message
proc read_prediction {text} {
    set file [file join $::work bad.predict]
    write_file $file $text
    if {[catch {pamsize::predict::read $file pump} result]} {
        return [list error [string map [list $file predictions] $result]]
    }
    return ok
}

set prediction [pamsize::pump::predict_text [pamsize::pump::predict $sky $spec $corners $sizes] pump.test]

# Change the fields of every line of a prediction text, or of one line only
proc change_lines {text script {only ""}} {
    set lines [split [string trimright $text \n] \n]
    set result {}
    set number 0
    foreach line $lines {
        incr number
        if {[string index $line 0] ne "#" && ($only eq "" || $only == $number)} {
            set fields [split $line \t]
            set line [join [apply [list fields $script] $fields] \t]
        }
        lappend result $line
    }
    return [join $result \n]\n
}

test pump-7.1 {the prediction reads, and a missing column, a garbled number and an empty file fail} -body {
    set at [lsearch -exact [split [lindex [split $prediction \n] 1] \t] ripple_mv]
    list [read_prediction $prediction] \
        [read_prediction [change_lines $prediction "lreplace \$fields $at $at"]] \
        [read_prediction [change_lines $prediction "lreplace \$fields $at $at 1O.5" 4]] \
        [read_prediction ""]
} -result {ok {error {predictions: the column line has no ripple_mv}} {error {predictions line 4: ripple_mv "1O.5" is not a number}} {error {predictions: no prediction}}}

# Load at which a' reaches VDD - Vth(VSB = VDD) at a corner, in A
proc edge_load {corner} {
    set rule [pamsize::pump::rule $::sky $::spec $corner $::sizes]
    set room [expr {[dict get $corner vdd] - [dict get $rule vth]}]
    return [expr {2 * [dict get $::spec fclk] * [pamsize::pump::flying $::sky $corner $::sizes] * $room}]
}

test pump-8.1 {a load just inside the charge switch's edge at ss_cold_rclow is predicted, and one just past is refused by corner, load and clock} -body {
    set corner [corner ss_cold_rclow]
    set edge [edge_load $corner]
    set inside [pamsize::pump::point $sky $spec $corner $sizes [expr {0.999 * $edge}]]
    puts "  pump-8.1: the edge is [format %.2f [expr {$edge * 1e6}]] uA, and just inside it the droop is\
        [format %.3f [dict get $inside droop]] V"
    list [format %.1f [expr {$edge * 1e6}]] [string is double -strict [dict get $inside droop]] \
        [catch {pamsize::pump::point $sky $spec $corner $sizes [expr {1.001 * $edge}]} message] $message
} -match glob -result {79.7 1 1 {corner ss_cold_rclow, 79.7* uA, clock 10 MHz: a' = I/(2 f Cfly) = 0.354 V reaches VDD - Vth(VSB = VDD) = 0.354 V, where the charge switch no longer turns on and the model does not hold}}

test pump-8.2 {100 uA is refused at ss_cold_rclow and predicted at tt} -body {
    set refused [catch {pamsize::pump::point $sky $spec [corner ss_cold_rclow] $sizes 100e-6} message]
    set droop [dict get [pamsize::pump::point $sky $spec [corner tt] $sizes 100e-6] droop]
    list $refused $message [format %.3f $droop]
} -result {1 {corner ss_cold_rclow, 100 uA, clock 10 MHz: a' = I/(2 f Cfly) = 0.444 V reaches VDD - Vth(VSB = VDD) = 0.354 V, where the charge switch no longer turns on and the model does not hold} 0.415}

test pump-8.3 {a refused load is written as not solved and reads back as not predicted} -body {
    set heavy [dict replace $spec iload {0.0 100e-6}]
    set rows [pamsize::pump::predict $sky $heavy $corners $sizes]
    set text [pamsize::pump::predict_text $rows pump.test]
    write_file [file join $work heavy.predict] $text
    set read [pamsize::predict::read [file join $work heavy.predict] pump]
    list [lsearch -all -inline -glob [split $text \n] "# *not solved*"] [pamsize::pump::unsolved $rows] \
        [dict get $read ss_cold_rclow 100 droop_mv] [dict get $read ss_cold_rclow 50 droop_mv] [dict get $read tt 100 droop_mv]
} -result {{{# ss_cold_rclow 100 uA not solved: corner ss_cold_rclow, 100 uA, clock 10 MHz: a' = I/(2 f Cfly) = 0.444 V reaches VDD - Vth(VSB = VDD) = 0.354 V, where the charge switch no longer turns on and the model does not hold}} {{ss_cold_rclow 100 uA: corner ss_cold_rclow, 100 uA, clock 10 MHz: a' = I/(2 f Cfly) = 0.444 V reaches VDD - Vth(VSB = VDD) = 0.354 V, where the charge switch no longer turns on and the model does not hold}} - 254.19 415.36}

test pump-8.4 {a clock of 5 MHz is refused at ss_cold_rclow and 50 uA by name, and the check then fails there} -body {
    set slow [dict replace $spec fclk 5e6]
    set rows [pamsize::pump::predict $sky $slow [list [corner ss_cold_rclow]] $sizes]
    list [pamsize::pump::unsolved $rows] \
        [lsearch -all -inline -glob [failures [predicted $sizes $slow]] "* ss_cold_rclow *50"]
} -result {{{ss_cold_rclow 50 uA: corner ss_cold_rclow, 50 uA, clock 5 MHz: a' = I/(2 f Cfly) = 0.444 V reaches VDD - Vth(VSB = VDD) = 0.354 V, where the charge switch no longer turns on and the model does not hold}} {{droop ss_cold_rclow 50} {ripple ss_cold_rclow 50} {droop_sense ss_cold_rclow 25-50}}}

test pump-9.1 {a droop that falls from 25 to 50 uA fails the sense, in the prediction or in the simulation} -body {
    # 154 and 150 mV lie within 30% of the 118.9 and 212.1 mV that ngspice gives at tt
    set built [predicted $sizes]
    set falling [dict replace $built tt [dict replace [dict get $built tt] \
        25 [dict replace [dict get $built tt 25] droop_mv 154.0] 50 [dict replace [dict get $built tt 50] droop_mv 150.0]]]
    set swapped $measured
    dict set swapped ss_hot 25 droop [dict get $measured ss_hot 50 droop]
    dict set swapped ss_hot 50 droop [dict get $measured ss_hot 25 droop]
    list [failures $falling] [lsearch -all -inline -glob [failures $built fail $swapped] "droop_sense *"]
} -result {{{droop_sense tt 25-50}} {{droop_sense ss_hot 25-50}}}

test pump-9.2 {a prediction made with the switch resistance halved fails the droop comparison} -setup {
    rename ::pamsize::pump::Resistances ::pamsize::pump::Built_resistances
    proc ::pamsize::pump::Resistances {args} {
        set result [::pamsize::pump::Built_resistances {*}$args]
        foreach part {charge transfer} {
            dict set result $part [expr {[dict get $result $part] / 2}]
        }
        return $result
    }
} -body {
    set halved [predicted $sizes]
    rename ::pamsize::pump::Resistances {}
    rename ::pamsize::pump::Built_resistances ::pamsize::pump::Resistances
    set built [predicted $sizes]
    set most 0.0
    foreach name $names {
        set line "  pump-9.2: $name droop with the switch resistance halved, against the built prediction:"
        foreach load {0 10 25 50} {
            set before [dict get $built $name $load droop_mv]
            set shift [expr {100 * ([dict get $halved $name $load droop_mv] - $before) / $before}]
            set most [expr {max($most, abs($shift))}]
            append line [format " %s uA %+.1f%%" $load $shift]
        }
        puts $line
    }
    puts "  pump-9.2: the droop moves by [format %.1f $most]% at most"
    expr {[llength [lsearch -all -inline -glob [failures $halved] "droop*"]] > 0}
} -cleanup {
    if {[info commands ::pamsize::pump::Built_resistances] ne ""} {
        rename ::pamsize::pump::Resistances {}
        rename ::pamsize::pump::Built_resistances ::pamsize::pump::Resistances
    }
} -result 1

test pump-10.1 {the efficiency at 50 uA meets its stretch at every corner, and one 6 points off is missed without failing the check} -body {
    set built [predicted $sizes]
    set met [lmap row [pamsize::predict::stretch_pump $built $measured $names] {lindex $row end}]
    set edited $built
    dict set edited tt 50 efficiency_pct [expr {[dict get $measured tt 50 efficiency] + 6}]
    list $met [lindex [pamsize::predict::stretch_pump $edited $measured tt] 0 end] [failures $edited]
} -result {{{stretch met} {stretch met} {stretch met} {stretch met}} {stretch missed} {}}

test pump-10.2 {the predicted losses add up to VOUT/(2 VDD) less the efficiency, and the bottom plates take none} -body {
    lmap corner $corners {
        set point [pamsize::pump::point $sky $spec $corner $sizes 50e-6]
        set ideal [expr {100 * (1 - [dict get $point droop] / (2 * [dict get $corner vdd]))}]
        set sum 0.0
        foreach part {top bottom crossover gates chain} {
            set sum [expr {$sum + [dict get $point loss_$part]}]
        }
        list [expr {abs($ideal - [dict get $point efficiency] - $sum) < 1e-9}] [dict get $point loss_bottom]
    }
} -result [lrepeat 4 {1 0.0}]

test pump-11.1 {without load the ripple is the larger crossover charge over the load capacitance} -body {
    lmap corner $corners {
        set point [pamsize::pump::point $sky $spec $corner $sizes 0.0]
        set dip [expr {max([dict get $point crossover_rise], [dict get $point crossover_fall]) / [dict get $spec cload]}]
        expr {abs([dict get $point ripple] - $dip) < 1e-12}
    }
} -result {1 1 1 1}

test pump-11.2 {a falling plate that leads gives back more charge than an aligned edge, and one that lags gives back less} -body {
    set corner [corner tt]
    set vdd [dict get $corner vdd]
    set edge [pamsize::pump::edge $sky $corner $sizes]
    set charges [lmap lead {100e-12 0.0 -100e-12} {
        pamsize::pump::crossover $sky $corner $sizes [expr {2 * $vdd}] $vdd $edge $lead
    }]
    puts "  pump-11.2: [join [lmap charge $charges {format %.1f [expr {$charge * 1e15}]}] {, }] fC with the falling plate 100 ps ahead, aligned and 100 ps behind"
    list [expr {[lindex $charges 0] > [lindex $charges 1]}] [expr {[lindex $charges 1] > [lindex $charges 2]}] \
        [expr {[lindex $charges 2] > 0}]
} -result {1 1 1}

# The well's time constant at each corner, over the edge, for a count of well switch units
proc well_ratios {kit sizes units} {
    dict set sizes well_units $units
    set load [pamsize::pump::well_load $kit $sizes]
    lmap corner $::corners {
        set ohm [expr {[pamsize::pump::Resistance $kit pmos $corner [dict get $sizes well_l] [dict get $corner vdd] 0] \
            / ([dict get $sizes well_w] * $units)}]
        expr {$ohm * $load / [pamsize::pump::edge $kit $corner $sizes]}
    }
}

proc with_template {kit key value} {
    dict set kit blocks pump sizing $key $value
    return $kit
}

test pump-12.1 {the well's junctions are those of 8 transfer and 6 well switch drains and sources, against a hand figure} -body {
    # 10 um units: 2.9 um2 and 20.58 um a side; 2 um units: 0.58 um2 and 4.58 um a side
    set transfer [expr {2 * 4 * (2 * 2.9 * 0.78e-15 + 2 * 20.58 * 0.03e-15)}]
    set well [expr {2 * 3 * (2 * 0.58 * 0.78e-15 + 2 * 4.58 * 0.03e-15)}]
    set hand [expr {$transfer + $well}]
    list [dict get $sizes well_units] [format %.2f [expr {$hand * 1e15}]] \
        [near [pamsize::pump::well_load $sky $sizes] $hand 0.001]
} -result {3 53.15 1}

test pump-12.2 {the well switch count is the least that holds the rule at every corner, in either corner order} -body {
    set fraction [dict get [pamsize::kit::block $sky pump] sizing well_settling]
    set fewer [well_ratios $sky $sizes 2]
    set chosen [well_ratios $sky $sizes 3]
    puts "  pump-12.2: well time constant over the edge with 3 units: [join [lmap ratio $chosen {format %.3f $ratio}] {, }]"
    set reversed [pamsize::pump::Wells $sky $spec [lreverse $corners] [dict remove $sizes well_units]]
    list [expr {[tcl::mathfunc::max {*}$fewer] > $fraction}] [expr {[tcl::mathfunc::max {*}$chosen] <= $fraction}] \
        [dict get [pamsize::pump::Wells $sky $spec $corners $sizes] well_units] [dict get $reversed well_units]
} -result {1 1 3 3}

test pump-12.3 {a settling fraction just above the binding ratio keeps the count, just below it takes one unit more} -body {
    set worst [tcl::mathfunc::max {*}[well_ratios $sky $sizes 3]]
    lmap fraction [list [expr {$worst * 1.001}] [expr {$worst * 0.999}]] {
        dict get [pamsize::pump::Wells [with_template $sky well_settling $fraction] $spec $corners $sizes] well_units
    }
} -result {3 4}

test pump-12.4 {a kit entry without well_settling or junction_area is refused by name} -body {
    lmap key {well_settling junction_area} {
        set kit $sky
        dict unset kit blocks pump sizing $key
        catch {pamsize::pump::Wells $kit $spec $corners $sizes} message
        set message
    }
} -result {{kit sky130: the pump sizing entry has no well_settling} {kit sky130: the pump sizing entry has no junction_area}}

test pump-12.5 {both transfer switches have their body in the well, which two well switches tie to the higher top plate} -body {
    set text [pamsize::netlist::pump $sizes $sky test]
    lmap group {XMPA XMPB XMWA XMWB} {
        regexp -line "^${group}_1 (\\S+ \\S+ \\S+ \\S+) " $text -> nodes
        set nodes
    }
} -result {{VOUT TB TA WELL} {VOUT TA TB WELL} {WELL TB TA WELL} {WELL TA TB WELL}}

file delete -force $work
cleanupTests
