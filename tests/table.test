# Device table tests

source [file join [file dirname [info script]] helpers.tcl]
lappend auto_path [file join $root lib]
package require pamsize

set built [file join $root build]
set grid_lengths {0.5 1}
set grid_vsb {0 1}
set grid_vds {0.05 1}
set grid_vgs {0.0000 0.5000 1.0000 1.5000}

# Give the values of the small test table at one point
#
# Currents and conductances are exponential and the rest linear in every
# axis, so interpolation between grid points must give them exactly.
proc exact {l vsb vds vgs} {
    list [expr {1e-4 * exp(2 * $vgs + 0.5 * $vds - 0.25 * $vsb + $l)}] \
        [expr {1e-4 * exp($vgs)}] [expr {1e-6 * exp($vds)}] \
        [expr {1e-14 * (2 + $l)}] [expr {1e-15 * (1 + $vds)}] \
        [expr {0.6 + 0.2 * $vsb}] [expr {0.1 + 0.5 * $vgs}]
}

# Give the same values per micron of a 10 um device, as the lookup does
proc per_micron {l vsb vds vgs} {
    set point [dict create vgs $vgs]
    foreach name {id gm gds cgg cgd vth vdsat} value [exact $l $vsb $vds $vgs] {
        dict set point $name [expr {$name in {vth vdsat} ? $value : $value / 10.0}]
    }
    return $point
}

# Type out the small test table as pamsize tables writes a real one
proc small_table {} {
    global grid_lengths grid_vsb grid_vds grid_vgs
    set lines [list "# pamsize device table, test grid" "# kit sky130" "# width 10" \
        "# lengths $grid_lengths" "# vsb $grid_vsb" "# vds $grid_vds" "# vgs $grid_vgs" \
        [join {l vsb vds vgs id gm gds cgg cgd vth vdsat} \t]]
    set count 0
    foreach l $grid_lengths {
        foreach vsb $grid_vsb {
            foreach vds $grid_vds {
                foreach vgs $grid_vgs {
                    lappend lines [join [concat $l $vsb $vds $vgs [exact $l $vsb $vds $vgs]] \t]
                    incr count
                }
            }
        }
    }
    lappend lines "# end $count"
    return [join $lines \n]\n
}

# Point the table reader at a scratch folder holding one table text
proc use_table {text {device nmos} {corner tt}} {
    set folder [file join /tmp pamsize-table-[pid]]
    file delete -force $folder
    write_file [file join $folder sky130 tables ${device}_$corner.tsv] $text
    set ::pamsize::table::root $folder
    pamsize::table::forget
    return $folder
}

proc use_built {} {
    set ::pamsize::table::root $::built
}

proc rounded {point} {
    dict map {key value} $point {format %.6g $value}
}

# Small test table
test table-1.1 {a grid point comes back per micron of width} -setup {
    use_table [small_table]
} -body {
    rounded [pamsize::table::lookup sky130 nmos tt 1 1.0 0.05 1]
} -result [rounded [per_micron 1 1 0.05 1.0]]

test table-1.2 {by hand, the current at L 1, VSB 1, VDS 0.05, VGS 1 is 1e-5 exp(2.775) A/um} -setup {
    use_table [small_table]
} -body {
    format %.4g [dict get [pamsize::table::lookup sky130 nmos tt 1 1.0 0.05 1] id]
} -result 0.0001604

test table-1.3 {between grid points the lookup follows the table's functions in VGS, VDS and VSB} -setup {
    use_table [small_table]
} -body {
    rounded [pamsize::table::lookup sky130 nmos tt 0.5 0.8 0.3 0.35]
} -result [rounded [per_micron 0.5 0.35 0.3 0.8]]

test table-1.4 {a length that is not in the table is refused} -setup {
    use_table [small_table]
} -body {
    list [catch {pamsize::table::lookup sky130 nmos tt 0.75 0.8 0.3 0} message] $message
} -result {1 {L 0.75 um is not in the table, the lengths are 0.5, 1 um}}

