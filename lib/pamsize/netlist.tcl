# Netlist writers of the LDO and the charge pump

namespace eval ::pamsize::netlist {
    # Device kind of each sized part, by key prefix
    variable parts {
        fly         capacitor
        charge      nmos
        transfer    pmos
        drive_n     nmos
        drive_p     pmos
        pre_n       nmos
        pre_p       pmos
        in_n        nmos
        in_p        pmos
        pass        pmos
        sense       pmos
        pair        nmos
        mirror      pmos
        bias_n      nmos
        bias_p      pmos
        start_pu    pmos
        start_pd    nmos
        start_kick  nmos
        clamp       pmos
        clamp_pd    nmos
        clamp_cap   nmos
        rbias       resistor
        rz          resistor
        div         resistor
        cc          capacitor
    }
}

# Refuse sizes under the kit minimums
proc ::pamsize::netlist::check_minimums {sizes kit file} {
    variable parts
    dict for {part kind} $parts {
        set device [dict get $kit $kind]
        foreach {suffix limit name} {_w min_w width _l min_l length} {
            set key $part$suffix
            if {![dict exists $sizes $key]} {
                continue
            }
            scan [dict get $sizes $key] %g value
            scan [dict get $device $limit] %g minimum
            if {$value < $minimum} {
                return -code error -errorcode {PAMSIZE NETLIST} \
                    "$file: $key: expected at least the [dict get $kit title] minimum $name\
                    [dict get $device $limit] um of [dict get $device device],\
                    got [dict get $sizes $key]"
            }
        }
    }
}

# List the end nodes of each unit in a series chain
proc ::pamsize::netlist::chain {count first last inner} {
    set pairs {}
    for {set i 1} {$i <= $count} {incr i} {
        set from [expr {$i == 1 ? $first : "$inner[expr {$i - 1}]"}]
        set to [expr {$i == $count ? $last : "$inner$i"}]
        lappend pairs [list $from $to]
    }
    return $pairs
}

# List repeated units on the same nodes, each followed by its continuation line where there is one
proc ::pamsize::netlist::units {name count nodes device parameters {continuation {}}} {
    set lines {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend lines "${name}_$i $nodes $device $parameters"
        if {$continuation ne ""} {
            lappend lines "+ $continuation"
        }
    }
    return $lines
}

# List a resistor chain with its body at VSS
proc ::pamsize::netlist::resistors {name count first last inner device size} {
    set lines {}
    set i 0
    foreach pair [chain $count $first $last $inner] {
        lappend lines "${name}_[incr i] [join $pair] VSS $device $size"
    }
    return $lines
}

# Give the size parameters of an instance in the kit's length unit
proc ::pamsize::netlist::dimensions {kit_data w l} {
    set unit [dict get $kit_data length_unit]
    return "W=$w$unit L=$l$unit"
}

# Give the two strip lengths of a MOS, outer and inner, from the kit's layout entry
proc ::pamsize::netlist::strips {kit_data} {
    set layout [dict get $kit_data layout]
    set file [file join $::pamsize::kit::folder [dict get $kit_data name].tcl]

    # Refuse a kit without a usable outer strip
    if {![dict exists $layout end_diffusion]} {
        return -code error -errorcode {PAMSIZE NETLIST} \
            "kit [dict get $kit_data name]: $file: layout has no end_diffusion,\
            the length of the outer source and drain strips of a MOS"
    }
    set outer [dict get $layout end_diffusion]
    if {![string is double -strict $outer] || $outer <= 0} {
        return -code error -errorcode {PAMSIZE NETLIST} \
            "kit [dict get $kit_data name]: $file: layout end_diffusion is \"$outer\", not a length in um"
    }
    return [list $outer [dict get $layout finger_space]]
}

