# LDO netlist writer tests

source [file join [file dirname [info script]] helpers.tcl]
lappend auto_path [file join $root lib]
package require pamsize

# Write a netlist from sizes text in a scratch folder and give its text
proc netlist_of {text} {
    set folder [scratch]
    try {
        write_file [file join $folder ldo.sizes] $text
        lassign [pamsize $folder netlist ldo sky130 --sizes ldo.sizes] code output
        if {$code != 0} {
            error "pamsize failed: $output"
        }
        return [read_file [file join $folder build sky130 pamsize_ldo.spice]]
    } finally {
        file delete -force $folder
    }
}

# List the instance names that start with a prefix, in order
proc instances {text prefix} {
    set names {}
    foreach line [split $text \n] {
        if {[string match "${prefix}_*" [lindex $line 0]]} {
            lappend names [lindex $line 0]
        }
    }
    return $names
}

proc lines_of {text prefix} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match "${prefix}_*" [lindex $line 0]]} {
            lappend lines $line
        }
    }
    return $lines
}

test netlist-1.1 {the small case matches its expected netlist} -setup {
    set folder [scratch]
    file copy [file join $cases ldo_small.sizes] $folder
} -body {
    lassign [pamsize $folder netlist ldo sky130 --sizes ldo_small.sizes] code output
    list $code $output [compare [read_file [file join $folder build sky130 pamsize_ldo.spice]] \
        [read_file [file join $cases ldo_small.spice]]]
} -cleanup {
    file delete -force $folder
} -result {0 {pamsize: wrote build/sky130/pamsize_ldo.spice, 69 instances, from ldo_small.sizes} same}

test netlist-1.2 {the default paths are used and the title names the sizes file} -setup {
    set folder [scratch]
    write_file [file join $folder build sky130 ldo.sizes] [small_sizes]
} -body {
    lassign [pamsize $folder netlist ldo sky130] code output
    set text [read_file [file join $folder build sky130 pamsize_ldo.spice]]
    list $code [lindex [split $text \n] 0] [compare [join [lrange [split $text \n] 1 end] \n] \
        [join [lrange [split [read_file [file join $cases ldo_small.spice]] \n] 1 end] \n]]
} -cleanup {
    file delete -force $folder
} -result {0 {* pamsize_ldo on SKY130, written by pamsize netlist from build/sky130/ldo.sizes} same}

test netlist-1.3 {the project sizes give the netlist typed out from them, title aside} -setup {
    set folder [scratch]
    file copy [file join $cases ldo_sky130.sizes] $folder
} -body {
    lassign [pamsize $folder netlist ldo sky130 --sizes ldo_sky130.sizes --out ldo.spice] code output
    set got [lrange [split [read_file [file join $folder ldo.spice]] \n] 1 end]
    set typed [lrange [split [read_file [file join $cases ldo_sky130_typed.spice]] \n] 1 end]
    list $code [compare [join $got \n] [join $typed \n]]
} -cleanup {
    file delete -force $folder
} -result {0 same}

test netlist-1.4 {the deck is one subcircuit with the five ports} -body {
    set lines [split [string trimright [netlist_of [small_sizes]] \n] \n]
    list [lindex $lines 1] [lindex $lines end] \
        [llength [lsearch -all -regexp $lines {^\.(subckt|ends)}]] \
        [llength [lsearch -all -inline -not -regexp $lines {^(X|\*|\+ |\.subckt |\.ends )}]]
} -result {{.subckt pamsize_ldo VIN VOUT SENSE VREF VSS} {.ends pamsize_ldo} 2 0}

test netlist-1.5 {no line carries m=} -body {
    set text [string tolower [netlist_of [read_file [file join $cases ldo_sky130.sizes]]]]
    list [string first m= $text] [string first " m " $text]
} -result {-1 -1}

