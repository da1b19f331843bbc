# Layout helper tests inside Magic

source [file join [file dirname [info script]] helpers.tcl]
lappend auto_path [file join $root lib]
package require pamsize

# Run the probe inside Magic on a kit, in a folder of its own, and give its report lines
proc probe {kit steps} {
    set folder [scratch]
    set rcfile [pamsize::kit::path [pamsize::kit::load $kit] magicrc]
    set ::env(PAMSIZE_ROOT) $::root
    set ::env(PAMSIZE_KIT) $kit
    set ::env(PAMSIZE_PROBE) $steps
    set here [pwd]
    cd $folder
    try {
        set code [catch {exec magic -dnull -noconsole -rcfile $rcfile \
            [file join $::cases layout_probe.tcl] </dev/null 2>@1} output]
    } finally {
        cd $here
        file delete -force $folder
    }
    set lines [lsearch -all -inline -glob [split $output \n] "probe*"]
    if {$code || [llength $lines] == 0 || [lsearch -glob $lines "probe failed*"] >= 0} {
        error "Magic probe on $kit failed: [join $lines { }] [string range $output end-400 end]"
    }
    return [lmap line $lines {string range $line 7 end}]
}

foreach {kit number} {sky130 1 ihp-sg13g2 2} {
    test layout-$number.1 "a 1 um box drawn through the conversion helper reads back as 1 um on $kit" -body {
        puts "drawing a 1 um box in Magic on $kit"
        probe $kit unit_box
    } -result {{box 1.000 1.000}}

    test layout-$number.2 "no device cell generated for the $kit layout carries a tap ring of its own" -body {
        puts "generating the device cells in Magic on $kit"
        probe $kit rings
    } -result [lrange [dict get {
        sky130 {{ring nmos sky130_fd_pr__nfet_g5v0d10v5 none} {ring pmos sky130_fd_pr__pfet_g5v0d10v5 none}
            {ring resistor sky130_fd_pr__res_xhigh_po_0p35 none} {ring capacitor sky130_fd_pr__cap_mim_m3_1 none}
            {guarded nmos 1}}
        ihp-sg13g2 {{ring nmos sg13_hv_nmos none} {ring pmos sg13_hv_pmos none} {ring resistor rhigh none}
            {ring capacitor cap_cmim none} {guarded nmos 1}}
    } $kit] 0 end]
}

# Draw the LDO in a scratch copy from the kit's project sizes with some keys changed
proc draw_ldo {kit changes} {
    set folder [scratch]
    file copy [file join $::root specs] $folder
    set text [read_file [file join $::root build $kit ldo.sizes]]
    foreach {key value} $changes {
        set text [set_key $text $key $value]
    }
    write_file [file join $folder build $kit ldo.sizes] $text
    lassign [pamsize $folder layout ldo $kit] code output
    if {$code != 0} {
        file delete -force $folder
        error "pamsize layout ldo $kit failed: [string range $output end-600 end]"
    }
    return $folder
}

# List the instances of a drawn cell named after one of the prefixes
proc instances {folder cell prefixes} {
    set names {}
    foreach line [split [read_file [file join $folder $cell.mag]] \n] {
        if {[regexp {^use \S+\s+((\w+)_\d+)$} $line -> name prefix] && $prefix in $prefixes} {
            lappend names $name
        }
    }
    return [lsort -dictionary $names]
}

# List the layers of a net's labels in a drawn cell
proc label_layers {folder cell net} {
    set layers {}
    foreach line [split [read_file [file join $folder $cell.mag]] \n] {
        if {[regexp {^[rf]label (\S+) .* (\S+)$} $line -> layer text] && $text eq $net} {
            lappend layers $layer
        }
    }
    return $layers
}

# Count the texts of a net in the top cell of a stream
proc gds_texts {gds net} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set"
    }
    set script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
print(sum(1 for index in layout.layer_indexes()
          for shape in top.shapes(index).each(db.Shapes.STexts) if shape.text_string == sys.argv[2]))
}
    return [exec $::env(PYTHON_EXE) -c $script $gds $net]
}

