# LDO layout

namespace eval ::pamsize::layout {
    variable folder [file dirname [file normalize [info script]]]
}

# Draw the LDO from the sizes file into the current folder
proc ::pamsize::layout::main {} {
    variable folder
    variable device
    global env

    foreach name {PAMSIZE_ROOT PAMSIZE_SIZES} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set root [file normalize $env(PAMSIZE_ROOT)]
    uplevel #0 [list lappend auto_path [file join $root lib]]
    uplevel #0 [list package require pamsize]
    foreach part {draw devices patterns rows rings groups pass compensation floorplan} {
        uplevel #0 [list source [file join $folder $part.tcl]]
    }

    # Read the sizes, the kit's devices and layout data, and the largest load
    set sizes [pamsize::sizes::read $env(PAMSIZE_SIZES)]
    set kit [pamsize::kit::load [dict get $sizes kit]]
    foreach kind {nmos pmos resistor capacitor} {
        dict set device $kind [dict get $kit $kind device]
    }
    set spec [pamsize::spec::read [file join $root specs ldo.tcl]]
    variable load_current [expr {[lindex [dict get $spec iload] 1] * 1e3}]
    set top [dict get $sizes cell]
    puts "pamsize layout: $top on [dict get $kit title] from $env(PAMSIZE_SIZES) in [pwd]"

    # Draw in internal units with background checks off, old results removed first
    drc off
    use_kit $kit
    foreach name [list $top.gds $top.mag] {
        file delete -force $name
    }
    cellname rename (UNNAMED) $top
    ldo_draw $top $sizes

    # Write the cells and the stream
    load $top
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    puts [format "pamsize layout: %s is %.2f x %.2f um" $top [microns [expr {$x2 - $x1}]] [microns [expr {$y2 - $y1}]]]
    writeall force
    gds write $top.gds.part
    file rename -force $top.gds.part $top.gds
    puts "pamsize layout: wrote $top.mag and $top.gds"
}

if {[catch {::pamsize::layout::main} message]} {
    puts stderr "pamsize layout: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
