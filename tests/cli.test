# Command line tests

source [file join [file dirname [info script]] helpers.tcl]

test cli-1.1 {help lists the commands, blocks and kits} -setup {
    set folder [scratch]
} -body {
    lassign [pamsize $folder help] code output
    list $code [regexp {\n  netlist BLOCK KIT} $output] [regexp {\n  help\n} $output] \
        [regexp {\nblocks: ldo, pump\n} $output] [regexp {\nkits: ihp-sg13g2, sky130$} $output]
} -cleanup {
    file delete -force $folder
} -result {0 1 1 1 1}

test cli-1.2 {no command exits with 1 and the usage} -setup {
    set folder [scratch]
} -body {
    pamsize $folder
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {pamsize: no command given*usage: pamsize COMMAND ARGUMENTS*}}

test cli-1.3 {an unknown command is refused} -setup {
    set folder [scratch]
} -body {
    pamsize $folder draw ldo sky130
} -cleanup {
    file delete -force $folder
} -result {1 {pamsize: unknown command "draw", expected netlist, layout, tables, corners, size, check-predict, check-newton or help (see pamsize help)}}

test cli-1.9 {the layout command refuses a kit without sizes, leaving build/ untouched} -setup {
    set folder [scratch]
} -body {
    list {*}[pamsize $folder layout ldo sky130] [file exists [file join $folder build sky130 pamsize_ldo.gds]]
} -cleanup {
    file delete -force $folder
} -result {1 {pamsize: build/sky130/ldo.sizes is missing, run pamsize size ldo sky130 first} 0}

test cli-1.4 {an unknown block is refused before anything is read} -setup {
    set folder [scratch]
} -body {
    list {*}[pamsize $folder netlist mixer sky130] [file exists [file join $folder build]]
} -cleanup {
    file delete -force $folder
} -result {1 {pamsize: unknown block "mixer", expected one of: ldo, pump} 0}

test cli-1.10 {a kit without the block is refused, and the pump has no layout yet, each leaving build/ untouched} -setup {
    set folder [scratch]
} -body {
    list [pamsize $folder netlist pump ihp-sg13g2] [pamsize $folder size pump ihp-sg13g2] \
        [pamsize $folder layout pump sky130] [file exists [file join $folder build]]
} -cleanup {
    file delete -force $folder
} -result {{1 {pamsize: kit ihp-sg13g2 has no pump, its blocks are: ldo}} {1 {pamsize: kit ihp-sg13g2 has no pump, its blocks are: ldo}} {1 {pamsize: the pump has no layout in this release}} 0}

test cli-1.5 {a missing kit argument is refused} -setup {
    set folder [scratch]
} -body {
    pamsize $folder netlist ldo
} -cleanup {
    file delete -force $folder
} -result {1 {pamsize: usage: pamsize netlist BLOCK KIT ?--sizes FILE? ?--out FILE?}}

test cli-1.6 {an unknown option is refused} -setup {
    set folder [scratch]
} -body {
    pamsize $folder netlist ldo sky130 --size ldo.sizes
} -cleanup {
    file delete -force $folder
} -result {1 {pamsize: unknown option --size, expected one of: --sizes, --out}}

test cli-1.7 {an option without a value is refused} -setup {
    set folder [scratch]
} -body {
    pamsize $folder netlist ldo sky130 --out
} -cleanup {
    file delete -force $folder
} -result {1 {pamsize: option --out needs a value}}

test cli-1.8 {help takes no arguments} -setup {
    set folder [scratch]
} -body {
    lindex [pamsize $folder help netlist] 0
} -cleanup {
    file delete -force $folder
} -result 1

cleanupTests
