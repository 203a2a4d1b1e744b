# The mirror's unit order and its generated netlist.

source [file join [file dirname [info script]] common.tcl]

test mirror-order-1 "1:1 alternates" -body {
    honwick::mirror_order {1 1}
} -result {0 1}

test mirror-order-2 "1:2 puts the lone unit in the middle" -body {
    honwick::mirror_order {1 2}
} -result {1 0 1}

test mirror-order-3 "1:4:2 spreads every device about the middle" -body {
    honwick::mirror_order {1 4 2}
} -result {1 2 1 0 1 2 1}

# Each device's mean unit place over a row and its reversed twin, against
# the middle of the row
proc twin_centroids {ratio} {
    set order [honwick::mirror_order $ratio]
    set middle [expr {([llength $order] - 1) / 2.0}]
    set result {}
    for {set k 0} {$k < [llength $ratio]} {incr k} {
        set sum 0.0
        foreach row [list $order [lreverse $order]] {
            foreach place [lsearch -all -exact $row $k] {
                set sum [expr {$sum + $place}]
            }
        }
        lappend result [expr {abs($sum / (2 * [lindex $ratio $k]) - $middle) < 1e-9}]
    }
    return $result
}

foreach ratio {{1 1} {1 2} {1 4 2} {3 1 2 2} {8 1}} {
    test mirror-centroid-[join $ratio _] "ratio $ratio: every device is centred over the twin rows" -body {
        twin_centroids $ratio
    } -result [lrepeat [llength $ratio] 1]
}

# Fingers on each drain, the distinct terminals of the end dummies, their
# count, and fingers on the wrong gate, source or body, of a generated mirror
proc mirror_summary {cell params} {
    test_build $cell
    honwick::mirror $cell $params
    set path [file join $honwick::build_dir spice $cell.spice]
    set named [expr {[dict exists $params group] && [dict get $params group] eq "named"}]
    set fingers [dict create]
    set dummies {}
    set wrong 0
    foreach device [netlist_devices $path] {
        lassign $device name nodes
        lassign $nodes d g s b
        if {[string match DUMMY* $name]} {
            lappend dummies $nodes
        } elseif {![string match PART* $name]} {
            dict incr fingers $d
            set k [string range $d 1 end]
            set want [expr {$named ? [list G$k S$k] : {G S}}]
            if {[list $g $s] ne $want || $b ne "B"} { incr wrong }
        }
    }
    return [list [lsort -stride 2 $fingers] [lsort -unique $dummies] [llength $dummies] $wrong]
}

# The dummies that part two sources: {drain gate source body} each
proc parting {cell} {
    set path [file join $honwick::build_dir spice $cell.spice]
    set parts {}
    foreach device [netlist_devices $path] {
        if {[string match PART* [lindex $device 0]]} {
            lappend parts [lindex $device 1]
        }
    }
    return $parts
}

test mirror-netlist-1 "1:4:2 in twin rows: two fingers a unit, four dummies on S and B" -body {
    mirror_summary mirror_net1 {type n ratio {1 4 2}}
} -result {{D1 4 D2 16 D3 8} {{S B S B}} 4 0}

test mirror-netlist-2 "an interdigitated pmos 1:2 has one row" -body {
    mirror_summary mirror_net2 {type p ratio {1 2} pattern interdigitated}
} -result {{D1 2 D2 4} {{S B S B}} 2 0}

test mirror-netlist-3 "a group of one device" -body {
    mirror_summary mirror_net3 {type n ratio 3}
} -result {{D1 12} {{S B S B}} 4 0}

test mirror-named-1 "a named pair of devices: own gates and sources, and a dummy parting the sources" -body {
    list [mirror_summary mirror_named1 {type n ratio {1 1} group named}] [parting mirror_named1]
} -result {{{D1 4 D2 4} {{S1 B S1 B} {S2 B S2 B}} 4 0} {{S1 B S2 B} {S2 B S1 B}}}

test mirror-named-2 "2:1 interdigitated: a dummy parts the sources at each meeting" -body {
    list [mirror_summary mirror_named2 {type p ratio {2 1} group named pattern interdigitated}] [parting mirror_named2]
} -result {{{D1 4 D2 2} {{S1 B S1 B}} 2 0} {{S1 B S2 B} {S2 B S1 B}}}

test mirror-named-3 "a named group of one device needs no parting" -body {
    list [mirror_summary mirror_named3 {type n ratio 2 group named}] [parting mirror_named3]
} -result {{{D1 8} {{S1 B S1 B}} 4 0} {}}

test mirror-named-4 "a named group of three devices is refused" -body {
    set message [build_error mirror mirror_named4 {ratio {1 1 1} group named}]
    list [string match "*ratio = '1 1 1' names 3 devices*" $message] [written mirror_named4]
} -result {1 0}

test mirror-named-5 "the ports of a named group" -body {
    test_build mirror_named5
    dict keys [dict get [honwick::mirror mirror_named5 {type p ratio {1 2} group named}] pins]
} -result {D1 D2 G1 G2 S1 S2 B}

test mirror-ports-1 "ports: each drain, then G, S and B" -body {
    test_build mirror_ports1
    set result [honwick::mirror mirror_ports1 {type p ratio {1 4 2}}]
    list [lindex [regexp -inline -line {^\.subckt .*$} \
        [honwick::read_file [file join $honwick::build_dir spice mirror_ports1.spice]]] 0] \
        [dict keys [dict get $result pins]]
} -result {{.subckt mirror_ports1 D1 D2 D3 G S B} {D1 D2 D3 G S B}}

test mirror-islands-1 "each row of a mirror is one island with its dummies" -body {
    test_build mirror_island
    honwick::mirror mirror_island {type n w 0.5 l 0.13 ratio {1 2}}
    lindex [run_command $::env(PYTHON_EXE) tests/islands.py [write_gds mirror_island] mirror_island] 1
} -result "ring\nrow 8\nrow 8"

test mirror-islands-2 "a named group's row, parting dummy included, is one island" -body {
    test_build mirror_island2
    honwick::mirror mirror_island2 {type p w 0.5 l 0.13 ratio {1 1} group named}
    lindex [run_command $::env(PYTHON_EXE) tests/islands.py [write_gds mirror_island2] mirror_island2] 1
} -result "ring\nrow 7\nrow 7"
