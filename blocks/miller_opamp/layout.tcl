# Draws the op-amp whole: build/mag/miller_opamp.mag beside its netlist.
#
# The MOS primitives stand in one column between the VDD rail at the top and
# the VSS rail at the bottom, each centred on the column's axis by its straps:
# the current sources, the input pair, its mirror load, M8 with M10, and M6
# with M11. Cc stands beside the column. Each strap drops by Via3 to a Metal4
# stub, and the stubs of a net meet on a Metal5 trunk that runs along the
# column. X and Y leave the pair's drains to trunks either side of the axis,
# mirror images of each other, and INN and INP leave its gates on stubs of one
# span to the left edge.

set here [file dirname [file normalize [info script]]]
source [file join $here netlist.tcl]

namespace eval miller_opamp::layout {
    # Stacking, from the VSS rail up, and the space under each cell
    variable stack {
        oa_driver  0
        oa_zero    2000
        oa_load    2000
        oa_pair    2000
        oa_sources 3000
    }
    variable rail 3000
    # A ring's bottom (or top) side under its rail, for the Via1 to Via3 stacks
    variable ring_side 400
    # Stubs, trunks and their tracks
    variable stub_width 300
    variable stub_length 600
    variable track 700
    variable trunk_width 300
    # Trunks from the axis: X and Y mirror each other, and TAIL runs on the
    # axis itself, over the pair's straps, so that it sees both drains alike
    variable trunks {X -3000 Y 3000 TAIL 0 NB 4200 NM11 4800 VSS 5400 OUT 6000}
    # Stubs to the left edge that must also cross the trunks of a matched
    # pair of nets, so that the two inputs see both drains alike
    variable crossing {oa_pair {X Y}}
    # Each cell's stubs, a track each from the middle of its straps' span:
    # {net ports target}, target a trunk, "left" for the left edge or "cc"
    variable stubs {
        oa_sources {{IBIAS {G D1} left} {TAIL D2 TAIL} {OUT D3 OUT} {NB D4 NB}}
        oa_pair    {{X D1 X} {Y D2 Y} {TAIL S TAIL} {INN G1 left} {INP G2 left}}
        oa_load    {{X {G D1} X} {Y D2 Y} {VSS S VSS}}
        oa_zero    {{Y D1 Y} {NB {G1 D2 G2} NB} {NM11 S2 NM11} {Z S1 cc}}
        oa_driver  {{Y G1 Y} {OUT D1 OUT} {NM11 {D2 G2} NM11}}
    }
    # Tracks of each cell, by stub, as offsets from the middle of its span in
    # tracks. X and Y share one in the pair and in the load, and the load's
    # VSS stub keeps two tracks from them, since it runs beside Y alone.
    variable tracks {
        oa_sources {0 1 2 3}
        oa_pair    {0 0 3 -2 2}
        oa_load    {0 0 2}
        oa_zero    {-1 0 1 2}
        oa_driver  {-1 0 1}
    }
    variable gap 2000
    variable edge 1000
}


# The box of a placed cell's pin, in the top cell's nm
proc miller_opamp::layout::pin_box {cell port} {
    variable offsets
    honwick::placed_pin $::drawn($cell) $port [dict get $offsets $cell]
}

# A cell's bounding box in its own nm
proc miller_opamp::layout::bbox {cell} {
    honwick::drawn_bbox $::drawn($cell)
}

# Place a cell with its bounding box's lower left at (x, y); returns the shift
# from its own coordinates
proc miller_opamp::layout::place {cell x y instance} {
    honwick::place_cell $cell $::drawn($cell) $x $y $instance
}

# Via1 to Via3 with their pads on a ring's side, at (x, y)
proc miller_opamp::layout::ring_stack {x y} {
    variable ring_side
    set pad [honwick::square $x $y $ring_side]
    honwick::paint_via via1 $x $y
    honwick::paint_box metal2 {*}$pad
    honwick::paint_via via2 $x $y
    honwick::paint_box metal3 {*}$pad
    honwick::paint_via via3 $x $y
}


