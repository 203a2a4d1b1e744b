# A row of MOS fingers on one diffusion, with a dummy finger at each end.
#
# Gates named in "top" are contacted above the row and the others below it,
# each gate net on its own Metal2 bus, and every source or drain strip climbs
# on Metal1 to its own Metal2 rail above the diffusion. Every gate's poly runs
# from the bottom pads to the top pads and every bus spans the row, whichever
# gate it serves, so that a row and its upside-down twin give both gate nets
# the same wiring. The dummies stand on the same diffusion at the same pitch,
# so every active finger sees a gate on both sides. Both strips of a dummy are
# on the net of the row's end strip, and its gate, which keeps it off, is
# contacted below on a Metal1 bar that the caller joins to the ring.

namespace eval honwick::row {
    # Vertical plan of a row, in nm from the bottom edge of its diffusion.
    # Buses, rails and straps are 0.30 um wide, wider than the minimum for
    # less resistance and narrower than the 0.39 um where Mn.e asks for more
    # space.
    variable bus_width 300
    # A 0.30 um wide gate pad needs 0.30 um of height for M1.d, and a margin
    variable pad_height 340
    # Centre of the first rail above the diffusion
    variable first_rail 350
    # Between one row's top pads and the next row's bottom pads
    variable row_space 300
    # Room between the rows' outline and a tap, for the implants and wells
    variable clearance 600
    # The latch-up rules' reach of a tap (LU.a, LU.b), less a margin
    variable tap_reach 19500
}

# Metal1 strip over a line of contacts, wide enough to hold Via1
proc honwick::row::strip_width {} {
    return [expr {[honwick::rule_nm V1.a] + 2 * [honwick::rule_nm V1.c]}]
}

# Gate contact pad: the poly enclosure of one contact, which holds Via1 too
proc honwick::row::pad_width {} {
    return [expr {[honwick::rule_nm Cnt.a] + 2 * [honwick::rule_nm Cnt.d]}]
}

proc honwick::row::rail_pitch {} {
    variable bus_width
    return [expr {$bus_width + [honwick::rule_nm M2.b]}]
}

# Strips end one Via1 endcap above the cut on their rail
proc honwick::row::strip_above_rail {} {
    return [expr {[honwick::rule_nm V1.a] / 2 + [honwick::rule_nm V1.c1]}]
}

# Strips start one contact endcap below their first contact
proc honwick::row::strip_bottom {} {
    return [expr {[honwick::rule_nm Cnt.c] - [honwick::rule_nm M1.c1]}]
}

# Top gate pads clear the strips on Metal1, and their bus clears the last rail
proc honwick::row::strip_clearance {} {
    variable bus_width
    variable pad_height
    set for_bus [expr {[honwick::rule_nm M2.b] + $bus_width - $pad_height / 2 - [strip_above_rail]}]
    return [expr {max([honwick::rule_nm M1.b], $for_bus)}]
}

# Bottom gate pads clear the strips by M1.b and a margin for the corners
proc honwick::row::bottom_pad_top {} {
    return [expr {[strip_bottom] - [honwick::rule_nm M1.b] - 50}]
}

proc honwick::row::sd_end {} {
    return [expr {[honwick::rule_nm Cnt.f] + [honwick::rule_nm Cnt.a] + [honwick::rule_nm Cnt.c]}]
}

proc honwick::row::sd_inner {} {
    return [expr {2 * [honwick::rule_nm Cnt.f] + [honwick::rule_nm Cnt.a]}]
}

# Width of the shared diffusion for n fingers of length l
proc honwick::row::active_width {fingers l} {
    return [expr {2 * [sd_end] + $fingers * $l + ($fingers - 1) * [sd_inner]}]
}

# Width of a row's diffusion, with its two dummies
proc honwick::row::row_width {fingers l} {
    return [active_width [expr {$fingers + 2}] $l]
}

proc honwick::row::rail_y {w index} {
    variable first_rail
    return [expr {$w + $first_rail + $index * [rail_pitch]}]
}

# Centre of the top gate contacts for a row with the given number of rails
proc honwick::row::top_contact_y {w rails} {
    variable pad_height
    set last [rail_y $w [expr {max($rails, 1) - 1}]]
    return [expr {$last + [strip_above_rail] + [strip_clearance] + $pad_height / 2}]
}

