# Sizes reader tests

source [file join [file dirname [info script]] helpers.tcl]

# Read a sizes text through a fresh interpreter that sources sizes.tcl alone
proc read_alone {text {kit sky130}} {
    set file [file join /tmp pamsize-sizes-[pid].sizes]
    write_file $file $text
    set interp [interp create]
    try {
        $interp eval [list source [file join $::root lib pamsize sizes.tcl]]
        return [$interp eval [list pamsize::sizes::read $file $kit]]
    } finally {
        interp delete $interp
        file delete $file
    }
}

test sizes-1.1 {sizes.tcl sources on its own and reads every key} -body {
    set sizes [read_alone [small_sizes]]
    list [dict size $sizes] [dict get $sizes kit] [dict get $sizes cell] \
        [dict get $sizes pass_fingers] [dict get $sizes start_kick_l] [dict get $sizes clamp_cap_units]
} -result {49 sky130 pamsize_ldo 6 1 5}

test sizes-1.2 {values come back as written} -body {
    set sizes [read_alone [set_key [set_key [small_sizes] pass_w 12.0] start_pu_w 4.2e-1]]
    list [dict get $sizes pass_w] [dict get $sizes start_pu_w]
} -result {12.0 4.2e-1}

test sizes-1.3 {the sizes that pamsize size wrote for both kits read} -body {
    list [dict get [read_alone [read_file [file join $root build sky130 ldo.sizes]]] kit] \
        [dict get [read_alone [read_file [file join $root build ihp-sg13g2 ldo.sizes]] ihp-sg13g2] kit]
} -result {sky130 ihp-sg13g2}

test sizes-1.4 {no kit argument skips the comparison} -body {
    set file [file join /tmp pamsize-sizes-[pid].sizes]
    write_file $file [small_sizes]
    source [file join $root lib pamsize sizes.tcl]
    dict get [pamsize::sizes::read $file] cell
} -cleanup {
    file delete $file
} -result pamsize_ldo

# Refusals through the command line
test sizes-2.1 {a missing key is refused} -body {
    refused [drop_key [small_sizes] pass_fingers]
} -match glob -result {exit 1, build unchanged, exit 1, no build: pamsize: build/sky130/ldo.sizes: missing key pass_fingers (a positive integer)}

test sizes-2.2 {an unknown key is refused} -body {
    refused "[small_sizes]pass_width 10\n"
} -match glob -result {exit 1, build unchanged, exit 1, no build: pamsize: build/sky130/ldo.sizes line 65: unknown key "pass_width", expected one of: kit, cell, pass_w, *}

test sizes-2.3 {a non-numeric value is refused} -body {
    refused [set_key [small_sizes] pair_w ten]
} -result {exit 1, build unchanged, exit 1, no build: pamsize: build/sky130/ldo.sizes line 11: pair_w: expected a number (a positive length in um), got "ten"}

test sizes-2.4 {a value with a unit is refused} -body {
    refused [set_key [small_sizes] pair_w 10u]
} -match glob -result {exit 1, build unchanged, exit 1, no build: *pair_w: expected a number (a positive length in um), got "10u"}

test sizes-2.5 {the kit nokit is refused} -body {
    refused [set_key [small_sizes] kit nokit]
} -result {exit 1, build unchanged, exit 1, no build: pamsize: build/sky130/ldo.sizes line 2: kit: unknown kit "nokit", expected one of: ihp-sg13g2, sky130}

test sizes-2.6 {a repeated key is refused} -body {
    refused "[small_sizes]tail_units 3\n"
} -result {exit 1, build unchanged, exit 1, no build: pamsize: build/sky130/ldo.sizes line 65: tail_units: repeated key, first given on line 17}

test sizes-2.7 {a zero length is refused} -body {
    refused [set_key [small_sizes] pass_l 0]
} -result {exit 1, build unchanged, exit 1, no build: pamsize: build/sky130/ldo.sizes line 7: pass_l: expected a positive length in um, got 0}

test sizes-2.8 {a negative length is refused} -body {
    refused [set_key [small_sizes] cc_w -30]
} -result {exit 1, build unchanged, exit 1, no build: pamsize: build/sky130/ldo.sizes line 54: cc_w: expected a positive length in um, got -30}

