# Prediction check tests

source [file join [file dirname [info script]] helpers.tcl]
lappend auto_path [file join $root lib]
package require pamsize

# Make a prediction dict of one corner from rows of load, UGF, margin, octave gain and dropout
proc predicted {rows} {
    set result [dict create]
    foreach {load ugf pm octave dropout} $rows {
        dict set result tt [pamsize::predict::Load $load] [dict create corner tt iload_ma $load \
            ugf_mhz $ugf pm_deg $pm octave_db $octave iq_ua 16 dropout_mv $dropout]
    }
    return $result
}

proc simulated {rows} {
    set result [dict create]
    foreach {load ugf pm octave dropout} $rows {
        set figures [dict create ugf $ugf pm $pm gain_octave_db $octave iq 17]
        if {$dropout ne "-"} {
            dict set figures dropout $dropout
        }
        dict set result tt [pamsize::predict::Load $load] $figures
    }
    return $result
}

# Change rows, given as load, figure and value, the figure one of ugf, pm, octave and dropout
proc with {rows args} {
    set fields {ugf 1 pm 2 octave 3 dropout 4}
    foreach {load figure value} $args {
        set at [lsearch -exact [lmap {first - - - -} $rows {set first}] $load]
        if {$at < 0} {
            error "no row at $load mA"
        }
        lset rows [expr {$at * 5 + [dict get $fields $figure]}] $value
    }
    return $rows
}

# Give the comparisons that failed, as figure and load
proc failures {guess sim} {
    set result {}
    foreach row [pamsize::predict::compare [predicted $guess] [simulated $sim] tt] {
        if {[lindex $row end] ne "pass"} {
            lappend result "[lindex $row 2] [lindex $row 1]"
        }
    }
    return $result
}

set good {0.1 1.5 64 -5.0 - 0.3 1.6 78 -5.5 - 1 1.7 92 -6.0 - 3 1.7 95 -6.5 - 10 1.7 96 -7.0 110}

test predict-1.1 {a prediction within every tolerance passes} -body {
    failures [with $good 0.1 ugf 1.4 0.1 pm 60 1 ugf 1.6 1 pm 90 3 octave -4.0 10 ugf 1.6 10 pm 92 10 dropout 120] $good
} -result {}

test predict-1.2 {a unity-gain frequency doubled or halved fails} -body {
    list [failures [with $good 10 ugf 3.4] $good] [failures [with $good 10 ugf 0.85] $good]
} -result {{{ugf 10}} {{ugf 10}}}

test predict-1.3 {a dropout doubled or halved fails} -body {
    list [failures [with $good 10 dropout 220] $good] [failures [with $good 10 dropout 55] $good]
} -result {{{dropout 10}} {{dropout 10}}}

test predict-1.4 {just inside and just past 30% of the simulated figure} -body {
    list [failures [with $good 10 ugf 2.2 10 dropout 142.9] $good] \
        [failures [with $good 10 ugf 2.22 10 dropout 143.1] $good]
} -result {{} {{ugf 10} {dropout 10}}}

test predict-1.5 {a margin just inside and just past 10 degrees} -body {
    list [failures [with $good 0.1 pm 54.01] $good] [failures [with $good 0.1 pm 53.99] $good]
} -result {{} {{pm 0.1}}}

test predict-1.6 {margins against load predicted in the opposite order fail, in both orders} -body {
    set rising [with $good 0.1 pm 60 0.3 pm 70 1 pm 80 3 pm 90 10 pm 100]
    set falling [with $good 0.1 pm 100 0.3 pm 90 1 pm 80 3 pm 70 10 pm 60]
    list [failures $falling $rising] [failures $rising $falling]
} -result [lrepeat 2 {{pm 0.1} {pm 0.3} {pm 3} {pm 10} {pm_sense 0.1-3} {pm_sense 0.1-10} {pm_sense 0.3-10}}]

test predict-1.7 {a close pair of margins in the other order passes} -body {
    # 86 and 84 predicted at 3 and 10 mA against 82 and 87 simulated
    failures [with $good 3 pm 86 10 pm 84] [with $good 3 pm 82 10 pm 87]
} -result {}

test predict-1.8 {a reversed sense is named beside the margins it moves} -body {
    failures [with $good 0.1 pm 50 10 pm 100] [with $good 0.1 pm 71 10 pm 69]
} -result {{pm 0.1} {pm 10} {pm_sense 0.1-10} {pm_sense 0.3-10}}