proc honwick::row::bottom_contact_y {} {
    variable pad_height
    return [expr {[bottom_pad_top] - $pad_height / 2}]
}

# Lowest and highest drawn y of a row, from the bottom of its diffusion
proc honwick::row::extent {w rails} {
    variable pad_height
    return [list [expr {[bottom_pad_top] - $pad_height}] \
                 [expr {[top_contact_y $w $rails] + $pad_height / 2}]]
}

# A gate contact with its Metal1 pad; with_via adds Via1 to the gate's bus.
# A gate shorter than the contact's poly enclosure gets a poly head around it,
# which lies outside the diffusion.
proc honwick::row::gate_contact {x0 l yc with_via} {
    variable pad_height
    set xc [expr {$x0 + [honwick::snap [expr {$l / 2}]]}]
    set half_pad [expr {[pad_width] / 2}]
    if {$l < [pad_width]} {
        honwick::paint_box poly [expr {$xc - $half_pad}] [expr {$yc - $half_pad}] \
            [expr {$xc + $half_pad}] [expr {$yc + $half_pad}]
    }
    honwick::paint_box metal1 [expr {$xc - $half_pad}] [expr {$yc - $pad_height / 2}] \
        [expr {$xc + $half_pad}] [expr {$yc + $pad_height / 2}]
    honwick::paint_box polycont {*}[honwick::paint_cut cont $xc $yc]
    if {$with_via} {
        honwick::paint_via via1 $xc $yc
    }
    return [list [expr {$xc - $half_pad}] [expr {$xc + $half_pad}]]
}

# A line of contacts down a source or drain strip, centred on x
proc honwick::row::strip_contacts {contact x y0 y1} {
    set half [expr {[honwick::rule_nm Cnt.a] / 2}]
    set enclosure [honwick::rule_nm Cnt.c]
    honwick::paint_box $contact [expr {$x - $half}] [expr {$y0 + $enclosure}] \
        [expr {$x + $half}] [expr {$y1 - $enclosure}]
}