# Give the drain and source junctions of a MOS of several fingers, areas in um2 and perimeters in um
#
# The fingers share their inner strips, so each strip is counted once. The
# strips take turns from a source at the left, so that an even count has
# sources at both ends and drains inside, as BSIM4 does by default and the
# SG13G2 models count. Each perimeter runs round the whole strip, gate edges
# included, which is what BSIM4 perMod 1 expects.
proc ::pamsize::netlist::junctions {kit_data w fingers} {
    lassign [strips $kit_data] outer inner
    array set area {source 0.0 drain 0.0}
    array set perimeter {source 0.0 drain 0.0}

    # Add each strip to its side
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set length [expr {$strip == 0 || $strip == $fingers ? $outer : $inner}]
        set side [expr {$strip % 2 == 0 ? "source" : "drain"}]
        set area($side) [expr {$area($side) + $w * $length}]
        set perimeter($side) [expr {$perimeter($side) + 2 * ($w + $length)}]
    }
    return [dict create AD $area(drain) AS $area(source) PD $perimeter(drain) PS $perimeter(source)]
}

# Print a figure without float noise or trailing zeros
proc ::pamsize::netlist::figure {value} {
    return [string trimright [string trimright [format %.6f $value] 0] .]
}

# Give the junction parameters of a MOS in the kit's units, areas in the square of its length unit
proc ::pamsize::netlist::junction_parameters {kit_data w {fingers 1}} {
    set unit [dict get $kit_data length_unit]
    set area_unit [dict get {{} {} u p} $unit]
    set words {}
    dict for {name value} [junctions $kit_data $w $fingers] {
        set suffix [expr {[string index $name 0] eq "A" ? $area_unit : $unit}]
        lappend words $name=[figure $value]$suffix
    }
    return [join $words]
}

# Give the size and the junction parameters of one MOS unit
#
# The junctions go on a continuation line, so that the instance line still
# ends with W and L where scripts read them.
proc ::pamsize::netlist::transistor {kit_data w l} {
    return [list [dimensions $kit_data $w $l] [junction_parameters $kit_data $w]]
}

# Give the parameters of a resistor unit, with its width where the kit's device takes one
proc ::pamsize::netlist::resistor_size {kit_data l} {
    set width [dict get $kit_data resistor width]
    if {$width eq ""} {
        return "L=$l[dict get $kit_data length_unit]"
    }
    return [dimensions $kit_data $width $l]
}

