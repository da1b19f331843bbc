# Command line

namespace eval ::pamsize::cli {
    variable blocks {ldo}
}

proc ::pamsize::cli::Fail {message} {
    return -code error -errorcode {PAMSIZE USAGE} $message
}

proc ::pamsize::cli::usage {} {
    variable blocks
    return [string cat \
        "usage: pamsize COMMAND ARGUMENTS\n" \
        "\n" \
        "commands:\n" \
        "  netlist BLOCK KIT ?--sizes FILE? ?--out FILE?\n" \
        "      Write the SPICE netlist of BLOCK from its sizes file.\n" \
        "      The sizes default to build/KIT/BLOCK.sizes and the netlist\n" \
        "      to build/KIT/CELL.spice, where CELL comes from the sizes.\n" \
        "  tables KIT ?--corner NAME?\n" \
        "      Sweep the kit's NMOS and PMOS in ngspice and write their gm/ID\n" \
        "      tables to build/KIT/tables, for every corner of the kit's limits\n" \
        "      or for one.\n" \
        "  corners KIT\n" \
        "      Print the names of the corners in the kit's limits.\n" \
        "  help\n" \
        "      Print this text.\n" \
        "\n" \
        "blocks: [join $blocks {, }]\n" \
        "kits: [join [::pamsize::kit::names] {, }]\n"]
}

# Run one command line and give the exit code
proc ::pamsize::cli::main {arguments} {
    set code [catch {dispatch $arguments} message options]
    if {$code == 0} {
        return 0
    }
    if {[lindex [dict get $options -errorcode] 0] eq "PAMSIZE"} {
        puts stderr "pamsize: $message"
    } else {
        puts stderr "pamsize: internal error: [dict get $options -errorinfo]"
    }
    return 1
}

proc ::pamsize::cli::dispatch {arguments} {
    set arguments [lassign $arguments command]
    switch -- $command {
        help {
            if {[llength $arguments] > 0} {
                Fail "help takes no arguments"
            }
            puts -nonewline [usage]
        }
        netlist {
            netlist {*}$arguments
        }
        tables {
            tables {*}$arguments
        }
        corners {
            corners {*}$arguments
        }
        "" {
            Fail "no command given\n[string trimright [usage]]"
        }
        default {
            Fail "unknown command \"$command\", expected netlist, tables, corners or help (see pamsize help)"
        }
    }
}

# Split options from positional arguments
proc ::pamsize::cli::options {arguments allowed} {
    set positional {}
    set options [dict create]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {[string match --* $word]} {
            if {$word ni $allowed} {
                Fail "unknown option $word, expected one of: [join $allowed {, }]"
            }
            if {[llength $arguments] == 0} {
                Fail "option $word needs a value"
            }
            set arguments [lassign $arguments value]
            dict set options $word $value
        } else {
            lappend positional $word
        }
    }
    return [list $positional $options]
}

proc ::pamsize::cli::netlist {args} {
    variable blocks
    lassign [options $args {--sizes --out}] positional options
    if {[llength $positional] != 2} {
        Fail "usage: pamsize netlist BLOCK KIT ?--sizes FILE? ?--out FILE?"
    }
    lassign $positional block kit
    if {$block ni $blocks} {
        Fail "unknown block \"$block\", expected one of: [join $blocks {, }]"
    }

    # Read and check every input before anything is written
    set kit_data [::pamsize::kit::load $kit]
    set sizes_file [file join build $kit $block.sizes]
    if {[dict exists $options --sizes]} {
        set sizes_file [dict get $options --sizes]
    }
    set sizes [::pamsize::sizes::read $sizes_file $kit]
    ::pamsize::netlist::check_minimums $sizes $kit_data $sizes_file
    set text [::pamsize::netlist::ldo $sizes $kit_data $sizes_file]

    set out [file join build $kit [dict get $sizes cell].spice]
    if {[dict exists $options --out]} {
        set out [dict get $options --out]
    }
    ::pamsize::netlist::write $out $text
    set count [llength [regexp -all -inline -line {^X} $text]]
    puts "pamsize: wrote $out, $count instances, from $sizes_file"
}

proc ::pamsize::cli::tables {args} {
    lassign [options $args {--corner}] positional options
    if {[llength $positional] != 1} {
        Fail "usage: pamsize tables KIT ?--corner NAME?"
    }
    set kit_data [::pamsize::kit::load [lindex $positional 0]]
    set corners [::pamsize::table::corners $kit_data]
    if {[dict exists $options --corner]} {
        set wanted [dict get $options --corner]
        set corners [lmap corner $corners {
            if {[dict get $corner name] ne $wanted} continue
            set corner
        }]
        if {[llength $corners] == 0} {
            set file [dict get $kit_data limits]
            Fail "no corner \"$wanted\" in $file"
        }
    }

    # Sweep each corner in turn
    foreach corner $corners {
        set name [dict get $corner name]
        puts "pamsize: sweeping [dict get $kit_data name] at $name\
            ([dict get $corner process], [dict get $corner temp] C)"
        flush stdout
        ::pamsize::table::build $kit_data $corner
        foreach device {nmos pmos} {
            puts "pamsize: wrote [::pamsize::table::file_name [dict get $kit_data name] $device $name]"
        }
    }
}

proc ::pamsize::cli::corners {args} {
    if {[llength $args] != 1} {
        Fail "usage: pamsize corners KIT"
    }
    set kit_data [::pamsize::kit::load [lindex $args 0]]
    puts [join [lmap corner [::pamsize::table::corners $kit_data] {dict get $corner name}]]
}
