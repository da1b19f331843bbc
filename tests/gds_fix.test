# IHP rhigh GDS mend tests

source [file join [file dirname [info script]] helpers.tcl]

set folder [scratch]
set fix [file join $folder kits ihp-sg13g2-fix.py]
set drawer [file join $cases gds_fix_cases.py]
set gds [file join $folder gds]

# Run KLayout Python, give exit code and output
#
# An unset PYTHON_EXE or one without the klayout module is an error, so every
# test that needs it fails instead of being skipped.
proc python {args} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set"
    }
    set channel [open |[list $::env(PYTHON_EXE) {*}$args 2>@1] r]
    set output [read $channel]
    set code 0
    if {[catch {close $channel} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "$::env(PYTHON_EXE) did not run: $message"
        }
        set code [lindex $status 2]
    }
    return [list $code [string trimright $output]]
}

# Draw the cases once, on first use
proc case {name} {
    global gds drawer
    if {![file isdirectory $gds]} {
        puts "drawing the GDS cases in $gds"
        lassign [python $drawer draw $gds] code output
        if {$code != 0} {
            file delete -force $gds
            error "the cases were not drawn: $output"
        }
    }
    return [file join $gds $name.gds]
}

# List the shapes and instances of a GDS, one a line
proc describe {path} {
    lassign [python $::drawer describe $path] code output
    if {$code != 0} {
        error "cannot describe $path: $output"
    }
    return [split $output \n]
}

# Lines of a description on one cell and layer
proc on_layer {lines cell layer} {
    lsearch -all -inline -glob $lines "$cell $layer *"
}

# Lines in the first description and not in the second
proc only_in {lines others} {
    lmap line $lines {
        if {$line in $others} continue
        set line
    }
}