# Draw one row. Options: type (n or p), w, l (nm), gates (one net an active
# finger), sds (one net a strip, one more than the fingers), dummy (gate net of
# the two end dummies; a finger on this net inside the row is a dummy that
# parts two strip nets), top (gate nets contacted above), rails (strip nets from the
# diffusion up), straps (net to the x range of its Metal3 strap, which its bus
# must reach), x0, y0.
proc honwick::row::draw {options} {
    variable bus_width
    variable pad_height

    dict with options {}
    set fingers [llength $gates]
    if {[llength $sds] != $fingers + 1} {
        error "row: [llength $sds] strips for $fingers fingers"
    }
    set diffusion [dict get {n ndiff p pdiff} $type]
    set contact [dict get {n ndc p pdc} $type]
    set slots [concat [list $dummy] $gates [list $dummy]]
    set strips [concat [lindex $sds 0] $sds [lindex $sds end]]
    set last [expr {[llength $slots] - 1}]

    set end [sd_end]
    set inner [sd_inner]
    set half_strip [expr {[strip_width] / 2}]
    set width [row_width $fingers $l]
    set top_y [expr {$y0 + [top_contact_y $w [llength $rails]]}]
    set bottom_y [expr {$y0 + [bottom_contact_y]}]
    set poly_cover [expr {[honwick::rule_nm Cnt.a] / 2 + [honwick::rule_nm Cnt.d]}]

    # Diffusion and gates
    honwick::paint_box $diffusion $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + $w}]
    set buses [dict create]
    set bars [dict create]
    set ties [dict create]
    set isolators {}
    set devices {}
    set dummies {}
    for {set i 0} {$i <= $last} {incr i} {
        set net [lindex $slots $i]
        set gx [expr {$x0 + $end + $i * ($l + $inner)}]
        set is_end [expr {$i == 0 || $i == $last}]
        set is_dummy [expr {$is_end || $net eq $dummy}]
        set yc [expr {!$is_dummy && $net in $top ? $top_y : $bottom_y}]
        honwick::paint_box poly $gx [expr {$bottom_y - $poly_cover}] \
            [expr {$gx + $l}] [expr {$top_y + $poly_cover}]
        set span [gate_contact $gx $l $yc [expr {!$is_dummy}]]
        set terminals [list $net [lindex $strips $i] [lindex $strips [expr {$i + 1}]]]
        set pad [list [lindex $span 0] [expr {$yc - $pad_height / 2}] \
                      [lindex $span 1] [expr {$yc + $pad_height / 2}]]
        if {$is_end} {
            dict set bars [expr {$i == 0 ? "left" : "right"}] $pad
            lappend dummies $terminals
            continue
        }
        if {$is_dummy} {
            dict set ties $i $pad
            lappend isolators $terminals
            continue
        }
        dict set buses $net [list $x0 [expr {$yc - $bus_width / 2}] \
                                  [expr {$x0 + $width}] [expr {$yc + $bus_width / 2}]]
        lappend devices $terminals
    }

    # Source and drain strips, each up to its rail
    for {set i 0} {$i <= $last + 1} {incr i} {
        set net [lindex $strips $i]
        if {$i == 0} {
            set xc [expr {$x0 + [honwick::rule_nm Cnt.c] + [honwick::rule_nm Cnt.a] / 2}]
        } elseif {$i == $last + 1} {
            set xc [expr {$x0 + $width - [honwick::rule_nm Cnt.c] - [honwick::rule_nm Cnt.a] / 2}]
        } else {
            set xc [expr {$x0 + $end + $i * $l + ($i - 1) * $inner + $inner / 2}]
        }
        set rail [lsearch -exact $rails $net]
        if {$rail < 0} {
            error "row: strip net $net has no rail"
        }
        set yc [expr {$y0 + [rail_y $w $rail]}]
        strip_contacts $contact $xc $y0 [expr {$y0 + $w}]
        honwick::paint_box metal1 [expr {$xc - $half_strip}] [expr {$y0 + [strip_bottom]}] \
            [expr {$xc + $half_strip}] [expr {$yc + [strip_above_rail]}]
        honwick::paint_via via1 $xc $yc
    }
    set index 0
    foreach net $rails {
        set yc [expr {$y0 + [rail_y $w $index]}]
        dict set buses $net [list $x0 [expr {$yc - $bus_width / 2}] \
                                  [expr {$x0 + $width}] [expr {$yc + $bus_width / 2}]]
        incr index
    }

    # Buses reach their straps
    dict for {net bus} $buses {
        lassign $bus bx0 by0 bx1 by1
        if {[dict exists $straps $net]} {
            lassign [dict get $straps $net] sx0 sx1
            set bx0 [expr {min($bx0, $sx0)}]
            set bx1 [expr {max($bx1, $sx1)}]
        }
        honwick::paint_box metal2 $bx0 $by0 $bx1 $by1
        dict set buses $net [list $bx0 $by0 $bx1 $by1]
    }

    lassign [extent $w [llength $rails]] low high
    set bbox [list $x0 [expr {$y0 + $low}] [expr {$x0 + $width}] [expr {$y0 + $high}]]
    return [dict create buses $buses bars $bars ties $ties isolators $isolators \
                        bbox $bbox devices $devices \
                        dummies $dummies width $width]
}

# The boxes that a row returns, mirrored as its drawing was
proc honwick::row::mirror {row axis} {
    foreach key {buses bars ties} {
        set boxes [dict create]
        dict for {name box} [dict get $row $key] {
            dict set boxes $name [honwick::mirror_box $box $axis]
        }
        dict set row $key $boxes
    }
    dict set row bbox [honwick::mirror_box [dict get $row bbox] $axis]
    return $row
}

# Metal3 straps, one a net, each with a Via2 on every bus of its net.
proc honwick::row::straps {straps rows y0 y1} {
    set result [dict create]
    dict for {net span} $straps {
        lassign $span sx0 sx1
        set box [list $sx0 $y0 $sx1 $y1]
        honwick::paint_box metal3 {*}$box
        set xc [expr {($sx0 + $sx1) / 2}]
        foreach row $rows {
            set buses [dict get $row buses]
            if {[dict exists $buses $net]} {
                lassign [dict get $buses $net] bx0 by0 bx1 by1
                honwick::paint_via via2 $xc [expr {($by0 + $by1) / 2}]
            }
        }
        dict set result $net $box
    }
    return $result
}

