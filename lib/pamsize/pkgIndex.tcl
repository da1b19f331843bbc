# pamsize package index

package ifneeded pamsize 0.1 [list apply {{folder} {
    foreach name {sizes kit netlist limits table spec guess ldo pump predict newton crossings cli} {
        source [file join $folder $name.tcl]
    }
    package provide pamsize 0.1
}} $dir]