# The column: each cell centred on the axis (x = 0) by its straps, the first
# with its ring's bottom side under the VSS rail. Returns the y of the VDD
# rail's bottom edge.
proc miller_opamp::layout::column {} {
    variable stack
    variable rail
    variable ring_side
    variable offsets
    set y [expr {$rail - $ring_side}]
    foreach {cell space} $stack {
        incr y $space
        set xs {}
        dict for {port info} [dict get $::drawn($cell) pins] {
            if {[dict get $info layer] eq "metal3"} {
                lassign [dict get $info box] x0 y0 x1 y1
                lappend xs [honwick::nm $x0] [honwick::nm $x1]
            }
        }
        set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]
        lassign [bbox $cell] bx0 by0 bx1 by1
        dict set offsets $cell [place $cell [expr {$bx0 - $middle}] $y [instance $cell]]
        incr y [expr {$by1 - $by0}]
    }
    return [ring_top $cell]
}

# The bottom edge of a placed cell's ring's top side: its well reaches as far
# beyond the ring at the top as at the bottom
proc miller_opamp::layout::ring_top {cell} {
    variable ring_side
    lassign [placed $cell] x0 y0 x1 y1
    set margin [expr {[lindex [pin_box $cell B] 1] - $y0}]
    return [expr {$y1 - $margin - $ring_side}]
}

proc miller_opamp::layout::instance {cell} {
    foreach {name of nets} $::instances {
        if {$of eq $cell} {
            return $name
        }
    }
    error "layout: no instance of $cell"
}

# A placed cell's bounding box in the top cell's nm
proc miller_opamp::layout::placed {cell} {
    variable offsets
    lassign [dict get $offsets $cell] dx dy
    lassign [bbox $cell] x0 y0 x1 y1
    list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
}

# A cell's stubs: each a Metal4 line on its own track across the cell, with
# Via3 on the straps of its net, to its trunk (Via4 there), the left edge or
# Cc's Z bus. Stubs to the left edge all reach past the cell's last strap
# that any of them takes, so they cross the same straps. Returns each net's
# stub heights and the left-edge stubs' boxes.
proc miller_opamp::layout::stubs {cell left cc_bus} {
    variable stubs
    variable tracks
    variable track
    variable trunks
    variable stub_width
    variable stub_length
    variable crossing
    set reach [honwick::via_reach]
    set half [expr {$stub_width / 2}]

    set y0s {}
    set y1s {}
    foreach spec [dict get $stubs $cell] {
        foreach port [lindex $spec 1] {
            lassign [pin_box $cell $port] x0 y0 x1 y1
            lappend y0s $y0
            lappend y1s $y1
        }
    }
    set middle [expr {([tcl::mathfunc::max {*}$y0s] + [tcl::mathfunc::min {*}$y1s]) / 2}]

    set far [dict create]
    foreach spec [dict get $stubs $cell] {
        lassign $spec net ports target
        if {$target eq "left"} {
            foreach port $ports {
                dict set far $port [honwick::centre_x [pin_box $cell $port]]
            }
        }
    }
    set left_end [expr {[dict size $far] ? [tcl::mathfunc::max {*}[dict values $far]] + $reach : 0}]
    if {[dict exists $crossing $cell]} {
        foreach net [dict get $crossing $cell] {
            set left_end [expr {max($left_end, [dict get $trunks $net] + $reach + $stub_width)}]
        }
    }

    set heights [dict create]
    set edges {}
    foreach spec [dict get $stubs $cell] offset [dict get $tracks $cell] {
        lassign $spec net ports target
        set y [expr {$middle + $offset * $track}]
        set xs [lmap port $ports {honwick::centre_x [pin_box $cell $port]}]
        switch -- $target {
            left {
                set x0 $left
                set x1 $left_end
                lappend edges $net [list $left [expr {$y - $half}] [expr {$left + 1000}] [expr {$y + $half}]]
            }
            cc {
                set x0 [expr {[tcl::mathfunc::min {*}$xs] - $reach}]
                set x1 [expr {$cc_bus + $reach}]
            }
            default {
                set tx [dict get $trunks $target]
                set x0 [expr {min([tcl::mathfunc::min {*}$xs], $tx) - $reach}]
                set x1 [expr {max([tcl::mathfunc::max {*}$xs], $tx) + $reach}]
                # a stub that only joins a strap to the trunk over it keeps
                # the Metal4 area of rule M4.d
                set short [expr {($stub_length - ($x1 - $x0)) / 2}]
                if {$short > 0} {
                    set x0 [expr {$x0 - $short}]
                    set x1 [expr {$x1 + $short}]
                }
                honwick::paint_via via4 $tx $y
                dict lappend heights $target $y
            }
        }
        honwick::paint_box metal4 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
        foreach x $xs {
            honwick::paint_via via3 $x $y
        }
        if {$target eq "cc"} {
            dict lappend heights Z $y
        }
    }
    return [list $heights $edges]
}

