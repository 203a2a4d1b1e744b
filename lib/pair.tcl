# Common-centroid differential pair of lv MOS fingers inside its guard ring.
#
# Each row runs ABBA ABBA ... and the next row the swapped pattern, so both
# sides share one centroid and have as many fingers facing left as right.
# An nmos pair sits in a p+ ring tied to its body port B; a pmos pair sits in
# an n-well tied to its tail S, and so do its dummies.

# A finger holds a contact across its width, and a gate one along its length
proc honwick::pair_spec {} {
    set w_min [expr {([rule_nm Cnt.a] + 2 * [rule_nm Cnt.c]) / 1000.0}]
    set l_min [expr {([rule_nm Cnt.a] + 2 * [rule_nm Cnt.d]) / 1000.0}]
    return [list \
        {type choice n {n p}} \
        [list w length 1.0 $w_min 20.0] \
        [list l length 0.5 $l_min 10.0] \
        {fingers count 2 2 32} \
        {rows count 1 1 4} \
        [list tap length 0.4 $w_min 2.0]]
}

proc honwick::pair_ports {type} {
    return [expr {$type eq "n" ? {D1 D2 G1 G2 S B} : {D1 D2 G1 G2 S}}]
}

# Gate nets of one row, and the net of each strip between and beside them
proc honwick::pair_pattern {per_row swapped} {
    set first [expr {$swapped ? "G2" : "G1"}]
    set second [expr {$swapped ? "G1" : "G2"}]
    set gates {}
    for {set i 0} {$i < $per_row / 2} {incr i} {
        lappend gates $first $second $second $first
    }
    set drain [dict create G1 D1 G2 D2]
    set sds [list [dict get $drain [lindex $gates 0]]]
    for {set i 1} {$i < [llength $gates]} {incr i} {
        set left [lindex $gates [expr {$i - 1}]]
        set right [lindex $gates $i]
        lappend sds [expr {$left eq $right ? [dict get $drain $left] : "S"}]
    }
    lappend sds [dict get $drain [lindex $gates end]]
    return [list $gates $sds]
}

proc honwick::pair {name params} {
    set p [check_params $name [pair_spec] $params]
    dict with p {}
    if {$fingers % $rows != 0 || ($fingers / $rows) % 2 != 0} {
        error "$name: parameter fingers = $fingers cannot be centred in $rows row(s):\
               each row needs an even number of fingers a side"
    }
    set per_row [expr {$fingers / $rows}]
    set ring_net [expr {$type eq "n" ? "B" : "S"}]
    set rails {S D1 D2}

    new_cell $name

    # Outline of the rows, and the ring around it
    set fingers_row [expr {2 * $per_row}]
    set width [row::active_width $fingers_row $l]
    set margin [row::dummy_margin $l]
    lassign [row::extent $w [llength $rails]] low high
    set row_pitch [expr {$high - $low + $row::row_space}]
    set content [list [expr {-$margin}] $low [expr {$width + $margin}] \
                      [expr {($rows - 1) * $row_pitch + $high}]]
    # Room between the rows' outline and the ring, for the implants and wells
    set clearance 600
    lassign $content cx0 cy0 cx1 cy1
    set inside [list [expr {$cx0 - $clearance}] [expr {$cy0 - $clearance}] \
                     [expr {$cx1 + $clearance}] [expr {$cy1 + $clearance}]]

    # Rows
    set straps [row::strap_spans {G1 D1 S D2 G2} [snap [expr {$width / 2}]]]
    set drawn {}
    set lines {}
    set count [dict create G1 0 G2 0]
    for {set r 0} {$r < $rows} {incr r} {
        lassign [pair_pattern $per_row [expr {$r % 2}]] gates sds
        set row [row::draw [dict create type $type w $w l $l gates $gates sds $sds \
            top {G1} rails $rails straps $straps x0 0 y0 [expr {$r * $row_pitch}]]]
        lappend drawn $row
        foreach device [dict get $row devices] {
            lassign $device gate left right
            set drain [expr {$left eq "S" ? $right : $left}]
            set side [string index $gate 1]
            dict incr count $gate
            lappend lines [mos_line "M${side}_[dict get $count $gate]" $drain $gate S $ring_net $type $w $l]
        }
        foreach side {left right} {
            lappend lines [mos_line "DUMMY_R${r}_$side" $ring_net $ring_net $ring_net $ring_net $type $w $l]
        }
    }

    # Straps over all rows, and the ring
    set strap_y0 [lindex [dict get [lindex $drawn 0] buses G2] 1]
    set strap_y1 [lindex [dict get [lindex $drawn end] buses G1] 3]
    set strap_boxes [row::straps $straps $drawn $strap_y0 $strap_y1]
    set ring [ring_[expr {$type eq "n" ? "psub" : "nwell"}]_draw $inside $tap]
    lassign $inside ix0 iy0 ix1 iy1
    foreach row $drawn {
        lassign [dict get $row bars left] bx0 by0 bx1 by1
        paint_box metal1 $ix0 $by0 $bx0 $by1
        lassign [dict get $row bars right] bx0 by0 bx1 by1
        paint_box metal1 $bx1 $by0 $ix1 $by1
    }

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

    # Pins in the subcircuit's order
    set pins [dict create]
    set index 1
    foreach port [pair_ports $type] {
        if {$port eq "B"} {
            set pins [dict merge $pins [pin B metal1 $index [dict get $ring sides bottom]]]
        } else {
            set pins [dict merge $pins [pin $port metal3 $index [dict get $strap_boxes $port]]]
        }
        incr index
    }

    save_cell $name
    write_spice $name pair [pair_ports $type] $lines
    return [dict create bbox [box_um [dict get $ring bbox]] pins $pins nets [pair_ports $type]]
}
