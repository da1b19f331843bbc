# Kit loading

namespace eval ::pamsize::kit {
    variable folder $::pamsize::sizes::kits_folder
    variable fields {
        title pdk models magicrc spiceinit limits config length_unit sections
        nmos pmos resistor capacitor sizing tables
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
    uplevel #0 [list source $file]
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

    dict set kit name $name
    dict set kit root $::env(PDK_ROOT)
    return $kit
}

# Give the full path of a kit file
proc ::pamsize::kit::path {kit field} {
    return [file join [dict get $kit root] [dict get $kit $field]]
}