# A trunk of Metal5 over the given heights
proc miller_opamp::layout::trunk {net ys {low ""}} {
    variable trunks
    variable trunk_width
    set x [dict get $trunks $net]
    set reach [honwick::via_reach]
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - $reach}]
    if {$low ne ""} {
        set y0 [expr {min($y0, $low)}]
    }
    set half [expr {$trunk_width / 2}]
    honwick::paint_box metal5 [expr {$x - $half}] $y0 [expr {$x + $half}] \
        [expr {[tcl::mathfunc::max {*}$ys] + $reach}]
}

# Via1 to Via4 with their pads on a ring's side, onto a Metal5 trunk at x
proc miller_opamp::layout::ring_to_trunk {x y} {
    variable ring_side
    ring_stack $x $y
    honwick::paint_box metal4 {*}[honwick::square $x $y $ring_side]
    honwick::paint_via via4 $x $y
}

# A strap of a placed cell carried on Metal3 to a rail, with Via3 there
proc miller_opamp::layout::strap_to_rail {cell port y} {
    lassign [pin_box $cell $port] x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2}]
    honwick::paint_box metal3 $x0 [expr {min($y0, $y - 150)}] $x1 [expr {max($y1, $y + 150)}]
    honwick::paint_via via3 $x $y
}

# Stacks on a ring's side under a rail, spread along it and clear of the
# straps that cross the side to the rail
proc miller_opamp::layout::ring_under_rail {cell y} {
    lassign [placed $cell] x0 y0 x1 y1
    set count 6
    set step [expr {($x1 - $x0 - 4000) / ($count - 1)}]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x0 + 2000 + $i * $step}]
        # keep off the axis, where straps cross to the rail
        if {abs($x) < 3000} {
            continue
        }
        ring_stack [expr {$x / 10 * 10}] $y
    }
}

