# Stand-in for signoff's lvs on the ring cells, which hold no device.
#
# Magic extracts each ring, and the cell passes when its ports are the
# schematic's, in order, every extracted node is one of those ports, and
# neither side holds a device.  Usage: lib/run_magic rules/ring_lvs.tcl CELL...

lappend auto_path $env(HONWICK_LIB)
package require honwick

namespace eval ring_lvs {}

# Ports and device lines of the one subcircuit in a schematic
proc ring_lvs::schematic {path cell} {
    set ports ""
    set devices 0
    set inside 0
    set found 0
    foreach line [split [honwick::read_file $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$found || [lindex $words 1] ne $cell} {
                error "$path: expected one .subckt $cell, found '$line'"
            }
            set found 1
            set inside 1
            set ports [lrange $words 2 end]
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [regexp {^[a-z]} $first]} {
            incr devices
        } elseif {$inside} {
            error "$path: unreadable line '$line'"
        }
    }
    if {!$found || $inside} {
        error "$path: no complete .subckt $cell"
    }
    return [list $ports $devices]
}

# Ports by number, node names, the substrate and device count of a .ext file
proc ring_lvs::extracted {path} {
    set ports {}
    set nodes {}
    set substrate {}
    set devices 0
    foreach line [split [honwick::read_file $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            port      { lappend ports [list [lindex $words 2] [string trim [lindex $words 1] \"]] }
            node      { lappend nodes [string trim [lindex $words 1] \"] }
            substrate { set substrate [list [string trim [lindex $words 1] \"] [lindex $words 6]] }
            device - fet { incr devices }
        }
    }
    set names {}
    foreach port [lsort -integer -index 0 $ports] {
        lappend names [lindex $port 1]
    }
    return [list $names $nodes $substrate $devices]
}

proc ring_lvs::judge {cell build scratch} {
    lassign [schematic [file join $build spice $cell.spice] $cell] wanted wanted_devices
    set ext [honwick::extract_built $cell $build $scratch {{no all}}]
    lassign [extracted $ext] ports nodes substrate devices

    if {$wanted_devices || $devices} {
        error "$wanted_devices devices in the schematic and $devices in the layout; this check is for cells with none"
    }
    if {$ports ne $wanted} {
        error "the layout's ports are '$ports' and the schematic's '$wanted'"
    }
    foreach node $nodes {
        if {$node ni $ports} {
            error "node $node of the layout is on no port"
        }
    }
    lassign $substrate name type
    if {$name ni $ports && $type ne "space"} {
        error "the substrate $name touches drawn layers but is on no port"
    }
    set nets $nodes
    if {$name in $ports} {
        lappend nets $name
    }
    return "ports [join $ports], extracted nets [join [lsort -unique $nets]], no device"
}

set build [expr {[info exists env(HONWICK_BUILD)] && $env(HONWICK_BUILD) ne "" ? $env(HONWICK_BUILD) : "build"}]
set scratch [file join $build ring_lvs]
file mkdir $scratch
if {$argc == 0} {
    error "ring_lvs: no cell named"
}
set failed 0
foreach cell $argv {
    if {[catch {ring_lvs::judge $cell $build $scratch} message]} {
        puts "FAIL $cell: $message"
        incr failed
    } else {
        puts "PASS $cell: $message"
    }
}
puts "ring_lvs: [expr {$argc - $failed}] passed, $failed failed"
if {$failed} {
    exit 1
}
