# Common-centroid differential pair of lv MOS fingers inside its guard ring.
#
# The fingers of one side come in pairs around a shared drain, ordered ABBA
# along a row, and a row with an odd count a side starts with a lone finger of
# one side and ends with one of the other. Rows come in twins: the second is
# the first with the sides swapped and drawn upside down, so both sides share
# one centroid, face left as often as right and see the same gate and drain
# wiring. Each row ends in a dummy on its own diffusion, with its gate at the
# ring's potential: an nmos pair sits in a p+ ring tied to its body port B, a
# pmos pair in an n-well tied to its tail S.

proc honwick::pair_spec {} {
    return [mos_spec 0.5 {{fingers count 4 2 32} {rows count 2 2 4}}]
}

proc honwick::pair_ports {type} {
    return [expr {$type eq "n" ? {D1 D2 G1 G2 S B} : {D1 D2 G1 G2 S}}]
}

# Gate nets of one row, and the net of each strip between and beside them
proc honwick::pair_pattern {per_row swapped} {
    set first [expr {$swapped ? "G2" : "G1"}]
    set second [expr {$swapped ? "G1" : "G2"}]
    set gates {}
    if {$per_row % 2 == 0} {
        for {set i 0} {$i < $per_row} {incr i} {
            set side [expr {$i % 4 == 0 || $i % 4 == 3 ? $first : $second}]
            lappend gates $side $side
        }
    } else {
        lappend gates $first
        for {set i 0} {$i < $per_row - 1} {incr i} {
            set side [expr {$i % 2 == 0 ? $second : $first}]
            lappend gates $side $side
        }
        lappend gates $second
    }

    # Strips alternate between the tail and a drain shared by one side
    set drain [dict create G1 D1 G2 D2]
    set sds {}
    for {set k 0} {$k <= [llength $gates]} {incr k} {
        if {($k + $per_row) % 2 == 0} {
            lappend sds S
        } else {
            lappend sds [dict get $drain [lindex $gates [expr {min($k, [llength $gates] - 1)}]]]
        }
    }
    return [list $gates $sds]
}

# Rails from the diffusion up. A swapped row swaps the drains' rails too, and
# contacts its other gate above, so that two rows give each side the same wiring.
proc honwick::pair_rails {swapped} {
    return [expr {$swapped ? {S D2 D1} : {S D1 D2}}]
}

proc honwick::pair_centred {fingers rows} {
    return [expr {$rows % 2 == 0 && $fingers % $rows == 0}]
}

proc honwick::pair {name params} {
    set p [check_params $name [pair_spec] $params]
    dict with p {}
    if {$rows % 2 != 0} {
        error "$name: parameter rows = $rows must be even:\
               each row needs its swapped twin for equal wiring on both sides"
    }
    if {![pair_centred $fingers $rows]} {
        error "$name: parameter fingers = $fingers cannot be centred in $rows rows:\
               each row needs the same number of fingers a side"
    }
    set per_row [expr {$fingers / $rows}]
    set ring_net [expr {$type eq "n" ? "B" : "S"}]

    new_cell $name

    set specs {}
    for {set r 0} {$r < $rows} {incr r} {
        set swapped [expr {$r % 2}]
        lassign [pair_pattern $per_row $swapped] gates sds
        lappend specs [dict create gates $gates sds $sds top [lindex $gates 0] \
            rails [pair_rails $swapped] flip $swapped]
    }
    set block [row::ringed $type $w $l $specs {G1 D1 S D2 G2} $ring_net $tap]
    set strap_boxes [dict get $block straps]
    set ring [dict get $block ring]
    set iy1 [lindex [dict get $block inside] 3]

    set lines [row::netlist [dict get $block rows] $type $w $l $ring_net]

    # A pmos pair's tail strap climbs to the ring, which ties the well
    if {$type eq "p"} {
        lassign [dict get $strap_boxes S] sx0 sy0 sx1 sy1
        set xc [expr {($sx0 + $sx1) / 2}]
        set yc [expr {$iy1 + [snap [expr {$tap / 2}]]}]
        set top [expr {$yc + [rule_nm V2.a] / 2 + [rule_nm M3.c1]}]
        paint_box metal3 $sx0 $sy1 $sx1 $top
        set half [expr {max([rule_nm V1.a] / 2 + [rule_nm M2.c1], [ceil_nm [expr {sqrt([rule M2.d]) / 2}]])}]
        paint_box metal2 [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
        paint_via via1 $xc $yc
        paint_via via2 $xc $yc
        dict set strap_boxes S [list $sx0 $sy0 $sx1 $top]
    }

    set pins [row::pins [pair_ports $type] $ring $strap_boxes]

    save_cell $name
    write_spice $name pair [pair_ports $type] $lines
    return [dict create bbox [box_um [dict get $ring bbox]] pins $pins nets [pair_ports $type]]
}