test sizes-2.9 {a non-integer count is refused} -body {
    refused [set_key [small_sizes] pass_fingers 6.5]
} -result {exit 1, build unchanged, exit 1, no build: pamsize: build/sky130/ldo.sizes line 8: pass_fingers: expected a positive integer, got "6.5"}

test sizes-2.10 {a zero count is refused} -body {
    refused [set_key [small_sizes] div_dummies 0]
} -match glob -result {exit 1, build unchanged, exit 1, no build: *div_dummies: expected a positive integer, got "0"}

test sizes-2.11 {a negative count is refused} -body {
    refused [set_key [small_sizes] bias_ratio -4]
} -match glob -result {exit 1, build unchanged, exit 1, no build: *bias_ratio: expected a positive integer, got "-4"}

test sizes-2.12 {a key with two values is refused} -body {
    refused [set_key [small_sizes] rz_l {15 16}]
} -match glob -result {exit 1, build unchanged, exit 1, no build: *rz_l: expected one value (a positive length in um), got 2}

test sizes-2.13 {a bad cell name is refused} -body {
    refused [set_key [small_sizes] cell {"pamsize ldo"}]
} -match glob -result {exit 1, build unchanged, exit 1, no build: *cell: expected a cell name, got "pamsize ldo"}

test sizes-2.14 {a clamp count that is not a whole number is refused with its key} -body {
    list [refused [set_key [small_sizes] clamp_units 2.5]] [refused [set_key [small_sizes] clamp_units x]]
} -result {{exit 1, build unchanged, exit 1, no build: pamsize: build/sky130/ldo.sizes line 46: clamp_units: expected a positive integer, got "2.5"} {exit 1, build unchanged, exit 1, no build: pamsize: build/sky130/ldo.sizes line 46: clamp_units: expected a positive integer, got "x"}}

test sizes-2.15 {a file without clamp_cap_l is refused with its key} -body {
    refused [drop_key [small_sizes] clamp_cap_l]
} -result {exit 1, build unchanged, exit 1, no build: pamsize: build/sky130/ldo.sizes: missing key clamp_cap_l (a positive length in um)}

# Files that try to run something
test sizes-3.1 {a command in a value runs nothing} -body {
    set marker [file join /tmp pamsize-marker-[pid]]
    set result [refused [set_key [small_sizes] pass_w "\[exec touch $marker\]"]]
    list [file exists $marker] $result
} -match glob -result {0 {exit 1, build unchanged, exit 1, no build: *line 6: unknown key "exec", *}}

test sizes-3.2 {a command on its own line runs nothing} -body {
    set marker [file join /tmp pamsize-marker-[pid]]
    set result [refused "[small_sizes]file mkdir $marker\n"]
    list [file exists $marker] $result
} -match glob -result {0 {exit 1, build unchanged, exit 1, no build: *line 65: unknown key "file", *}}

test sizes-3.3 {a variable reference is refused} -body {
    catch {read_alone [set_key [small_sizes] pass_w {$env(HOME)}]} message
    set message
} -match glob -result {*line 6: cannot read the line: can't read "env(HOME)": no such variable}

test sizes-3.4 {a qualified command name is refused} -body {
    catch {read_alone "::tcl::mathfunc::abs 1\n[small_sizes]"} message
    set message
} -match glob -result {*line 1: unknown key "::tcl::mathfunc::abs", *}

test sizes-3.5 {an open brace is refused with its line} -body {
    catch {read_alone [set_key [small_sizes] pass_w "\{12"]} message
    set message
} -match glob -result {*line 6: unfinished line, a brace or quote is not closed}

# Kit checks
test sizes-4.1 {a file for another kit than asked is refused} -body {
    catch {read_alone [small_sizes] nokit} message
    set message
} -match glob -result {*line 2: kit: the file is for kit sky130 but kit nokit was asked for}

test sizes-4.2 {a missing sizes file is refused} -body {
    set folder [scratch]
    list [pamsize $folder netlist ldo sky130] [file exists [file join $folder build]]
} -cleanup {
    file delete -force $folder
} -match glob -result {{1 {pamsize: cannot open sizes file build/sky130/ldo.sizes: *}} 0}

cleanupTests
