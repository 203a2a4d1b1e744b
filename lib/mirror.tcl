# Ratioed group of lv MOS unit devices inside its guard ring.
#
# A unit is two fingers around a drain strip, with source strips on both
# sides, so every row ends in source strips and its end dummies load only a
# source. The units run in an order that spreads each device along the row.
# In the centroid pattern a second row takes the reverse order and is drawn
# upside down, so every device's centroid falls on the cell's centre; the
# interdigitated pattern is the first row alone. In a mirror the devices share
# one gate G and one source S. In a named group each device has its own gate
# and source, and where two devices' units meet, a dummy finger parts their
# sources. The ring is the body B, and every dummy's gate sits on it.

proc honwick::mirror_spec {} {
    return [mos_spec 1.0 {
        {ratio units {1 1} 1 16 4}
        {pattern choice centroid {centroid interdigitated}}
        {group choice shared {shared named}}
    }]
}

proc honwick::mirror_ports {devices group} {
    set drains {}
    set gates {}
    set sources {}
    for {set k 1} {$k <= $devices} {incr k} {
        lappend drains D$k
        lappend gates G$k
        lappend sources S$k
    }
    if {$group eq "shared"} {
        return [concat $drains G S B]
    }
    return [concat $drains $gates $sources B]
}

# Gate and source nets of device k, counted from 0
proc honwick::mirror_nets {group k} {
    if {$group eq "shared"} {
        return {G S}
    }
    return [list G[expr {$k + 1}] S[expr {$k + 1}]]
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

# Gate nets of one row and the net of each strip, from its units' order; a
# finger on B parts two devices' sources
proc honwick::mirror_row {order group} {
    lassign [mirror_nets $group [lindex $order 0]] gate source
    set gates {}
    set sds [list $source]
    foreach device $order {
        lassign [mirror_nets $group $device] gate next
        if {$next ne [lindex $sds end]} {
            lappend gates B
            lappend sds $next
        }
        lappend gates $gate $gate
        lappend sds D[expr {$device + 1}] $next
    }
    return [list $gates $sds]
}

proc honwick::mirror {name params} {
    set p [check_params $name [mirror_spec] $params]
    dict with p {}
    set devices [llength $ratio]
    if {$group eq "named" && $devices > 2} {
        error "$name: parameter ratio = '$ratio' names $devices devices:\
               a named group holds one or two, one gate above the rows and one below"
    }
    set ports [mirror_ports $devices $group]
    set drains [lrange $ports 0 [expr {$devices - 1}]]
    set gates [expr {$group eq "shared" ? "G" : [lrange $ports $devices [expr {2 * $devices - 1}]]}]
    set sources [expr {$group eq "shared" ? "S" : [lrange $ports [expr {2 * $devices}] end-1]}]

    new_cell $name

    # A twin row swaps the named gates and the rails, as the pair does
    set order [mirror_order $ratio]
    set orders [list $order]
    if {$pattern eq "centroid"} {
        lappend orders [lreverse $order]
    }
    set specs {}
    set flip 0
    foreach row_order $orders {
        lassign [mirror_row $row_order $group] row_gates sds
        set rails [concat $sources $drains]
        set top [lindex $gates 0]
        if {$flip} {
            set rails [concat [lreverse $sources] [lreverse $drains]]
            set top [lindex $gates end]
        }
        lappend specs [dict create gates $row_gates sds $sds top $top rails $rails flip $flip]
        set flip 1
    }
    if {$group eq "shared"} {
        set strap_nets [concat G $drains S]
    } else {
        set strap_nets [concat [lindex $gates 0] [lindex $drains 0] $sources \
                               [lrange $drains 1 end] [lrange $gates 1 end]]
    }
    set block [row::ringed $type $w $l $specs $strap_nets B $tap]

    set lines [row::netlist [dict get $block rows] $type $w $l B]
    set ring [dict get $block ring]
    set pins [row::pins $ports $ring [dict get $block straps]]

    save_cell $name
    write_spice $name mirror $ports $lines
    return [dict create bbox [box_um [dict get $ring bbox]] pins $pins nets $ports]
}
