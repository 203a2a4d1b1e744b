# Wiring capacitance of each pair's gate and drain nets, from Magic's extraction.
#
# Each cell is extracted with coupling capacitance and no resistance, and
# ext2spice keeps every capacitor. A net's figure is the sum of the capacitors
# on it. The devices' own gate and junction capacitance is left to the models.
# Usage: lib/run_magic characterise/pair_caps.tcl CELL...

lappend auto_path $env(HONWICK_LIB)
package require honwick

namespace eval pair_caps {
    variable nets {G1 G2 D1 D2}
    # Coupling capacitance and no resistance
    variable settings {{do capacitance} {do coupling} {no resistance}}
}

# A SPICE number with an optional scale letter, in SI units
proc pair_caps::si {value} {
    set scales {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1}
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)$} $value -> number unit]} {
        error "unreadable value '$value'"
    }
    return [expr {$number * [dict get $scales $unit]}]
}

# Wiring capacitance on each named net, in fF
proc pair_caps::tally {path nets} {
    set totals [dict create]
    foreach net $nets {
        dict set totals $net 0.0
    }
    set seen {}
    foreach line [split [honwick::read_file $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$first eq "" || [string index $first 0] eq "*" || $first in {.ends .end}} {
            continue
        }
        if {$first eq ".subckt"} {
            lappend seen {*}[lrange $words 2 end]
        } elseif {[string match X* $first] && [llength $words] >= 6} {
            lappend seen {*}[lrange $words 1 3]
        } elseif {[string match C* $first] && [llength $words] == 4} {
            lassign $words name a b value
            foreach net [lsort -unique [list $a $b]] {
                if {[dict exists $totals $net]} {
                    dict set totals $net [expr {[dict get $totals $net] + [si $value] * 1e15}]
                }
            }
        } else {
            error "$path: unparsed line '$line'"
        }
    }
    foreach net $nets {
        if {$net ni $seen} {
            error "$path: net $net is on no device or port"
        }
        if {[dict get $totals $net] <= 0} {
            error "$path: no capacitance on net $net"
        }
    }
    return $totals
}

proc pair_caps::extract_cell {cell build scratch} {
    variable settings
    honwick::extract_built $cell $build $scratch $settings
    return [write_spice $cell $scratch]
}

# The extracted cell as SPICE with every capacitor kept
proc pair_caps::write_spice {cell scratch} {
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice -p $scratch -o [file join $scratch $cell.spice]
    return [file join $scratch $cell.spice]
}

proc pair_caps::ratio {a b} {
    return [format %+.1f%% [expr {100.0 * ($a / $b - 1)}]]
}

if {![info exists ::env(HONWICK_SCRIPT)] || [file tail $::env(HONWICK_SCRIPT)] ne "pair_caps.tcl"} {
    return
}
set build [expr {[info exists env(HONWICK_BUILD)] && $env(HONWICK_BUILD) ne "" ? $env(HONWICK_BUILD) : "build"}]
set scratch [file join $build pair_caps]
file mkdir $scratch
if {$argc == 0} {
    error "pair_caps: no cell named"
}
set rows {}
foreach cell $argv {
    set totals [pair_caps::tally [pair_caps::extract_cell $cell $build $scratch] $pair_caps::nets]
    dict with totals {}
    lappend rows [format "%-18s %7.2f %7.2f %7s %7.2f %7.2f %7s" $cell \
        $G1 $G2 [pair_caps::ratio $G1 $G2] $D1 $D2 [pair_caps::ratio $D1 $D2]]
}
puts "pair_caps: wiring capacitance in fF"
puts [format "%-18s %7s %7s %7s %7s %7s %7s" cell G1 G2 G1/G2 D1 D2 D1/D2]
foreach row $rows {
    puts $row
}