# Counts follow the keys
test netlist-2.1 {pass_fingers sets the number of pass fingers} -body {
    list [instances [netlist_of [set_key [small_sizes] pass_fingers 7]] XMP] \
        [instances [netlist_of [set_key [small_sizes] pass_fingers 1]] XMP]
} -result {{XMP_1 XMP_2 XMP_3 XMP_4 XMP_5 XMP_6 XMP_7} XMP_1}

test netlist-2.2 {unit counts follow their keys} -body {
    set text [netlist_of [set_key [set_key [set_key [set_key [set_key [small_sizes] \
        bias_ratio 5] tail_units 7] cc_units 4] pair_units 3] mirror_units 1]]
    lmap prefix {XMB2 XMT XCC XM1 XM2 XM3 XM4 XMDN XMDP} {llength [instances $text $prefix]}
} -result {5 7 4 3 3 1 1 2 2}

test netlist-2.7 {the load sense counts follow their keys} -body {
    set text [netlist_of [set_key [set_key [set_key [small_sizes] sense_units 4] sense_diode_units 1] adapt_units 16]]
    list {*}[lmap prefix {XMSN XMSD XMTA XMT} {llength [instances $text $prefix]}] \
        [lindex [lines_of $text XMSN] 0] [lindex [lines_of $text XMSD] 0] [lindex [lines_of $text XMTA] end]
} -result {4 1 16 3 {XMSN_1 SN GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=1.5} {XMSD_1 SN SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4.5} {XMTA_16 TAIL SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4.5}}

test netlist-2.3 {bias_p_units sets both bias PMOS groups} -body {
    set text [netlist_of [set_key [small_sizes] bias_p_units 3]]
    list [llength [instances $text XMB3]] [llength [instances $text XMB4]] [llength [instances $text XMB1]]
} -result {3 3 1}

test netlist-2.4 {div_dummies gives two dummies per unit of the key} -body {
    llength [instances [netlist_of [set_key [small_sizes] div_dummies 3]] XRD]
} -result 6

test netlist-2.5 {a chain of one unit joins its two ends} -body {
    set text [netlist_of [set_key [set_key [set_key [small_sizes] rz_units 1] start_pu_units 1] rbias_units 1]]
    list [lines_of $text XRZ] [lines_of $text XMS1] [lines_of $text XRB]
} -result {{{XRZ_1 GATE CZ VSS sky130_fd_pr__res_xhigh_po_0p35 L=15}} {{XMS1_1 ST VSS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20}} {{XRB_1 RS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=10}}}

test netlist-2.6 {a chain of four units runs through numbered nodes} -body {
    set text [netlist_of [set_key [set_key [small_sizes] start_pu_units 4] div_r1_units 4]]
    list [lmap line [lines_of $text XMS1] {lrange $line 1 3}] \
        [lmap line [lines_of $text XR1] {lrange $line 1 3}]
} -result {{{ST1 VSS VIN} {ST2 VSS ST1} {ST3 VSS ST2} {ST VSS ST3}} {{SENSE DA1 VSS} {DA1 DA2 VSS} {DA2 DA3 VSS} {DA3 FB VSS}}}

test netlist-2.8 {the clamp and its capacitor follow their counts, beside one pull-up and one pull-down on CK} -body {
    set one [netlist_of [set_key [set_key [small_sizes] clamp_units 1] clamp_cap_units 1]]
    set more [netlist_of [set_key [set_key [small_sizes] clamp_units 4] clamp_cap_units 7]]
    list [lmap prefix {XMC XMCC XMCU XMCD} {llength [instances $one $prefix]}] \
        [lmap prefix {XMC XMCC XMCU XMCD} {llength [instances $more $prefix]}]
} -result {{1 1 1 1} {4 7 1 1}}

test netlist-2.9 {every clamp unit drains at GATE with its gate on CK} -body {
    set text [netlist_of [set_key [small_sizes] clamp_units 3]]
    list [lsort -unique [lmap line [lines_of $text XMC] {lrange $line 1 4}]] \
        [lmap prefix {XMCU XMCD XMCC} {lrange [lindex [lines_of $text $prefix] 0] 1 4}]
} -result {{{GATE CK VIN VIN}} {{CK PB VIN VIN} {CK ST VSS VSS} {VSS CK VSS VSS}}}