test table-1.5 {VGS, VDS and VSB outside the table are refused, never clamped} -setup {
    use_table [small_table]
} -body {
    lmap bias {{1.51 0.3 0} {-0.01 0.3 0} {0.8 1.01 0} {0.8 0.04 0} {0.8 0.3 1.01} {0.8 0.3 -0.01}} {
        catch {pamsize::table::lookup sky130 nmos tt 1 {*}$bias} message
        set message
    }
} -result {{VGS 1.51 V is outside the table (0.0000 to 1.5000 V)} {VGS -0.01 V is outside the table (0.0000 to 1.5000 V)} {VDS 1.01 V is outside the table (0.05 to 1 V)} {VDS 0.04 V is outside the table (0.05 to 1 V)} {VSB 1.01 V is outside the table (0 to 1 V)} {VSB -0.01 V is outside the table (0 to 1 V)}}

test table-1.6 {the edges of the table are inside it} -setup {
    use_table [small_table]
} -body {
    list [rounded [pamsize::table::lookup sky130 nmos tt 0.5 0 0.05 0]] \
        [rounded [pamsize::table::lookup sky130 nmos tt 1 1.5 1 1]]
} -result [list [rounded [per_micron 0.5 0 0.05 0]] [rounded [per_micron 1 1 1 1.5]]]

test table-1.7 {a missing table is refused and names make tables} -setup {
    use_table [small_table]
} -body {
    catch {pamsize::table::lookup sky130 pmos tt 1 0.8 0.3 0} message
    set message
} -match glob -result {the table */sky130/tables/pmos_tt.tsv is missing (make tables builds it)}

test table-1.8 {a table cut short is refused as truncated} -setup {
    set lines [split [string trimright [small_table] \n] \n]
    use_table [join [lrange $lines 0 end-4] \n]\n
} -body {
    catch {pamsize::table::lookup sky130 nmos tt 1 0.8 0.3 0} message
    set message
} -match glob -result {*nmos_tt.tsv: truncated, it ends after 29 of 32 points}

test table-1.9 {a table without its end line is refused as truncated} -setup {
    set lines [split [string trimright [small_table] \n] \n]
    use_table [join [lrange $lines 0 end-1] \n]\n
} -body {
    catch {pamsize::table::lookup sky130 nmos tt 1 0.8 0.3 0} message
    set message
} -match glob -result {*nmos_tt.tsv: truncated, the line "# end 32" is missing after the last point}

test table-1.10 {a garbled value is refused with its line} -setup {
    use_table [regsub {\t0\.6\t} [small_table] "\t0.6x\t"]
} -body {
    catch {pamsize::table::lookup sky130 nmos tt 1 0.8 0.3 0} message
    set message
} -match glob -result {*nmos_tt.tsv line 9: "0.6x" is not a number}

test table-1.11 {a line with a missing column is refused} -setup {
    use_table [regsub {\t0\.6\t} [small_table] "\t"]
} -body {
    catch {pamsize::table::lookup sky130 nmos tt 1 0.8 0.3 0} message
    set message
} -match glob -result {*nmos_tt.tsv line 9: expected 11 columns, got 10}

test table-1.12 {a nan is refused} -setup {
    use_table [regsub {\t0\.6\t} [small_table] "\tnan\t"]
} -body {
    catch {pamsize::table::lookup sky130 nmos tt 1 0.8 0.3 0} message
    set message
} -match glob -result {*nmos_tt.tsv line 9: "nan" is not a number}

test table-1.20 {a current that is not positive is refused} -setup {
    set lines [split [small_table] \n]
    set fields [split [lindex $lines 8] \t]
    lset fields 4 0
    lset lines 8 [join $fields \t]
    use_table [join $lines \n]
} -body {
    catch {pamsize::table::lookup sky130 nmos tt 1 0.8 0.3 0} message
    set message
} -match glob -result {*nmos_tt.tsv line 9: id is 0, expected a positive number}

