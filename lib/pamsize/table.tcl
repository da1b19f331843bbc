# Device tables from ngspice sweeps

namespace eval ::pamsize::table {
    variable root build

    # Sweep grid, shared by both kits
    variable vgs_start 0
    variable vgs_stop 3.6
    variable vgs_step 0.025
    variable vds_values {0.05 0.1 0.15 0.2 0.3 0.4 0.5 0.6 0.8 1.0 1.4 1.8 2.4 3.0}
    variable vsb_values {0 0.2 0.4 0.65 0.9 1.15 1.4 1.7 2.0}

    variable columns {l vsb vds vgs id gm gds cgg cgd vth vdsat}
    variable values {id gm gds cgg cgd vth vdsat}
    variable per_width {id gm gds cgg cgd}
    variable opvars {id gm gds cgg cgd cgs_overlap cgd_overlap vth vdsat}
    variable devices {nmos pmos}

    # Loaded tables by file name
    variable cache [dict create]
}

proc ::pamsize::table::Fail {message} {
    return -code error -errorcode {PAMSIZE TABLE} $message
}

# List the gate voltages of the sweep
proc ::pamsize::table::vgs_values {} {
    variable vgs_start
    variable vgs_stop
    variable vgs_step
    set count [expr {round(($vgs_stop - $vgs_start) / $vgs_step) + 1}]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [format %.4f [expr {$vgs_start + $i * $vgs_step}]]
    }
    return $result
}

proc ::pamsize::table::folder {kit} {
    variable root
    return [file join $root $kit tables]
}

proc ::pamsize::table::file_name {kit device corner} {
    return [file join [folder $kit] ${device}_$corner.tsv]
}

# Give the locked corners of every block of a kit, the first of each name
proc ::pamsize::table::corners {kit_data} {
    set result {}
    set names {}
    dict for {block files} [dict get $kit_data blocks] {
        set file [file join [file dirname $::pamsize::kit::folder] [dict get $files limits]]
        foreach corner [::pamsize::limits::corners $file] {
            if {[dict get $corner name] ni $names} {
                lappend names [dict get $corner name]
                lappend result $corner
            }
        }
    }
    return $result
}

# Write the sweep deck of one kit and corner
proc ::pamsize::table::deck {kit_data corner} {
    variable vgs_start
    variable vgs_stop
    variable vgs_step
    variable vds_values
    variable vsb_values
    variable opvars

    set process [dict get $corner process]
    set sections [dict get $kit_data sections]
    if {![dict exists $sections $process]} {
        Fail "kit [dict get $kit_data name]: no model section for process $process\
            (corner [dict get $corner name])"
    }
    set unit [dict get $kit_data length_unit]
    set tables [dict get $kit_data tables]
    set width [dict get $tables width]
    set names [dict get $tables opvars]

    set lines {}
    lappend lines "* pamsize device sweep, [dict get $kit_data name] corner [dict get $corner name]"
    lappend lines ".lib [::pamsize::kit::path $kit_data models] [dict get $sections $process]"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ""

    # Drive the PMOS from mirrored sources so one sweep serves both devices
    lappend lines "vgs gate 0 0"
    lappend lines "vds drain 0 0"
    lappend lines "vsb body 0 0"
    lappend lines "egate gate_p 0 gate 0 -1"
    lappend lines "edrain drain_p 0 drain 0 -1"
    lappend lines "ebody body_n 0 body 0 -1"
    set index 0
    set probes [dict create nmos {} pmos {}]
    foreach length [dict get $tables lengths] {
        incr index
        foreach {device nodes} {nmos {drain gate 0 body_n} pmos {drain_p gate_p 0 body}} {
            set instance x[string index $device 0]$index
            lappend lines "$instance $nodes [dict get $kit_data $device device]\
                w=$width$unit l=$length$unit"
            set path [format [dict get $kit_data $device probe] $instance]
            foreach opvar $opvars {
                dict lappend probes $device "@$path\[[dict get $names $opvar]\]"
            }
        }
    }
    lappend lines ""

    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "save v(drain) v(body) [dict get $probes nmos] [dict get $probes pmos]"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "set appendwrite"
    lappend lines "foreach vsb_value $vsb_values"
    lappend lines "  alter vsb dc = \$vsb_value"
    lappend lines "  foreach vds_value $vds_values"
    lappend lines "    alter vds dc = \$vds_value"
    lappend lines "    dc vgs $vgs_start $vgs_stop $vgs_step"
    foreach device {nmos pmos} {
        lappend lines "    wrdata $device.txt v(drain) v(body) [dict get $probes $device]"
    }
    lappend lines "    destroy all"
    lappend lines "  end"
    lappend lines "end"
    lappend lines "quit"
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
}

