# Test helpers

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set scratch_count 0

# Copy the tool into a fresh scratch folder
proc scratch {} {
    global root scratch_count
    set base /tmp
    if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
        set base $::env(TMPDIR)
    }
    set folder [file join $base pamsize-test-[pid]-[incr scratch_count]]
    file delete -force $folder
    file mkdir $folder
    foreach part {bin lib kits} {
        file copy [file join $root $part] $folder
    }
    file mkdir [file join $folder signoff]
    foreach file [glob -directory [file join $root signoff] *.limits.toml] {
        file copy $file [file join $folder signoff]
    }
    return $folder
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run the scratch copy of pamsize from its folder, give exit code and output
proc pamsize {folder args} {
    set here [pwd]
    cd $folder
    try {
        set channel [open |[list ./bin/pamsize {*}$args 2>@1] r]
        set output [read $channel]
        set code 0
        if {[catch {close $channel} message options]} {
            set status [dict get $options -errorcode]
            if {[lindex $status 0] ne "CHILDSTATUS"} {
                error "pamsize did not run: $message"
            }
            set code [lindex $status 2]
        }
    } finally {
        cd $here
    }
    return [list $code [string trimright $output]]
}

# List every file and folder below a folder with the file contents
proc snapshot {folder} {
    if {![file exists $folder]} {
        return missing
    }
    set result {}
    set entries [concat [glob -nocomplain -directory $folder *] \
        [glob -nocomplain -directory $folder -types hidden *]]
    foreach path [lsort $entries] {
        set name [file tail $path]
        if {$name in {. ..}} {
            continue
        }
        if {[file isdirectory $path]} {
            lappend result $name/ [snapshot $path]
        } else {
            lappend result $name [read_file $path]
        }
    }
    return $result
}

# Change, drop or add a key line in sizes text
proc set_key {text key value} {
    if {![regsub -line "^$key\[ \t\].*\$" $text "$key $value" text]} {
        error "no line for $key"
    }
    return $text
}

proc drop_key {text key} {
    if {![regsub -line "^$key\[ \t\].*\n" $text "" text]} {
        error "no line for $key"
    }
    return $text
}

proc small_sizes {} {
    return [read_file [file join $::cases ldo_small.sizes]]
}

# Compare two texts line by line, naming the first difference
proc compare {got expected} {
    set got [split $got \n]
    set expected [split $expected \n]
    set count [expr {max([llength $got], [llength $expected])}]
    for {set i 0} {$i < $count} {incr i} {
        if {[lindex $got $i] ne [lindex $expected $i]} {
            return "line [expr {$i + 1}]: got \"[lindex $got $i]\", expected \"[lindex $expected $i]\""
        }
    }
    return same
}

# Run a refused netlist command twice, with and without an output folder
#
# The first run reads build/sky130/ldo.sizes beside an older netlist, which
# must stay as it was. The second reads the same text from the scratch root,
# where no build folder may appear.
proc refused {text {kit sky130}} {
    set folder [scratch]
    try {
        set build [file join $folder build]
        write_file [file join $build sky130 ldo.sizes] $text
        write_file [file join $build sky130 pamsize_ldo.spice] "* older netlist\n"
        set before [snapshot $build]
        lassign [pamsize $folder netlist ldo $kit] code message
        set same [expr {[snapshot $build] eq $before ? "build unchanged" : "build changed"}]

        file delete -force $build
        write_file [file join $folder bad.sizes] $text
        lassign [pamsize $folder netlist ldo $kit --sizes bad.sizes] second_code second_message
        set created [expr {[file exists $build] ? "build created" : "no build"}]
    } finally {
        file delete -force $folder
    }
    return "exit $code, $same, exit $second_code, $created: $message"
}
