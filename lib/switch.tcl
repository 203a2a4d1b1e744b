# NMOS, PMOS or transmission-gate switch of lv MOS fingers inside its guard rings.
#
# Each device is one row of fingers on one gate net, whose strips alternate
# between A and B, with a dummy at each end whose gate sits on the device's
# ring: an nmos in a p+ ring tied to BN, a pmos in an n-well ring tied to BP. A
# transmission gate draws the pmos upside down above the nmos, and its A and B
# straps run on across both rings.

namespace eval honwick::switch {
    # From the p+ ring's outer edge to the n-well of a transmission gate,
    # well over NW.f (0.24 um), so that the implants around both taps keep clear
    variable ring_gap 600
}

proc honwick::switch_spec {} {
    return [lreplace [mos_spec 0.13 {{fingers count 1 1 16}}] 0 0 {type choice n {n p tg}}]
}

proc honwick::switch_ports {type} {
    return [dict get {n {A B G BN} p {A B G BP} tg {A B GN GP BN BP}} $type]
}

# Gate nets of one row and the net of each strip, A first
proc honwick::switch_pattern {fingers gate} {
    set sds {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend sds [expr {$k % 2 ? "B" : "A"}]
    }
    return [list [lrepeat $fingers $gate] $sds]
}

# Device lines of one drawn row: its fingers in order, then its end dummies
proc honwick::switch_netlist {row type w l body} {
    set prefix [string toupper $type]
    set lines {}
    set k 0
    foreach device [dict get $row devices] {
        lassign $device gate left right
        lappend lines [mos_line "M${prefix}_[incr k]" $left $gate $right $body $type $w $l]
    }
    foreach side {left right} dummy [dict get $row dummies] {
        lassign $dummy gate left right
        lappend lines [mos_line "DUMMY${prefix}_$side" $left $gate $right $body $type $w $l]
    }
    return $lines
}

# One device's row in its ring, with straps A, the gate and B. The gate is
# contacted below the row, so that its bus does not run beside B's rail,
# which doubled the gate's coupling to B.
proc honwick::switch_block {type w l fingers gate body tap} {
    lassign [switch_pattern $fingers $gate] gates sds
    set spec [dict create gates $gates sds $sds top {} rails {A B} flip 0]
    return [row::ringed $type $w $l [list $spec] [list A $gate B] $body $tap]
}

# The boxes of a block drawn upside down about y = axis
proc honwick::switch_mirror_block {block axis} {
    dict set block rows [lmap row [dict get $block rows] {row::mirror $row $axis}]
    set straps [dict create]
    dict for {net box} [dict get $block straps] {
        dict set straps $net [mirror_box $box $axis]
    }
    dict set block straps $straps
    set ring [dict get $block ring]
    set sides [dict create]
    dict for {side box} [dict get $ring sides] {
        dict set sides $side [mirror_box $box $axis]
    }
    dict set ring sides $sides
    foreach key {outer bbox} {
        dict set ring $key [mirror_box [dict get $ring $key] $axis]
    }
    dict set block ring $ring
    return $block
}

# The proc is mos_switch, since a proc named switch in this namespace would
# hide Tcl's own switch command from every proc there.
proc honwick::mos_switch {name params} {
    variable switch::ring_gap
    set p [check_params $name [switch_spec] $params]
    dict with p {}
    set ports [switch_ports $type]

    new_cell $name

    set blocks [dict create]
    set lines {}
    if {$type ne "p"} {
        set gate [expr {$type eq "n" ? "G" : "GN"}]
        dict set blocks n [switch_block n $w $l $fingers $gate BN $tap]
        lappend lines {*}[switch_netlist [lindex [dict get $blocks n rows] 0] n $w $l BN]
    }
    if {$type eq "p"} {
        dict set blocks p [switch_block p $w $l $fingers G BP $tap]
    } elseif {$type eq "tg"} {
        # Upside down above the nmos ring: its own top edge, the well's,
        # lands one ring gap above the p+ ring
        set below [lindex [dict get $blocks n ring outer] 3]
        set well_top [expr {[lindex [dict get $blocks n inside] 3] + $tap + [rule_nm NW.e]}]
        set axis [ceil_nm [expr {($below + $ring_gap + $well_top) / 2000.0}]]
        set block [mirrored $axis {switch_block p $w $l $fingers GP BP $tap}]
        dict set blocks p [switch_mirror_block $block $axis]
    }
    if {$type ne "n"} {
        lappend lines {*}[switch_netlist [lindex [dict get $blocks p rows] 0] p $w $l BP]
    }

    # A and B straps across both rings
    if {$type eq "tg"} {
        foreach net {A B} {
            lassign [dict get $blocks n straps $net] x0 y0 x1 y1
            lassign [dict get $blocks p straps $net] px0 py0 px1 py1
            paint_box metal3 $x0 $y1 $x1 $py0
        }
    }

    # Ports: A, B and the gates on their straps, each bulk tie on its ring
    set pins [dict create]
    set index 1
    foreach port $ports {
        if {$port in {BN BP}} {
            set side [expr {$port eq "BN" ? "n" : "p"}]
            set box [dict get $blocks $side ring sides bottom]
            set layer metal1
        } else {
            set side [expr {$port eq "GP" || $type eq "p" ? "p" : "n"}]
            set box [dict get $blocks $side straps $port]
            set layer metal3
        }
        set pins [dict merge $pins [pin $port $layer $index $box]]
        incr index
    }
    set bbox ""
    foreach block [dict values $blocks] {
        set bbox [box_union $bbox [dict get $block ring bbox]]
    }

    save_cell $name
    write_spice $name switch $ports $lines
    return [dict create bbox [box_um $bbox] pins $pins nets $ports]
}
