# Specification reader tests

source [file join [file dirname [info script]] helpers.tcl]
lappend auto_path [file join $root lib]
package require pamsize

set project_spec [read_file [file join $root specs ldo.tcl]]
set pump_spec [read_file [file join $root specs pump.tcl]]

# Read a specification text, giving the result or the message
proc read_spec {text {block ldo}} {
    set file [file join /tmp pamsize-spec-[pid].tcl]
    write_file $file $text
    set code [catch {pamsize::spec::read $file $block} result]
    file delete $file
    if {$code} {
        return [list error [regsub {^.*pamsize-spec-[0-9]+\.tcl} $result spec]]
    }
    return $result
}

proc change {key value {spec ""}} {
    if {$spec eq ""} {
        set spec $::project_spec
    }
    if {![regsub -line "^$key\[ \t\].*\$" $spec "$key $value" text]} {
        error "no line for $key"
    }
    return $text
}

# Read a block's specification with one key set to each value in turn,
# giving the value read or the message
proc read_each {block key values {spec ""}} {
    if {$spec eq ""} {
        set spec [dict get [list ldo $::project_spec pump $::pump_spec] $block]
    }
    lmap value $values {
        set result [read_spec [change $key $value $spec] $block]
        if {[lindex $result 0] ne "error"} {
            set result [dict get $result $key]
        }
        set result
    }
}

test spec-1.1 {the project specification reads into plain numbers} -body {
    set spec [read_spec $project_spec]
    list [dict get $spec vin] [dict get $spec iload] [dict get $spec cload] [dict get $spec r1] \
        [dict get $spec ugf_target] [dict get $spec iq_stop] [dict get $spec extraction]
} -result {{3.0 3.6} {0.0001 0.01} 1e-10 200000.0 1200000.0 2.7e-5 0.1}

test spec-1.2 {a missing key is refused with its unit} -body {
    read_spec [regsub -line {^cload.*\n} $project_spec ""]
} -result {error {spec: missing key cload (F)}}

test spec-1.3 {an unknown key is refused} -body {
    read_spec "$project_spec\nvdd 3.3V\n"
} -match glob -result {error {spec line * unknown key "vdd", expected one of: vin, vout, *}}

test spec-1.4 {a value without its unit, a word and a wrong unit are refused} -body {
    list [read_spec [change vout 2.0]] [read_spec [change vout two]] [read_spec [change cload 100pA]]
} -match glob -result {{error {spec line *: vout: expected a number in V, got "2.0"}} {error {spec line *: vout: expected a number in V, got "two"}} {error {spec line *: cload: expected a number in F, got "100pA"}}}

test spec-1.5 {a swapped range and a range of one value are refused} -body {
    list [read_spec [change vin {{3.6V 3.0V}}]] [read_spec [change iload 10mA]]
} -match glob -result {{error {spec line *: vin: the range is swapped or empty, expected the low end first}} {error {spec line *: iload: expected a range of two values in A, such as {1A 2A}}}}

test spec-1.6 {a repeated key and a command are refused} -body {
    list [read_spec "$project_spec\nvout 2.0V\n"] [read_spec "$project_spec\nexec ls\n"]
} -match glob -result {{error {spec line *: vout: repeated key, first given on line *}} {error {spec line *: unknown key "exec", *}}}

test spec-1.7 {the divider must give the output within 0.1%, just inside passes and just past fails} -body {
    list [dict get [read_spec [change r1 200.2k]] r1] [read_spec [change r1 200.6k]]
} -result {200200.0 {error {spec: vref (1 + r1/r2) gives 2.0024 V, 0.12% from vout 2.0 V, more than 0.1%}}}