# Build the LDO deck
proc ::pamsize::netlist::ldo {sizes kit_data source} {
    set title [dict get $kit_data title]
    set nmos [dict get $kit_data nmos device]
    set pmos [dict get $kit_data pmos device]
    set resistor [dict get $kit_data resistor device]
    set capacitor [dict get $kit_data capacitor device]
    dict with sizes {}

    set lines {}
    lappend lines "* $cell on $title, written by pamsize netlist from $source"
    lappend lines ".subckt $cell VIN VOUT SENSE VREF VSS"

    lappend lines "* bias reference"
    lappend lines {*}[units XMB1 1 {NB NB VSS VSS} $nmos {*}[transistor $kit_data $bias_n_w $bias_n_l]]
    lappend lines {*}[units XMB2 $bias_ratio {PB NB RS VSS} $nmos {*}[transistor $kit_data $bias_n_w $bias_n_l]]
    lappend lines {*}[resistors XRB $rbias_units RS VSS RB $resistor [resistor_size $kit_data $rbias_l]]
    lappend lines {*}[units XMB3 $bias_p_units {PB PB VIN VIN} $pmos {*}[transistor $kit_data $bias_p_w $bias_p_l]]
    lappend lines {*}[units XMB4 $bias_p_units {NB PB VIN VIN} $pmos {*}[transistor $kit_data $bias_p_w $bias_p_l]]

    # Stack the start-up pull-up from VIN down to ST, drain first
    lappend lines "* start-up"
    lassign [transistor $kit_data $start_pu_w $start_pu_l] size junction
    set i 0
    foreach pair [chain $start_pu_units VIN ST ST] {
        lassign $pair from to
        lappend lines "XMS1_[incr i] $to VSS $from VIN $pmos $size" "+ $junction"
    }
    lappend lines {*}[units XMS2 1 {ST NB VSS VSS} $nmos {*}[transistor $kit_data $start_pd_w $start_pd_l]]
    lappend lines {*}[units XMS3 1 {PB ST VSS VSS} $nmos {*}[transistor $kit_data $start_kick_w $start_kick_l]]

    # Hold the pass gate at VIN until a copy of the bias current has charged CK
    lappend lines "* start-up clamp"
    lappend lines {*}[units XMCU 1 {CK PB VIN VIN} $pmos {*}[transistor $kit_data $bias_p_w $bias_p_l]]
    lappend lines {*}[units XMCD 1 {CK ST VSS VSS} $nmos {*}[transistor $kit_data $clamp_pd_w $clamp_pd_l]]
    lappend lines {*}[units XMCC $clamp_cap_units {VSS CK VSS VSS} $nmos {*}[transistor $kit_data $clamp_cap_w $clamp_cap_l]]
    lappend lines {*}[units XMC $clamp_units {GATE CK VIN VIN} $pmos {*}[transistor $kit_data $clamp_w $clamp_l]]

    lappend lines "* error amplifier"
    lappend lines {*}[units XMT $tail_units {TAIL NB VSS VSS} $nmos {*}[transistor $kit_data $bias_n_w $bias_n_l]]
    lappend lines {*}[units XMTA $adapt_units {TAIL SN VSS VSS} $nmos {*}[transistor $kit_data $bias_n_w $bias_n_l]]
    lappend lines {*}[units XM1 $pair_units {MIR FB TAIL VSS} $nmos {*}[transistor $kit_data $pair_w $pair_l]]
    lappend lines {*}[units XM2 $pair_units {GATE VREF TAIL VSS} $nmos {*}[transistor $kit_data $pair_w $pair_l]]
    lappend lines {*}[units XMDN 2 {VSS VSS VSS VSS} $nmos {*}[transistor $kit_data $pair_w $pair_l]]
    lappend lines {*}[units XM3 $mirror_units {MIR MIR VIN VIN} $pmos {*}[transistor $kit_data $mirror_w $mirror_l]]
    lappend lines {*}[units XM4 $mirror_units {GATE MIR VIN VIN} $pmos {*}[transistor $kit_data $mirror_w $mirror_l]]
    lappend lines {*}[units XMDP 2 {VIN VIN VIN VIN} $pmos {*}[transistor $kit_data $mirror_w $mirror_l]]

    lappend lines "* pass device"
    lappend lines {*}[units XMP $pass_fingers {VOUT GATE VIN VIN} $pmos {*}[transistor $kit_data $pass_w $pass_l]]

    # Sense a small copy of the load current and mirror it into the tail
    lappend lines "* load sense"
    lappend lines {*}[units XMSN $sense_units {SN GATE VIN VIN} $pmos {*}[transistor $kit_data $sense_w $sense_l]]
    lappend lines {*}[units XMSD $sense_diode_units {SN SN VSS VSS} $nmos {*}[transistor $kit_data $bias_n_w $bias_n_l]]

    lappend lines "* compensation"
    lappend lines {*}[resistors XRZ $rz_units GATE CZ RZ $resistor [resistor_size $kit_data $rz_l]]
    lappend lines {*}[units XCC $cc_units {CZ VOUT} $capacitor [dimensions $kit_data $cc_w $cc_l]]

    lappend lines "* divider"
    lappend lines {*}[resistors XR1 $div_r1_units SENSE FB DA $resistor [resistor_size $kit_data $div_l]]
    lappend lines {*}[resistors XR2 $div_r2_units FB VSS DB $resistor [resistor_size $kit_data $div_l]]
    lappend lines {*}[units XRD [expr {2 * $div_dummies}] {VSS VSS VSS} $resistor [resistor_size $kit_data $div_l]]

    lappend lines ".ends $cell"
    return [join $lines \n]\n
}

# List one inverter as repeated NMOS and PMOS units
proc ::pamsize::netlist::inverter {name in out n_count n_size p_count p_size kit_data} {
    set lines {}
    lappend lines {*}[units ${name}N $n_count "$out $in VSS VSS" [dict get $kit_data nmos device] {*}$n_size]
    lappend lines {*}[units ${name}P $p_count "$out $in VDD VDD" [dict get $kit_data pmos device] {*}$p_size]
    return $lines
}