proc read_binary {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

proc mend {source target} {
    puts "mending [file tail $source]"
    python $::fix $source $target
}

set extblock_zr7esw {(-430,-4420;-430,-3810;-450,-3810;-450,3810;-430,3810;-430,4420;430,4420;430,3810;450,3810;450,-3810;430,-3810;430,-4420)}

test gds_fix-1.1 {PYTHON_EXE is set and imports the klayout module} -body {
    python -c "import klayout.db; print('klayout', klayout.db.__version__)"
} -match glob -result {0 {klayout 0.*}}

test gds_fix-2.1 {one rhigh gets one nSD and one EXTBlock and reports its cell} -body {
    set output [file join $folder one_fixed.gds]
    lassign [mend [case one_rhigh] $output] code message
    list $code $message
} -result [list 0 "rhigh_ZR7ESW: 1 rhigh body, added 1 nSD (7/0) shape and 1 EXTBlock (111/0) shape
mended 1 cell (1 rhigh body) of [file join $gds one_rhigh.gds], written to [file join $folder one_fixed.gds]"]

test gds_fix-2.2 {the nSD is an exact copy of the pSD, the EXTBlock covers pSD and SalBlock} -body {
    set lines [describe [file join $folder one_fixed.gds]]
    set psd [on_layer $lines rhigh_ZR7ESW 14/0]
    set nsd [on_layer $lines rhigh_ZR7ESW 7/0]
    list [llength $nsd] [expr {[string map {" 14/0 " " 7/0 "} $psd] eq $nsd}] \
        [lmap line [on_layer $lines rhigh_ZR7ESW 111/0] {lindex $line end}]
} -result [list 1 1 [list $extblock_zr7esw]]

test gds_fix-2.3 {every other shape and instance stays as it was} -body {
    set before [describe [case one_rhigh]]
    set after [describe [file join $folder one_fixed.gds]]
    list [only_in $before $after] [lmap line [only_in $after $before] {lrange $line 0 1}]
} -result {{} {{rhigh_ZR7ESW 111/0} {rhigh_ZR7ESW 7/0}}}

test gds_fix-3.1 {two rhigh in two cells both get nSD and EXTBlock} -body {
    set output [file join $folder two_fixed.gds]
    lassign [mend [case two_rhigh] $output] code message
    set before [describe [case two_rhigh]]
    set after [describe $output]
    set copies {}
    foreach cell {rhigh_ZR7ESW rhigh_AB3KQ2} {
        set psd [on_layer $after $cell 14/0]
        lappend copies [expr {[string map {" 14/0 " " 7/0 "} $psd] eq [on_layer $after $cell 7/0]}]
    }
    list $code [lindex [split $message \n] end] $copies [only_in $before $after] \
        [lmap line [only_in $after $before] {lrange $line 0 1}]
} -result [list 0 "mended 2 cells (2 rhigh bodies) of [file join $gds two_rhigh.gds], written to [file join $folder two_fixed.gds]" \
    {1 1} {} {{rhigh_AB3KQ2 111/0} {rhigh_AB3KQ2 7/0} {rhigh_ZR7ESW 111/0} {rhigh_ZR7ESW 7/0}}]

test gds_fix-4.1 {a GDS without rhigh is copied unchanged} -body {
    set output [file join $folder none_fixed.gds]
    lassign [mend [case no_rhigh] $output] code message
    list $code $message [expr {[describe $output] eq [describe [case no_rhigh]]}] \
        [expr {[read_binary $output] eq [read_binary [case no_rhigh]]}]
} -result [list 0 "no rhigh to mend in [file join $gds no_rhigh.gds], copied unchanged to [file join $folder none_fixed.gds]" 1 1]

test gds_fix-4.2 {a poly resistor in a cell not named rhigh_ is left with a warning} -body {
    set output [file join $folder unnamed_fixed.gds]
    lassign [mend [case unnamed_resistor] $output] code message
    list $code [lindex [split $message \n] 0] [expr {[read_binary $output] eq [read_binary [case unnamed_resistor]]}]
} -result {0 {warning: bias_resistor: 1 poly resistor body under pSD and SalBlock but without nSD left as drawn, because only a cell named rhigh_... marks an rhigh} 1}

test gds_fix-4.3 {a mended GDS is mended no further} -body {
    set output [file join $folder again_fixed.gds]
    lassign [mend [file join $folder one_fixed.gds] $output] code message
    list $code $message [expr {[read_binary $output] eq [read_binary [file join $folder one_fixed.gds]]}]
} -result [list 0 "no rhigh to mend in [file join $folder one_fixed.gds] (1 rhigh body already complete), copied unchanged to [file join $folder again_fixed.gds]" 1]

test gds_fix-4.4 {a GDS is mended in place when input and output are one file} -body {
    set path [file join $folder in_place.gds]
    file copy -force [case one_rhigh] $path
    lassign [mend $path $path] code message
    list $code [expr {[describe $path] eq [describe [file join $folder one_fixed.gds]]}] \
        [glob -nocomplain -directory $folder -types {f hidden} .fix-*]
} -result {0 1 {}}

test gds_fix-5.1 {a missing file fails and names the file} -body {
    set output [file join $folder missing_fixed.gds]
    lassign [mend [file join $gds absent.gds] $output] code message
    list $code $message [file exists $output]
} -result [list 1 "ihp-sg13g2-fix: [file join $gds absent.gds]: no such file" 0]

test gds_fix-5.2 {a garbled file fails, names the file and leaves the output as it was} -body {
    set output [file join $folder garbled_fixed.gds]
    write_file $output "older output\n"
    lassign [mend [case garbled] $output] code message
    list $code $message [read_file $output]
} -result [list 1 "ihp-sg13g2-fix: [file join $gds garbled.gds]: not a GDS file (no GDS header record at its start)" "older output\n"]

test gds_fix-5.3 {a cut GDS fails and names the file} -body {
    set output [file join $folder truncated_fixed.gds]
    lassign [mend [case truncated] $output] code message
    list $code $message [file exists $output]
} -match glob -result [list 1 "ihp-sg13g2-fix: [file join $gds truncated.gds]: cannot be read as GDS (*)" 0]

file delete -force $folder
cleanupTests