# Read one device's sweep output into table rows
proc ::pamsize::table::Sweep {file kit_data} {
    variable vds_values
    variable vsb_values
    variable opvars

    set tables [dict get $kit_data tables]
    set lengths [dict get $tables lengths]
    set sign [dict get $tables cgd_sign]
    set gates [vgs_values]
    set width [expr {3 + [llength $lengths] * [llength $opvars]}]

    if {[catch {open $file r} channel]} {
        Fail "the sweep wrote no $file: $channel"
    }
    set text [read $channel]
    close $channel

    # Keep the data lines, each block led by its header
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [lindex $fields 0] eq "v-sweep"} {
            continue
        }
        if {[llength $fields] != $width} {
            Fail "$file line $number: expected $width columns, got [llength $fields]"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]} {
                Fail "$file line $number: \"$field\" is not a number"
            }
        }
        lappend rows $fields
    }
    set expected [expr {[llength $vsb_values] * [llength $vds_values] * [llength $gates]}]
    if {[llength $rows] != $expected} {
        Fail "$file: expected $expected sweep points, got [llength $rows]"
    }

    # Check each point against the grid and sort it by length first
    set result [dict create]
    set index 0
    foreach vsb $vsb_values {
        foreach vds $vds_values {
            foreach vgs $gates {
                set row [lindex $rows $index]
                incr index
                lassign $row swept drain body
                if {abs($swept - $vgs) > 1e-6 || abs($drain - $vds) > 1e-6 || abs($body - $vsb) > 1e-6} {
                    Fail "$file: point $index is at VGS $swept, VDS $drain, VSB $body,\
                        expected $vgs, $vds, $vsb"
                }
                set column 3
                foreach length $lengths {
                    set point [dict create]
                    foreach opvar $opvars {
                        dict set point $opvar [lindex $row $column]
                        incr column
                    }
                    dict with point {
                        set entry [list $length $vsb $vds $vgs [expr {abs($id)}] [expr {abs($gm)}] \
                            [expr {abs($gds)}] [expr {$cgg + $cgs_overlap + $cgd_overlap}] \
                            [expr {$sign * $cgd + $cgd_overlap}] [expr {abs($vth)}] [expr {abs($vdsat)}]]
                    }
                    dict lappend result $length $entry
                }
            }
        }
    }
    set ordered {}
    foreach length $lengths {
        lappend ordered {*}[dict get $result $length]
    }
    return $ordered
}

# Write one table file through a temporary file
proc ::pamsize::table::Write {file header rows} {
    variable columns
    set lines {}
    lappend lines "# pamsize device table, generated by pamsize tables from an ngspice sweep"
    dict for {key value} $header {
        lappend lines "# $key $value"
    }
    lappend lines [join $columns \t]
    foreach row $rows {
        set text [lrange $row 0 3]
        foreach value [lrange $row 4 end] {
            lappend text [format %.6g $value]
        }
        lappend lines [join $text \t]
    }
    lappend lines "# end [llength $rows]"
    ::pamsize::netlist::write $file [join $lines \n]\n
}

# Run the sweep of one kit and corner and write both tables
proc ::pamsize::table::build {kit_data corner} {
    variable vds_values
    variable vsb_values

    set kit [dict get $kit_data name]
    set name [dict get $corner name]
    set tables [dict get $kit_data tables]
    set run [file join [folder $kit] run_$name]
    file delete -force $run
    file mkdir $run

    set channel [open [file join $run sweep.sp] w]
    puts -nonewline $channel [deck $kit_data $corner]
    close $channel
    if {[dict get $kit_data spiceinit] ne ""} {
        file copy [::pamsize::kit::path $kit_data spiceinit] [file join $run .spiceinit]
    }

    # Run ngspice in the run folder with one thread
    set here [pwd]
    cd $run
    try {
        set status [catch {
            exec env PDK=[dict get $kit_data pdk] OMP_NUM_THREADS=1 \
                ngspice -b sweep.sp -o ngspice.log 2>@1
        } message]
    } finally {
        cd $here
    }
    if {$status != 0} {
        Fail "ngspice failed on $run/sweep.sp (see $run/ngspice.log): $message"
    }

    foreach device {nmos pmos} {
        set rows [Sweep [file join $run $device.txt] $kit_data]
        set header [dict create \
            kit $kit \
            device [dict get $kit_data $device device] \
            corner $name \
            process [dict get $corner process] \
            temp [dict get $corner temp] \
            width [dict get $tables width] \
            lengths [dict get $tables lengths] \
            vsb $vsb_values \
            vds $vds_values \
            vgs [vgs_values]]
        Write [file_name $kit $device $name] $header $rows
    }

    # Drop the raw sweep output, the deck and log stay
    file delete [file join $run nmos.txt] [file join $run pmos.txt]
}

