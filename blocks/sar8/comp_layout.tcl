# Draws the comparator whole: build/mag/sar8_comp.mag beside its netlist.
#
# The two halves mirror each other about x = 0. The centre column holds, from
# the VSS rail up, the nmos latch, the pmos latch, the input pair and the tail
# switch, centred on the axis by their straps, with grounded plates below and
# above each latch. Each wing holds its half's resets, inverter and NAND gate
# in one stack, the left wing flipped. Straps reach Metal5 trunks beside the
# column through Metal4 stubs, and the two stubs of a matched pair lie either
# side of their cell's middle if they cross the axis, at one height if not.

set here [file dirname [file normalize [info script]]]
source [file join $here comp_netlist.tcl]

namespace eval sar8::comp::layout {
    variable rail 1500
    variable wire 300
    variable track 600
    variable ring_side 400
    # From an nmos cell's p+ ring to a pmos cell's n-well, as in the
    # transmission-gate switch
    variable ring_gap 600
    # Between n-wells on different nets, over NW.b1 (1.8 um)
    variable well_gap 2000
    # From the VSS rail up to the nmos latch, so that the rail, beyond the
    # plate under the latch, adds little to its lowest bus, Q1's gates
    variable latch_lift 1500
    # Grounded plates beside the latches: their height, and their space from
    # a cell's edge. Tabs join a plate's Metal1 to the side of a ring 0.4 um
    # wide that runs the plate's length, so the space is rule M1.e's (0.22 um
    # beside Metal1 wider than 0.3 um over a run of more than 1 um)
    variable plate_height 240
    variable plate_space 220
    variable supply_width 600
    variable edge 500
    # Spacing that the wires of different nets keep, the wide-line rule Mn.e
    variable space 240

    # A wing's signal trunks from the line of its G straps, and its supply
    # trunks from its outer edge, outward. X keeps two tracks or more from
    # Q and QB, since one track from QB over its whole run gave it 2 fF.
    variable trunk_offsets {Q -4600 X -3400 QB -1600 OUT -800 OTHER -200 CLK 400}
    variable supply_offsets {VSS 450 VDD 1350}
    # The shortest stub or trunk, for the Metal4 and Metal5 area (0.144 um2)
    variable shortest 600
    # Half the height that the Q stubs and the input stubs keep free around
    # them, so that they run 1.1 um from the X stubs rather than 0.5 um
    variable apart 1050

    # Each half's nets and instances by role; r is the right wing, l the left
    variable halves {
        r {sign 1 X X2 Q Q2 QB Q2B OUT OUTP OTHER OUTN INNER NP
           reset_q Xreset_q2 inverter_n Xinv_q2_n inverter_p Xinv_q2_p
           reset_x Xreset_x2 nand_n2 Xoutp_n2 nand_n1 Xoutp_n1
           nand_p2 Xoutp_p2 nand_p1 Xoutp_p1}
        l {sign -1 X X1 Q Q1 QB Q1B OUT OUTN OTHER OUTP INNER NN
           reset_q Xreset_q1 inverter_n Xinv_q1_n inverter_p Xinv_q1_p
           reset_x Xreset_x1 nand_n2 Xoutn_n2 nand_n1 Xoutn_n1
           nand_p2 Xoutn_p2 nand_p1 Xoutn_p1}
    }

    # A wing's stack from the VSS rail up: each role, how it stands on the
    # one below (on the rail, abutting it ring to ring, a gap above it, or
    # beside the pmos latch), and its stubs as {track port trunk}. The
    # NAND's inner node is drawn apart.
    variable stack {
        reset_q    rail  {{0 G CLK} {1 A Q}}
        inverter_n abut  {{0 G Q} {1 A QB}}
        inverter_p latch {{0 B QB} {1 G Q}}
        reset_x    gap   {{0 G CLK} {1 A X}}
        nand_n2    abut  {{0 G OTHER}}
        nand_n1    abut  {{0 G QB} {1 A OUT}}
        nand_p2    gap   {{0 G OTHER} {1 B OUT}}
        nand_p1    abut  {{0 G QB} {1 B OUT}}
    }
    # Straps tied down to their own cell's ring
    variable ties {
        reset_q B inverter_n B inverter_p A reset_x B nand_n2 B nand_p2 A nand_p1 A
    }
    # Rings that reach a supply trunk, by role: the track of the ring stack
    variable ring_stacks {inverter_p {VDD 2} reset_x {VSS 2} nand_p1 {VDD 2}}

    # Filled in by the drawing: each instance's cell, shift and flip; each
    # trunk's net, x and stub heights; each wire drawn, for the spacing check
    variable placed [dict create]
    variable trunks [dict create]
    variable wires {}
}

# Instances and their nets