test predict-1.9 {a figure that ngspice did not give and a corner without prediction fail} -body {
    set sim [simulated $good]
    dict unset sim tt 10 dropout
    list [catch {pamsize::predict::compare [predicted $good] $sim tt} message] $message \
        [catch {pamsize::predict::compare [predicted $good] [simulated $good] fs_hot} other] $other
} -result {1 {tt 10 mA: ngspice gave no dropout} 1 {no prediction for corner fs_hot}}

test predict-1.10 {a corner that could not be predicted fails every figure} -body {
    set guess [predicted $good]
    foreach load {0.1 0.3 1 3 10} {
        foreach key {ugf_mhz pm_deg octave_db iq_ua dropout_mv} {
            dict set guess tt $load $key -
        }
    }
    set statuses [lmap row [pamsize::predict::compare $guess [simulated $good] tt] {lindex $row end}]
    list [llength $statuses] [lsort -unique $statuses]
} -result {21 fail}

test predict-1.11 {an octave gain just inside and just past 3 dB, above and below} -body {
    # 6.0 dB down is simulated at 1 mA
    list [failures [with $good 1 octave -3.01] $good] [failures [with $good 1 octave -2.99] $good] \
        [failures [with $good 1 octave -8.99] $good] [failures [with $good 1 octave -9.01] $good]
} -result {{} {{gain_octave_db 1}} {} {{gain_octave_db 1}}}

test predict-1.12 {an octave gain that ngspice did not give fails, and so does one not predicted} -body {
    set sim [simulated $good]
    dict unset sim tt 3 gain_octave_db
    list [catch {pamsize::predict::compare [predicted $good] $sim tt} message] $message \
        [failures [with $good 3 octave -] $good]
} -result {1 {tt 3 mA: ngspice gave no gain_octave_db} {{gain_octave_db 3}}}

# Reading files and signoff output
test predict-2.1 {a prediction file of five loads reads back, and a garbled or short line fails} -setup {
    set file [file join /tmp pamsize-predict-[pid].tsv]
    set text [read_file [file join $cases ldo_five_loads.predict]]
} -body {
    set predictions [pamsize::predict::read [file join $cases ldo_five_loads.predict]]
    set good [list [dict keys [dict get $predictions tt]] [dict get $predictions tt 10 dropout_mv] \
        [dict get $predictions ss_hot 0.3 octave_db]]
    write_file $file [string map {1.8841 1,8841} $text]
    catch {pamsize::predict::read $file} garbled
    write_file $file [string map {\t116.95 ""} $text]
    catch {pamsize::predict::read $file} short
    write_file $file [string map {\toctave_db ""} $text]
    catch {pamsize::predict::read $file} no_octave
    file delete $file
    catch {pamsize::predict::read $file} missing
    list $good [file tail $garbled] [file tail $short] [file tail $no_octave] [string match "cannot open*" $missing]
} -match glob -result {{{0.1 0.3 1 3 10} 116.95 -6.81} {pamsize-predict-*.tsv line 4: ugf_mhz "1,8841" is not a number} {pamsize-predict-*.tsv line 7: expected 16 columns, got 15} {pamsize-predict-*.tsv: the column line has no octave_db} 1}

test predict-2.2 {signoff sim output is read by corner and load, and a garbled figure fails} -body {
    set text "loop tt cload=100p iload=0.1m: ugf_hz=1.4e+06, ugf=1.4, pm=64.27\nloop tt cload=100p iload=10m: ugf=1.7, pm=95.8\nrow phase_margin, met\n"
    set figures [pamsize::predict::parse loop $text]
    list [dict get $figures tt 0.1 pm] [dict get $figures tt 10 ugf] \
        [catch {pamsize::predict::parse loop [string map {pm=95.8 pm=nope} $text]} message] $message
} -result {64.27 1.7 1 {loop tt: cannot read "pm=nope" in "loop tt cload=100p iload=10m: ugf=1.7, pm=nope"}}

