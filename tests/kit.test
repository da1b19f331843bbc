# Kit loading tests

source [file join [file dirname [info script]] helpers.tcl]
lappend auto_path [file join $root lib]
package require pamsize

test kit-1.1 {the kit list holds both kits and not nokit} -body {
    set names [pamsize::kit::names]
    list [expr {"sky130" in $names}] [expr {"ihp-sg13g2" in $names}] [expr {"nokit" in $names}]
} -result {1 1 0}

test kit-1.2 {sky130 loads with its devices} -body {
    set kit [pamsize::kit::load sky130]
    list [dict get $kit title] [dict get $kit nmos device] [dict get $kit pmos device] \
        [dict get $kit resistor device] [dict get $kit capacitor device]
} -result {SKY130 sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5 sky130_fd_pr__res_xhigh_po_0p35 sky130_fd_pr__cap_mim_m3_1}

test kit-1.3 {the sky130 model library and Magic rc file exist under PDK_ROOT} -body {
    set kit [pamsize::kit::load sky130]
    list [file isfile [pamsize::kit::path $kit models]] [file isfile [pamsize::kit::path $kit magicrc]]
} -result {1 1}

test kit-1.4 {the sky130 minimums pass the kit's DRC as the Magic generators draw them} -body {
    set kit [pamsize::kit::load sky130]
    lmap kind {nmos pmos resistor capacitor} {
        list [dict get $kit $kind min_w] [dict get $kit $kind min_l]
    }
} -result {{0.42 0.5} {0.42 0.5} {0.35 0.51} {2 2}}

test kit-1.7 {ihp-sg13g2 loads with its devices, model library, .spiceinit and Magic rc file} -body {
    set kit [pamsize::kit::load ihp-sg13g2]
    list [dict get $kit nmos device] [dict get $kit pmos device] [dict get $kit resistor device] \
        [dict get $kit capacitor device] [file isfile [pamsize::kit::path $kit models]] \
        [file isfile [pamsize::kit::path $kit spiceinit]] [file isfile [pamsize::kit::path $kit magicrc]]
} -result {sg13_hv_nmos sg13_hv_pmos rhigh cap_cmim 1 1 1}

test kit-1.5 {nokit is refused by the loader} -body {
    catch {pamsize::kit::load nokit} message
    set message
} -result {no kit "nokit": there is no kits/nokit.tcl, the kits are: ihp-sg13g2, sky130}

test kit-1.6 {a path in a kit name is refused} -body {
    catch {pamsize::kit::load ../kits/sky130} message
    set message
} -match glob -result {no kit "../kits/sky130": *}

# Refusals through the command line
test kit-2.1 {the kit nokit on the command line is refused} -setup {
    set folder [scratch]
    write_file [file join $folder ldo.sizes] [small_sizes]
} -body {
    list {*}[pamsize $folder netlist ldo nokit --sizes ldo.sizes] [file exists [file join $folder build]]
} -cleanup {
    file delete -force $folder
} -result {1 {pamsize: no kit "nokit": there is no kits/nokit.tcl, the kits are: ihp-sg13g2, sky130} 0}

test kit-2.2 {a kit whose PDK folder is missing is refused} -setup {
    set folder [scratch]
    write_file [file join $folder ldo.sizes] [small_sizes]
    file mkdir [file join $folder empty_pdk]
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $folder empty_pdk]
} -body {
    list {*}[pamsize $folder netlist ldo sky130 --sizes ldo.sizes] [file exists [file join $folder build]]
} -cleanup {
    set env(PDK_ROOT) $saved
    file delete -force $folder
} -match glob -result {1 {pamsize: kit sky130: the PDK folder sky130A is missing under PDK_ROOT (*/empty_pdk)} 0}