# Kit data
test netlist-3.1 {device names come from the kit file} -setup {
    set folder [scratch]
    set file [file join $folder kits sky130.tcl]
    write_file $file [string map {nfet_g5v0d10v5 nfet_01v8} [read_file $file]]
    write_file [file join $folder ldo.sizes] [small_sizes]
} -body {
    lassign [pamsize $folder netlist ldo sky130 --sizes ldo.sizes] code output
    set text [read_file [file join $folder build sky130 pamsize_ldo.spice]]
    list $code [llength [regexp -all -inline {nfet_01v8} $text]] [string first g5v0d10v5 [join [lines_of $text XMT]]]
} -cleanup {
    file delete -force $folder
} -result {0 29 -1}

test netlist-3.2 {a length under the kit minimum is refused} -body {
    refused [set_key [small_sizes] pass_l 0.3]
} -result {exit 1, build unchanged, exit 1, no build: pamsize: build/sky130/ldo.sizes: pass_l: expected at least the SKY130 minimum length 0.5 um of sky130_fd_pr__pfet_g5v0d10v5, got 0.3}

test netlist-3.3 {a width under the kit minimum is refused} -body {
    refused [set_key [small_sizes] start_pu_w 0.4]
} -match glob -result {exit 1, build unchanged, exit 1, no build: *start_pu_w: expected at least the SKY130 minimum width 0.42 um *, got 0.4}

test netlist-3.5 {a resistor length just under the kit minimum is refused} -body {
    refused [set_key [small_sizes] rz_l 0.5]
} -match glob -result {exit 1, build unchanged, exit 1, no build: *rz_l: expected at least the SKY130 minimum length 0.51 um *, got 0.5}

test netlist-3.4 {values at the kit minimums are accepted} -body {
    llength [instances [netlist_of [set_key [set_key [small_sizes] pass_w 0.42] div_l 0.51]] XMP]
} -result 6

test netlist-3.6 {each clamp width and length just under the kit minimum is refused} -body {
    lmap {key value} {clamp_w 0.41 clamp_l 0.49 clamp_pd_w 0.41 clamp_pd_l 0.49 clamp_cap_w 0.41 clamp_cap_l 0.49} {
        string map {"exit 1, build unchanged, exit 1, no build: pamsize: build/sky130/ldo.sizes: " ""} \
            [refused [set_key [small_sizes] $key $value]]
    }
} -result {{clamp_w: expected at least the SKY130 minimum width 0.42 um of sky130_fd_pr__pfet_g5v0d10v5, got 0.41} {clamp_l: expected at least the SKY130 minimum length 0.5 um of sky130_fd_pr__pfet_g5v0d10v5, got 0.49} {clamp_pd_w: expected at least the SKY130 minimum width 0.42 um of sky130_fd_pr__nfet_g5v0d10v5, got 0.41} {clamp_pd_l: expected at least the SKY130 minimum length 0.5 um of sky130_fd_pr__nfet_g5v0d10v5, got 0.49} {clamp_cap_w: expected at least the SKY130 minimum width 0.42 um of sky130_fd_pr__nfet_g5v0d10v5, got 0.41} {clamp_cap_l: expected at least the SKY130 minimum length 0.5 um of sky130_fd_pr__nfet_g5v0d10v5, got 0.49}}

test netlist-3.7 {clamp sizes at the kit minimums are accepted} -body {
    set text [small_sizes]
    foreach {key value} {clamp_w 0.42 clamp_l 0.5 clamp_pd_w 0.42 clamp_pd_l 0.5 clamp_cap_w 0.42 clamp_cap_l 0.5} {
        set text [set_key $text $key $value]
    }
    set text [netlist_of $text]
    lmap prefix {XMC XMCD XMCC} {lrange [lindex [lines_of $text $prefix] 0] 6 7}
} -result {{W=0.42 L=0.5} {W=0.42 L=0.5} {W=0.42 L=0.5}}