# Strap x ranges for the nets, in order, centred on x
proc honwick::row::strap_spans {nets centre} {
    variable bus_width
    set width $bus_width
    set pitch [expr {2 * $bus_width}]
    set total [expr {([llength $nets] - 1) * $pitch + $width}]
    set x [expr {$centre - [honwick::snap [expr {$total / 2}]]}]
    set spans [dict create]
    foreach net $nets {
        dict set spans $net [list $x [expr {$x + $width}]]
        incr x $pitch
    }
    return $spans
}

# Rows of equal length inside a guard ring, joined by Metal3 straps. Each spec
# holds the row::draw options gates, sds, top and rails, and flip, which draws
# that row upside down. The dummies' gates and the ring are on ring_net.
# Returns the drawn rows, the straps' boxes and the ring.
proc honwick::row::ringed {type w l specs strap_nets ring_net tap} {
    variable row_space
    variable clearance
    set fingers [llength [dict get [lindex $specs 0] gates]]
    set width [row_width $fingers $l]
    set rails 0
    foreach spec $specs {
        set rails [expr {max($rails, [llength [dict get $spec rails]])}]
    }
    lassign [extent $w $rails] low high
    set straps [strap_spans $strap_nets [honwick::snap [expr {$width / 2}]]]
    set left [lindex [dict get $straps [lindex $strap_nets 0]] 0]
    set right [lindex [dict get $straps [lindex $strap_nets end]] 1]

    # A tap strip between every two rows where the ring alone would leave a
    # part of a row's diffusion beyond a tap's reach
    set pitch [expr {$high - $low + $row_space}]
    set strips [expr {[llength $specs] > 1 && [beyond_reach $w $low $high $pitch $specs $width $left $right]}]
    if {$strips} {
        set pitch [expr {$high - $low + 2 * $clearance + $tap}]
    }
    set inside [list [expr {min(0, $left) - $clearance}] [expr {$low - $clearance}] \
                     [expr {max($width, $right) + $clearance}] \
                     [expr {([llength $specs] - 1) * $pitch + $high + $clearance}]]

    set drawn {}
    set index 0
    foreach spec $specs {
        set y0 [expr {$index * $pitch}]
        set options [dict merge [dict remove $spec flip] \
            [dict create type $type w $w l $l dummy $ring_net straps $straps x0 0 y0 $y0]]
        if {[dict get $spec flip]} {
            set axis [expr {$y0 + [honwick::snap [expr {($low + $high) / 2}]]}]
            lappend drawn [mirror [honwick::mirrored $axis {draw $options}] $axis]
        } else {
            lappend drawn [draw $options]
        }
        incr index
    }

    # Straps over all rows, the ring, and the dummies' bars out to it
    lassign [dict get [lindex $drawn 0] bbox] x0 strap_y1 x1 strap_y0
    foreach row $drawn {
        dict for {net bus} [dict get $row buses] {
            set strap_y0 [expr {min($strap_y0, [lindex $bus 1])}]
            set strap_y1 [expr {max($strap_y1, [lindex $bus 3])}]
        }
    }
    set boxes [straps $straps $drawn $strap_y0 $strap_y1]
    set ring [honwick::ring_[expr {$type eq "n" ? "psub" : "nwell"}]_draw $inside $tap]
    lassign $inside ix0 iy0 ix1 iy1
    if {$strips} {
        for {set index 1} {$index < [llength $specs]} {incr index} {
            set sy0 [expr {($index - 1) * $pitch + $high + $clearance}]
            tap_strip $type [list $ix0 $sy0 $ix1 [expr {$sy0 + $tap}]]
        }
    }
    foreach row $drawn {
        lassign [dict get $row bars left] bx0 by0 bx1 by1
        honwick::paint_box metal1 $ix0 $by0 $bx0 $by1
        lassign [dict get $row bars right] bx0 by0 bx1 by1
        honwick::paint_box metal1 $bx1 $by0 $ix1 $by1
    }

    # A dummy inside a row has its gate pad tied straight down (or up, in an
    # upside-down row) to the ring, under the gate bus on that side
    foreach row $drawn spec $specs {
        dict for {slot box} [dict get $row ties] {
            lassign $box tx0 ty0 tx1 ty1
            if {[dict get $spec flip]} {
                honwick::paint_box metal1 $tx0 $ty1 $tx1 $iy1
            } else {
                honwick::paint_box metal1 $tx0 $iy0 $tx1 $ty0
            }
        }
    }
    return [dict create rows $drawn straps $boxes ring $ring inside $inside]
}