proc sar8::comp::layout::cell_of {instance} {
    dict get $::instance_cells $instance
}

proc sar8::comp::layout::net_of {instance port} {
    set cell [cell_of $instance]
    set index [lsearch -exact [dict get $::drawn($cell) nets] $port]
    lindex [dict get $::instance_nets $instance] $index
}

proc sar8::comp::layout::bbox {cell} {
    honwick::drawn_bbox $::drawn($cell)
}

proc sar8::comp::layout::width {cell} {
    lassign [bbox $cell] x0 y0 x1 y1
    expr {$x1 - $x0}
}

# From a cell's bounding box to its ring's outer edge: the n-well's margin
# around a pmos ring, none around a p+ ring
proc sar8::comp::layout::margin {cell} {
    set box [dict get $::drawn($cell) pins [ring_port $cell] box]
    lassign [bbox $cell] x0 y0
    expr {[honwick::nm [lindex $box 1]] - $y0}
}

# The ring pin of a cell: BN, BP or B
proc sar8::comp::layout::ring_port {cell} {
    set pins [dict get $::drawn($cell) pins]
    foreach port {BN BP B} {
        if {[dict exists $pins $port]} {
            return $port
        }
    }
    error "layout: $cell has no ring pin"
}

# The middle of a cell's Metal3 straps, across and up, in its own nm
proc sar8::comp::layout::strap_middle {cell} {
    set xs {}
    set ys {}
    dict for {port info} [dict get $::drawn($cell) pins] {
        if {[dict get $info layer] eq "metal3"} {
            lassign [lmap value [dict get $info box] {honwick::nm $value}] x0 y0 x1 y1
            lappend xs $x0 $x1
            lappend ys $y0 $y1
        }
    }
    list [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}] \
         [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2}]
}

# Half the width of a cell centred on its straps
proc sar8::comp::layout::half_width {cell} {
    lassign [bbox $cell] x0 y0 x1 y1
    lassign [strap_middle $cell] middle
    expr {max($middle - $x0, $x1 - $middle)}
}

# Placing

# Place an instance with its bounding box's lower left at (x, y), flipped
# left to right about its own middle if asked, and record its straps
proc sar8::comp::layout::place {instance x y {flip 0}} {
    variable placed
    set cell [cell_of $instance]
    set shift [honwick::place_cell $cell $::drawn($cell) $x $y $instance]
    if {$flip} {
        select cell $instance
        sideways
        select clear
    }
    dict set placed $instance [list $cell $shift $flip]
    dict for {port info} [dict get $::drawn($cell) pins] {
        if {[dict get $info layer] eq "metal3"} {
            record metal3 [net_of $instance $port] [pin_box $instance $port]
        }
    }
}

# A placed instance's bounding box in the top cell's nm
proc sar8::comp::layout::placed_box {instance} {
    variable placed
    lassign [dict get $placed $instance] cell shift
    lassign $shift dx dy
    lassign [bbox $cell] x0 y0 x1 y1
    list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
}

# A placed instance's pin box, in the top cell's nm
proc sar8::comp::layout::pin_box {instance port} {
    variable placed
    lassign [dict get $placed $instance] cell shift flip
    lassign [honwick::placed_pin $::drawn($cell) $port $shift] x0 y0 x1 y1
    if {$flip} {
        lassign [placed_box $instance] bx0 by0 bx1 by1
        lassign [list [expr {$bx0 + $bx1 - $x1}] [expr {$bx0 + $bx1 - $x0}]] x0 x1
    }
    list $x0 $y0 $x1 $y1
}

# The first Metal3 strap of a cell, which spans its rows as every other
# does
proc sar8::comp::layout::first_strap {cell} {
    dict for {port info} [dict get $::drawn($cell) pins] {
        if {[dict get $info layer] eq "metal3"} {
            return $port
        }
    }
    error "layout: $cell has no strap"
}

# The height of the middle of a placed instance's rows, from its first strap
proc sar8::comp::layout::strap_height {instance} {
    lassign [pin_box $instance [first_strap [cell_of $instance]]] x0 y0 x1 y1
    expr {($y0 + $y1) / 2}
}

proc sar8::comp::layout::top {instance} {
    lindex [placed_box $instance] 3
}

# Place an instance of the column centred on the axis by its straps
proc sar8::comp::layout::centre {instance y} {
    set cell [cell_of $instance]
    lassign [bbox $cell] x0
    lassign [strap_middle $cell] middle
    place $instance [expr {$x0 - $middle}] $y
}

