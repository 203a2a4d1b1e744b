# Draws the DAC whole: build/mag/sar8_dac.mag beside its netlist.
#
# The array stands on top, its groups' buses in the fields at its sides and
# joined by the U feet below it. The switches stand under the feet in nine
# columns, one a group, each with its VIN switch on top, its VREFP switch and
# its VREFN switch below, their A straps on one vertical line. Each row of
# switches has a band of Metal5 tracks above it for its reference and its
# controls, reached by Metal4 from the G and B straps, and a Metal4 riser
# joins each group's A straps to its foot. TOP leaves the array's TopMetal1
# sheet at the top edge, away from every control, for the top switch.

set here [file dirname [file normalize [info script]]]
source [file join $here dac_netlist.tcl]

namespace eval sar8::dac::layout {
    # Columns from left to right. B1 and B2 have one unit each, so the array
    # gives them no foot, only a short bus in the left (B1) and the right (B2)
    # field; their columns stand under those buses.
    variable order {B1 B9 B8 B7 B6 B5 B4 B3 B2}
    variable wire 300
    variable wide 600
    variable space 600
    # From the feet down to the first band, and between a band and a row
    variable margin 1000
    # The VSS line up the left edge, clear of the bus field
    variable vss_x -16900
    variable vss_width 400
    # The left ends of the bands' tracks, where their pins are
    variable track_left -15000
}

proc sar8::dac::layout::bbox {cell} {
    honwick::drawn_bbox $::drawn($cell)
}

# Place a cell with its bounding box's lower left at (x, y); returns the
# shift from its own coordinates
proc sar8::dac::layout::place {cell x y instance} {
    honwick::place_cell $cell $::drawn($cell) $x $y $instance
}

# A pin's box of a cell placed with the given shift, in the top cell's nm
proc sar8::dac::layout::pin_box {cell port shift} {
    honwick::placed_pin $::drawn($cell) $port $shift
}

# A vertical Metal4 line from y0 to y1 centred on x
proc sar8::dac::layout::metal4 {x y0 y1} {
    variable wire
    set half [expr {$wire / 2}]
    honwick::paint_box metal4 [expr {$x - $half}] [expr {min($y0, $y1)}] \
        [expr {$x + $half}] [expr {max($y0, $y1)}]
}

# Via3 near the top end of a strap; returns its centre
proc sar8::dac::layout::strap_via {box} {
    lassign $box x0 y0 x1 y1
    set x [honwick::centre_x $box]
    set y [expr {$y1 - [honwick::via_reach]}]
    honwick::paint_via via3 $x $y
    list $x $y
}

# The cells of one group: its VIN, VREFP and VREFN switches. The VREFP
# switch is the widest, and sets the column.
proc sar8::dac::layout::group_cells {group} {
    lmap size [lrange [dict get $sar8::dac::groups $group] 1 end] {
        sar8::dac::switch_cell $size
    }
}

# The x of a cell's A strap from its bounding box's left edge
proc sar8::dac::layout::a_offset {cell} {
    lassign [bbox $cell] x0
    expr {[honwick::centre_x [pin_box $cell A {0 0}]] - $x0}
}

proc sar8::dac::layout::width {cell} {
    lassign [bbox $cell] x0 y0 x1 y1
    expr {$x1 - $x0}
}

proc sar8::dac::layout::height {cell} {
    lassign [bbox $cell] x0 y0 x1 y1
    expr {$y1 - $y0}
}

# A band of horizontal Metal5 tracks from the top down: {net width} each,
# from track_left to each net's right end. Returns each net's centre y and
# the band's bottom.
proc sar8::dac::layout::band {top nets ends} {
    variable space
    variable track_left
    set y $top
    set centres [dict create]
    foreach {net width} $nets {
        set y0 [expr {$y - $width}]
        honwick::paint_box metal5 $track_left $y0 [dict get $ends $net] $y
        dict set centres $net [expr {($y0 + $y) / 2}]
        set y [expr {$y0 - $space}]
    }
    list $centres [expr {$y + $space}]
}