proc miller_opamp::layout::draw {} {
    variable rail
    variable ring_side
    variable gap
    variable edge
    variable trunks
    variable offsets
    set offsets [dict create]

    honwick::new_cell miller_opamp
    set vdd_bottom [column]

    # The column's extent, and Cc to its right, above the VSS rail
    set cells {oa_driver oa_zero oa_load oa_pair oa_sources}
    set left [tcl::mathfunc::min {*}[lmap cell $cells {lindex [placed $cell] 0}]]
    set right [tcl::mathfunc::max {*}[lmap cell $cells {lindex [placed $cell] 2}]]
    set left [expr {$left - $edge}]
    lassign [bbox oa_cc] cx0 cy0 cx1 cy1
    set cc_x [expr {$right + $gap}]
    set cc_y [expr {$rail + $gap}]
    dict set offsets oa_cc [place oa_cc $cc_x $cc_y Xcc]
    lassign [placed oa_cc] ccx0 ccy0 ccx1 ccy1
    set right $ccx1
    if {$ccy1 + $gap > $vdd_bottom} {
        error "layout: Cc reaches [expr {$ccy1 + $gap - $vdd_bottom}] nm into the VDD rail's space"
    }
    set top [expr {$vdd_bottom + $rail}]

    # Rails on Metal4 along the bottom and top edges
    honwick::paint_box metal4 $left 0 $right $rail
    honwick::paint_box metal4 $left $vdd_bottom $right $top

    # The Z bus of Cc: its TopMetal1 bus on the left, found from its pin
    lassign [pin_box oa_cc T1] bx0 by0 bx1 by1
    set cc_bus [expr {($bx0 + $bx1) / 2 / 10 * 10}]

    # Stubs of every cell, then the trunks over their heights
    set heights [dict create]
    set edges {}
    foreach cell $cells {
        lassign [stubs $cell $left $cc_bus] cell_heights cell_edges
        dict for {net ys} $cell_heights {
            dict lappend heights $net {*}$ys
        }
        lappend edges {*}$cell_edges
    }

    # Z: Via4 on the stub's end, a Metal5 pad up to TopVia1 on the bus
    set z [lindex [dict get $heights Z] 0]
    dict unset heights Z
    set via5_y [expr {$z + 1500}]
    honwick::paint_box metal5 [expr {$cc_bus - 410}] [expr {$z - 150}] \
        [expr {$cc_bus + 410}] [expr {$via5_y + 410}]
    honwick::paint_via via4 $cc_bus $z
    honwick::paint_box via5 {*}[honwick::square $cc_bus $via5_y 620]
    if {$via5_y + 410 > $by1 || $z - 150 < $by0} {
        error "layout: the Z stub at $z misses Cc's bus"
    }

    # OUT: a Metal4 branch from its trunk under Cc's bottom plate, in the gap
    # between two rows of units and clear of the Z pad, on to the right edge
    set unit [honwick::nm [dict get [lindex [dict get $miller_opamp::cells oa_cc] 1] unit]]
    set pitch [expr {$unit + [honwick::caparray::gap bottom $unit]}]
    lassign [dict get $offsets oa_cc] ccdx ccdy
    set out_y ""
    for {set row 0} {$row < 8} {incr row} {
        set y [expr {$ccdy + $row * $pitch + $unit + ($pitch - $unit) / 2}]
        if {$y > $via5_y + 3000} {
            set out_y $y
            break
        }
    }
    if {$out_y eq ""} {
        error "layout: no row gap of Cc for the OUT branch"
    }
    set out_x [dict get $trunks OUT]
    honwick::paint_box metal4 [expr {$out_x - 150}] [expr {$out_y - 150}] $right [expr {$out_y + 150}]
    honwick::paint_via via4 $out_x $out_y
    honwick::paint_via via4 [expr {$ccdx - 1200}] $out_y
    dict lappend heights OUT $out_y

    # VSS: the trunk from the rail, with Via4 there and on the rings of the
    # load and the zero's devices
    set vss_x [dict get $trunks VSS]
    honwick::paint_via via4 $vss_x [expr {$rail / 2}]
    foreach cell {oa_zero oa_load} {
        lassign [pin_box $cell B] rx0 ry0 rx1 ry1
        set ry [expr {($ry0 + $ry1) / 2}]
        ring_to_trunk $vss_x $ry
        dict lappend heights VSS $ry
    }
    dict lappend heights VSS [expr {$rail / 2}]

    dict for {net ys} $heights {
        trunk $net $ys
    }

    # Rings under the rails, and the straps that carry the supplies to them
    lassign [pin_box oa_driver B] rx0 ry0 rx1 ry1
    ring_under_rail oa_driver [expr {($ry0 + $ry1) / 2}]
    set sources_ring [expr {$vdd_bottom + $ring_side / 2}]
    ring_under_rail oa_sources $sources_ring
    foreach port {S1 S2} {
        strap_to_rail oa_driver $port [expr {$rail / 2}]
    }
    strap_to_rail oa_sources S [expr {$vdd_bottom + $rail / 2 + 500}]

    # Ports, numbered in the order of the subcircuit's
    honwick::pin VDD metal4 1 [list $left $vdd_bottom $right $top]
    honwick::pin VSS metal4 2 [list $left 0 $right $rail]
    honwick::pin INP metal4 3 [dict get $edges INP]
    honwick::pin INN metal4 4 [dict get $edges INN]
    honwick::pin OUT metal4 5 [list [expr {$right - 1000}] [expr {$out_y - 150}] $right [expr {$out_y + 150}]]
    honwick::pin IBIAS metal4 6 [dict get $edges IBIAS]

    honwick::save_cell miller_opamp
    select top cell
    puts "layout: miller_opamp [honwick::um [expr {$right - $left}]] x [honwick::um $top] um"
}

miller_opamp::layout::draw
