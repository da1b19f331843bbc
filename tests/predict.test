# Prediction check tests

source [file join [file dirname [info script]] helpers.tcl]
lappend auto_path [file join $root lib]
package require pamsize

# Make a prediction dict of one corner from rows of load, UGF, margin and dropout
proc predicted {rows} {
    set result [dict create]
    foreach {load ugf pm dropout} $rows {
        dict set result tt [pamsize::predict::Load $load] [dict create corner tt iload_ma $load \
            ugf_mhz $ugf pm_deg $pm iq_ua 16 dropout_mv $dropout]
    }
    return $result
}

proc simulated {rows} {
    set result [dict create]
    foreach {load ugf pm dropout} $rows {
        set figures [dict create ugf $ugf pm $pm iq 17]
        if {$dropout ne "-"} {
            dict set figures dropout $dropout
        }
        dict set result tt [pamsize::predict::Load $load] $figures
    }
    return $result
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

set good {0.1 1.5 64 - 1 1.7 92 - 10 1.7 96 110}

test predict-1.1 {a prediction within every tolerance passes} -body {
    failures {0.1 1.4 60 - 1 1.6 90 - 10 1.6 92 120} $good
} -result {}

test predict-1.2 {a unity-gain frequency doubled or halved fails} -body {
    list [failures {0.1 1.4 60 - 1 1.6 90 - 10 3.4 92 120} $good] \
        [failures {0.1 1.4 60 - 1 1.6 90 - 10 0.85 92 120} $good]
} -result {{{ugf 10}} {{ugf 10}}}

test predict-1.3 {a dropout doubled or halved fails} -body {
    list [failures {0.1 1.4 60 - 1 1.6 90 - 10 1.6 92 220} $good] \
        [failures {0.1 1.4 60 - 1 1.6 90 - 10 1.6 92 55} $good]
} -result {{{dropout 10}} {{dropout 10}}}

test predict-1.4 {just inside and just past 30% of the simulated figure} -body {
    list [failures {0.1 1.5 64 - 1 1.7 92 - 10 2.2 96 142.9} $good] \
        [failures {0.1 1.5 64 - 1 1.7 92 - 10 2.22 96 143.1} $good]
} -result {{} {{ugf 10} {dropout 10}}}

test predict-1.5 {a margin just inside and just past 10 degrees} -body {
    list [failures {0.1 1.5 54.01 - 1 1.7 92 - 10 1.7 96 110} $good] \
        [failures {0.1 1.5 53.99 - 1 1.7 92 - 10 1.7 96 110} $good]
} -result {{} {{pm 0.1}}}

test predict-1.6 {margins against load predicted in the opposite order fail, in both orders} -body {
    set rising {0.1 1.5 60 - 1 1.7 80 - 10 1.7 100 110}
    set falling {0.1 1.5 100 - 1 1.7 80 - 10 1.7 60 110}
    list [failures $falling $rising] [failures $rising $falling]
} -result {{{pm 0.1} {pm 10} {pm_sense 0.1-10}} {{pm 0.1} {pm 10} {pm_sense 0.1-10}}}

test predict-1.7 {a close pair of margins in the other order passes} -body {
    # 86 and 84 predicted at 1 and 10 mA against 82 and 87 simulated
    failures {0.1 1.5 60 - 1 1.7 86 - 10 1.7 84 110} {0.1 1.5 60 - 1 1.7 82 - 10 1.7 87 110}
} -result {}

test predict-1.8 {a reversed sense is named beside the margins it moves} -body {
    failures {0.1 1.5 50 - 1 1.7 80 - 10 1.7 100 110} {0.1 1.5 71 - 1 1.7 80 - 10 1.7 69 110}
} -result {{pm 0.1} {pm 10} {pm_sense 0.1-10}}

test predict-1.9 {a figure that ngspice did not give and a corner without prediction fail} -body {
    set sim [simulated $good]
    dict unset sim tt 10 dropout
    list [catch {pamsize::predict::compare [predicted $good] $sim tt} message] $message \
        [catch {pamsize::predict::compare [predicted $good] [simulated $good] fs_hot} other] $other
} -result {1 {tt 10 mA: ngspice gave no dropout} 1 {no prediction for corner fs_hot}}

test predict-1.10 {a corner that could not be predicted fails every figure} -body {
    set guess [predicted $good]
    foreach load {0.1 1 10} {
        foreach key {ugf_mhz pm_deg iq_ua dropout_mv} {
            dict set guess tt $load $key -
        }
    }
    lmap row [pamsize::predict::compare $guess [simulated $good] tt] {lindex $row end}
} -result {fail fail fail fail fail fail fail fail fail fail}

# Reading files and signoff output
test predict-2.1 {the prediction file reads back, and a garbled or short line fails} -setup {
    set file [file join /tmp pamsize-predict-[pid].tsv]
    set text "# test\ncorner\tiload_ma\tugf_mhz\tpm_deg\tiq_ua\tdropout_mv\ntt\t0.1\t1.5\t60\t16\t-\ntt\t10\t1.7\t90\t16\t120\n"
} -body {
    write_file $file $text
    set good [dict get [pamsize::predict::read $file] tt 10 dropout_mv]
    write_file $file [string map {1.7 1,7} $text]
    catch {pamsize::predict::read $file} garbled
    write_file $file [string map {\t120 ""} $text]
    catch {pamsize::predict::read $file} short
    file delete $file
    catch {pamsize::predict::read $file} missing
    list $good [file tail $garbled] [file tail $short] [string match "cannot open*" $missing]
} -match glob -result {120 {pamsize-predict-*.tsv line 4: ugf_mhz "1,7" is not a number} {pamsize-predict-*.tsv line 4: expected 6 columns, got 5} 1}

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
} -result {{1 {pamsize: no kit "nokit": there is no kits/nokit.tcl, the kits are: ihp-sg13g2, sky130}} {1 {pamsize: no corner "hot", the corners are: tt, ss_hot, ff_cold, sf_cold, fs_hot, fs_hot_rclow, sf_cold_rchigh, ss_cold_rchigh}}}