# Place an instance of a wing at height y with its G strap on the wing's
# line, flipped in the left wing (sign -1)
proc sar8::comp::layout::place_in_wing {instance sign line y} {
    set cell [cell_of $instance]
    lassign [bbox $cell] x0 y0 x1 y1
    lassign [honwick::placed_pin $::drawn($cell) G {0 0}] gx0 gy0 gx1 gy1
    set g [expr {($gx0 + $gx1) / 2 - $x0}]
    if {$sign > 0} {
        place $instance [expr {$line - $g}] $y
    } else {
        place $instance [expr {-$line - ($x1 - $x0) + $g}] $y 1
    }
}

# Wires

# Paint a box of a net and hold it against every box on its layer, so that
# a crowded track fails here rather than in the rule check
proc sar8::comp::layout::wire {layer net box {strict 0}} {
    honwick::paint_box $layer {*}$box
    record $layer $net $box $strict
}

proc sar8::comp::layout::record {layer net box {strict 0}} {
    variable wires
    set other [crowding $layer $net $box $strict]
    if {$other ne ""} {
        lassign $other other_layer other_net other_box
        error "layout: $layer of $net at $box comes too near $other_net at $other_box"
    }
    lappend wires [list $layer $net $box]
}

# The first wire on the layer that a box comes too near, if any: one of
# another net, or one of its own net that it does not touch. A strict box,
# a stub, may not touch its own net either, since the vias of two stubs
# that overlap would crowd each other.
proc sar8::comp::layout::crowding {layer net box {strict 0}} {
    variable wires
    variable space
    lassign $box x0 y0 x1 y1
    foreach entry $wires {
        lassign $entry other_layer other_net other
        if {$other_layer ne $layer} {
            continue
        }
        lassign $other ox0 oy0 ox1 oy1
        set near [expr {$x0 < $ox1 + $space && $ox0 < $x1 + $space && $y0 < $oy1 + $space && $oy0 < $y1 + $space}]
        set touching [expr {$x0 <= $ox1 && $ox0 <= $x1 && $y0 <= $oy1 && $oy0 <= $y1}]
        if {$near && ($strict || $other_net ne $net || !$touching)} {
            return $entry
        }
    }
    return ""
}

# The first offset from the middle of an instance's straps at which stubs
# of the given spans, {net x0 x1} each and each at the middle plus its sign
# times the offset, lie on the straps and clear of the wires drawn so far by
# half a track more than the spacing, so that no other stub ends near one
# of them and not near the other. A clearance, if given, replaces that half
# track and half a wire.
proc sar8::comp::layout::first_clear {instance spans signs offsets {clear ""}} {
    variable track
    variable wire
    set middle [strap_height $instance]
    lassign [pin_box $instance [first_strap [cell_of $instance]]] sx0 sy0 sx1 sy1
    set reach [honwick::via_reach]
    if {$clear eq ""} {
        set clear [expr {$wire / 2 + $track / 2}]
    }
    foreach offset $offsets {
        set free 1
        foreach {net x0 x1} $spans sign $signs {
            set y [expr {$middle + $sign * $offset}]
            if {$y - $reach < $sy0 || $y + $reach > $sy1
                    || [crowding metal4 $net [list $x0 [expr {$y - $clear}] $x1 [expr {$y + $clear}]] 1] ne ""} {
                set free 0
            }
        }
        if {$free} {
            return $offset
        }
    }
    error "layout: no free tracks for [lmap {net x0 x1} $spans {set net}] over $instance"
}

# Offsets for two stubs either side of the middle, half a track and then
# whole tracks more, or for stubs at one height, from the middle outward
proc sar8::comp::layout::offsets {instance shared} {
    variable track
    lassign [pin_box $instance [first_strap [cell_of $instance]]] x0 y0 x1 y1
    set half [expr {($y1 - $y0) / 2}]
    set offsets {}
    if {$shared} {
        lappend offsets 0
        for {set offset $track} {$offset < $half} {incr offset $track} {
            lappend offsets $offset -$offset
        }
    } else {
        for {set offset [expr {$track / 2}]} {$offset < $half} {incr offset $track} {
            lappend offsets $offset
        }
    }
    return $offsets
}

# The x of a strap's middle, after checking that a via at height y lies on it
proc sar8::comp::layout::strap_x {instance port y} {
    lassign [pin_box $instance $port] x0 y0 x1 y1
    set reach [honwick::via_reach]
    if {$y - $reach < $y0 || $y + $reach > $y1} {
        error "layout: a stub at $y misses the $port strap of $instance ($y0 to $y1)"
    }
    expr {($x0 + $x1) / 2}
}

# The height of a track over an instance's straps, counted from their bottom
proc sar8::comp::layout::track_y {instance index} {
    variable track
    lassign [pin_box $instance [first_strap [cell_of $instance]]] x0 y0
    expr {$y0 + $track / 2 + $index * $track}
}

