# The pair's generated netlist and pins against its parameters.

source [file join [file dirname [info script]] common.tcl]

proc pair_netlist {name params} {
    test_build $name
    set result [honwick::pair $name $params]
    set path [file join $honwick::build_dir spice $name.spice]
    return [list $result $path]
}

# {G1 count, G2 count, dummies, wrong terminals, wrong sizes, wrong models,
# dummies on each strip net}. A dummy's strips are both on one net and its
# gate is at the body.
proc pair_summary {path type w l} {
    set body [expr {$type eq "n" ? "B" : "S"}]
    set model [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set counts [dict create G1 0 G2 0 dummy 0]
    set loads [dict create D1 0 D2 0 S 0]
    set wrong_nodes 0
    set wrong_sizes 0
    set wrong_models 0
    foreach device [netlist_devices $path] {
        lassign $device name nodes device_model device_w device_l
        lassign $nodes d g s b
        if {[string match DUMMY* $name]} {
            dict incr counts dummy
            if {$d ne $s || $g ne $body || $b ne $body || ![dict exists $loads $d]} {
                incr wrong_nodes
            } else {
                dict incr loads $d
            }
        } else {
            dict incr counts $g
            set drain [dict get {G1 D1 G2 D2} $g]
            if {$d ne $drain || $s ne "S" || $b ne $body} { incr wrong_nodes }
        }
        if {$device_w != $w || $device_l != $l} { incr wrong_sizes }
        if {$device_model ne $model} { incr wrong_models }
    }
    return [list [dict get $counts G1] [dict get $counts G2] [dict get $counts dummy] \
                 $wrong_nodes $wrong_sizes $wrong_models $loads]
}

foreach {serial params expected} {
    1 {type n w 1.0 l 0.5 fingers 2 rows 2} {2 2 4 0 0 0 {D1 2 D2 2 S 0}}
    2 {type p w 1.0 l 0.5 fingers 2 rows 2} {2 2 4 0 0 0 {D1 2 D2 2 S 0}}
    3 {type n w 2.5 l 0.7 fingers 4 rows 2} {4 4 4 0 0 0 {D1 0 D2 0 S 4}}
    4 {type p w 4.0 l 2.0 fingers 8 rows 2} {8 8 4 0 0 0 {D1 0 D2 0 S 4}}
    5 {type n w 0.3 l 0.3 fingers 12 rows 4} {12 12 8 0 0 0 {D1 4 D2 4 S 0}}
    6 {type p w 0.6 l 0.13 fingers 6 rows 2} {6 6 4 0 0 0 {D1 2 D2 2 S 0}}
} {
    test netlist-devices-$serial "pair $params: fingers, sizes, drains and dummies" -body {
        lassign [pair_netlist pair_net$serial $params] result path
        pair_summary $path [dict get $params type] [dict get $params w] [dict get $params l]
    } -result $expected
}

test netlist-ports-1 "an nmos pair has its body as a port" -body {
    lassign [pair_netlist pair_ports1 {type n}] result path
    list [lindex [regexp -inline -line {^\.subckt .*$} [honwick::read_file $path]] 0] [dict keys [dict get $result pins]]
} -result {{.subckt pair_ports1 D1 D2 G1 G2 S B} {D1 D2 G1 G2 S B}}

test netlist-ports-2 "a pmos pair's well is its tail, so it has no body port" -body {
    lassign [pair_netlist pair_ports2 {type p}] result path
    list [lindex [regexp -inline -line {^\.subckt .*$} [honwick::read_file $path]] 0] [dict keys [dict get $result pins]]
} -result {{.subckt pair_ports2 D1 D2 G1 G2 S} {D1 D2 G1 G2 S}}

test netlist-ports-3 "the layout numbers its port labels in the subcircuit's order" -body {
    test_build pair_ports3
    honwick::pair pair_ports3 {type n}
    set text [honwick::read_file [file join $honwick::build_dir mag pair_ports3.mag]]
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

# The pattern of a whole cell, row by row as the pair draws it: each side's
# fingers share one centroid in x and in y, as many face left (drain on the
# left) as right, and the dummies' outer strips, which repeat each row's end
# strips, put as many strips on D1 as on D2.
proc pattern_balance {fingers rows} {
    set per_row [expr {$fingers / $rows}]
    set x [dict create G1 0 G2 0]
    set y [dict create G1 0 G2 0]
    set facing [dict create G1 0 G2 0]
    set strips [dict create D1 0 D2 0 S 0]
    for {set r 0} {$r < $rows} {incr r} {
        lassign [honwick::pair_pattern $per_row [expr {$r % 2}]] gates sds
        for {set i 0} {$i < [llength $gates]} {incr i} {
            set gate [lindex $gates $i]
            dict incr x $gate $i
            dict incr y $gate $r
            dict incr facing $gate [expr {[lindex $sds $i] eq "S" ? 1 : -1}]
        }
        foreach net [concat [lindex $sds 0] $sds [lindex $sds end]] {
            dict incr strips $net
        }
    }
    return [list [expr {[dict get $x G1] == [dict get $x G2]}] \
                 [expr {[dict get $y G1] == [dict get $y G2]}] \
                 [dict get $facing G1] [dict get $facing G2] \
                 [expr {[dict get $strips D1] == [dict get $strips D2]}]]
}

foreach {fingers rows} {2 2  4 2  6 2  8 2  32 2  4 4  8 4  12 4  32 4} {
    test netlist-pattern-$fingers-$rows "$fingers fingers a side in $rows row(s): common centroid" -body {
        pattern_balance $fingers $rows
    } -result {1 1 0 0 1}
}

test netlist-pattern-uncentred "one row of two fingers a side, which the pair refuses, is off centre" -body {
    pattern_balance 2 1
} -result {0 1 0 0 1}

test netlist-rows "the second row swaps the sides" -body {
    list [honwick::pair_pattern 2 0] [honwick::pair_pattern 2 1]
} -result {{{G1 G1 G2 G2} {S D1 S D2 S}} {{G2 G2 G1 G1} {S D2 S D1 S}}}

test netlist-rows-odd "a row with an odd count a side ends in one drain of each side" -body {
    list [honwick::pair_pattern 1 0] [honwick::pair_pattern 3 1]
} -result {{{G1 G2} {D1 S D2}} {{G2 G1 G1 G2 G2 G1} {D2 S D1 S D2 S D1}}}

test netlist-rows-four "a row of four fingers a side ends in source strips" -body {
    honwick::pair_pattern 4 0
} -result {{G1 G1 G2 G2 G2 G2 G1 G1} {S D1 S D2 S D2 S D1 S}}