proc sar8::dac::layout::draw {} {
    variable order
    variable wire
    variable wide
    variable margin
    variable vss_x
    variable vss_width
    variable track_left
    set reach [honwick::via_reach]

    honwick::new_cell sar8_dac

    # The array in its own coordinates
    lassign [bbox sar8_dac_array] ax0 ay0 ax1 ay1
    set array_shift [place sar8_dac_array $ax0 $ay0 Xarray]
    set buses [dict create]
    foreach group [dict keys $sar8::dac::groups] {
        dict set buses $group [pin_box sar8_dac_array $group $array_shift]
    }
    set feet_bottom [tcl::mathfunc::min {*}[lmap box [dict values $buses] {lindex $box 1}]]

    # Columns: B1 under its bus in the left field, B2 under its bus in the
    # right field, the others spread evenly between them
    set columns [dict create]
    set left_a [honwick::centre_x [dict get $buses B1]]
    set right_a [honwick::centre_x [dict get $buses B2]]
    set first [lindex [group_cells B1] 1]
    set last [lindex [group_cells B2] 1]
    set start [expr {$left_a - [a_offset $first] + [width $first]}]
    set stop [expr {$right_a - [a_offset $last]}]
    set inner [lrange $order 1 end-1]
    set used 0
    foreach group $inner {
        incr used [width [lindex [group_cells $group] 1]]
    }
    set gap [expr {($stop - $start - $used) / ([llength $inner] + 1) / 10 * 10}]
    if {$gap < 600} {
        error "layout: the switch columns leave [expr {$gap / 1000.0}] um between them"
    }
    dict set columns B1 $left_a
    set x [expr {$start + $gap}]
    foreach group $inner {
        set cell [lindex [group_cells $group] 1]
        dict set columns $group [expr {$x + [a_offset $cell]}]
        set x [expr {$x + [width $cell] + $gap}]
    }
    dict set columns B2 $right_a

    # Rows from the top down: VIN, VREFP, VREFN, each under its band
    set rows {
        in  VIN   SMP 0
        p   VREFP P   1
        n   VREFN N   2
    }
    set top [expr {$feet_bottom - $margin}]
    set row_bottoms {}
    set risers [dict create]
    set right_edge $ax1
    foreach {prefix reference control which} $rows {
        # The band's tracks: the reference and the controls
        set nets [list $reference $wide]
        if {$control eq "SMP"} {
            lappend nets SMP $wire
        } else {
            foreach group $order {
                set k [string range $group 1 end]
                lappend nets $control$k $wire
            }
        }
        set ends [dict create]
        foreach {net width} $nets {
            dict set ends $net [expr {$track_left + 1000}]
        }
        foreach group $order {
            set a [dict get $columns $group]
            set k [string range $group 1 end]
            set end [expr {$a + 1200 + $reach}]
            set net [expr {$control eq "SMP" ? "SMP" : "$control$k"}]
            dict set ends $reference [expr {max([dict get $ends $reference], $end)}]
            dict set ends $net [expr {max([dict get $ends $net], $end)}]
        }
        lassign [band $top $nets $ends] centres band_bottom
        dict for {net y} $centres {
            set index [lsearch -exact $sar8::dac::ports $net]
            set box [list $track_left [expr {$y - $wire / 2}] [expr {$track_left + 1000}] [expr {$y + $wire / 2}]]
            honwick::pin $net metal5 [expr {$index + 1}] $box
        }

        # The row's cells, bottoms on one line under the band
        set tallest 0
        foreach group $order {
            set tallest [expr {max($tallest, [height [lindex [group_cells $group] $which]])}]
        }
        set bottom [expr {$band_bottom - $margin - $tallest}]
        lappend row_bottoms $bottom
        foreach group $order {
            set cell [lindex [group_cells $group] $which]
            set k [string range $group 1 end]
            set a [dict get $columns $group]
            set shift [place $cell [expr {$a - [a_offset $cell]}] $bottom X$prefix$k]
            lassign [bbox $cell] cx0 cy0 cx1 cy1
            set right_edge [expr {max($right_edge, $cx1 + [lindex $shift 0])}]

            # G and B up to their tracks
            set net [expr {$control eq "SMP" ? "SMP" : "$control$k"}]
            foreach port {G B} target [list $net $reference] {
                lassign [strap_via [pin_box $cell $port $shift]] vx vy
                set ty [dict get $centres $target]
                metal4 $vx [expr {$vy - $reach}] [expr {$ty + $reach}]
                honwick::paint_via via4 $vx $ty
            }

            # A onto the group's riser
            lassign [strap_via [pin_box $cell A $shift]] vx vy
            dict lappend risers $group $vy
        }
        set top [expr {$bottom - $margin}]
    }

    # Risers: each group's A straps up to its foot. B1 and B2 change to
    # Metal2 below the feet and climb to their buses on it, under the bus
    # fields, where no Metal2 lies.
    set jump [expr {$feet_bottom - $margin / 2 - 300}]
    foreach group $order {
        set x [dict get $columns $group]
        set low [expr {[tcl::mathfunc::min {*}[dict get $risers $group]] - $reach}]
        lassign [dict get $buses $group] bx0 by0 bx1 by1
        if {$group in {B1 B2}} {
            metal4 $x $low [expr {$jump + $reach}]
            honwick::paint_via via3 $x $jump
            honwick::paint_box metal3 {*}[honwick::square $x $jump 400]
            honwick::paint_via via2 $x $jump
            set bus_y [expr {($by0 + $by1) / 2}]
            honwick::paint_box metal2 [expr {$x - $wire / 2}] [expr {$jump - 200}] \
                [expr {$x + $wire / 2}] [expr {$bus_y + $reach}]
            honwick::paint_via via2 $x $bus_y
        } else {
            set foot_y [expr {$by0 + $wire / 2}]
            metal4 $x $low [expr {$foot_y + $reach}]
            honwick::paint_via via3 $x $foot_y
        }
    }

    # VSS: a Metal1 rail under each row's rings, joined up the left edge
    set bottom_edge [expr {[lindex $row_bottoms end]}]
    foreach y $row_bottoms {
        honwick::paint_box metal1 $vss_x $y $right_edge [expr {$y + $vss_width}]
    }

    # The top switch over the middle of the sheet, above its top edge
    set sheet [pin_box sar8_dac_array TOP $array_shift]
    set middle [expr {($ax0 + $ax1) / 2 / 10 * 10}]
    set top_cell sar8_dac_top
    set shift [place $top_cell [expr {$middle - [a_offset $top_cell]}] [expr {$ay1 + 1500}] Xtop]
    lassign [bbox $top_cell] tx0 ty0 tx1 ty1
    lassign $shift tdx tdy
    set cell_top [expr {$ty1 + $tdy}]
    set edge [expr {$cell_top + $margin}]

    # TOP: a TopMetal1 tab from the sheet to a stack on A
    set a_box [pin_box $top_cell A $shift]
    set ax [honwick::centre_x $a_box]
    set ay [expr {[lindex $a_box 1] + 500}]
    honwick::paint_via via3 $ax $ay
    honwick::paint_box metal4 {*}[honwick::square $ax $ay 400]
    honwick::paint_via via4 $ax $ay
    honwick::paint_box metal5 {*}[honwick::square $ax $ay 820]
    honwick::paint_box via5 {*}[honwick::square $ax $ay 620]
    set tab [list [expr {$ax - 820}] [expr {$ay1 - 500}] [expr {$ax + 820}] [expr {$ay + 820}]]
    honwick::paint_box metal6 {*}$tab

    # TS leaves GN sideways on Metal4 below A's stack, and climbs beside the cell
    set gn [pin_box $top_cell GN $shift]
    set gx [honwick::centre_x $gn]
    set gy [expr {[lindex $gn 1] + $reach + 20}]
    honwick::paint_via via3 $gx $gy
    set ts_x [expr {$tx1 + $tdx + 900}]
    honwick::paint_box metal4 [expr {$gx - $wire / 2}] [expr {$gy - $wire / 2}] \
        [expr {$ts_x + $wire / 2}] [expr {$gy + $wire / 2}]
    metal4 $ts_x $gy $edge

    # VCM from B between the rings, TSB from the top of GP
    set b_box [pin_box $top_cell B $shift]
    set bx [honwick::centre_x $b_box]
    set by [expr {[lindex $b_box 3] + 1500}]
    honwick::paint_via via3 $bx $by
    metal4 $bx [expr {$by - $reach}] $edge
    lassign [strap_via [pin_box $top_cell GP $shift]] px py
    metal4 $px [expr {$py - $reach}] $edge

    # VSS up the left edge to the top switch's p+ ring
    set bn [pin_box $top_cell BN $shift]
    honwick::paint_box metal1 $vss_x [lindex $bn 1] [lindex $bn 2] [lindex $bn 3]
    honwick::paint_box metal1 $vss_x $bottom_edge [expr {$vss_x + $vss_width}] [lindex $bn 3]

    # Ports, numbered in the order of the subcircuit's
    set ports $sar8::dac::ports
    set number [dict create]
    foreach port $ports {
        dict set number $port [expr {[lsearch -exact $ports $port] + 1}]
    }
    honwick::pin VDD metal1 [dict get $number VDD] [pin_box $top_cell BP $shift]
    honwick::pin VSS metal1 [dict get $number VSS] [list $vss_x $bottom_edge [expr {$vss_x + $vss_width}] [expr {$bottom_edge + 1000}]]
    honwick::pin TOP metal6 [dict get $number TOP] $tab
    foreach {port x} [list TS $ts_x VCM $bx TSB $px] {
        honwick::pin $port metal4 [dict get $number $port] \
            [list [expr {$x - $wire / 2}] [expr {$edge - 1000}] [expr {$x + $wire / 2}] $edge]
    }

    honwick::save_cell sar8_dac
    select top cell
    puts "layout: sar8_dac [honwick::um [expr {$right_edge - $vss_x}]] x [honwick::um [expr {$edge - $bottom_edge}]] um"
}

sar8::dac::layout::draw
