# The capacitor array's unit order and its generated netlist.

source [file join [file dirname [info script]] common.tcl]

foreach {ratio expected} {
    {1 1}     {0 1 1 0}
    {1 2}     {1 0 1}
    {1 1 2 4} {3 2 3 0 1 3 2 3 3 2 3 1 0 3 2 3}
    {3}       {0 0 0}
} {
    test caparray-order-[join $ratio _] "ratio $ratio: the column reads the same from either end" -body {
        honwick::caparray_order $ratio
    } -result $expected
}

# Units of each group, and whether each group's centroid is the middle
proc order_balance {ratio} {
    set order [honwick::caparray_order $ratio]
    set middle [expr {([llength $order] - 1) / 2.0}]
    set result {}
    for {set k 0} {$k < [llength $ratio]} {incr k} {
        set places [lsearch -all -exact $order $k]
        set mean [expr {([tcl::mathop::+ 0 {*}$places]) / double([llength $places])}]
        lappend result [llength $places] [expr {abs($mean - $middle) < 1e-9}]
    }
    return $result
}

test caparray-balance-1 "1:3 doubles both groups to keep the column symmetric" -body {
    order_balance {1 3}
} -result {2 1 6 1}

test caparray-balance-2 "8:1:2:3 keeps every group on the middle" -body {
    order_balance {8 1 2 3}
} -result {16 1 2 1 4 1 6 1}

test caparray-balance-3 "a lone odd group takes the middle place" -body {
    order_balance {2 1 4}
} -result {2 1 1 1 4 1}

# Units on each top plate, dummies, and lines of the wrong size
proc caparray_summary {cell params} {
    test_build $cell
    set result [honwick::caparray $cell $params]
    set path [file join $honwick::build_dir spice $cell.spice]
    set counts [dict create]
    set wrong 0
    set size [format %.3f [dict get $params unit]]
    foreach line [split [honwick::read_file $path] \n] {
        if {[regexp {^X(\S+) (\S+) (\S+) cap_cmim w=(\S+)u l=(\S+)u$} $line -> name top bottom w l]} {
            dict incr counts $top
            if {$bottom ne "BOT" || $w ne $size || $l ne $size} { incr wrong }
        }
    }
    return [list [lsort -stride 2 $counts] $wrong [dict keys [dict get $result pins]]]
}

test caparray-netlist-1 "1:1:2:4: units of each group, a dummy beside every unit" -body {
    caparray_summary caparray_net1 {unit 6.0 ratio {1 1 2 4}}
} -result {{BOT 83 T1 2 T2 2 T3 4 T4 8} 0 {T1 T2 T3 T4 BOT}}

test caparray-netlist-2 "1:2 at the smallest unit" -body {
    caparray_summary caparray_net2 {unit 4.0 ratio {1 2}}
} -result {{BOT 18 T1 1 T2 2} 0 {T1 T2 BOT}}

test caparray-netlist-3 "the top plate comes first on every unit" -body {
    test_build caparray_net3
    honwick::caparray caparray_net3 {ratio {1 2}}
    lindex [regexp -inline -line {^XC2_1 .*$} \
        [honwick::read_file [file join $honwick::build_dir spice caparray_net3.spice]]] 0
} -result {XC2_1 T2 BOT cap_cmim w=6.000u l=6.000u}