test table-1.22 {a gm of 0 on a device that is off (id under 1e-18 A) is taken as an underflow} -setup {
    set lines [split [small_table] \n]
    set fields [split [lindex $lines 8] \t]
    lset fields 4 5e-19
    lset fields 5 0
    lset lines 8 [join $fields \t]
    use_table [join $lines \n]
} -body {
    catch {pamsize::table::lookup sky130 nmos tt 1 0.8 0.3 0} message
    string match {*is 0, expected*} $message
} -result 0

test table-1.23 {a gm of 0 where id is just over 1e-18 A is refused} -setup {
    set lines [split [small_table] \n]
    set fields [split [lindex $lines 8] \t]
    lset fields 4 2e-18
    lset fields 5 0
    lset lines 8 [join $fields \t]
    use_table [join $lines \n]
} -body {
    catch {pamsize::table::lookup sky130 nmos tt 1 0.8 0.3 0} message
    set message
} -match glob -result {*nmos_tt.tsv line 9: gm is 0, expected a positive number}

test table-1.21 {an infinite value and a value with trailing text are refused} -setup {
    set folder [file join /tmp pamsize-table-[pid]]
} -body {
    lmap value {inf 0.6abc} {
        use_table [regsub {\t0\.6\t} [small_table] "\t$value\t"]
        catch {pamsize::table::lookup sky130 nmos tt 1 0.8 0.3 0} message
        file tail $message
    }
} -result {{nmos_tt.tsv line 9: "inf" is not a number} {nmos_tt.tsv line 9: "0.6abc" is not a number}}

test table-1.13 {two points out of order are refused} -setup {
    set lines [split [small_table] \n]
    set first [lindex $lines 8]
    lset lines 8 [lindex $lines 9]
    lset lines 9 $first
    use_table [join $lines \n]
} -body {
    catch {pamsize::table::lookup sky130 nmos tt 1 0.8 0.3 0} message
    set message
} -match glob -result {*nmos_tt.tsv line 9: the point is at L, VSB, VDS, VGS = 0.5, 0, 0.05, 0.5000, expected 0.5, 0, 0.05, 0.0000}

