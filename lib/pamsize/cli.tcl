# Command line

namespace eval ::pamsize::cli {
    variable blocks {ldo pump}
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
        "  layout BLOCK KIT\n" \
        "      Draw BLOCK in Magic from build/KIT/BLOCK.sizes with the kit's\n" \
        "      generators, and write build/KIT/CELL.gds and the .mag files.\n" \
        "  tables KIT ?--corner NAME?\n" \
        "      Sweep the kit's NMOS and PMOS in ngspice and write their gm/ID\n" \
        "      tables to build/KIT/tables, for every corner that pamsize\n" \
        "      corners prints or for one.\n" \
        "  size BLOCK KIT ?--spec FILE?\n" \
        "      Size BLOCK from its specification (specs/BLOCK.tcl) on the\n" \
        "      kit's tables at the corners of its limits and the crossings of\n" \
        "      its signoff configuration, and write build/KIT/BLOCK.sizes and\n" \
        "      build/KIT/BLOCK.predict, and for the LDO the benches' node\n" \
        "      guesses in build/KIT/ldo_guess.spice.\n" \
        "  check-predict BLOCK KIT ?--corners A,B?\n" \
        "      Predict the figures again from build/KIT/BLOCK.sizes, run the op,\n" \
        "      loop and dropout benches on the schematic netlist through\n" \
        "      signoff sim, and compare.\n" \
        "  check-newton FOLDER ?--limit N?\n" \
        "      Read every run.log below FOLDER and check that its operating\n" \
        "      point was solved by Newton alone in at most N iterations\n" \
        "      (default 100), with one \"Total iterations = N\" line and no\n" \
        "      stepping. No run.log found is a failure.\n" \
        "  corners KIT\n" \
        "      Print the names of the corners that the kit's tables are swept\n" \
        "      at: those of its limits and each crossing of its signoff\n" \
        "      configuration that no other corner shares tables with.\n" \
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
        size {
            size {*}$arguments
        }
        check-predict {
            check_predict {*}$arguments
        }
        check-newton {
            check_newton {*}$arguments
        }
        layout {
            layout {*}$arguments
        }
        "" {
            Fail "no command given\n[string trimright [usage]]"
        }
        default {
            Fail "unknown command \"$command\", expected netlist, layout, tables, corners, size, check-predict, check-newton or help (see pamsize help)"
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
    # Read and check every input before anything is written
    lassign [Block_and_kit $args {--sizes --out} "pamsize netlist BLOCK KIT ?--sizes FILE? ?--out FILE?"] \
        block kit kit_data options
    set sizes_file [file join build $kit $block.sizes]
    if {[dict exists $options --sizes]} {
        set sizes_file [dict get $options --sizes]
    }
    set sizes [::pamsize::sizes::read $sizes_file $kit $block]
    ::pamsize::netlist::check_minimums $sizes $kit_data $sizes_file
    set text [::pamsize::netlist::$block $sizes $kit_data $sizes_file]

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
    if {[dict exists $options --corner]} {
        set corners [Table_corner $kit_data [dict get $options --corner]]
    } else {
        set corners [::pamsize::limits::table_corners $kit_data]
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

# Find the one corner of a table sweep
#
# A locked corner is found without the configuration, so a sweep needs only
# the limits file. Any other name must be a crossing with tables of its own.
proc ::pamsize::cli::Table_corner {kit_data wanted} {
    foreach corner [::pamsize::table::corners $kit_data] {
        if {[dict get $corner name] eq $wanted} {
            return [list $corner]
        }
    }
    set files [dict values [dict get $kit_data blocks]]
    set where [join [lmap block $files {dict get $block limits}] " or "]
    set configs [lmap block $files {dict get $block config}]
    set root [file dirname $::pamsize::kit::folder]
    set missing [lmap config $configs {
        if {[file exists [file join $root $config]]} continue
        set config
    }]
    if {[llength $missing] == 0} {
        foreach corner [::pamsize::limits::table_corners $kit_data] {
            if {[dict get $corner name] eq $wanted} {
                return [list $corner]
            }
        }
        append where " or the crossings of [join $configs { or }] that need tables"
    }
    Fail "no corner \"$wanted\" in $where"
}

proc ::pamsize::cli::corners {args} {
    if {[llength $args] != 1} {
        Fail "usage: pamsize corners KIT"
    }
    set kit_data [::pamsize::kit::load [lindex $args 0]]
    puts [join [lmap corner [::pamsize::limits::table_corners $kit_data] {dict get $corner name}]]
}

# Read the block, kit and options of a command, with the kit loaded
proc ::pamsize::cli::Block_and_kit {arguments allowed usage} {
    variable blocks
    lassign [options $arguments $allowed] positional options
    if {[llength $positional] != 2} {
        Fail "usage: $usage"
    }
    lassign $positional block kit
    if {$block ni $blocks} {
        Fail "unknown block \"$block\", expected one of: [join $blocks {, }]"
    }
    set kit_data [::pamsize::kit::load $kit]
    ::pamsize::kit::block $kit_data $block
    return [list $block $kit $kit_data $options]
}

proc ::pamsize::cli::size {args} {
    lassign [Block_and_kit $args {--spec} "pamsize size BLOCK KIT ?--spec FILE?"] block kit kit_data options
    set file [file join specs $block.tcl]
    if {[dict exists $options --spec]} {
        set file [dict get $options --spec]
    }
    set spec [::pamsize::spec::read $file $block]
    set corners [::pamsize::limits::kit_corners $kit_data $block]

    puts "pamsize: sizing $block on $kit from $file at [join [lmap corner $corners {dict get $corner name}] {, }]"
    flush stdout
    set sizes [::pamsize::${block}::size $kit_data $spec $corners]
    set rows [::pamsize::${block}::predict $kit_data $spec $corners $sizes]
    set unsolved [::pamsize::${block}::unsolved $rows]
    if {[llength $unsolved] > 0} {
        Fail "the sized $block cannot be predicted at [join $unsolved {; }]"
    }

    # Write the files only once all are known
    set sizes_file [file join build $kit $block.sizes]
    set predict_file [file join build $kit $block.predict]
    set written [list $sizes_file $predict_file]
    if {[namespace which ::pamsize::${block}::guess_text] ne ""} {
        set guess_file [file join build $kit ${block}_guess.spice]
        set guess [::pamsize::${block}::guess_text $kit_data $spec $corners $sizes $sizes_file]
        lappend written $guess_file
    }
    ::pamsize::netlist::write $sizes_file [::pamsize::${block}::sizes_text $sizes $file]
    ::pamsize::netlist::write $predict_file [::pamsize::${block}::predict_text $rows $file]
    if {[info exists guess]} {
        ::pamsize::netlist::write $guess_file $guess
    }
    puts "pamsize: [::pamsize::${block}::summary $sizes]"
    puts "pamsize: wrote [join $written {, }]"
}

proc ::pamsize::cli::check_predict {args} {
    lassign [Block_and_kit $args {--corners} "pamsize check-predict BLOCK KIT ?--corners A,B?"] \
        block kit kit_data options
    set all [::pamsize::limits::kit_corners $kit_data $block]
    set names [lmap corner $all {dict get $corner name}]
    set corners $names
    if {[dict exists $options --corners]} {
        set corners [split [dict get $options --corners] ,]
        foreach corner $corners {
            if {$corner ni $names} {
                Fail "no corner \"$corner\", the corners are: [join $names {, }]"
            }
        }
    }
    set config [dict get [::pamsize::kit::block $kit_data $block] config]

    # Predict afresh from the sizes that the netlist was written from
    set sizes_file [file join build $kit $block.sizes]
    set sizes [::pamsize::sizes::read $sizes_file $kit $block]
    set spec [::pamsize::spec::read [file join specs $block.tcl] $block]
    set chosen [lmap corner $all {
        if {[dict get $corner name] ni $corners} continue
        set corner
    }]
    set folder [file join build $kit check_predict]
    set predict_file [file join $folder $block.predict]
    set rows [::pamsize::${block}::predict $kit_data $spec $chosen $sizes]
    foreach reason [::pamsize::${block}::unsolved $rows] {
        puts "pamsize: not predicted at $reason"
    }
    ::pamsize::netlist::write $predict_file [::pamsize::${block}::predict_text $rows $sizes_file]
    set predicted [::pamsize::predict::read $predict_file $block]

    set benches [::pamsize::predict::Block $block benches]
    puts "pamsize: running [join $benches {, }] on the $kit schematic at [join $corners {, }]"
    flush stdout

    # Simulate at the loads that were predicted, with the specification's load capacitance and clock
    set scale [::pamsize::predict::Block $block scale]
    set loads [lsort -real -unique [concat {*}[lmap corner [dict keys $predicted] {
        dict keys [dict get $predicted $corner]
    }]]]
    set loads [lmap load $loads {expr {$load / $scale}}]
    set simulated [::pamsize::predict::simulate $config $corners [file join $folder $block] $block $loads $spec]
    set failed 0
    set compare [::pamsize::predict::Block $block compare]
    set rows [::pamsize::predict::$compare $predicted $simulated $corners]
    set unit [::pamsize::predict::Block $block unit]

    # Print the stretch comparisons, which never fail the check
    if {[dict exists $::pamsize::predict::blocks $block stretch]} {
        set stretch [::pamsize::predict::Block $block stretch]
        foreach row [::pamsize::predict::$stretch $predicted $simulated $corners] {
            puts "pamsize: [::pamsize::predict::describe $row $unit]"
        }
    }
    set open 0
    foreach row $rows {
        puts "pamsize: [::pamsize::predict::describe $row $unit]"
        switch -- [lindex $row end] {
            pass {}
            open { incr open }
            default { incr failed }
        }
    }
    if {$open > 0} {
        puts "pamsize: $open comparisons open, not predicted (signoff/pending)"
    }
    if {$failed > 0} {
        Fail "prediction check of $block on $kit: $failed of [llength $rows] comparisons outside their tolerance"
    }
    puts "pamsize: prediction check of $block on $kit: all [expr {[llength $rows] - $open}] comparisons made are within their tolerance"
}

proc ::pamsize::cli::check_newton {args} {
    lassign [options $args {--limit}] positional options
    if {[llength $positional] != 1} {
        Fail "usage: pamsize check-newton FOLDER ?--limit N?"
    }
    set limit $::pamsize::newton::limit
    if {[dict exists $options --limit]} {
        set limit [dict get $options --limit]
        if {![regexp {^(0|[1-9][0-9]*)$} $limit]} {
            Fail "--limit \"$limit\" is not a whole number of iterations"
        }
    }
    ::pamsize::newton::check_folder [lindex $positional 0] $limit
}

# Draw a block in Magic from its sizes, then mend the stream where the kit needs it
proc ::pamsize::cli::layout {args} {
    lassign [Block_and_kit $args {} "pamsize layout BLOCK KIT"] block kit kit_data options
    set root [pwd]
    set script [file join $root lib pamsize layout $block.tcl]
    if {![file isfile $script]} {
        Fail "the $block has no layout in this release"
    }
    set folder [file join build $kit]
    set sizes_file [file join $folder $block.sizes]
    if {![file isfile $sizes_file]} {
        Fail "$sizes_file is missing, run pamsize size $block $kit first"
    }
    set sizes [::pamsize::sizes::read $sizes_file $kit]
    set gds [file join $folder [dict get $sizes cell].gds]
    file delete -force $gds

    set rcfile [::pamsize::kit::path $kit_data magicrc]
    puts "pamsize: drawing $block on $kit in Magic"
    flush stdout
    set ::env(PAMSIZE_ROOT) $root
    set ::env(PAMSIZE_SIZES) $block.sizes
    cd $folder
    set failed [catch {exec magic -dnull -noconsole -rcfile $rcfile $script </dev/null >@ stdout 2>@ stderr} message]
    cd $root
    if {$failed || ![file isfile $gds] || [file size $gds] == 0} {
        Fail "Magic did not write $gds: $message"
    }

    set fix [dict get $kit_data gds_fix]
    if {$fix ne ""} {
        if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
            Fail "PYTHON_EXE is not set, and $kit needs [file join kits $fix] on its stream"
        }

        # Mend a copy and rename it over the stream, so that a failed mend leaves no stream behind
        set unmended $gds.unmended
        file rename -force $gds $unmended
        if {[catch {exec $::env(PYTHON_EXE) [file join $root kits $fix] $unmended $gds.part >@ stdout 2>@ stderr} message]} {
            file delete -force $unmended $gds.part
            Fail "[file join kits $fix] failed on $gds: $message"
        }
        file rename -force $gds.part $gds
        file delete $unmended
    }
    puts "pamsize: wrote $gds"
}