test predict-2.4 {check-predict fails without the signoff configuration, whose crossings it must run} -setup {
    set folder [scratch]
} -body {
    lassign [pamsize $folder check-predict ldo sky130 --corners tt] code message
    list $code [string match "*cannot open*signoff/ldo_sky130.toml*" $message]
} -cleanup {
    file delete -force $folder
} -result {1 1}

# Figures of several loads solved in one run
set loop_loads {1e-4 1e-3 1e-2}
set loop_text "predict_loop tt cload=100p load_1=0.1m load_2=1m load_3=10m: iload_1=0.0001, ugf_1=1.366, pm_1=73.014,\
    iload_2=0.001, ugf_2=1.7667, pm_2=108.71, iload_3=0.01, ugf_3=1.672, pm_3=112.9\nNot a sign-off. Schematic of pamsize_ldo\n"

# Give whether reading the loop text with one change fails, and its message
proc parse_changed {from to} {
    set failed [catch {pamsize::predict::parse_loads predict_loop [string map [list $from $to] $::loop_text] \
        $::loop_loads} message]
    return [list $failed $message]
}

test predict-2.5 {figures of three loads in one run are read into their loads} -body {
    set figures [pamsize::predict::parse_loads predict_loop $loop_text $loop_loads]
    list [dict keys [dict get $figures tt]] [dict get $figures tt 0.1 pm] [dict get $figures tt 1 ugf] \
        [dict get $figures tt 10 pm] [dict get $figures tt 10]
} -result {{0.1 1 10} 73.014 1.7667 112.9 {ugf 1.672 pm 112.9}}

test predict-2.6 {a missing load, or a slot that ran at another load, fails} -body {
    list [parse_changed "iload_2=0.001, ugf_2=1.7667, pm_2=108.71, " ""] [parse_changed iload_3=0.01 iload_3=0.001]
} -result {{1 {predict_loop tt: slot 2 printed no iload, so the load of 1e-3 A has no figures}} {1 {predict_loop tt: slot 3 ran at 0.001 A, not at the load of 1e-2 A}}}

test predict-2.7 {a garbled figure, a figure without its slot and a failed run fail} -body {
    lassign [parse_changed pm_3=112.9 pm_3=none] garbled message
    list $garbled [string match {predict_loop tt: cannot read "pm_3=none" in *} $message] \
        [parse_changed pm_3=112.9 pm=112.9] \
        [lindex [parse_changed ": iload_1=0.0001," ": ngspice: Error: op simulation(s) aborted; see run.log,"] 0]
} -result {1 1 {1 {predict_loop tt: cannot read "pm=112.9" in "predict_loop tt cload=100p load_1=0.1m load_2=1m load_3=10m: iload_1=0.0001, ugf_1=1.366, pm_1=73.014, iload_2=0.001, ugf_2=1.7667, pm_2=108.71, iload_3=0.01, ugf_3=1.672, pm=112.9"}} 1}

