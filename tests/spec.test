# Specification reader tests

source [file join [file dirname [info script]] helpers.tcl]
lappend auto_path [file join $root lib]
package require pamsize

set project_spec [read_file [file join $root specs ldo.tcl]]

# Read a specification text, giving the result or the message
proc read_spec {text} {
    set file [file join /tmp pamsize-spec-[pid].tcl]
    write_file $file $text
    set code [catch {pamsize::spec::read $file} result]
    file delete $file
    if {$code} {
        return [list error [regsub {^.*pamsize-spec-[0-9]+\.tcl} $result spec]]
    }
    return $result
}

proc change {key value} {
    global project_spec
    if {![regsub -line "^$key\[ \t\].*\$" $project_spec "$key $value" text]} {
        error "no line for $key"
    }
    return $text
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

cleanupTests