# A trunk, by key: its net and x
proc sar8::comp::layout::add_trunk {key net x {width ""}} {
    variable trunks
    variable wire
    dict set trunks $key [dict create net $net x $x ys {} width [expr {$width eq "" ? $wire : $width}]]
}

# A trunk reaches the given heights too
proc sar8::comp::layout::extend_trunk {key args} {
    variable trunks
    dict set trunks $key ys [concat [dict get $trunks $key ys] $args]
}

proc sar8::comp::layout::trunk_x {key} {
    variable trunks
    dict get $trunks $key x
}

# Both ends of a line moved out evenly to the shortest length, if it is shorter
proc sar8::comp::layout::lengthen {low high} {
    variable shortest
    set short [expr {($shortest - ($high - $low) + 9) / 10 * 5}]
    if {$short > 0} {
        return [list [expr {$low - $short}] [expr {$high + $short}]]
    }
    list $low $high
}

# A Metal4 stub of a net at height y, with Via3 on each x in vias and Via4 on
# each trunk named; it reaches past them all, and to the given ends if any
proc sar8::comp::layout::stub {net y vias keys {ends {}}} {
    variable trunks
    variable wire
    set reach [honwick::via_reach]
    set xs $vias
    foreach key $keys {
        if {[dict get $trunks $key net] ne $net} {
            error "layout: a stub of $net meets the trunk $key of [dict get $trunks $key net]"
        }
        lappend xs [trunk_x $key]
        extend_trunk $key $y
    }
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - $reach}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + $reach}]
    foreach end $ends {
        set x0 [expr {min($x0, $end)}]
        set x1 [expr {max($x1, $end)}]
    }
    lassign [lengthen $x0 $x1] x0 x1
    set half [expr {$wire / 2}]
    wire metal4 $net [list $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]] 1
    foreach x $vias {
        honwick::paint_via via3 $x $y
    }
    foreach key $keys {
        honwick::paint_via via4 [trunk_x $key] $y
    }
    list $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

# Each trunk as Metal5 over its stubs' heights
proc sar8::comp::layout::draw_trunks {} {
    variable trunks
    set reach [honwick::via_reach]
    dict for {key trunk} $trunks {
        dict with trunk {}
        if {[llength $ys] == 0} {
            continue
        }
        set half [expr {$width / 2}]
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - max($reach, $half)}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + max($reach, $half)}]
        lassign [lengthen $y0 $y1] y0 y1
        wire metal5 $net [list [expr {$x - $half}] $y0 [expr {$x + $half}] $y1]
    }
}

# Via1 to Via3 with their pads at (x, y) on a ring's side
proc sar8::comp::layout::ring_stack {net x y} {
    variable ring_side
    set pad [honwick::square $x $y $ring_side]
    honwick::paint_via via1 $x $y
    honwick::paint_box metal2 {*}$pad
    honwick::paint_via via2 $x $y
    wire metal3 $net $pad
    honwick::paint_via via3 $x $y
}

# A strap carried down on Metal3 to its own cell's ring below, with Via2 and
# Via1 there
proc sar8::comp::layout::tie {instance port} {
    variable ring_side
    lassign [pin_box $instance $port] x0 y0 x1 y1
    lassign [pin_box $instance [ring_port [cell_of $instance]]] rx0 ry0 rx1 ry1
    set x [expr {($x0 + $x1) / 2}]
    set y [expr {($ry0 + $ry1) / 2}]
    set net [net_of $instance $port]
    wire metal3 $net [list $x0 $y $x1 $y0]
    wire metal3 $net [honwick::square $x $y $ring_side]
    honwick::paint_via via2 $x $y
    honwick::paint_box metal2 {*}[honwick::square $x $y $ring_side]
    honwick::paint_via via1 $x $y
}

# Two straps joined on Metal3 at height y: the lower one's top end up and
# the upper one's bottom end down to a bar across both. Returns the bar.
proc sar8::comp::layout::jog {net lower upper y} {
    variable wire
    lassign $lower lx0 ly0 lx1 ly1
    lassign $upper ux0 uy0 ux1 uy1
    set bar [list [expr {min($lx0, $ux0)}] [expr {$y - $wire}] [expr {max($lx1, $ux1)}] [expr {$y + $wire}]]
    wire metal3 $net [list $lx0 $ly1 $lx1 [lindex $bar 3]]
    wire metal3 $net [list $ux0 [lindex $bar 1] $ux1 $uy0]
    wire metal3 $net $bar
    return $bar
}

# A strap carried on Metal3 to a Metal4 rail, with Via3 at height y there
proc sar8::comp::layout::strap_to_rail {instance port y} {
    lassign [pin_box $instance $port] x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2}]
    set reach [honwick::via_reach]
    wire metal3 [net_of $instance $port] [list $x0 [expr {min($y0, $y - $reach)}] $x1 [expr {max($y1, $y + $reach)}]]
    honwick::paint_via via3 $x $y
}