# Writing
test netlist-4.1 {a new output folder holds only the netlist} -setup {
    set folder [scratch]
    write_file [file join $folder ldo.sizes] [small_sizes]
} -body {
    lassign [pamsize $folder netlist ldo sky130 --sizes ldo.sizes --out deep/new/ldo.spice] code output
    list $code [lmap {name contents} [snapshot [file join $folder deep]] {set name}] \
        [lindex [snapshot [file join $folder deep new]] 0]
} -cleanup {
    file delete -force $folder
} -result {0 new/ ldo.spice}

test netlist-4.2 {an older netlist is replaced and no temporary file is left} -setup {
    set folder [scratch]
    write_file [file join $folder build sky130 ldo.sizes] [small_sizes]
    write_file [file join $folder build sky130 pamsize_ldo.spice] "* older netlist\n"
} -body {
    lassign [pamsize $folder netlist ldo sky130] code output
    set names [lmap {name contents} [snapshot [file join $folder build sky130]] {set name}]
    list $code $names [compare [read_file [file join $folder build sky130 pamsize_ldo.spice]] \
        [string map {"from ldo_small.sizes" "from build/sky130/ldo.sizes"} [read_file [file join $cases ldo_small.spice]]]]
} -cleanup {
    file delete -force $folder
} -result {0 {ldo.sizes pamsize_ldo.spice} same}

test netlist-4.3 {a folder as output is refused} -setup {
    set folder [scratch]
    write_file [file join $folder ldo.sizes] [small_sizes]
    file mkdir [file join $folder out]
} -body {
    list {*}[pamsize $folder netlist ldo sky130 --sizes ldo.sizes --out out] [snapshot [file join $folder out]]
} -cleanup {
    file delete -force $folder
} -result {1 {pamsize: out is a folder, expected a netlist file name} {}}

# Junctions
set sky [pamsize::kit::load sky130]
set ihp [pamsize::kit::load ihp-sg13g2]

# Check each MOS line against the typed outer strip, giving the counts and the wrong lines
#
# Every MOS line must be followed by AD = AS = W x outer and PD = PS = 2 (W + outer),
# with the kit's suffixes, and no other line by a continuation.
proc junction_lines {text outer length_unit area_unit} {
    set lines [split $text \n]
    set units 0
    set continued 0
    set wrong {}
    foreach line $lines next [lrange $lines 1 end] {
        if {[string match "+ *" $next]} {
            incr continued
        }
        if {![regexp {^X\S+ .* (?:sky130_fd_pr__[np]fet_g5v0d10v5|sg13_hv_[np]mos) W=([0-9.]+)} $line -> w]} {
            continue
        }
        incr units
        set area [expr {$w * $outer}]
        set perimeter [expr {2 * ($w + $outer)}]
        set pattern "^\\+ AD=(\[0-9.\]+)$area_unit AS=(\[0-9.\]+)$area_unit PD=(\[0-9.\]+)$length_unit PS=(\[0-9.\]+)$length_unit\$"
        if {![regexp $pattern $next -> ad as pd ps]
            || abs($ad - $area) > 1e-9 || abs($as - $area) > 1e-9
            || abs($pd - $perimeter) > 1e-9 || abs($ps - $perimeter) > 1e-9} {
            lappend wrong $line $next
        }
    }
    return [list $units $continued $wrong]
}

# Read a sizes text for a kit and block through a file
proc sizes_of {text kit block} {
    set folder [scratch]
    try {
        write_file [file join $folder $block.sizes] $text
        return [pamsize::sizes::read [file join $folder $block.sizes] $kit $block]
    } finally {
        file delete -force $folder
    }
}