test kit-2.3 {an unset PDK_ROOT is refused} -setup {
    set folder [scratch]
    write_file [file join $folder ldo.sizes] [small_sizes]
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    list {*}[pamsize $folder netlist ldo sky130 --sizes ldo.sizes] [file exists [file join $folder build]]
} -cleanup {
    set env(PDK_ROOT) $saved
    file delete -force $folder
} -result {1 {pamsize: kit sky130: PDK_ROOT is not set} 0}

test kit-2.4 {a kit file without a device entry is refused} -setup {
    set folder [scratch]
    write_file [file join $folder ldo.sizes] [small_sizes]
    set file [file join $folder kits sky130.tcl]
    write_file $file [regsub {\n        capacitor   \{[^\n]*\n[^\n]*\}\}\n} [read_file $file] "\n"]
} -body {
    list {*}[pamsize $folder netlist ldo sky130 --sizes ldo.sizes] [file exists [file join $folder build]]
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {pamsize: kit sky130: */kits/sky130.tcl has no capacitor} 0}

# Layout entry of each kit
foreach {kit_name number} {sky130 1 ihp-sg13g2 2} {
    test kit-3.$number.1 "the $kit_name layout entry holds every key the layout scripts read" -body {
        set layout [dict get [pamsize::kit::load $kit_name] layout]
        lmap key [dict keys $pamsize::kit::layout_keys] {
            if {[dict exists $layout $key]} continue
            set key
        }
    } -result {}

    test kit-3.$number.2 "a copy of the $kit_name kit file without the layout key cut_margin is refused, naming the key" -setup {
        set folder [scratch]
        write_file [file join $folder ldo.sizes] [small_sizes]
        set file [file join $folder kits $kit_name.tcl]
        write_file $file [regsub {\n            cut_margin  \{[^\n]*\}\n} [read_file $file] "\n"]
    } -body {
        list {*}[pamsize $folder netlist ldo $kit_name --sizes ldo.sizes] [file exists [file join $folder build]]
    } -cleanup {
        file delete -force $folder
    } -match glob -result "1 {pamsize: kit $kit_name: */kits/$kit_name.tcl: layout has no cut_margin} 0"

    test kit-3.$number.3 "a copy of the $kit_name kit file with a ring band width that is not a number is refused, naming the key" -setup {
        set folder [scratch]
        write_file [file join $folder ldo.sizes] [small_sizes]
        set file [file join $folder kits $kit_name.tcl]
        write_file $file [string map [list "tap 0.41 " "tap 0.4l "] [read_file $file]]
    } -body {
        list {*}[pamsize $folder netlist ldo $kit_name --sizes ldo.sizes] [file exists [file join $folder build]]
    } -cleanup {
        file delete -force $folder
    } -match glob -result "1 {pamsize: kit $kit_name: */kits/$kit_name.tcl: layout ring_bands tap is \"0.4l\", not a length in um} 0"

    test kit-3.$number.4 "a copy of the $kit_name kit file with a lone finger spacing that is not a number is refused, naming the key" -setup {
        set folder [scratch]
        write_file [file join $folder ldo.sizes] [small_sizes]
        set file [file join $folder kits $kit_name.tcl]
        write_file $file [regsub {finger_space [0-9.]+} [read_file $file] {finger_space wide}]
    } -body {
        list {*}[pamsize $folder netlist ldo $kit_name --sizes ldo.sizes] [file exists [file join $folder build]]
    } -cleanup {
        file delete -force $folder
    } -match glob -result "1 {pamsize: kit $kit_name: */kits/$kit_name.tcl: layout finger_space is \"wide\", not a length in um} 0"
}

test kit-3.3 {the layout command refuses the kit nokit} -setup {
    set folder [scratch]
} -body {
    list {*}[pamsize $folder layout ldo nokit] [file exists [file join $folder build]]
} -cleanup {
    file delete -force $folder
} -result {1 {pamsize: no kit "nokit": there is no kits/nokit.tcl, the kits are: ihp-sg13g2, sky130} 0}

cleanupTests