test table-1.14 {a header without its VDS line is refused} -setup {
    use_table [regsub -line {^# vds .*\n} [small_table] ""]
} -body {
    catch {pamsize::table::lookup sky130 nmos tt 1 0.8 0.3 0} message
    set message
} -match glob -result {*nmos_tt.tsv: the header has no vds line}

test table-1.15 {the kit nokit, a device and a corner name that are not known are refused} -setup {
    use_table [small_table]
} -body {
    lmap arguments {{nokit nmos tt} {sky130 cmos tt} {sky130 nmos ../tt}} {
        catch {pamsize::table::lookup {*}$arguments 1 0.8 0.3 0} message
        set message
    }
} -result {{no kit "nokit": the kits are ihp-sg13g2, sky130} {unknown device "cmos", expected nmos or pmos} {corner "../tt" must be letters, digits and underscores}}

test table-1.16 {VGS for a current is solved on the test table} -setup {
    use_table [small_table]
} -body {
    set current [expr {1e-5 * exp(2 * 0.8 + 0.5 * 0.3 - 0.25 * 0.5 + 1)}]
    format %.6f [pamsize::table::vgs_for_current sky130 nmos tt 1 $current 0.3 0.5]
} -result 0.800000

test table-1.17 {a current above or below the table is refused} -setup {
    use_table [small_table]
} -body {
    lmap current {1e-3 1e-6 -1e-5 abc} {
        catch {pamsize::table::vgs_for_current sky130 nmos tt 1 $current 0.3 0.5} message
        set message
    }
} -result {{nmos tt: 1e-3 A/um is outside the table at L 1 um, VDS 0.3 V, VSB 0.5 V (2.79e-05 to 0.00056 A/um)} {nmos tt: 1e-6 A/um is outside the table at L 1 um, VDS 0.3 V, VSB 0.5 V (2.79e-05 to 0.00056 A/um)} {current "-1e-5" must be a positive number of A/um} {current "abc" must be a positive number of A/um}}

test table-1.18 {the current at a gm/ID is solved on the test table} -setup {
    use_table [small_table]
} -body {
    # at L 0.5, VDS 0.05 and VSB 0, gm/ID = exp(-VGS - 0.525), and ID = 1e-5 exp(1.525) A/um at VGS 0.5
    set current [pamsize::table::current_for_gmid sky130 nmos tt 0.5 [expr {exp(-1.025)}] 0.05 0]
    format %.5g $current
} -result 4.5951e-05

test table-1.19 {a gm/ID above the peak or below the top of the sweep is refused} -setup {
    use_table [small_table]
} -body {
    lmap gmid {3 0.1} {
        catch {pamsize::table::current_for_gmid sky130 nmos tt 0.5 $gmid 0.05 0} message
        set message
    }
} -result {{nmos tt: gm/ID 3 1/V is outside the table at L 0.5 um, VDS 0.05 V, VSB 0 V (0.132 to 0.592 1/V)} {nmos tt: gm/ID 0.1 1/V is outside the table at L 0.5 um, VDS 0.05 V, VSB 0 V (0.132 to 0.592 1/V)}}

# Corners of the limits files
test table-2.1 {the corners are read from the limits with their temperatures} -body {
    lmap kit {sky130 ihp-sg13g2} {
        lmap corner [pamsize::table::corners [pamsize::kit::load $kit]] {
            list [dict get $corner name] [dict get $corner process] [dict get $corner temp]
        }
    }
} -result [lrepeat 2 {{tt tt 27} {ss_hot ss 125} {ff_cold ff -40} {sf_cold sf -40} {fs_hot fs 125}}]

test table-2.2 {a garbled corner line, a corner without a temperature and a missing file are refused} -setup {
    set folder [file join /tmp pamsize-limits-[pid]]
    file mkdir $folder
    set text [read_file [file join $root signoff ldo_sky130.limits.toml]]
    write_file [file join $folder garbled.toml] [regsub {temp = 125} $text {temp 125}]
    write_file [file join $folder cold.toml] [regsub {\ntemp = 27} $text ""]
    write_file [file join $folder word.toml] [regsub {temp = 27} $text {temp = warm}]
} -body {
    lmap name {garbled cold word none} {
        catch {pamsize::limits::corners [file join $folder $name.toml]} message
        file tail $message
    }
} -cleanup {
    file delete -force $folder
} -match glob -result {{garbled.toml line 15: cannot read the corner line "temp 125"} {cold.toml line 5: the corner has no temp} {word.toml line 9: temp: expected a number, a quoted word or an inline table, got "warm"} {none.toml": no such file or directory}}

test table-2.3 {a file without corners is refused} -setup {
    set file [file join /tmp pamsize-limits-[pid].toml]
    write_file $file "kind = \"analog\"\n\[\[spec\]\]\nname = \"vout\"\n"
} -body {
    catch {pamsize::limits::corners $file} message
    file tail $message
} -cleanup {
    file delete $file
} -match glob -result {pamsize-limits-*.toml: no \[\[corner\]\] table}

# Command line
test table-3.1 {tables refuses the kit nokit and a corner that the limits do not hold} -setup {
    set folder [scratch]
} -body {
    list [pamsize $folder tables nokit] [pamsize $folder tables sky130 --corner hot] \
        [file exists [file join $folder build]]
} -cleanup {
    file delete -force $folder
} -result {{1 {pamsize: no kit "nokit": there is no kits/nokit.tcl, the kits are: ihp-sg13g2, sky130}} {1 {pamsize: no corner "hot" in signoff/ldo_sky130.limits.toml or signoff/pump_sky130.limits.toml}} 0}

test table-3.2 {tables fails and writes no table when ngspice is not found} -setup {
    set folder [scratch]
    set saved $env(PATH)
    set tools [file join $folder tools]
    file mkdir $tools
    file link -symbolic [file join $tools tclsh] [info nameofexecutable]
    file link -symbolic [file join $tools env] [auto_execok env]
    set env(PATH) $tools
} -body {
    lassign [pamsize $folder tables ihp-sg13g2 --corner tt] code message
    list $code [string match "*ngspice failed on*" $message] \
        [glob -nocomplain -directory [file join $folder build ihp-sg13g2 tables] *.tsv]
} -cleanup {
    set env(PATH) $saved
    file delete -force $folder
} -result {1 1 {}}

test table-3.3 {a sweep output with a missing point is refused} -setup {
    set folder [file join /tmp pamsize-sweep-[pid]]
    file mkdir $folder
    set kit [pamsize::kit::load ihp-sg13g2]
    write_file [file join $folder nmos.txt] " v-sweep v(drain)\n 0 0.05 0\n"
} -body {
    catch {pamsize::table::Sweep [file join $folder nmos.txt] $kit} message
    file tail $message
} -cleanup {
    file delete -force $folder
} -result {nmos.txt line 2: expected 39 columns, got 3}

# Built tables against ngspice and hand calculations

# Bias points L, VGS, VDS, VSB: on the grid, between grid points in VGS,
# and between grid points in every axis. The shortest length stands for the
# pass device in triode. The first point between grid points in every axis
# was chosen on a coarser grid (VDS 0.5 and 1.0, VSB 0.4 and 0.9), the
# second is halfway on the grid of today.
set on_grid {{1 1.2 1.0 0} {1 1.2 1.0 0.4} {1 1.6 1.0 1.4} {shortest 2.0 0.15 0}}
set off_grid_vgs {{1 1.2125 1.0 0.4}}
set off_grid_all {{2 1.5125 0.75 0.65}}
set halfway {{2 1.5125 0.7 0.525}}
set all_biases [concat $on_grid $off_grid_vgs $off_grid_all $halfway]
set direct_cache [dict create]

# Run one operating point of each device at every bias point, a deck per corner, side by side
#
# The runs are made once for each kit and width, and give a dict from corner
# and bias point to the four values.
proc direct_points {kit width} {
    global direct_cache
    set key [list $kit $width]
    if {[dict exists $direct_cache $key]} {
        return [dict get $direct_cache $key]
    }
    set kit_data [pamsize::kit::load $kit]
    set shortest [lindex [dict get $kit_data tables lengths] 0]
    set biases [string map [list shortest $shortest] $::all_biases]
    set unit [dict get $kit_data length_unit]
    set names [dict get $kit_data tables opvars]
    set runs {}
    foreach corner [pamsize::table::corners $kit_data] {
        set name [dict get $corner name]
        set folder [file join /tmp pamsize-direct-[pid] $kit $name]
        file delete -force $folder
        file mkdir $folder
        if {[dict get $kit_data spiceinit] ne ""} {
            file copy [pamsize::kit::path $kit_data spiceinit] [file join $folder .spiceinit]
        }
        set section [dict get $kit_data sections [dict get $corner process]]
        set lines [list "* direct operating points" \
            ".lib [pamsize::kit::path $kit_data models] $section" ".temp [dict get $corner temp]"]
        set probes {}
        set index 0
        foreach bias $biases {
            lassign $bias l vgs vds vsb
            incr index
            foreach {device sign} {nmos 1 pmos -1} {
                set instance x$device$index
                lappend lines "$instance d$instance g$instance 0 b$instance\
                    [dict get $kit_data $device device] w=$width$unit l=$l$unit" \
                    "vd$instance d$instance 0 [expr {$sign * $vds}]" \
                    "vg$instance g$instance 0 [expr {$sign * $vgs}]" \
                    "vb$instance b$instance 0 [expr {-$sign * $vsb}]"
                set path [format [dict get $kit_data $device probe] $instance]
                lappend probes "@$path\[[dict get $names id]\]" "@$path\[[dict get $names gm]\]"
            }
        }
        lappend lines ".control" "set num_threads=1" "op" "print [join $probes]" "quit" ".endc" ".end"
        write_file [file join $folder op.sp] [join $lines \n]\n
        set here [pwd]
        cd $folder
        set channel [open |[list env PDK=[dict get $kit_data pdk] OMP_NUM_THREADS=1 ngspice -b op.sp 2>@1] r]
        cd $here
        lappend runs $name $channel
    }

    # Collect each run's printed id and gm, four values a bias point
    set result {}
    foreach {name channel} $runs {
        set text [read $channel]
        close $channel
        set values [lmap {all value} [regexp -all -inline -line {^@\S+ = (\S+)$} $text] {set value}]
        set wanted [expr {4 * [llength $biases]}]
        if {[llength $values] != $wanted} {
            error "$kit $name: the direct operating points printed [llength $values] of $wanted values:\n$text"
        }
        foreach bias $biases {nmos_id nmos_gm pmos_id pmos_gm} $values {
            dict set result $name $bias [lmap value [list $nmos_id $nmos_gm $pmos_id $pmos_gm] {
                expr {abs($value) / double($width)}
            }]
        }
    }
    file delete -force [file join /tmp pamsize-direct-[pid]]
    dict set direct_cache $key $result
    return $result
}

# Compare table and direct values, giving those more than 1% apart
proc far_apart {kit biases {width 10}} {
    use_built
    set shortest [lindex [dict get [pamsize::kit::load $kit] tables lengths] 0]
    set biases [string map [list shortest $shortest] $biases]
    set far {}
    set direct [direct_points $kit $width]
    foreach corner [dict keys $direct] {
        foreach bias $biases {
            lassign [dict get $direct $corner $bias] nmos_id nmos_gm pmos_id pmos_gm
            lassign $bias l vgs vds vsb
            foreach device {nmos pmos} {
                set point [pamsize::table::lookup $kit $device $corner $l $vgs $vds $vsb]
                foreach name {id gm} {
                    set simulated [set ${device}_$name]
                    set ratio [expr {[dict get $point $name] / $simulated}]
                    if {abs($ratio - 1) > 0.01} {
                        lappend far "$device $corner at $bias: $name table [format %.4g [dict get $point $name]],\
                            direct [format %.4g $simulated]"
                    }
                }
            }
        }
    }
    return $far
}

test table-4.1 {sky130 tables at grid points match a direct operating point of the 10 um device within 1%} -body {
    far_apart sky130 $on_grid
} -result {}

test table-4.2 {ihp-sg13g2 tables at grid points match a direct operating point of the 10 um device within 1%} -body {
    far_apart ihp-sg13g2 $on_grid
} -result {}

test table-4.3 {sky130 tables between grid points in VGS match a direct operating point within 1%} -body {
    far_apart sky130 $off_grid_vgs
} -result {}

test table-4.4 {ihp-sg13g2 tables between grid points in VGS match a direct operating point within 1%} -body {
    far_apart ihp-sg13g2 $off_grid_vgs
} -result {}

test table-4.10 {sky130 tables between grid points in every axis match a direct operating point within 1%} -body {
    far_apart sky130 $off_grid_all
} -result {}

test table-4.11 {ihp-sg13g2 tables between grid points in every axis match a direct operating point within 1%} -body {
    far_apart ihp-sg13g2 $off_grid_all
} -result {}

test table-4.12 {sky130 tables halfway between grid points in every axis match a direct operating point within 1%} -body {
    far_apart sky130 $halfway
} -result {}

test table-4.13 {ihp-sg13g2 tables halfway between grid points in every axis match a direct operating point within 1%} -body {
    far_apart ihp-sg13g2 $halfway
} -result {}

# Square law in strong inversion: gm/ID = 2 / (VGS - VTH) from the table's own threshold
test table-4.5 {gm/ID at 0.4 V over the threshold is within 30% of the square law in every table} -setup {
    use_built
} -body {
    set far {}
    foreach kit {sky130 ihp-sg13g2} {
        foreach corner [pamsize::table::corners [pamsize::kit::load $kit]] {
            set name [dict get $corner name]
            foreach device {nmos pmos} {
                set vth [dict get [pamsize::table::lookup $kit $device $name 2 1.0 1.8 0] vth]
                set vgs [expr {$vth + 0.4}]
                set point [pamsize::table::lookup $kit $device $name 2 $vgs 1.8 0]
                set hand [expr {2 / ($vgs - [dict get $point vth])}]
                set table [expr {[dict get $point gm] / [dict get $point id]}]
                if {abs($table / $hand - 1) > 0.3} {
                    lappend far "$kit $device $name: table [format %.2f $table], square law [format %.2f $hand]"
                }
            }
        }
    }
    set far
} -result {}

test table-4.6 {a source 1.4 V above the body raises the NMOS threshold and lowers its current} -setup {
    use_built
} -body {
    lmap kit {sky130 ihp-sg13g2} {
        set low [pamsize::table::lookup $kit nmos tt 1 1.6 1.0 0]
        set high [pamsize::table::lookup $kit nmos tt 1 1.6 1.0 1.4]
        list [expr {[dict get $high vth] - [dict get $low vth] > 0.2}] \
            [expr {[dict get $high id] < 0.8 * [dict get $low id]}]
    }
} -result {{1 1} {1 1}}

test table-4.7 {the PMOS table holds positive currents, thresholds and capacitances} -setup {
    use_built
} -body {
    lmap kit {sky130 ihp-sg13g2} {
        set shortest [lindex [dict get [pamsize::kit::load $kit] tables lengths] 0]
        set point [pamsize::table::lookup $kit pmos tt $shortest 2.0 0.15 0]
        list [expr {[dict get $point id] > 0}] [expr {[dict get $point vth] > 0.3}] \
            [expr {[dict get $point cgd] > 0}] [expr {[dict get $point cgg] > [dict get $point cgd]}]
    }
} -result {{1 1 1 1} {1 1 1 1}}

# Gate capacitances against the gate current of an AC run at 1 MHz
#
# One copy of each device is driven at its gate, for cgg, and one at its
# drain, for cgd. The triode point gives cgd its largest intrinsic part, so a
# sign error in the overlap sum shows there.
proc capacitances {kit bias} {
    set kit_data [pamsize::kit::load $kit]
    set unit [dict get $kit_data length_unit]
    set corner [lindex [pamsize::table::corners $kit_data] 0]
    set folder [file join /tmp pamsize-ac-[pid]]
    file delete -force $folder
    file mkdir $folder
    if {[dict get $kit_data spiceinit] ne ""} {
        file copy [pamsize::kit::path $kit_data spiceinit] [file join $folder .spiceinit]
    }
    lassign $bias l vgs vds vsb
    set lines [list "* gate capacitance" \
        ".lib [pamsize::kit::path $kit_data models] [dict get $kit_data sections [dict get $corner process]]" \
        ".temp [dict get $corner temp]"]
    set prints {}
    foreach {device sign} {nmos 1 pmos -1} {
        foreach drive {gate drain} {
            set name $device$drive
            set gate_ac [expr {$drive eq "gate" ? "ac 1" : ""}]
            set drain_ac [expr {$drive eq "drain" ? "ac 1" : ""}]
            lappend lines "x$name d$name g$name 0 b$name [dict get $kit_data $device device] w=10$unit l=$l$unit" \
                "vd$name d$name 0 dc [expr {$sign * $vds}] $drain_ac" \
                "vg$name g$name 0 dc [expr {$sign * $vgs}] $gate_ac" \
                "vb$name b$name 0 [expr {-$sign * $vsb}]"
            lappend prints "abs(imag(i(vg$name)))/(2*pi*1e6)"
        }
    }
    lappend lines ".control" "set num_threads=1" "ac lin 1 1e6 1e6" "print [join $prints]" "quit" ".endc" ".end"
    write_file [file join $folder ac.sp] [join $lines \n]\n
    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=[dict get $kit_data pdk] OMP_NUM_THREADS=1 ngspice -b ac.sp 2>@1} text]
    cd $here
    file delete -force $folder
    set values [lmap {all value} [regexp -all -inline -line {^abs\S+ = (\S+)$} $text] {set value}]
    if {$status != 0 || [llength $values] != 4} {
        error "$kit: the AC run printed [llength $values] of 4 values:\n$text"
    }

    # Compare per micron, naming those more than 3% apart
    use_built
    set far {}
    foreach {device drive} {nmos gate nmos drain pmos gate pmos drain} simulated $values {
        set name [expr {$drive eq "gate" ? "cgg" : "cgd"}]
        set table [dict get [pamsize::table::lookup $kit $device [dict get $corner name] $l $vgs $vds $vsb] $name]
        set simulated [expr {$simulated / 10.0}]
        if {abs($table / $simulated - 1) > 0.03} {
            lappend far "$device $name: table [format %.4g $table], AC [format %.4g $simulated] F/um"
        }
    }
    return $far
}

test table-4.14 {sky130 cgg and cgd match the gate current of an AC run within 3%, in saturation and in triode} -body {
    concat [capacitances sky130 {1 1.2 1.0 0}] [capacitances sky130 {0.5 2.0 0.15 0}]
} -result {}

test table-4.15 {ihp-sg13g2 cgg and cgd match the gate current of an AC run within 3%, in saturation and in triode} -body {
    concat [capacitances ihp-sg13g2 {1 1.2 1.0 0}] [capacitances ihp-sg13g2 {0.45 2.0 0.15 0}]
} -result {}

# Saturation voltage against the long-channel hand figure (VGS - VTH) / n, n from 1 to 1.8
test table-4.16 {vdsat at 0.4 V over the threshold at 4 um lies between 0.55 and 1.1 times the overdrive} -setup {
    use_built
} -body {
    set far {}
    foreach kit {sky130 ihp-sg13g2} {
        foreach corner [pamsize::table::corners [pamsize::kit::load $kit]] {
            set name [dict get $corner name]
            foreach device {nmos pmos} {
                set vth [dict get [pamsize::table::lookup $kit $device $name 4 1.0 1.8 0] vth]
                set point [pamsize::table::lookup $kit $device $name 4 [expr {$vth + 0.4}] 1.8 0]
                set ratio [expr {[dict get $point vdsat] / ([dict get $point vgs] - [dict get $point vth])}]
                if {$ratio < 0.55 || $ratio > 1.1} {
                    lappend far "$kit $device $name: vdsat [format %.3f [dict get $point vdsat]] V,\
                        [format %.2f $ratio] of the overdrive"
                }
            }
        }
    }
    set far
} -result {}

# Per-micron values taken to a wider device
#
# The SKY130 models are binned by width, so a 20 um device can leave the bin
# of the 10 um table device.
test table-4.8 {sky130 per-micron values hold for a 20 um device within 1%} -body {
    far_apart sky130 [lrange $on_grid 1 1] 20
} -result {}

test table-4.9 {ihp-sg13g2 per-micron values hold for a 20 um device within 1%} -body {
    far_apart ihp-sg13g2 [lrange $on_grid 1 1] 20
} -result {}

cleanupTests