test netlist-5.1 {one SKY130 unit has two outer strips of 0.29 um, in um and um2 without a suffix} -body {
    list [pamsize::netlist::junction_parameters $sky 10] [pamsize::netlist::junction_parameters $sky 0.42] \
        [pamsize::netlist::transistor $sky 5 4]
} -result {{AD=2.9 AS=2.9 PD=20.58 PS=20.58} {AD=0.1218 AS=0.1218 PD=1.42 PS=1.42} {{W=5 L=4} {AD=1.45 AS=1.45 PD=10.58 PS=10.58}}}

test netlist-5.2 {one SG13G2 unit has two outer strips of 0.34 um, in u and p} -body {
    list [pamsize::netlist::junction_parameters $ihp 10] [pamsize::netlist::junction_parameters $ihp 0.42] \
        [pamsize::netlist::transistor $ihp 20 2]
} -result {{AD=3.4p AS=3.4p PD=20.68u PS=20.68u} {AD=0.1428p AS=0.1428p PD=1.52u PS=1.52u} {{W=20u L=2u} {AD=6.8p AS=6.8p PD=40.68u PS=40.68u}}}

# Four SG13G2 fingers of 10 um have five strips, source first: 0.34, 0.38, 0.38, 0.38 and 0.34 um.
#   AD = 2 x 10 x 0.38 = 7.6, PD = 2 x 2 (10 + 0.38) = 41.52
#   AS = 10 (0.34 + 0.38 + 0.34) = 10.6, PS = 2 x 2 (10 + 0.34) + 2 (10 + 0.38) = 62.12
# Four SKY130 fingers of 5 um have five strips of 0.29 um, two drains and three sources.
#   AD = 2 x 5 x 0.29 = 2.9, PD = 2 x 2 (5 + 0.29) = 21.16
#   AS = 3 x 5 x 0.29 = 4.35, PS = 3 x 2 (5 + 0.29) = 31.74
# Three SG13G2 fingers of 10 um give each side one outer and one inner strip.
#   AD = AS = 10 (0.34 + 0.38) = 7.2, PD = PS = 2 (10 + 0.34) + 2 (10 + 0.38) = 41.44
test netlist-5.3 {fingers count each shared strip once, with the sources outside} -body {
    list [pamsize::netlist::junction_parameters $ihp 10 4] [pamsize::netlist::junction_parameters $sky 5 4] \
        [pamsize::netlist::junction_parameters $ihp 10 3]
} -result {{AD=7.6p AS=10.6p PD=41.52u PS=62.12u} {AD=2.9 AS=4.35 PD=21.16 PS=31.74} {AD=7.2p AS=7.2p PD=41.44u PS=41.44u}}

test netlist-5.4 {every MOS unit of both blocks on both kits, and nothing else, has its junction line} -body {
    set small [small_sizes]
    set pump [read_file [file join $cases pump_small.sizes]]
    list [junction_lines [pamsize::netlist::ldo [sizes_of $small sky130 ldo] $sky test] 0.29 {} {}] \
        [junction_lines [pamsize::netlist::ldo [sizes_of [set_key $small kit ihp-sg13g2] ihp-sg13g2 ldo] $ihp test] 0.34 u p] \
        [junction_lines [pamsize::netlist::pump [sizes_of $pump sky130 pump] $sky test] 0.29 {} {}]
} -result {{55 55 {}} {55 55 {}} {42 42 {}}}

foreach {number kit_name} {1 sky130 2 ihp-sg13g2} {
    test netlist-5.5.$number "a copy of the $kit_name kit file without end_diffusion is refused, naming the key" -setup {
        set folder [scratch]
        write_file [file join $folder ldo.sizes] [set_key [small_sizes] kit $kit_name]
        set file [file join $folder kits $kit_name.tcl]
        write_file $file [regsub {\n +end_diffusion [^\n]*\n} [read_file $file] "\n"]
    } -body {
        list {*}[pamsize $folder netlist ldo $kit_name --sizes ldo.sizes] [file exists [file join $folder build]]
    } -cleanup {
        file delete -force $folder
    } -match glob -result "1 {pamsize: kit $kit_name: */kits/$kit_name.tcl: layout has no end_diffusion,\
        the length of the outer source and drain strips of a MOS} 0"
}

