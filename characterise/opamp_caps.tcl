# Wiring capacitance of the op-amp's signal nets, from the netlist that signoff extracts.
#
# signoff extract writes the flat netlist that the benches simulate, with each
# net cut into pieces named after its schematic net (x__a_n1970_6422t3 is a
# piece of X) and each coupling spread evenly over four pairs of pieces. A
# net's figure is the sum of the capacitors on all its pieces, to VSS (which
# is also the substrate) and to each other net. Magic's extraction of the
# flattened layout, with coupling and no resistance, gives a second figure.
# Usage: lib/run_magic characterise/opamp_caps.tcl [NETLIST]

lappend auto_path $env(HONWICK_LIB)
package require honwick
source [file join [file dirname [info script]] pair_caps.tcl]

namespace eval opamp_caps {
    variable nets {X Y Z OUT TAIL INP INN}
    variable ground VSS
    # The matched nets, each with its mirror image
    variable mirror {X Y Y X INN INP INP INN}
}

# Schematic names of the op-amp's nodes, from its generated netlist: each
# net, and each instance port by the names Magic gives it (Xpair/D1 in a
# hierarchical extraction, Xpair.D1 in a flattened one), all in lower case
proc opamp_caps::aliases {path} {
    set ports [dict create]
    set instances {}
    set top ""
    set inside ""
    foreach line [split [honwick::read_file $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            .subckt {
                dict set ports [lindex $words 1] [lrange $words 2 end]
                set top [expr {$top eq "" ? [lindex $words 1] : $top}]
                set inside [lindex $words 1]
            }
            .ends { set inside "" }
            X* {
                if {$inside ne "" && $inside eq $top} {
                    lappend instances [lindex $words 0] [lrange $words 1 end-1] [lindex $words end]
                }
            }
        }
    }
    if {$top eq "" || ![llength $instances]} {
        error "$path: no top subcircuit with instances"
    }

    set aliases [dict create]
    foreach net [dict get $ports $top] {
        add_alias aliases $net $net
    }
    foreach {instance nodes cell} $instances {
        if {![dict exists $ports $cell]} {
            error "$path: $instance is of $cell, which has no subcircuit"
        }
        if {[llength $nodes] != [llength [dict get $ports $cell]]} {
            error "$path: $instance has [llength $nodes] nodes for the ports of $cell"
        }
        foreach net $nodes port [dict get $ports $cell] {
            add_alias aliases $net $net
            add_alias aliases $instance/$port $net
            add_alias aliases $instance.$port $net
        }
    }
    return $aliases
}

proc opamp_caps::add_alias {var name net} {
    upvar 1 $var aliases
    set key [string tolower $name]
    if {[dict exists $aliases $key] && [dict get $aliases $key] ne $net} {
        error "nets [dict get $aliases $key] and $net have names that differ only in case"
    }
    dict set aliases $key $net
}

# The schematic net of a node, or the node itself where it is none
proc opamp_caps::net_of {aliases node} {
    set key [string tolower [regsub {__.*$} $node {}]]
    if {[dict exists $aliases $key]} {
        return [dict get $aliases $key]
    }
    return $node
}

# Capacitance in fF between each named net and every other net, summed over
# their pieces; capacitors between pieces of one net are left out
proc opamp_caps::tally {path aliases nets ground} {
    set totals [dict create]
    foreach net $nets {
        dict set totals $net [dict create]
    }
    set seen {}
    foreach line [split [honwick::read_file $path] \n] {
        set words [regexp -all -inline {\S+} [regsub {\$.*$} $line {}]]
        set first [lindex $words 0]
        if {$first eq "" || [string index $first 0] eq "*" || $first in {.subckt .ends .end}} {
            continue
        }
        if {[string match {[Xx]*} $first]} {
            set parameter [lsearch -glob $words *=*]
            set last [expr {$parameter < 0 ? [llength $words] - 2 : $parameter - 2}]
            if {$last < 2} {
                error "$path: unparsed line '$line'"
            }
            foreach node [lrange $words 1 $last] {
                lappend seen [net_of $aliases $node]
            }
        } elseif {[string match {[Rr]*} $first] && [llength $words] == 4} {
            continue
        } elseif {[string match {[Cc]*} $first] && [llength $words] == 4} {
            lassign $words name a b value
            set a [net_of $aliases $a]
            set b [net_of $aliases $b]
            set femto [expr {[pair_caps::si $value] * 1e15}]
            lappend seen $a $b
            if {$a eq $b} {
                continue
            }
            foreach {net other} [list $a $b $b $a] {
                if {[dict exists $totals $net]} {
                    dict update totals $net couplings {
                        dict set couplings $other [expr {[coupling $couplings $other] + $femto}]
                    }
                }
            }
        } else {
            error "$path: unparsed line '$line'"
        }
    }
    foreach net [concat $nets [list $ground]] {
        if {$net ni $seen} {
            error "$path: net $net is on no device or capacitor"
        }
    }
    foreach net $nets {
        if {[total [dict get $totals $net]] <= 0} {
            error "$path: no capacitance on net $net"
        }
    }
    return $totals
}

