# Layout helper probe, run inside Magic

# Load the project's layout helpers for the kit named in the environment
lappend auto_path [file join $env(PAMSIZE_ROOT) lib]
package require pamsize
foreach part {draw devices} {
    source [file join $env(PAMSIZE_ROOT) lib pamsize layout $part.tcl]
}
set kit [pamsize::kit::load $env(PAMSIZE_KIT)]
foreach kind {nmos pmos resistor capacitor} {
    dict set ::pamsize::layout::device $kind [dict get $kit $kind device]
}
cellname rename (UNNAMED) probe

proc report {args} {
    puts "probe: [join $args { }]"
}

# Draw a 1 um square through the conversion helper and read its size back in um
proc unit_box {} {
    namespace eval ::pamsize::layout {
        set side [internal 1.0]
        rect [layer pin] 0 0 $side $side
    }
    units microns
    box values -5 -5 5 5
    select area [::pamsize::layout::layer pin]
    lassign [select bbox] x1 y1 x2 y2
    units internal
    select clear
    set size [list [format %.3f [expr {$x2 - $x1}]] [format %.3f [expr {$y2 - $y1}]]]
    report box [lindex $size 0] [lindex $size 1]
}

# Generate each device as the layout does and list the tap layers in its cell
proc rings {} {
    set taps {}
    foreach {name layer} [::pamsize::layout::rule taps] {
        lappend taps $layer
    }
    set cells [list \
        nmos [::pamsize::layout::mos nmos 5 2 2 0] \
        pmos [::pamsize::layout::mos pmos 10 [dict get $::kit pmos min_l] 4 1] \
        resistor [::pamsize::layout::resistor 4] \
        capacitor [::pamsize::layout::capacitor 10 10]]
    foreach {kind info} $cells {
        set cell [dict get $info cell]
        set found {}
        foreach layer $taps {
            if {[llength [::pamsize::layout::layer_rects $cell $layer]] > 0} {
                lappend found $layer
            }
        }
        set generator [lindex [cellname property $cell gencell] 0]
        report ring $kind $generator [expr {[llength $found] ? $found : "none"}]
    }

    # Show that a ring drawn by the generator would be seen
    set cell [::pamsize::layout::generate nmos {*}[dict merge [::pamsize::layout::rule mos] \
        {w 5 l 2 nf 1 m 1 botc 0 guard 1}]]
    set found 0
    foreach layer $taps {
        incr found [llength [::pamsize::layout::layer_rects $cell $layer]]
    }
    report guarded nmos [expr {$found > 0}]
}

if {[catch {
    ::pamsize::layout::use_kit $kit
    foreach step $env(PAMSIZE_PROBE) {
        $step
    }
} message]} {
    puts "probe failed: $message"
    exit 1
}
quit -noprompt