test predict-2.3 {check-predict refuses nokit and a corner the kit does not have, and names the crossings too} -setup {
    set folder [scratch]
    file copy [file join $root signoff ldo_sky130.toml] [file join $root signoff pump_sky130.toml] \
        [file join $folder signoff]
} -body {
    list [pamsize $folder check-predict ldo nokit] [pamsize $folder check-predict ldo sky130 --corners tt,hot]
} -cleanup {
    file delete -force $folder
} -result {{1 {pamsize: no kit "nokit": there is no kits/nokit.tcl, the kits are: ihp-sg13g2, sky130}} {1 {pamsize: no corner "hot", the corners are: tt, ss_hot, ff_cold, sf_cold, fs_hot, fs_hot_rclow, sf_cold_rchigh, ss_cold_rchigh, ff_cold_rchigh, sf_cold_highvin_rchigh}}}

test predict-2.4 {check-predict fails without the signoff configuration, whose crossings it must run} -setup {
    set folder [scratch]
} -body {
    lassign [pamsize $folder check-predict ldo sky130 --corners tt] code message
    list $code [string match "*cannot open*signoff/ldo_sky130.toml*" $message]
} -cleanup {
    file delete -force $folder
} -result {1 1}

# Figures of several loads solved in one run
set loop_loads {1e-4 3e-4 1e-3 3e-3 1e-2}
set loop_text "predict_loop tt cload=1e-10 load_1=0.0001 load_2=0.0003 load_3=0.001 load_4=0.003 load_5=0.01:\
    iload_1=0.0001, ugf_1=1.7661, pm_1=70.763, crossings_1=1, gain_octave_db_1=-6.7061, dc_gain_db_1=75.547,\
    iload_2=0.0003, ugf_2=2.2133, pm_2=93.534, crossings_2=1, gain_octave_db_2=-3.6835, dc_gain_db_2=76.185,\
    iload_3=0.001, ugf_3=2.3049, pm_3=106.63, crossings_3=1, gain_octave_db_3=-2.7759, dc_gain_db_3=76.342,\
    iload_4=0.003, ugf_4=2.2828, pm_4=110.63, crossings_4=1, gain_octave_db_4=-2.8638, dc_gain_db_4=75.48,\
    iload_5=0.01, ugf_5=2.2201, pm_5=111.7, crossings_5=1, gain_octave_db_5=-3.0165, dc_gain_db_5=72.575\nNot a sign-off. Schematic of pamsize_ldo\n"

# Give whether reading the loop text with one change fails, and its message
proc parse_changed {from to} {
    set failed [catch {pamsize::predict::parse_loads predict_loop [string map [list $from $to] $::loop_text] \
        $::loop_loads} message]
    return [list $failed $message]
}

test predict-2.5 {figures of five loads in one run are read into their loads} -body {
    set figures [pamsize::predict::parse_loads predict_loop $loop_text $loop_loads]
    list [dict keys [dict get $figures tt]] [dict get $figures tt 0.1 pm] [dict get $figures tt 1 ugf] \
        [dict get $figures tt 0.3 gain_octave_db] [dict get $figures tt 10]
} -result {{0.1 0.3 1 3 10} 70.763 2.3049 -3.6835 {ugf 2.2201 pm 111.7 crossings 1 gain_octave_db -3.0165 dc_gain_db 72.575}}

test predict-2.6 {a missing load, or a slot that ran at another load, fails} -body {
    list [parse_changed "iload_2=0.0003, ugf_2=2.2133, pm_2=93.534, crossings_2=1, gain_octave_db_2=-3.6835, dc_gain_db_2=76.185, " ""] \
        [parse_changed iload_3=0.001 iload_3=0.0003]
} -result {{1 {predict_loop tt: slot 2 printed no iload, so the load of 3e-4 A has no figures}} {1 {predict_loop tt: slot 3 ran at 0.0003 A, not at the load of 1e-3 A}}}

test predict-2.7 {a garbled figure, a figure without its slot, a sixth slot and a failed run fail} -body {
    lassign [parse_changed pm_3=106.63 pm_3=none] garbled message
    lassign [parse_changed pm_3=106.63 pm=106.63] unslotted other
    list $garbled [string match {predict_loop tt: cannot read "pm_3=none" in *} $message] \
        $unslotted [string match {predict_loop tt: cannot read "pm=106.63" in *} $other] \
        [parse_changed dc_gain_db_5=72.575 "dc_gain_db_5=72.575, iload_6=0.02"] \
        [lindex [parse_changed ": iload_1=0.0001," ": ngspice: Error: op simulation(s) aborted; see run.log,"] 0]
} -result {1 1 1 1 {1 {predict_loop tt: "iload_6=0.02" is at slot 6, and the last slot asked for is 5}} 1}

