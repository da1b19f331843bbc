# LDO netlist writer tests

source [file join [file dirname [info script]] helpers.tcl]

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
        [llength [lsearch -all -inline -not -regexp $lines {^(X|\*|\.subckt |\.ends )}]]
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

cleanupTests