# Build the charge-pump deck
#
# CLK and its complement CKB feed two matched chains of two inverters and a
# bottom-plate driver each, and a weak latch across the chains' middle nodes
# keeps their edges together, so that one top plate rises as the other falls.
proc ::pamsize::netlist::pump {sizes kit_data source} {
    set title [dict get $kit_data title]
    set nmos [dict get $kit_data nmos device]
    set pmos [dict get $kit_data pmos device]
    set capacitor [dict get $kit_data capacitor device]
    dict with sizes {}
    set in_n [transistor $kit_data $in_n_w $in_n_l]
    set in_p [transistor $kit_data $in_p_w $in_p_l]
    set pre_n [transistor $kit_data $pre_n_w $pre_n_l]
    set pre_p [transistor $kit_data $pre_p_w $pre_p_l]
    set drive_n [transistor $kit_data $drive_n_w $drive_n_l]
    set drive_p [transistor $kit_data $drive_p_w $drive_p_l]

    set lines {}
    lappend lines "* $cell on $title, written by pamsize netlist from $source"
    lappend lines ".subckt $cell VDD CLK VOUT VSS"

    lappend lines "* clock complement"
    lappend lines {*}[inverter XI0 CLK CKB 1 $in_n 1 $in_p $kit_data]
    foreach {side input first second bottom} {A CLK A1 A2 BA B CKB B1 B2 BB} {
        lappend lines "* clock chain $side and its bottom-plate driver"
        lappend lines {*}[inverter XI${side}1 $input $first 1 $in_n 1 $in_p $kit_data]
        lappend lines {*}[inverter XI${side}2 $first $second $pre_n_units $pre_n $pre_p_units $pre_p $kit_data]
        lappend lines {*}[inverter XD$side $second $bottom $drive_n_units $drive_n $drive_p_units $drive_p $kit_data]
    }
    lappend lines "* latch that aligns the two chains"
    lappend lines {*}[inverter XLA A2 B2 1 $in_n 1 $in_p $kit_data]
    lappend lines {*}[inverter XLB B2 A2 1 $in_n 1 $in_p $kit_data]

    lappend lines "* flying capacitors, top plate first"
    lappend lines {*}[units XCA $fly_units {TA BA} $capacitor [dimensions $kit_data $fly_w $fly_l]]
    lappend lines {*}[units XCB $fly_units {TB BB} $capacitor [dimensions $kit_data $fly_w $fly_l]]

    lappend lines "* cross-coupled charge switches, body at VSS"
    lappend lines {*}[units XMNA $charge_units {VDD TB TA VSS} $nmos {*}[transistor $kit_data $charge_w $charge_l]]
    lappend lines {*}[units XMNB $charge_units {VDD TA TB VSS} $nmos {*}[transistor $kit_data $charge_w $charge_l]]

    lappend lines "* cross-coupled transfer switches in the shared well"
    lappend lines {*}[units XMPA $transfer_units {VOUT TB TA WELL} $pmos {*}[transistor $kit_data $transfer_w $transfer_l]]
    lappend lines {*}[units XMPB $transfer_units {VOUT TA TB WELL} $pmos {*}[transistor $kit_data $transfer_w $transfer_l]]

    lappend lines "* well switches, holding the well at the higher top plate"
    lappend lines {*}[units XMWA $well_units {WELL TB TA WELL} $pmos {*}[transistor $kit_data $well_w $well_l]]
    lappend lines {*}[units XMWB $well_units {WELL TA TB WELL} $pmos {*}[transistor $kit_data $well_w $well_l]]

    lappend lines ".ends $cell"
    return [join $lines \n]\n
}

# Write a file through a temporary file in the same folder
proc ::pamsize::netlist::write {file text} {
    if {[file isdirectory $file]} {
        return -code error -errorcode {PAMSIZE NETLIST} "$file is a folder, expected a netlist file name"
    }
    set folder [file dirname $file]
    file mkdir $folder
    set temporary [file join $folder .[file tail $file].[pid].tmp]
    try {
        set channel [open $temporary {WRONLY CREAT EXCL}]
        try {
            puts -nonewline $channel $text
        } finally {
            close $channel
        }
        file rename -force $temporary $file
    } on error {message options} {
        file delete $temporary
        return -options $options $message
    }
}