# A grounded plate of Metal1 and Metal2 from x0 to x1 at height y, tied by
# Metal1 tabs over its corners to the side of a ring
proc sar8::comp::layout::plate {net x0 x1 y ring} {
    variable plate_height
    variable ring_side
    set y1 [expr {$y + $plate_height}]
    wire metal1 $net [list $x0 $y $x1 $y1]
    wire metal2 $net [list $x0 $y $x1 $y1]
    set middle [expr {($y + $y1) / 2}]
    for {set x [expr {$x0 + $ring_side}]} {$x < $x1 - $ring_side} {incr x 1000} {
        honwick::paint_via via1 $x $middle
    }
    lassign $ring rx0 ry0 rx1 ry1
    foreach x [list $rx0 [expr {$rx1 - $ring_side}]] {
        wire metal1 $net [list $x [expr {min($y, $ry0)}] [expr {$x + $ring_side}] [expr {max($y1, $ry1)}]]
    }
}

# A label that names a net in the extracted netlist
proc sar8::comp::layout::name_net {net layer box} {
    box values {*}[honwick::box_um $box]
    label $net c $layer
}

proc sar8::comp::layout::draw {} {
    variable rail
    variable wire
    variable track
    variable ring_side
    variable ring_gap
    variable well_gap
    variable latch_lift
    variable plate_height
    variable plate_space
    variable supply_width
    variable edge
    variable trunk_offsets
    variable supply_offsets
    variable halves
    variable stack
    variable ties
    variable ring_stacks
    variable trunks
    variable apart
    set reach [honwick::via_reach]

    honwick::new_cell sar8_comp

    # The wings: their G straps on one line each side, a well gap from the
    # widest cell of the column
    set column 0
    foreach instance {Xlatch_n Xlatch_p Xinput Xtail} {
        set column [expr {max($column, [half_width [cell_of $instance]])}]
    }
    set widest 0
    foreach instance [concat [dict values [dict get $halves r]] Xtail_reset] {
        if {[dict exists $::instance_cells $instance]} {
            set widest [expr {max($widest, [width [cell_of $instance]])}]
        }
    }
    set line [expr {($column + $well_gap + $widest / 2 + 9) / 10 * 10}]

    # The column from the VSS rail up to the pair; the tail follows the
    # wings
    centre Xlatch_n [expr {$rail + $latch_lift}]
    centre Xlatch_p [expr {[top Xlatch_n] + 2 * $plate_space + $plate_height}]
    centre Xinput [expr {[top Xlatch_p] + $well_gap}]

    # Each wing's stack, both wings at the same heights
    set y [expr {$rail - $ring_side}]
    set below ""
    foreach {role stand stubs} $stack {
        set cell [cell_of [dict get $halves r $role]]
        switch -- $stand {
            rail  { set y [expr {$rail - $ring_side - [margin $cell]}] }
            abut  { set y [expr {$y - [margin [cell_of [dict get $halves r $below]]] - [margin $cell]}] }
            gap   { set y [expr {$y + $ring_gap}] }
            latch { set y [expr {max($y + $ring_gap, [lindex [placed_box Xlatch_p] 1])}] }
        }
        foreach side {r l} {
            place_in_wing [dict get $halves $side $role] [dict get $halves $side sign] $line $y
        }
        set y [top [dict get $halves r $role]]
        set below $role
    }
    set wing_top $y

    # Plates below and above each latch, as far from its edges and as wide
    # as the latches beside them: a latch's outermost buses are one side's
    # gates (Q1's at the bottom of each, Q2's at the top), so each must see
    # the same below as above. Without the plate over the pmos latch, Q2 had
    # 0.1 fF to INN that Q1 lacked, and without either of the others Q1 and
    # Q2 differed by 0.02 to 0.04 fF.
    lassign [placed_box Xlatch_n] nx0 bottom nx1 top
    lassign [placed_box Xlatch_p] px0 - px1
    lassign [pin_box Xlatch_n B] rx0 ry0 rx1 ry1
    plate VSS $nx0 $nx1 [expr {$bottom - $plate_space - $plate_height}] [list $rx0 $ry0 $rx1 $ry1]
    plate VSS [expr {min($nx0, $px0)}] [expr {max($nx1, $px1)}] [expr {$top + $plate_space}] \
        [list $rx0 [expr {$top - $ring_side}] $rx1 $top]
    lassign [pin_box Xlatch_p B] rx0 ry0 rx1 ry1
    set ring_top [expr {[top Xlatch_p] - [margin sar8_comp_latch_p]}]
    plate VDD $px0 $px1 [expr {[top Xlatch_p] + $plate_space}] [list $rx0 [expr {$ring_top - $ring_side}] $rx1 $ring_top]

    # The tail on the axis, and its reset in the right wing's top slot with
    # its straps' middle level with the tail's
    set tail_middle [expr {[lindex [strap_middle sar8_comp_tail] 1] - [lindex [bbox sar8_comp_tail] 1]}]
    set reset_middle [expr {[lindex [strap_middle sar8_comp_tail_reset] 1] - [lindex [bbox sar8_comp_tail_reset] 1]}]
    set tail_y [expr {max([top Xinput] + $well_gap, $wing_top + $ring_gap + $reset_middle - $tail_middle)}]
    centre Xtail $tail_y
    place_in_wing Xtail_reset 1 $line [expr {$tail_y + $tail_middle - $reset_middle}]

    # Rails on Metal4: VSS over the bottom rings, VDD over the tail's top
    # side; the outer edges beyond the supply trunks
    set vdd_bottom [expr {[top Xtail] - [margin sar8_comp_tail] - $ring_side}]
    set top_edge [expr {$vdd_bottom + $rail}]
    set wing_edge [expr {$line + $widest / 2}]
    set outer [expr {$wing_edge + [dict get $supply_offsets VDD] + $supply_width / 2 + $edge}]
    wire metal4 VSS [list -$outer 0 $outer $rail]
    wire metal4 VDD [list -$outer $vdd_bottom $outer $top_edge]

    # Trunks
    foreach side {r l} {
        set sign [dict get $halves $side sign]
        dict for {role offset} $trunk_offsets {
            set net [expr {[dict exists $halves $side $role] ? [dict get $halves $side $role] : $role}]
            add_trunk $side$role $net [expr {$sign * ($line + $offset)}]
        }
        dict for {net offset} $supply_offsets {
            add_trunk $side$net $net [expr {$sign * ($wing_edge + $offset)}] $supply_width
        }
    }

    # Wing stubs, ties and ring stacks
    foreach side {r l} {
        foreach {role stand stubs} $stack {
            set instance [dict get $halves $side $role]
            foreach entry $stubs {
                lassign $entry index port key
                set y [track_y $instance $index]
                stub [net_of $instance $port] $y [list [strap_x $instance $port $y]] [list $side$key]
            }
            if {[dict exists $ties $role]} {
                tie $instance [dict get $ties $role]
            }
            if {[dict exists $ring_stacks $role]} {
                lassign [dict get $ring_stacks $role] net index
                set y [track_y $instance $index]
                lassign [pin_box $instance [ring_port [cell_of $instance]]] rx0 ry0 rx1 ry1
                set x [expr {$side eq "r" ? $rx1 - $ring_side / 2 : $rx0 + $ring_side / 2}]
                ring_stack $net $x $y
                stub $net $y [list $x] [list $side$net]
            }
        }

        # The NAND's inner node, from the upper nmos's B down to the lower's A
        set upper [dict get $halves $side nand_n1]
        set lower [dict get $halves $side nand_n2]
        jog [dict get $halves $side INNER] [pin_box $lower A] [pin_box $upper B] \
            [lindex [placed_box $upper] 1]
    }

    # X: over the pmos latch and over the pair, one stub each side from its
    # source or drain to the wing's X trunk, both at one height, the middle
    # if it is free
    foreach instance {Xlatch_p Xinput} ports {{S1 S2} {D1 D2}} {
        set spans {}
        foreach side {l r} port $ports {
            set xs [list [honwick::centre_x [pin_box $instance $port]] [trunk_x ${side}X]]
            lappend spans [net_of $instance $port] [expr {[tcl::mathfunc::min {*}$xs] - $reach}] \
                [expr {[tcl::mathfunc::max {*}$xs] + $reach}]
        }
        set y [expr {[strap_height $instance] + [first_clear $instance $spans {1 1} [offsets $instance 1]]}]
        foreach side {l r} port $ports {
            stub [net_of $instance $port] $y [list [strap_x $instance $port $y]] [list ${side}X]
        }
    }

    # Q: each latch's two stubs either side of its middle, Q1 below
    foreach instance {Xlatch_p Xlatch_n} {
        set spans {}
        foreach k {1 2} other {2 1} side {l r} {
            set xs [list [honwick::centre_x [pin_box $instance D$k]] \
                         [honwick::centre_x [pin_box $instance G$other]] [trunk_x ${side}Q]]
            lappend spans Q$k [expr {[tcl::mathfunc::min {*}$xs] - $reach}] \
                              [expr {[tcl::mathfunc::max {*}$xs] + $reach}]
        }
        set offset [first_clear $instance $spans {-1 1} [offsets $instance 0] $apart]
        foreach k {1 2} other {2 1} side {l r} sign {-1 1} {
            set y [expr {[strap_height $instance] + $sign * $offset}]
            stub Q$k $y [list [strap_x $instance D$k $y] [strap_x $instance G$other $y]] [list ${side}Q]
        }
    }

    # The VDD bridge: Metal1 from the pmos latch's ring to each inverter's
    # pmos ring, which a ring stack ties to the VDD trunk
    lassign [pin_box Xlatch_p B] mx0 my0 mx1 my1
    set latch_top [expr {[top Xlatch_p] - [margin sar8_comp_latch_p]}]
    foreach side {r l} {
        set instance [dict get $halves $side inverter_p]
        lassign [pin_box $instance BP] rx0 ry0 rx1 ry1
        set inverter_top [expr {[top $instance] - [margin [cell_of $instance]]}]
        set low [expr {max($my0, $ry0)}]
        set high [expr {min($latch_top, $inverter_top)}]
        if {$high - $low < 2 * $wire} {
            error "layout: the pmos latch's ring and the inverter's meet over [expr {$high - $low}] nm only"
        }
        set y [expr {($low + $high) / 2 / 10 * 10}]
        if {$side eq "r"} {
            set box [list [expr {$mx1 - $ring_side}] [expr {$y - $wire}] [expr {$rx0 + $ring_side}] [expr {$y + $wire}]]
        } else {
            set box [list [expr {$rx1 - $ring_side}] [expr {$y - $wire}] [expr {$mx0 + $ring_side}] [expr {$y + $wire}]]
        }
        honwick::paint_box metal1 {*}$box
    }

    # Input pins: two stubs either side of the pair's middle from the left
    # edge, each across the whole cell, so that both cross the same wires
    # and both wings' trunks alike
    set ends [list -$outer $outer]
    set offset [first_clear Xinput [concat INP $ends INN $ends] {-1 1} [offsets Xinput 0] $apart]
    set inputs [dict create]
    foreach net {INP INN} port {G1 G2} sign {-1 1} {
        set y [expr {[strap_height Xinput] + $sign * $offset}]
        dict set inputs $net [stub $net $y [list [strap_x Xinput $port $y]] {} $ends]
    }

    # TAIL: the pair's S1 and S2 straps up across its ring's top side, which
    # they tie, to a Metal3 bar between the pair and the tail that the tail's
    # B comes down to. One Metal2 pad holds both straps' cuts to the ring,
    # since two pads at the straps' pitch would break M2.b. The stub from the
    # tail to its reset runs two tracks above the CLK stub, as one track gave
    # TAIL about 2 fF to CLK.
    set gap_bottom [top Xinput]
    set gap_top [lindex [placed_box Xtail] 1]
    set tail_height [honwick::snap [expr {($gap_bottom + $gap_top) / 2}]]
    set ring_y [expr {$gap_bottom - [margin sar8_comp_input] - $ring_side / 2}]
    lassign [pin_box Xinput S1] sx0 sy0
    lassign [pin_box Xinput S2] - - sx1 sy1
    set half [expr {$ring_side / 2}]
    honwick::paint_box metal2 $sx0 [expr {$ring_y - $half}] $sx1 [expr {$ring_y + $half}]
    foreach port {S1 S2} {
        set x [honwick::centre_x [pin_box Xinput $port]]
        honwick::paint_via via2 $x $ring_y
        honwick::paint_via via1 $x $ring_y
    }
    set bar [jog TAIL [list $sx0 $sy0 $sx1 $sy1] [pin_box Xtail B] $tail_height]
    name_net TAIL metal3 $bar
    set tail_track [strap_height Xtail]
    set y [expr {$tail_track + $track * 3 / 2}]
    stub TAIL $y [list [strap_x Xtail B $y] [strap_x Xtail_reset A $y]] {}
    tie Xtail_reset B
    lassign [pin_box Xtail_reset BN] rx0 ry0 rx1 ry1
    set x [expr {$rx1 - $ring_side / 2}]
    set y [expr {$tail_track - $track / 2 - $track}]
    ring_stack VSS $x $y
    stub VSS $y [list $x] {rVSS}

    # CLK: the tail's and its reset's gates to the right edge, a trunk down
    # each wing, and Metal5 across the VSS rail between their feet
    set y [expr {$tail_track - $track / 2}]
    set clk [stub CLK $y [list [strap_x Xtail G $y] [strap_x Xtail_reset G $y]] {rCLK} [list $outer]]
    set foot [expr {$rail / 2}]
    foreach side {r l} {
        extend_trunk ${side}CLK $foot
    }
    set half [expr {$wire / 2}]
    wire metal5 CLK [list [expr {[trunk_x lCLK] - $half}] [expr {$foot - $half}] \
        [expr {[trunk_x rCLK] + $half}] [expr {$foot + $half}]]

    # OUTP and OUTN: across the gap over the pair, from each NAND's output
    # trunk to the other NAND's input trunk, and on to the right edge, each
    # on the lowest track there that the wings leave free
    set outputs [dict create]
    set half [expr {$wire / 2}]
    set y [expr {$gap_bottom + $track * 3 / 4}]
    foreach net {OUTP OUTN} keys {{rOUT lOTHER} {lOUT rOTHER}} {
        set x0 [expr {min([trunk_x [lindex $keys 0]], [trunk_x [lindex $keys 1]]) - $reach}]
        while {[crowding metal4 $net [list $x0 [expr {$y - $half}] $outer [expr {$y + $half}]] 1] ne ""} {
            incr y $track
        }
        if {$y + $half + $track / 4 > $gap_top} {
            error "layout: no free track for $net between the pair and the tail"
        }
        dict set outputs $net [stub $net $y {} $keys [list $outer]]
        incr y $track
    }

    # Supplies: the tail's A and the nmos latch's S to their rails, the
    # latch's ring tied to its S, the other rings under the rails, the
    # supply trunks onto the rails
    set vdd_middle [expr {$vdd_bottom + $rail / 2}]
    strap_to_rail Xtail A $vdd_middle
    tie Xlatch_n S
    strap_to_rail Xlatch_n S $foot
    set vss_ring [expr {$rail - $ring_side / 2}]
    foreach side {r l} {
        set instance [dict get $halves $side reset_q]
        lassign [pin_box $instance BN] rx0 ry0 rx1 ry1
        foreach x [list [expr {$rx0 + $ring_side / 2}] [expr {$rx1 - $ring_side / 2}]] {
            ring_stack VSS $x $vss_ring
        }
        extend_trunk ${side}VSS $foot
        extend_trunk ${side}VDD $vdd_middle
        honwick::paint_via via4 [trunk_x ${side}VSS] $foot
        honwick::paint_via via4 [trunk_x ${side}VDD] $vdd_middle
    }
    lassign [pin_box Xtail BP] bx0 by0 bx1 by1
    set vdd_ring [expr {$vdd_bottom + $ring_side / 2}]
    foreach x [list [expr {$bx0 + $ring_side / 2}] [expr {$bx1 - $ring_side / 2}]] {
        ring_stack VDD $x $vdd_ring
    }

    # Each trunk runs as far as its twin in the other wing, so that the
    # matched nets see the same trunks beside and across them. The right
    # CLK trunk climbs to the tail, and the left one runs on unused as high.
    foreach key [dict keys $trunks] {
        if {[string index $key 0] ne "l"} {
            continue
        }
        set twin r[string range $key 1 end]
        set heights [concat [dict get $trunks $key ys] [dict get $trunks $twin ys]]
        foreach side [list $key $twin] {
            extend_trunk $side [tcl::mathfunc::min {*}$heights] [tcl::mathfunc::max {*}$heights]
        }
    }

    draw_trunks

    # Internal nets named for the benches' probes
    foreach key {lX rX lQ rQ lQB rQB} {
        set trunk [dict get $trunks $key]
        set x [dict get $trunk x]
        set y [tcl::mathfunc::min {*}[dict get $trunk ys]]
        name_net [dict get $trunk net] metal5 [list [expr {$x - $wire / 2}] $y [expr {$x + $wire / 2}] [expr {$y + 10}]]
    }

    # Ports, numbered in the order of the subcircuit's
    set number 0
    foreach port $sar8::comp::ports {
        incr number
        switch -- $port {
            VDD { set box [list -$outer $vdd_bottom $outer $top_edge] }
            VSS { set box [list -$outer 0 $outer $rail] }
            INP - INN {
                lassign [dict get $inputs $port] x0 y0 x1 y1
                set box [list $x0 $y0 [expr {$x0 + 1000}] $y1]
            }
            CLK {
                lassign $clk x0 y0 x1 y1
                set box [list [expr {$x1 - 1000}] $y0 $x1 $y1]
            }
            OUTP - OUTN {
                lassign [dict get $outputs $port] x0 y0 x1 y1
                set box [list [expr {$x1 - 1000}] $y0 $x1 $y1]
            }
        }
        honwick::pin $port metal4 $number $box
    }

    honwick::save_cell sar8_comp
    select top cell
    puts "layout: sar8_comp [honwick::um [expr {2 * $outer}]] x [honwick::um $top_edge] um"
}

set instance_cells [dict create]
set instance_nets [dict create]
foreach {instance cell nets} [sar8::comp::instances] {
    dict set instance_cells $instance $cell
    dict set instance_nets $instance $nets
}
sar8::comp::layout::draw