# Read and check a table file, kept after the first read
#
# Currents and conductances are kept as logarithms, so that interpolation
# follows the exponential in weak inversion.
proc ::pamsize::table::Load {file} {
    variable cache
    variable columns
    if {[dict exists $cache $file]} {
        return [dict get $cache $file]
    }
    if {![file exists $file]} {
        Fail "the table $file is missing (make tables builds it)"
    }
    if {[catch {open $file r} channel]} {
        Fail "cannot open the table $file: $channel"
    }
    set text [read $channel]
    close $channel

    # Read the header
    set header [dict create]
    set lines [split [string trimright $text \n] \n]
    set number 0
    foreach line $lines {
        if {[string index $line 0] ne "#"} {
            break
        }
        incr number
        if {[regexp {^# (width|lengths|vsb|vds|vgs) (.+)$} $line -> key value]} {
            dict set header $key $value
        }
    }
    foreach key {width lengths vsb vds vgs} {
        if {![dict exists $header $key]} {
            Fail "$file: the header has no $key line"
        }
        foreach value [dict get $header $key] {
            if {![string is double -strict $value]} {
                Fail "$file: the header's $key line holds \"$value\", not a number"
            }
        }
    }
    if {[lindex $lines $number] ne [join $columns \t]} {
        Fail "$file line [expr {$number + 1}]: expected the column line \"[join $columns { }]\""
    }
    incr number
    dict with header {}
    set count [expr {[llength $lengths] * [llength $vsb] * [llength $vds] * [llength $vgs]}]

    # Read every point in grid order
    set rows {}
    set index 0
    set ended 0
    foreach l_value $lengths {
        foreach vsb_value $vsb {
            foreach vds_value $vds {
                foreach vgs_value $vgs {
                    set line [lindex $lines $number]
                    incr number
                    if {$number > [llength $lines] || [string index $line 0] eq "#"} {
                        Fail "$file: truncated, it ends after $index of $count points"
                    }
                    set read [scan $line "%f\t%f\t%f\t%f\t%f\t%f\t%f\t%f\t%f\t%f\t%f%s" \
                        l_got vsb_got vds_got vgs_got id gm gds cgg cgd vth vdsat rest]
                    if {$read != 11} {
                        Garbled $file $number $line
                    }
                    if {abs($l_got - $l_value) > 1e-6 || abs($vsb_got - $vsb_value) > 1e-6
                            || abs($vds_got - $vds_value) > 1e-6 || abs($vgs_got - $vgs_value) > 1e-6} {
                        Fail "$file line $number: the point is at L, VSB, VDS, VGS =\
                            [join [lrange [split $line \t] 0 3] {, }],\
                            expected [join [list $l_value $vsb_value $vds_value $vgs_value] {, }]"
                    }
                    # Take a zero gm or gds of a device that is off as an underflow
                    foreach name {gm gds} {
                        if {[set $name] == 0 && $id > 0 && $id < 1e-18} {
                            set $name 1e-30
                        }
                    }
                    foreach name {id gm gds cgg cgd} field {4 5 6 7 8} {
                        set value [set $name]
                        if {!($value > 0 && $value < 1e30)} {
                            Fail "$file line $number: $name is [lindex [split $line \t] $field],\
                                expected a positive number"
                        }
                    }
                    if {!(abs($vth) < 1e30 && abs($vdsat) < 1e30)} {
                        Garbled $file $number $line
                    }
                    lappend rows [list [expr {log($id)}] [expr {log($gm)}] [expr {log($gds)}] \
                        $cgg $cgd $vth $vdsat]
                    incr index
                }
            }
        }
    }
    if {[lindex $lines $number] ne "# end $count"} {
        Fail "$file: truncated, the line \"# end $count\" is missing after the last point"
    }
    if {$number + 1 != [llength $lines]} {
        Fail "$file line [expr {$number + 2}]: text after the end line"
    }

    set table [dict create header $header rows $rows]
    dict set cache $file $table
    return $table
}

# Name the first field of a line that is not a number
proc ::pamsize::table::Garbled {file number line} {
    variable columns
    set fields [split $line \t]
    if {[llength $fields] != [llength $columns]} {
        Fail "$file line $number: expected [llength $columns] columns, got [llength $fields]"
    }
    foreach field $fields {
        if {![string is double -strict $field] || [string match -nocase *nan* $field]
                || [string match -nocase *inf* $field]} {
            Fail "$file line $number: \"$field\" is not a number"
        }
    }
    Fail "$file line $number: cannot read \"$line\""
}

# Forget the loaded tables
proc ::pamsize::table::forget {} {
    variable cache
    set cache [dict create]
}

# Find the table of a kit, device and corner
proc ::pamsize::table::Find {kit device corner} {
    variable devices
    set known [::pamsize::kit::names]
    if {$kit ni $known} {
        Fail "no kit \"$kit\": the kits are [join $known {, }]"
    }
    if {$device ni $devices} {
        Fail "unknown device \"$device\", expected nmos or pmos"
    }
    if {![regexp {^[A-Za-z0-9_]+$} $corner]} {
        Fail "corner \"$corner\" must be letters, digits and underscores"
    }
    return [Load [file_name $kit $device $corner]]
}

# Give the lower index and weight of a value on an axis, or fail outside it
proc ::pamsize::table::Bracket {axis value name unit} {
    set last [expr {[llength $axis] - 1}]
    set low [lindex $axis 0]
    set high [lindex $axis end]
    if {![string is double -strict $value]} {
        Fail "$name \"$value\" is not a number"
    }
    if {$value < $low - 1e-9 || $value > $high + 1e-9} {
        Fail "$name $value $unit is outside the table ($low to $high $unit)"
    }
    for {set i 0} {$i < $last} {incr i} {
        set next [lindex $axis [expr {$i + 1}]]
        if {$value <= $next + 1e-12} {
            set weight [expr {($value - [lindex $axis $i]) / double($next - [lindex $axis $i])}]
            return [list $i [expr {min(max($weight, 0.0), 1.0)}]]
        }
    }
    return [list [expr {$last - 1}] 1.0]
}

# Find the index of a length that the table holds
proc ::pamsize::table::Length {header l} {
    set lengths [dict get $header lengths]
    if {![string is double -strict $l]} {
        Fail "L \"$l\" is not a number"
    }
    set index 0
    foreach length $lengths {
        if {abs($length - $l) < 1e-6} {
            return $index
        }
        incr index
    }
    Fail "L $l um is not in the table, the lengths are [join $lengths {, }] um"
}

# Interpolate a VGS sweep at one length, VDS and VSB, whole or from one row to another
proc ::pamsize::table::Column {table l vds vsb {first 0} {last end} {field ""}} {
    set header [dict get $table header]
    set rows [dict get $table rows]
    set length [Length $header $l]
    lassign [Bracket [dict get $header vds] $vds VDS V] d dw
    lassign [Bracket [dict get $header vsb] $vsb VSB V] s sw
    set nvgs [llength [dict get $header vgs]]
    set nvds [llength [dict get $header vds]]
    set nvsb [llength [dict get $header vsb]]

    set weights {}
    foreach {si swt} [list $s [expr {1 - $sw}] [expr {$s + 1}] $sw] {
        foreach {di dwt} [list $d [expr {1 - $dw}] [expr {$d + 1}] $dw] {
            if {$swt * $dwt == 0} {
                continue
            }
            set base [expr {(($length * $nvsb + $si) * $nvds + $di) * $nvgs}]
            lappend weights $base [expr {$swt * $dwt}]
        }
    }
    if {$last eq "end"} {
        set last [expr {$nvgs - 1}]
    }
    set column {}

    # Interpolate one field alone where only it is wanted
    if {$field ne ""} {
        for {set g $first} {$g <= $last} {incr g} {
            set sum 0.0
            foreach {base weight} $weights {
                set sum [expr {$sum + $weight * [lindex $rows [expr {$base + $g}] $field]}]
            }
            lappend column $sum
        }
        return $column
    }
    for {set g $first} {$g <= $last} {incr g} {
        set sum {0 0 0 0 0 0 0}
        foreach {base weight} $weights {
            set row [lindex $rows [expr {$base + $g}]]
            set sum [lmap total $sum value $row {expr {$total + $weight * $value}}]
        }
        lappend column $sum
    }
    return $column
}

# Turn one interpolated row into a point per micron of width
proc ::pamsize::table::Point {table row vgs} {
    variable values
    variable per_width
    set width [dict get $table header width]
    set point [dict create vgs $vgs]
    foreach name $values value $row {
        if {$name in {id gm gds}} {
            set value [expr {exp($value)}]
        }
        if {$name in $per_width} {
            set value [expr {$value / double($width)}]
        }
        dict set point $name $value
    }
    return $point
}

# Interpolate between two rows
proc ::pamsize::table::Blend {low high weight} {
    return [lmap a $low b $high {expr {$a + $weight * ($b - $a)}}]
}

# Look up one bias point, per micron of width
proc ::pamsize::table::lookup {kit device corner l vgs vds vsb} {
    set table [Find $kit $device $corner]
    set gates [dict get $table header vgs]
    lassign [Bracket $gates $vgs VGS V] g gw
    set column [Column $table $l $vds $vsb $g [expr {$g + 1}]]
    set row [Blend [lindex $column 0] [lindex $column 1] $gw]
    return [Point $table $row $vgs]
}

# Solve for VGS where a column value crosses a target, scanning from a start
proc ::pamsize::table::Cross {gates series from to target} {
    set step [expr {$to >= $from ? 1 : -1}]
    for {set i $from} {$i != $to} {incr i $step} {
        set a [lindex $series $i]
        set b [lindex $series [expr {$i + $step}]]
        if {($a - $target) * ($b - $target) <= 0 && $a != $b} {
            set weight [expr {($target - $a) / double($b - $a)}]
            set vgs_a [lindex $gates $i]
            set vgs_b [lindex $gates [expr {$i + $step}]]
            return [expr {$vgs_a + $weight * ($vgs_b - $vgs_a)}]
        }
    }
    return ""
}

# Find the VGS that gives a drain current per micron of width
proc ::pamsize::table::vgs_for_current {kit device corner l current vds vsb} {
    set table [Find $kit $device $corner]
    if {![string is double -strict $current] || !($current > 0)} {
        Fail "current \"$current\" must be a positive number of A/um"
    }
    set gates [dict get $table header vgs]
    set width [dict get $table header width]
    set series [lmap value [Column $table $l $vds $vsb 0 end 0] {expr {$value - log($width)}}]

    # Scan down from the top, so leakage at the bottom never answers
    set vgs [Cross $gates $series [expr {[llength $gates] - 1}] 0 [expr {log($current)}]]
    if {$vgs eq ""} {
        Fail "$device $corner: $current A/um is outside the table at L $l um, VDS $vds V,\
            VSB $vsb V ([format %.3g [expr {exp([tcl::mathfunc::min {*}$series])}]] to\
            [format %.3g [expr {exp([tcl::mathfunc::max {*}$series])}]] A/um)"
    }
    return $vgs
}

# Find the drain current per micron of width at a given gm/ID
proc ::pamsize::table::current_for_gmid {kit device corner l gmid vds vsb} {
    set table [Find $kit $device $corner]
    if {![string is double -strict $gmid] || !($gmid > 0)} {
        Fail "gm/ID \"$gmid\" must be a positive number of 1/V"
    }
    set gates [dict get $table header vgs]
    set column [Column $table $l $vds $vsb]
    set series [lmap row $column {expr {exp([lindex $row 1] - [lindex $row 0])}}]

    # Search from the weak-inversion peak up into strong inversion
    set peak 0
    set index 0
    foreach value $series {
        if {$value > [lindex $series $peak]} {
            set peak $index
        }
        incr index
    }
    set vgs [Cross $gates $series $peak [expr {[llength $gates] - 1}] $gmid]
    if {$vgs eq ""} {
        Fail "$device $corner: gm/ID $gmid 1/V is outside the table at L $l um, VDS $vds V,\
            VSB $vsb V ([format %.3g [lindex $series end]] to [format %.3g [lindex $series $peak]] 1/V)"
    }
    return [dict get [lookup $kit $device $corner $l $vgs $vds $vsb] id]
}