test predict-2.8 {the pump's loads are keyed in microamperes, and a slot that was not asked for fails} -body {
    set text "predict_pump tt cload=100p fclk=10meg load_1=0.0 load_2=50u: iload_1=0, droop_1=0.021956, ripple_1=1.762,\
        iload_2=5e-05, droop_2=0.21077, ripple_2=14.413"
    set figures [pamsize::predict::parse_loads predict_pump $text {0 5e-5} 1e6]
    list [dict get $figures tt 0 droop] [dict get $figures tt 50 ripple] \
        [catch {pamsize::predict::parse_loads predict_pump $text {0} 1e6} message] $message
} -result {0.021956 14.413 1 {predict_pump tt: "iload_2=5e-05" is at slot 2, and the last slot asked for is 1}}

test predict-2.9 {the one-run decks take the predicted loads light to heavy and the specification's conditions} -body {
    set values {cload 1e-10 fclk 1e7 vout 2.0}
    set forward [pamsize::predict::options {1e-4 3e-4 1e-3 3e-3 1e-2} $values {cload}]
    set reverse [pamsize::predict::options {1e-2 3e-3 1e-4 1e-3 1e-4 3e-4} $values {cload}]
    set pump [pamsize::predict::options {5e-5 0} $values {cload fclk}]
    list $forward [expr {$forward eq $reverse}] $pump \
        [catch {pamsize::predict::options {1e-4} {cload 1e-10} {cload fclk}} missing] $missing \
        [catch {pamsize::predict::options {0.1m} $values {cload}} garbled] $garbled \
        [catch {pamsize::predict::options {} $values {cload}} none] $none
} -result {{--at load_1=0.0001 --at load_2=0.0003 --at load_3=0.001 --at load_4=0.003 --at load_5=0.01 --at cload=1e-10} 1 {--at load_1=0 --at load_2=5e-05 --at cload=1e-10 --at fclk=1e+07} 1 {the specification gives no fclk for the decks that run every load at once} 1 {load "0.1m" is not a current in A} 1 {no load to run}}

# Decks that solve every load of a corner in one run, on stand-in cells