test predict-2.8 {the pump's loads are keyed in microamperes, and a slot that was not asked for fails} -body {
    set text "predict_pump tt cload=100p fclk=10meg load_1=0.0 load_2=50u: iload_1=0, droop_1=0.021956, ripple_1=1.762,\
        iload_2=5e-05, droop_2=0.21077, ripple_2=14.413"
    set figures [pamsize::predict::parse_loads predict_pump $text {0 5e-5} 1e6]
    list [dict get $figures tt 0 droop] [dict get $figures tt 50 ripple] \
        [catch {pamsize::predict::parse_loads predict_pump $text {0} 1e6} message] $message
} -result {0.021956 14.413 1 {predict_pump tt: "iload_2=5e-05" is at slot 2, and the last slot asked for is 1}}

test predict-2.9 {the one-run decks take the predicted loads light to heavy and the specification's conditions} -body {
    set values {cload 1e-10 fclk 1e7 vout 2.0}
    set forward [pamsize::predict::options {1e-4 1e-3 1e-2} $values {cload}]
    set reverse [pamsize::predict::options {1e-2 1e-4 1e-3 1e-4} $values {cload}]
    set pump [pamsize::predict::options {5e-5 0} $values {cload fclk}]
    list $forward [expr {$forward eq $reverse}] $pump \
        [catch {pamsize::predict::options {1e-4} {cload 1e-10} {cload fclk}} missing] $missing \
        [catch {pamsize::predict::options {0.1m} $values {cload}} garbled] $garbled \
        [catch {pamsize::predict::options {} $values {cload}} none] $none
} -result {{--at load_1=0.0001 --at load_2=0.001 --at load_3=0.01 --at cload=1e-10} 1 {--at load_1=0 --at load_2=5e-05 --at cload=1e-10 --at fclk=1e+07} 1 {the specification gives no fclk for the decks that run every load at once} 1 {load "0.1m" is not a current in A} 1 {no load to run}}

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

test predict-3.1 {the operating point deck solves three loads in one run and counts Newton once} -body {
    # 3.3 V over 330 k is 10 uA at every load, and 1.3 k drops 0.13 V at 0.1 mA and 1.3 V at 1 mA
    set lines [run_deck predict_op.sp bench_resistor_ldo.spice {vdd 3.3 cload 100p load_1 0.1m load_2 1m load_3 1.2m}]
    set figures [printed $lines]
    list [llength [lsearch -all -glob $lines "Total iterations = *"]] \
        [lmap slot {1 2 3} {format %.4g [dict get $figures iload_$slot]}] \
        [lmap slot {1 2 3} {format %.4g [dict get $figures iq_$slot]}] \
        [format %.4f [dict get $figures vout_1]] [format %.4f [dict get $figures vout_2]]
} -result {1 {0.0001 0.001 0.0012} {10 10 10} 3.1700 2.0000}

test predict-3.2 {the loop deck gives the two-pole margin at each of its three loads} -body {
    # A gain of 1000 with poles at 1 kHz and 1 MHz crosses unity at 0.786 MHz with 51.9 deg.
    # The stand-in sits at 1.2 V, where the load is a conductance, so the loads stay light.
    set lines [run_deck predict_loop.sp bench_two_pole_ldo.spice {vdd 3.3 cload 100p load_1 0.1m load_2 0.5m load_3 1m}]
    set figures [printed $lines]
    list [llength [lsearch -all -glob $lines "Total iterations = *"]] \
        [lmap slot {1 2 3} {format %.4g [dict get $figures iload_$slot]}] \
        [lmap slot {1 2 3} {expr {abs([dict get $figures ugf_$slot] - 0.786) < 0.016}}] \
        [lmap slot {1 2 3} {expr {abs([dict get $figures pm_$slot] - 51.9) < 1.0}}]
} -result {1 {0.0001 0.0005 0.001} {1 1 1} {1 1 1}}

test predict-3.3 {the pump deck gives the droop of an ideal doubler at both loads} -setup {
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
    # 50 uA through 1 k droops 50 mV, and no load droops nothing
    set lines [run_deck predict_pump.sp $cell {vdd 1.8 cload 100p fclk 10meg load_1 0 load_2 50u}]
    set figures [printed $lines]
    list [llength [lsearch -all -glob $lines "Total iterations = *"]] \
        [lmap slot {1 2} {format %.4g [dict get $figures iload_$slot]}] \
        [expr {abs([dict get $figures droop_1]) < 1e-6}] [format %.4f [dict get $figures droop_2]]
} -cleanup {
    file delete $cell
} -result {1 {0 5e-05} 1 0.0500}

cleanupTests
