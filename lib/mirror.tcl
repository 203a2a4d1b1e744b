# Ratioed group of lv MOS unit devices with a shared gate and source, inside
# its guard ring.
#
# A unit is two fingers around a drain strip, with source strips on both
# sides, so every row ends in source strips and its end dummies load only S.
# The units run in an order that spreads each device along the row. In the
# centroid pattern a second row takes the reverse order and is drawn upside
# down, so every device's centroid falls on the cell's centre; the
# interdigitated pattern is the first row alone. The ring is the body B, and
# the dummies' gates sit on it.

proc honwick::mirror_spec {} {
    set w_min [expr {([rule_nm Cnt.a] + 2 * [rule_nm Cnt.c]) / 1000.0}]
    return [list \
        {type choice n {n p}} \
        [list w length 1.0 $w_min 20.0] \
        [list l length 1.0 [rule Gat.a] 10.0] \
        {ratio units {1 1} 1 8 4} \
        {pattern choice centroid {centroid interdigitated}} \
        [list tap length 0.4 $w_min 2.0]]
}

proc honwick::mirror_ports {devices} {
    set ports {}
    for {set k 1} {$k <= $devices} {incr k} {
        lappend ports D$k
    }
    return [concat $ports G S B]
}

# Device index of each unit along a row: at each place the device furthest
# behind its share of the row so far, the first of equals
proc honwick::mirror_order {ratio} {
    set total [tcl::mathop::+ {*}$ratio]
    set placed [lrepeat [llength $ratio] 0]
    set order {}
    for {set p 1} {$p <= $total} {incr p} {
        set best -1
        set lag 0
        for {set k 0} {$k < [llength $ratio]} {incr k} {
            set behind [expr {double([lindex $ratio $k]) * $p / $total - [lindex $placed $k]}]
            if {$best < 0 || $behind > $lag + 1e-9} {
                set best $k
                set lag $behind
            }
        }
        lset placed $best [expr {[lindex $placed $best] + 1}]
        lappend order $best
    }
    return $order
}

# Gate nets of one row and the net of each strip, from its units' order
proc honwick::mirror_row {order} {
    set gates {}
    set sds {S}
    foreach device $order {
        lappend gates G G
        lappend sds D[expr {$device + 1}] S
    }
    return [list $gates $sds]
}

proc honwick::mirror {name params} {
    set p [check_params $name [mirror_spec] $params]
    dict with p {}
    set devices [llength $ratio]
    set ports [mirror_ports $devices]
    set rails [lrange $ports 0 end-3]
    set rails [linsert $rails 0 S]

    new_cell $name

    set order [mirror_order $ratio]
    set specs {}
    set orders [list $order]
    if {$pattern eq "centroid"} {
        lappend orders [lreverse $order]
    }
    set flip 0
    foreach row_order $orders {
        lassign [mirror_row $row_order] gates sds
        lappend specs [dict create gates $gates sds $sds top G rails $rails flip $flip]
        set flip 1
    }
    set strap_nets [concat G [lrange $ports 0 end-3] S]
    set block [row::ringed $type $w $l $specs $strap_nets B $tap]

    # Netlist
    set lines {}
    set count [dict create]
    set r 0
    foreach row [dict get $block rows] {
        foreach device [dict get $row devices] {
            lassign $device gate left right
            set drain [expr {$left eq "S" ? $right : $left}]
            dict incr count $drain
            lappend lines [mos_line "M[string range $drain 1 end]_[dict get $count $drain]" \
                $drain G S B $type $w $l]
        }
        foreach side {left right} dummy [dict get $row dummies] {
            lassign $dummy gate left right
            lappend lines [mos_line "DUMMY_R${r}_$side" $left $gate $right B $type $w $l]
        }
        incr r
    }

    # Pins in the subcircuit's order
    set ring [dict get $block ring]
    set pins [dict create]
    set index 1
    foreach port $ports {
        if {$port eq "B"} {
            set pins [dict merge $pins [pin B metal1 $index [dict get $ring sides bottom]]]
        } else {
            set pins [dict merge $pins [pin $port metal3 $index [dict get $block straps $port]]]
        }
        incr index
    }

    save_cell $name
    write_spice $name mirror $ports $lines
    return [dict create bbox [box_um [dict get $ring bbox]] pins $pins nets $ports]
}