proc opamp_caps::coupling {couplings other} {
    expr {[dict exists $couplings $other] ? [dict get $couplings $other] : 0.0}
}

proc opamp_caps::total {couplings} {
    set sum 0.0
    foreach value [dict values $couplings] {
        set sum [expr {$sum + $value}]
    }
    return $sum
}

# Each coupling of net a beside its mirror image on net b, as rows of
# {other, a to other, b to the other's mirror image}
proc opamp_caps::mirrored {totals a b mirror} {
    set rows {}
    set others [lsort -unique [concat [dict keys [dict get $totals $a]] \
        [lmap name [dict keys [dict get $totals $b]] {swap $mirror $name}]]]
    foreach other $others {
        if {$other in [list $a $b]} {
            continue
        }
        lappend rows [list $other [coupling [dict get $totals $a] $other] \
            [coupling [dict get $totals $b] [swap $mirror $other]]]
    }
    return $rows
}

proc opamp_caps::swap {mirror name} {
    expr {[dict exists $mirror $name] ? [dict get $mirror $name] : $name}
}

# Magic's extraction of the flattened layout, coupling and no resistance
proc opamp_caps::extract_flat {build scratch} {
    set layout [file join $build mag miller_opamp.mag]
    if {![file isfile $layout]} {
        error "there is no file $layout"
    }
    if {"miller_opamp_flat" in [cellname list allcells]} {
        cellname delete miller_opamp_flat
    }
    load [file rootname $layout]
    select top cell
    flatten miller_opamp_flat
    load miller_opamp_flat
    honwick::extract_loaded miller_opamp_flat $scratch $pair_caps::settings
    return [pair_caps::write_spice miller_opamp_flat $scratch]
}

# A netlist made before the layout was last drawn describes another layout
proc opamp_caps::check_fresh {netlist layout} {
    foreach path [list $netlist $layout] {
        if {![file isfile $path]} {
            error "there is no file $path"
        }
    }
    if {[file mtime $netlist] < [file mtime $layout]} {
        error "$netlist is older than $layout: run signoff extract again"
    }
}

if {![info exists ::env(HONWICK_SCRIPT)] || [file tail $::env(HONWICK_SCRIPT)] ne "opamp_caps.tcl"} {
    return
}
set build [expr {[info exists env(HONWICK_BUILD)] && $env(HONWICK_BUILD) ne "" ? $env(HONWICK_BUILD) : "build"}]
set netlist [expr {$argc ? [lindex $argv 0] : [file join $build extracted miller_opamp.spice]}]
set scratch [file join $build opamp_caps]
file mkdir $scratch
namespace eval opamp_caps {
    variable nets
    variable ground
    variable mirror
    opamp_caps::check_fresh $::netlist [file join $::build mag miller_opamp.mag]
    set aliases [aliases [file join $::build spice miller_opamp.spice]]
    set extracted [tally $::netlist $aliases $nets $ground]
    set second [tally [extract_flat $::build $::scratch] $aliases $nets $ground]

    puts "opamp_caps: wiring capacitance in fF, from $::netlist"
    puts "second: Magic's extraction of the flattened layout"
    puts [format "%-6s %8s %8s %8s %8s %8s" net "to $ground" "to nets" total second second/total]
    foreach net $nets {
        set couplings [dict get $extracted $net]
        set to_ground [coupling $couplings $ground]
        set sum [total $couplings]
        set other [total [dict get $second $net]]
        puts [format "%-6s %8.2f %8.2f %8.2f %8.2f %8s" $net $to_ground [expr {$sum - $to_ground}] \
            $sum $other [pair_caps::ratio $other $sum]]
    }

    foreach {a b} {X Y INN INP} {
        set sum_a [total [dict get $extracted $a]]
        set sum_b [total [dict get $extracted $b]]
        puts ""
        puts [format "%s - %s: %+.2f fF, %s/%s %s" $a $b [expr {$sum_a - $sum_b}] \
            $a $b [pair_caps::ratio $sum_a $sum_b]]
        foreach row [mirrored $extracted $a $b $mirror] {
            lassign $row other value_a value_b
            if {max($value_a, $value_b) >= 0.005} {
                puts [format "  %-12s %8.2f   %-12s %8.2f   %+6.2f" $a-$other $value_a \
                    $b-[swap $mirror $other] $value_b [expr {$value_a - $value_b}]]
            }
        }
    }
}
