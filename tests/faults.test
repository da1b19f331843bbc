# Planted fault patch tests

source [file join [file dirname [info script]] helpers.tcl]

set patches [lsort [glob -directory [file join $root tests faults] *.patch]]

test faults-1.1 {each fault named in the SKY130 configuration has its patch} -body {
    set text [read_file [file join $root signoff ldo_sky130.toml]]
    lmap {all path} [regexp -all -inline {patch = "([^"]+)"} $text] {file exists [file join $root $path]}
} -result {1 1 1}

test faults-1.2 {each patch says first that it is a deliberate test bug} -body {
    lmap patch $patches {string match "Deliberate test bug: *" [read_file $patch]}
} -result {1 1 1}

test faults-1.3 {each patch applies to the project as it is} -body {
    set here [pwd]
    cd $root
    try {
        lmap patch $patches {
            expr {[catch {exec patch -p1 --dry-run --force --silent < $patch}] == 0}
        }
    } finally {
        cd $here
    }
} -result {1 1 1}

cleanupTests
