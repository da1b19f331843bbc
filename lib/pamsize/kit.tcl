# Kit loading

namespace eval ::pamsize::kit {
    variable folder $::pamsize::sizes::kits_folder
    variable fields {
        title pdk models magicrc spiceinit blocks length_unit sections
        nmos pmos resistor capacitor sizing tables layout gds_fix
    }

    # Keys of a kit's layout entry and what each holds, lengths in um
    variable layout_keys {
        generator       word
        mos             parameters
        resistor        parameters
        capacitor       parameters
        nmos_diffusion  layers
        nmos_contact    layer
        pmos_diffusion  layers
        pmos_contact    layer
        poly_contact    layer
        stripe_grow     lengths
        gate_grow       lengths
        finger_space    length
        resistor_contact layer
        resistor_cut    layer
        resistor_grow   length
        cap_contact     layer
        cap_cover       layers
        metals          layers
        cuts            layers
        cut_size        lengths
        cut_margin      lengths
        pad_size        lengths
        roles           layers
        straps          layers
        ring_bands      lengths
        ring_cuts       lengths
        ring_corner     length
        taps            layers
        groups          lengths
        tracks          lengths
        pass            lengths
        compensation    lengths
        floorplan       lengths
        current         numbers
        current_density numbers
    }
}

# List the kits that have a data file
proc ::pamsize::kit::names {} {
    return [::pamsize::sizes::known_kits]
}

# Source a kit file and check its PDK
proc ::pamsize::kit::load {name} {
    variable folder
    variable fields

    set known [names]
    if {$name ni $known} {
        return -code error -errorcode {PAMSIZE KIT} \
            "no kit \"$name\": there is no kits/$name.tcl, the kits are: [join $known {, }]"
    }

    set file [file join $folder $name.tcl]
    unset -nocomplain ::pamsize::kits::$name
    if {[catch {uplevel #0 [list source $file]} message]} {
        return -code error -errorcode {PAMSIZE KIT} "kit $name: $file cannot be read: $message"
    }
    if {![info exists ::pamsize::kits::$name]} {
        return -code error -errorcode {PAMSIZE KIT} \
            "kit $name: $file does not set ::pamsize::kits::$name"
    }
    set kit [set ::pamsize::kits::$name]
    foreach field $fields {
        if {![dict exists $kit $field]} {
            return -code error -errorcode {PAMSIZE KIT} "kit $name: $file has no $field"
        }
    }

    # Refuse a kit that is not installed
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        return -code error -errorcode {PAMSIZE KIT} "kit $name: PDK_ROOT is not set"
    }
    set pdk [file join $::env(PDK_ROOT) [dict get $kit pdk]]
    if {![file isdirectory $pdk]} {
        return -code error -errorcode {PAMSIZE KIT} \
            "kit $name: the PDK folder [dict get $kit pdk] is missing under PDK_ROOT ($::env(PDK_ROOT))"
    }

    check_layout $name $file [dict get $kit layout]
    check_blocks $name $file [dict get $kit blocks]

    dict set kit name $name
    dict set kit root $::env(PDK_ROOT)
    return $kit
}

# Check the layout entry of a kit: every key present, lengths numeric, layers plain words
proc ::pamsize::kit::check_layout {name file layout} {
    variable layout_keys
    if {[catch {dict size $layout}]} {
        return -code error -errorcode {PAMSIZE KIT} "kit $name: $file: layout is not a list of keys and values"
    }
    dict for {key kind} $layout_keys {
        if {![dict exists $layout $key]} {
            return -code error -errorcode {PAMSIZE KIT} "kit $name: $file: layout has no $key"
        }
        set value [dict get $layout $key]
        switch -- $kind {
            word - layer {
                set ok [regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]
            }
            layers {
                set ok [expr {[llength $value] > 0}]
                foreach item $value {
                    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $item]} {
                        set ok 0
                    }
                }
            }
            length {
                set ok [string is double -strict $value]
                set ok [expr {$ok && $value >= 0}]
            }
            parameters - lengths - numbers {
                set ok [expr {![catch {dict size $value}] && [llength $value] > 0}]
                if {$ok && $kind ne "parameters"} {
                    foreach {item number} $value {
                        if {![string is double -strict $number] || ($kind eq "lengths" && $number < 0)} {
                            return -code error -errorcode {PAMSIZE KIT} \
                                "kit $name: $file: layout $key $item is \"$number\",\
                                not [expr {$kind eq "lengths" ? "a length in um" : "a number"}]"
                        }
                    }
                }
            }
        }
        if {!$ok} {
            return -code error -errorcode {PAMSIZE KIT} \
                "kit $name: $file: layout $key is \"$value\", not [dict get {word {a word} layer {a layer name} layers {a list of layer names} length {a length in um} parameters {a list of names and values} lengths {a list of names and lengths in um} numbers {a list of names and numbers}} $kind]"
        }
    }
}

# Check the blocks entry of a kit: each block names its limits and its configuration
proc ::pamsize::kit::check_blocks {name file blocks} {
    if {[catch {dict size $blocks} count] || $count == 0} {
        return -code error -errorcode {PAMSIZE KIT} "kit $name: $file: blocks is not a list of blocks and their files"
    }
    dict for {block files} $blocks {
        foreach key {limits config} {
            if {[catch {dict exists $files $key} found] || !$found} {
                return -code error -errorcode {PAMSIZE KIT} "kit $name: $file: block $block has no $key file"
            }
        }
    }
}

# Give the limits and configuration files of one block of a kit
proc ::pamsize::kit::block {kit block} {
    set blocks [dict get $kit blocks]
    if {![dict exists $blocks $block]} {
        return -code error -errorcode {PAMSIZE KIT} \
            "kit [dict get $kit name] has no $block, its blocks are: [join [dict keys $blocks] {, }]"
    }
    return [dict get $blocks $block]
}

# Give the full path of a kit file
proc ::pamsize::kit::path {kit field} {
    return [file join [dict get $kit root] [dict get $kit $field]]
}
