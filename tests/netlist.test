# The pair's generated netlist and pins against its parameters.

source [file join [file dirname [info script]] common.tcl]

proc pair_netlist {name params} {
    test_build $name
    set result [honwick::pair $name $params]
    set path [file join $honwick::build_dir spice $name.spice]
    return [list $result $path]
}

# {G1 count, G2 count, dummies, wrong terminals, wrong sizes, wrong models}
proc pair_summary {path type w l} {
    set body [expr {$type eq "n" ? "B" : "S"}]
    set model [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set counts [dict create G1 0 G2 0 dummy 0]
    set wrong_nodes 0
    set wrong_sizes 0
    set wrong_models 0
    foreach device [netlist_devices $path] {
        lassign $device name nodes device_model device_w device_l
        lassign $nodes d g s b
        if {[string match DUMMY* $name]} {
            dict incr counts dummy
            if {$nodes ne [list $body $body $body $body]} { incr wrong_nodes }
        } else {
            dict incr counts $g
            set drain [dict get {G1 D1 G2 D2} $g]
            if {$d ne $drain || $s ne "S" || $b ne $body} { incr wrong_nodes }
        }
        if {$device_w != $w || $device_l != $l} { incr wrong_sizes }
        if {$device_model ne $model} { incr wrong_models }
    }
    return [list [dict get $counts G1] [dict get $counts G2] [dict get $counts dummy] \
                 $wrong_nodes $wrong_sizes $wrong_models]
}

foreach {serial params expected} {
    1 {type n w 1.0 l 0.5 fingers 2 rows 1} {2 2 2 0 0 0}
    2 {type p w 1.0 l 0.5 fingers 2 rows 1} {2 2 2 0 0 0}
    3 {type n w 2.5 l 0.7 fingers 4 rows 1} {4 4 2 0 0 0}
    4 {type p w 4.0 l 2.0 fingers 8 rows 2} {8 8 4 0 0 0}
    5 {type n w 0.3 l 0.3 fingers 12 rows 3} {12 12 6 0 0 0}
} {
    test netlist-devices-$serial "pair $params: fingers, sizes, drains and dummies" -body {
        lassign [pair_netlist pair_net$serial $params] result path
        pair_summary $path [dict get $params type] [dict get $params w] [dict get $params l]
    } -result $expected
}

test netlist-ports-1 "an nmos pair has its body as a port" -body {
    lassign [pair_netlist pair_ports1 {type n}] result path
    list [lindex [regexp -inline -line {^\.subckt .*$} [read_text $path]] 0] [dict keys [dict get $result pins]]
} -result {{.subckt pair_ports1 D1 D2 G1 G2 S B} {D1 D2 G1 G2 S B}}

test netlist-ports-2 "a pmos pair's well is its tail, so it has no body port" -body {
    lassign [pair_netlist pair_ports2 {type p}] result path
    list [lindex [regexp -inline -line {^\.subckt .*$} [read_text $path]] 0] [dict keys [dict get $result pins]]
} -result {{.subckt pair_ports2 D1 D2 G1 G2 S} {D1 D2 G1 G2 S}}

test netlist-ports-3 "the layout numbers its port labels in the subcircuit's order" -body {
    test_build pair_ports3
    honwick::pair pair_ports3 {type n}
    set text [read_text [file join $honwick::build_dir mag pair_ports3.mag]]
    set order {}
    foreach {all name index} [regexp -all -inline {[fr]label \S+ [^\n]* (\S+)\nport (\d+)} $text] {
        lappend order [list $index $name]
    }
    set names {}
    foreach entry [lsort -integer -index 0 $order] {
        lappend names [lindex $entry 1]
    }
    set names
} -result {D1 D2 G1 G2 S B}

# The row pattern: each side's fingers share one centroid, and as many face
# left (drain on the left) as right.
proc pattern_balance {per_row swapped} {
    lassign [honwick::pair_pattern $per_row $swapped] gates sds
    set sum [dict create G1 0 G2 0]
    set facing [dict create G1 0 G2 0]
    for {set i 0} {$i < [llength $gates]} {incr i} {
        set gate [lindex $gates $i]
        dict incr sum $gate $i
        dict incr facing $gate [expr {[lindex $sds $i] eq "S" ? 1 : -1}]
    }
    return [list [expr {[dict get $sum G1] == [dict get $sum G2]}] [dict get $facing G1] [dict get $facing G2]]
}

foreach per_row {2 4 8 16} {
    foreach swapped {0 1} {
        test netlist-pattern-$per_row-$swapped "$per_row fingers a side, swapped $swapped: common centroid" -body {
            pattern_balance $per_row $swapped
        } -result {1 0 0}
    }
}

test netlist-rows "the second row swaps the sides" -body {
    list [honwick::pair_pattern 2 0] [honwick::pair_pattern 2 1]
} -result {{{G1 G2 G2 G1} {D1 S D2 S D1}} {{G2 G1 G1 G2} {D2 S D1 S D2}}}