test netlist-5.6 {the pump is refused on a kit file without end_diffusion, and one that is not a length} -setup {
    set folder [scratch]
    file copy [file join $cases pump_small.sizes] $folder
    set file [file join $folder kits sky130.tcl]
    set kit_text [read_file $file]
} -body {
    write_file $file [regsub {\n +end_diffusion [^\n]*\n} $kit_text "\n"]
    set missing [pamsize $folder netlist pump sky130 --sizes pump_small.sizes]
    write_file $file [regsub {end_diffusion [0-9.]+} $kit_text {end_diffusion wide}]
    list {*}$missing {*}[pamsize $folder netlist pump sky130 --sizes pump_small.sizes] \
        [file exists [file join $folder build]]
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {pamsize: kit sky130: */kits/sky130.tcl: layout has no end_diffusion, the length of the outer source and drain strips of a MOS} 1 {pamsize: kit sky130: */kits/sky130.tcl: layout end_diffusion is "wide", not a length in um} 0}

# Run ngspice on one deck in a scratch folder with the kit's start-up file, giving its output
proc spice_run {kit deck init} {
    set folder [scratch]
    try {
        write_file [file join $folder run.sp] $deck
        write_file [file join $folder .spiceinit] $init
        set here [pwd]
        cd $folder
        try {
            set status [catch {exec env OMP_NUM_THREADS=1 PDK=[dict get $kit pdk] ngspice -b run.sp 2>@1} output]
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

# Give the drain junction capacitance of one NMOS unit at 3.3 V reverse bias, without and with its junctions
proc drain_capacitance {kit section init probe} {
    set device [dict get $kit nmos device]
    lassign [pamsize::netlist::transistor $kit 10 [dict get $kit nmos min_l]] size junction
    set lines [list "* drain junction of one [dict get $kit title] NMOS unit"]
    lappend lines ".lib [pamsize::kit::path $kit models] $section" \
        ".temp 27" \
        "VD d 0 3.3" \
        "XA d 0 0 0 $device $size" \
        "XB d 0 0 0 $device $size" \
        "+ $junction" \
        ".control" \
        "op" \
        "print [format $probe xa] [format $probe xb]" \
        ".endc" \
        ".end"
    puts "  running ngspice on one [dict get $kit title] NMOS unit"
    flush stdout
    set output [spice_run $kit [join $lines \n]\n $init]
    return [lmap name {xa xb} {
        if {![regexp -line "^[string map {. \\. [ \\[ ] \\]} [format $probe $name]] = (\\S+)\$" $output -> value]} {
            error "no [format $probe $name] in the ngspice output"
        }
        set value
    }]
}

# The SKY130 unit's 2.9 um2 and 20.58 um give about 1.45 fF of area (0.83 fF/um2 at 0 V,
# 0.50 at 3.3 V) and 0.83 fF of sidewall beside the 0.12 fF of the gate edge alone.
test netlist-5.7 {ngspice reads the SKY130 junction of one unit in um2 and um, under the hsa mode of the sign-off decks} -body {
    lassign [drain_capacitance $sky tt "set ngbehavior=hsa\n" {@m.%s.msky130_fd_pr__nfet_g5v0d10v5[capbd]}] bare junction
    list [format %.2g [expr {$bare * 1e15}]] [format %.2g [expr {$junction * 1e15}]]
} -result {0.12 2.4}

# The SG13G2 models compute the junction of one finger from their own z1 (0.34 um) when AD is left out.
test netlist-5.8 {ngspice reads the SG13G2 junction of one unit in m2 and m, the same as the models' own} -body {
    set init [read_file [pamsize::kit::path $ihp spiceinit]]
    lassign [drain_capacitance $ihp mos_tt $init {@n.%s.nsg13_hv_nmos[cjd]}] bare junction
    list [format %.2g [expr {$junction * 1e15}]] [expr {$bare == $junction}]
} -result {2.2 1}

cleanupTests