# Command line
test spec-2.1 {size refuses the kit nokit, a bad specification and an unknown block, leaving build untouched} -setup {
    set folder [scratch]
    file mkdir [file join $folder specs]
    write_file [file join $folder specs ldo.tcl] $project_spec
    write_file [file join $folder bad.tcl] [change vin {{3.6V 3.0V}}]
    write_file [file join $folder build sky130 ldo.sizes] "older\n"
    set before [snapshot [file join $folder build]]
} -body {
    list [pamsize $folder size ldo nokit] [pamsize $folder size ldo sky130 --spec bad.tcl] \
        [pamsize $folder size mixer sky130] \
        [expr {[snapshot [file join $folder build]] eq $before ? "build unchanged" : "build changed"}]
} -cleanup {
    file delete -force $folder
} -result {{1 {pamsize: no kit "nokit": there is no kits/nokit.tcl, the kits are: ihp-sg13g2, sky130}} {1 {pamsize: bad.tcl line 4: vin: the range is swapped or empty, expected the low end first}} {1 {pamsize: unknown block "mixer", expected one of: ldo, pump}} {build unchanged}}

test spec-2.2 {size refuses a target past its limit by name, leaving build untouched} -setup {
    set folder [scratch]
    file mkdir [file join $folder specs]
    write_file [file join $folder specs ldo.tcl] $project_spec
    write_file [file join $folder bad.tcl] [change dropout_target 250mV]
    write_file [file join $folder build sky130 ldo.sizes] "older\n"
    set before [snapshot [file join $folder build]]
} -body {
    list [pamsize $folder size ldo sky130 --spec bad.tcl] \
        [expr {[snapshot [file join $folder build]] eq $before ? "build unchanged" : "build changed"}]
} -cleanup {
    file delete -force $folder
} -result {{1 {pamsize: bad.tcl: dropout_target 0.25 is above the limit dropout 0.2}} {build unchanged}}

# Design targets
test spec-3.1 {dropout_target is accepted up to dropout and refused above it} -body {
    read_each ldo dropout_target {199mV 200mV 201mV}
} -result {0.199 0.2 {error {spec: dropout_target 0.201 is above the limit dropout 0.2}}}

test spec-3.2 {ugf_target is accepted down to ugf and refused below it} -body {
    read_each ldo ugf_target {1.01MHz 1MHz 990kHz}
} -result {1010000.0 1000000.0 {error {spec: ugf_target 990000.0 is below the limit ugf 1000000.0}}}

test spec-3.3 {pm_target is accepted down to phase_margin and refused below it} -body {
    read_each ldo pm_target {45.5deg 45deg 44.5deg}
} -result {45.5 45.0 {error {spec: pm_target 44.5 is below the limit phase_margin 45.0}}}

test spec-3.4 {iq_stop is accepted up to iq and refused above it} -body {
    read_each ldo iq_stop {29.9uA 30uA 30.1uA}
} -result {2.99e-5 2.9999999999999997e-5 {error {spec: iq_stop 3.01e-5 is above the limit iq 3e-5}}}

test spec-3.5 {vin_headroom is accepted up to vout less 100 mV and refused above it} -body {
    read_each ldo vin_headroom {1.89V 1.9V 1.91V}
} -result {1.89 1.9 {error {spec: vin_headroom 1.91 is above the limit vout_at_dropout 1.9}}}

test spec-3.6 {droop_target is accepted up to droop and refused above it} -body {
    read_each pump droop_target {399mV 400mV 401mV}
} -result {0.399 0.4 {error {spec: droop_target 0.401 is above the limit droop 0.4}}}

test spec-3.7 {ripple_target is accepted up to ripple and refused above it} -body {
    read_each pump ripple_target {39.9mV 40mV 40.1mV}
} -result {0.0399 0.04 {error {spec: ripple_target 0.0401 is above the limit ripple 0.04}}}

test spec-3.8 {a target equal to its limit is accepted where rounding leaves it a hair past} -body {
    list [read_each pump droop_target 700mV [change droop 0.7V $pump_spec]] \
        [read_each ldo vin_headroom 3.2V [change vout 3.3V [change r1 525k]]]
} -result {0.7000000000000001 3.2}

cleanupTests