set sense_keys {sense_units 2 sense_diode_units 3 adapt_units 5 tail_units 4}
foreach {kit number} {sky130 1 ihp-sg13g2 2} {
    test layout-$number.3 "the load sense units and the SN label are in the $kit layout" -setup {
        unset -nocomplain folder
        puts "drawing the LDO on $kit with $sense_keys"
        set folder [draw_ldo $kit $sense_keys]
        set drawn [file join $folder build $kit]
    } -body {
        list [instances $drawn pamsize_ldo_mirror {XMSN XMSD XMTA XMT}] \
            [instances $drawn pamsize_ldo_amp {XMSN XMSD XMTA XMT}] \
            [label_layers $drawn pamsize_ldo SN] [gds_texts [file join $drawn pamsize_ldo.gds] SN]
    } -cleanup {
        if {[info exists folder]} {
            file delete -force $folder
        }
    } -result {{XMSN_1 XMSN_2} {XMSD_1 XMSD_2 XMSD_3 XMT_1 XMT_2 XMT_3 XMT_4 XMTA_1 XMTA_2 XMTA_3 XMTA_4 XMTA_5} metal3 1}
}

set clamp_keys {clamp_units 3 clamp_cap_units 6}
foreach {kit number} {sky130 1 ihp-sg13g2 2} {
    test layout-$number.4 "the start-up clamp and the CK label are in the $kit layout" -setup {
        unset -nocomplain folder
        puts "drawing the LDO on $kit with $clamp_keys"
        set folder [draw_ldo $kit $clamp_keys]
        set drawn [file join $folder build $kit]
    } -body {
        list [instances $drawn pamsize_ldo_bias_n {XMS2 XMS3 XMCD XMCC}] \
            [instances $drawn pamsize_ldo_bias_p {XMB3 XMB4 XMCU}] \
            [instances $drawn pamsize_ldo_mirror {XMC}] \
            [label_layers $drawn pamsize_ldo CK] [gds_texts [file join $drawn pamsize_ldo.gds] CK]
    } -cleanup {
        if {[info exists folder]} {
            file delete -force $folder
        }
    } -result {{XMCC_1 XMCC_2 XMCC_3 XMCC_4 XMCC_5 XMCC_6 XMCD_1 XMS2_1 XMS3_1} {XMB3_1 XMB4_1 XMCU_1} {XMC_1 XMC_2 XMC_3} metal3 1}
}

# Strap width from the kit's current figures, computed outside Magic at 200 internal units per um
foreach part {draw pass} {
    source [file join $root lib pamsize layout $part.tcl]
}

proc strap_um {kit current} {
    set ::pamsize::layout::rules [dict get [pamsize::kit::load $kit] layout]
    set ::pamsize::layout::per_um 200.0
    set internal [::pamsize::layout::strap_width $current [::pamsize::layout::rule straps]]
    return [::pamsize::layout::microns $internal]
}

test layout-3.1 {the SG13G2 VIN and VOUT straps for 10 mA at 125 C match the hand width of 2.86 um} -body {
    # SG13G2 Process Specification, section 2.15: 2 mA/um on Metal3 to Metal5 and 15 mA/um on
    # TopMetal1 at 105 C. Black's law at 0.9 eV takes them to 125 C by 1/4.00, so the four
    # layers carry 21 / 4.00 = 5.24 mA/um, and 10 mA with a margin of 1.5 needs 2.86 um.
    set width [strap_um ihp-sg13g2 10.0]
    list [format %.2f $width] [expr {abs($width / 2.86 - 1) < 0.01}]
} -result {2.86 1}

test layout-3.2 {the SKY130 straps for 10 mA at 125 C match the hand width of 7.91 um} -body {
    # 6.8, 6.8 and 10.17 mA/um on met3, met4 and met5 at 90 C, taken to 125 C by 1/12.53
    set width [strap_um sky130 10.0]
    list [format %.2f $width] [expr {abs($width / 7.91 - 1) < 0.01}]
} -result {7.91 1}

test layout-3.3 {a load current of 20 mA doubles the strap} -body {
    format %.2f [expr {[strap_um ihp-sg13g2 20.0] / [strap_um ihp-sg13g2 10.0]}]
} -result 2.00

cleanupTests
