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

# Fingers on each drain and the dummies' terminals of a generated mirror
proc mirror_summary {cell params} {
    test_build $cell
    honwick::mirror $cell $params
    set path [file join $honwick::build_dir spice $cell.spice]
    set fingers [dict create]
    set dummies {}
    set wrong 0
    foreach device [netlist_devices $path] {
        lassign $device name nodes
        lassign $nodes d g s b
        if {[string match DUMMY* $name]} {
            lappend dummies $nodes
        } else {
            dict incr fingers $d
            if {$g ne "G" || $s ne "S" || $b ne "B"} { incr wrong }
        }
    }
    return [list [lsort -stride 2 $fingers] [lsort -unique $dummies] [llength $dummies] $wrong]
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
    load mirror_island -silent
    select top cell
    set path [file normalize [file join $honwick::build_dir mirror_island.gds]]
    gds write $path
    lindex [run_command $::env(PYTHON_EXE) tests/islands.py $path mirror_island] 1
} -result "ring\nrow 8\nrow 8"
