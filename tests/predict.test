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

cleanupTests