# Run a deck on a stand-in cell in a folder of its own, giving its printed lines
#
# The header and the parameters after the deck play the part of the sign-off
# command's, whose last .param wins over the deck's own, and of the guess include.
proc run_deck {bench cell parameters} {
    global root cases
    set folder [file join /tmp pamsize-predict-deck-[pid]]
    file delete -force $folder
    file mkdir $folder
    try {
        set header "* [file rootname $bench] on [file rootname $cell]\n.temp 27\n.param guess_temp = 27\n"
        append header ".include [file join $cases $cell]\n"
        set deck [lsearch -all -inline -not -exact [split [read_file [file join $root benches $bench]] \n] .end]
        set footer ""
        foreach {name value} $parameters {
            append footer ".param $name=$value\n"
        }
        write_file [file join $folder run.sp] "$header[join [lrange $deck 1 end] \n]\n$footer.end\n"
        write_file [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\n"
        set here [pwd]
        cd $folder
        catch {exec ngspice -b run.sp 2>@1} output
        cd $here
    } finally {
        file delete -force $folder
    }
    return [split $output \n]
}

# Give the figures of printed lines, name by name
proc printed {lines} {
    set figures [dict create]
    foreach line $lines {
        if {[regexp {^(?:\w+\.)?(\w+)\s*=\s*([-+0-9.eE]+)(\s|$)} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

test predict-3.1 {the operating point deck solves five loads in one run and counts Newton once} -body {
    # 3.3 V over 330 k is 10 uA at every load, and 1.3 k drops 0.13 V at 0.1 mA, 0.39 V at 0.3 mA and 1.3 V at 1 mA
    set lines [run_deck predict_op.sp bench_resistor_ldo.spice \
        {vdd 3.3 cload 100p load_1 0.1m load_2 0.3m load_3 1m load_4 1.1m load_5 1.2m}]
    set figures [printed $lines]
    puts "  predict-3.1: [lmap slot {1 2 3 4 5} {format %.4f [dict get $figures vout_$slot]}] V"
    list [llength [lsearch -all -glob $lines "Total iterations = *"]] \
        [lmap slot {1 2 3 4 5} {format %.4g [dict get $figures iload_$slot]}] \
        [lmap slot {1 2 3 4 5} {format %.4g [dict get $figures iq_$slot]}] \
        [lmap slot {1 2 3} {format %.4f [dict get $figures vout_$slot]}]
} -result {1 {0.0001 0.0003 0.001 0.0011 0.0012} {10 10 10 10 10} {3.1700 2.9100 2.0000}}

test predict-3.2 {the loop deck gives the two-pole margin and octave gain at each of its five loads} -body {
    # A gain of 1000 with poles at 1 kHz and 1 MHz crosses unity at 0.786 MHz with 51.9 deg,
    # and falls to -9.33 dB at twice that. The stand-in sits at 1.2 V, where the load is a
    # conductance, so the loads stay light.
    set lines [run_deck predict_loop.sp bench_two_pole_ldo.spice \
        {vdd 3.3 cload 100p load_1 0.1m load_2 0.3m load_3 0.5m load_4 0.8m load_5 1m}]
    set figures [printed $lines]
    set slots {1 2 3 4 5}
    puts "  predict-3.2: margins [lmap slot $slots {format %.2f [dict get $figures pm_$slot]}] deg,\
        octave gains [lmap slot $slots {format %.2f [dict get $figures gain_octave_db_$slot]}] dB"
    list [llength [lsearch -all -glob $lines "Total iterations = *"]] \
        [lmap slot $slots {format %.4g [dict get $figures iload_$slot]}] \
        [lmap slot $slots {expr {abs([dict get $figures ugf_$slot] - 0.786) < 0.016}}] \
        [lmap slot $slots {expr {abs([dict get $figures pm_$slot] - 51.9) < 1.0}}] \
        [lmap slot $slots {expr {abs([dict get $figures gain_octave_db_$slot] + 9.33) < 0.2}}] \
        [lmap slot $slots {format %g [dict get $figures crossings_$slot]}]
} -result {1 {0.0001 0.0003 0.0005 0.0008 0.001} {1 1 1 1 1} {1 1 1 1 1} {1 1 1 1 1} {1 1 1 1 1}}

test predict-3.3 {the pump deck gives the droop and efficiency of an ideal doubler at its four loads} -setup {
    set cell [file join /tmp pamsize-predict-pump-[pid].spice]
    write_file $cell [join {
        {* Ideal doubler stand-in for pamsize_pump, 1 k of output resistance and 100 k of quiescent load}
        {.subckt pamsize_pump VDD CLK VOUT VSS}
        {EDOUBLE N1 VSS VDD VSS 2}
        {VSENSE N1 N2 0}
        {ROUTPUT N2 VOUT 1k}
        {BSUPPLY VDD VSS i = 2 * i(VSENSE)}
        {RQUIESCENT VDD VSS 100k}
        {.ends pamsize_pump}
    } \n]\n
} -body {
    # Each load droops 1 k times itself, and at 50 uA the output gives 3.55 V times 50 uA
    # for 1.8 V times 100 uA and 18 uA, 83.57%
    set lines [run_deck predict_pump.sp $cell {vdd 1.8 cload 100p fclk 10meg load_1 0 load_2 10u load_3 25u load_4 50u}]
    set figures [printed $lines]
    set slots {1 2 3 4}
    list [llength [lsearch -all -glob $lines "Total iterations = *"]] \
        [lmap slot $slots {format %.4g [dict get $figures iload_$slot]}] \
        [lmap slot $slots {format %.4f [expr {abs([dict get $figures droop_$slot])}]}] \
        [format %.2f [dict get $figures efficiency_4]]
} -cleanup {
    file delete $cell
} -result {1 {0 1e-05 2.5e-05 5e-05} {0.0000 0.0100 0.0250 0.0500} 83.57}

test predict-3.4 {the droop sense and the stretch efficiency read in words} -body {
    list [pamsize::predict::describe {tt 25-50 droop_sense 94.84 93.2 pass} uA] \
        [pamsize::predict::describe {ss_hot 50 efficiency 82.1 80.413 {stretch met}} uA]
} -result {{PASS    tt            25-50 uA  droop_sense    predicted    94.840, simulated    93.200 mV of change, same sign, rising} {STRETCH MET ss_hot        50 uA     efficiency     predicted    82.100, simulated    80.413 %, within 5 percentage points}}

cleanupTests