# Whether a part of some row's diffusion, in rows stacked at the pitch, lies
# farther than a tap's reach from a ring around them. Inside the ring a point's
# distance to it is the least of its distances to the four sides, so over a
# diffusion box its greatest is the lesser of the greatest across and along.
proc honwick::row::beyond_reach {w low high pitch specs width left right} {
    variable clearance
    variable tap_reach
    set ix0 [expr {min(0, $left) - $clearance}]
    set ix1 [expr {max($width, $right) + $clearance}]
    set iy0 [expr {$low - $clearance}]
    set iy1 [expr {([llength $specs] - 1) * $pitch + $high + $clearance}]
    set index 0
    foreach spec $specs {
        set y0 [expr {$index * $pitch}]
        if {[dict get $spec flip]} {
            set axis [expr {$y0 + [honwick::snap [expr {($low + $high) / 2}]]}]
            set y0 [expr {2 * $axis - $y0 - $w}]
        }
        set across [deepest 0 $width $ix0 $ix1]
        set along [deepest $y0 [expr {$y0 + $w}] $iy0 $iy1]
        if {min($across, $along) > $tap_reach} {
            return 1
        }
        incr index
    }
    return 0
}

# The greatest distance of a point of [a0, a1] from the nearer end of [b0, b1]
proc honwick::row::deepest {a0 a1 b0 b1} {
    set middle [expr {($b0 + $b1) / 2.0}]
    set nearest [expr {min(max($middle, $a0), $a1)}]
    return [expr {min($nearest - $b0, $b1 - $nearest)}]
}

# A tap strip across the ring's inside, joined to its sides: p+ for nmos
# rows, n+ in the well for pmos rows
proc honwick::row::tap_strip {type box} {
    lassign $box x0 y0 x1 y1
    set diffusion [dict get {n psd p nsd} $type]
    set contact [dict get {n psc p nsc} $type]
    honwick::paint_box $diffusion {*}$box
    honwick::paint_box metal1 {*}$box
    # The cuts stop short of the ring's own, by more than Cnt.b
    set inset [expr {[honwick::rule_nm Cnt.b] + [honwick::rule_nm Cnt.c]}]
    set cut [honwick::rule_nm Cnt.a]
    set cy [expr {$y0 + [honwick::snap [expr {($y1 - $y0 - $cut) / 2}]]}]
    honwick::paint_box $contact [expr {$x0 + $inset}] $cy [expr {$x1 - $inset}] [expr {$cy + $cut}]
}

# Device lines of drawn rows, in their order: each active finger named by its
# drain (M1_1 for the first finger on D1), then each row's end dummies and
# the dummies that part two sources
proc honwick::row::netlist {rows type w l body} {
    set lines {}
    set count [dict create]
    set r 0
    foreach row $rows {
        foreach device [dict get $row devices] {
            lassign $device gate left right
            set drain [expr {[string index $left 0] eq "D" ? $left : $right}]
            set source [expr {$drain eq $left ? $right : $left}]
            dict incr count $drain
            lappend lines [honwick::mos_line "M[string range $drain 1 end]_[dict get $count $drain]" \
                $drain $gate $source $body $type $w $l]
        }
        foreach side {left right} dummy [dict get $row dummies] {
            lassign $dummy gate left right
            lappend lines [honwick::mos_line "DUMMY_R${r}_$side" $left $gate $right $body $type $w $l]
        }
        set index 0
        foreach isolator [dict get $row isolators] {
            lassign $isolator gate left right
            lappend lines [honwick::mos_line "PART_R${r}_[incr index]" $left $gate $right $body $type $w $l]
        }
        incr r
    }
    return $lines
}

# Port labels in the subcircuit's order: B on the ring's bottom side, every
# other port on its Metal3 strap
proc honwick::row::pins {ports ring straps} {
    set pins [dict create]
    set index 1
    foreach port $ports {
        if {$port eq "B"} {
            set pins [dict merge $pins [honwick::pin B metal1 $index [dict get $ring sides bottom]]]
        } else {
            set pins [dict merge $pins [honwick::pin $port metal3 $index [dict get $straps $port]]]
        }
        incr index
    }
    return $pins
}
