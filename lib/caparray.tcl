# Common-centroid array of cap_cmim units with a common bottom plate and one
# top-plate net for each group, amid dummy units.
#
# The active units stand in one column, each group's units placed so that the
# column reads the same from either end, which puts every group's centroid on
# the array's centre. A dummy unit sits between every two active units and on
# every side, so each active unit sees the same neighbours. Each active top
# plate (TopMetal1 over its Vmim) climbs by TopVia2 to a TopMetal2 stub of the
# same length in every row, which lands on its group's TopMetal1 bus beside
# the array. The dummies' top plates are joined on TopMetal1 and tied to the
# bottom plate (Metal5) through TopVia1.

proc honwick::caparray_spec {} {
    return [list \
        {unit length 6.0 4.0 20.0} \
        {ratio units {1 1} 1 8 4}]
}

proc honwick::caparray_ports {groups} {
    set ports {}
    for {set k 1} {$k <= $groups} {incr k} {
        lappend ports T$k
    }
    return [concat $ports BOT]
}

# Group index of each active unit, bottom to top, reading the same from
# either end; the largest group takes the ends
proc honwick::caparray_order {ratio} {
    # Only one group can take the middle place, so when more than one count
    # is odd every count is doubled
    set odd 0
    foreach count $ratio {
        incr odd [expr {$count % 2}]
    }
    set scale [expr {$odd > 1 ? 2 : 1}]

    set middle {}
    set ranked {}
    for {set k 0} {$k < [llength $ratio]} {incr k} {
        set units [expr {[lindex $ratio $k] * $scale}]
        if {$units % 2} {
            set middle $k
        }
        lappend ranked [list $k [expr {$units / 2}]]
    }
    set ranked [lsort -integer -decreasing -index 1 $ranked]

    set half {}
    set counts [lmap entry $ranked {lindex $entry 1}]
    if {[tcl::mathop::+ {*}$counts] > 0} {
        foreach place [mirror_order $counts] {
            lappend half [lindex $ranked $place 0]
        }
    }
    return [concat $half $middle [lreverse $half]]
}

namespace eval honwick::caparray {
    # Space between units' MiM: keeps unrelated TopMetal1 1.64 um apart (TM1.b)
    variable gap 1600
    # Inset of the Vmim area and of a unit's TopMetal1 in its MiM
    variable inset 200
    # TopVia2 area, TV2.a with its enclosures, and its space to the Vmim area
    variable via6 1900
    variable via6_space 300
    # TopVia1 area, its distance from a dummy's MiM edge (MiM contact to
    # TopVia1 space, less the Vmim inset), and its TopMetal1 landing (TM1.a)
    variable via5 620
    variable via5_offset 1000
    variable landing 1640
    # TopMetal2 stubs, TopMetal1 buses, and the bus field's distance from Metal5
    variable stub_width 2000
    variable bus_width 2000
    variable bus_space 1640
    variable field_offset 10000
    # Metal5 beyond every MiM (MIM.c) and beyond the dummies' TopVia1
    variable plate_margin 600
}

# One unit at (x, y), its lower left corner: MiM, Vmim area and TopMetal1.
# Returns the TopMetal1 box.
proc honwick::caparray::unit {x y size} {
    variable inset
    variable via6
    variable via6_space
    honwick::paint_box mimcap $x $y [expr {$x + $size}] [expr {$y + $size}]
    set top [list [expr {$x + $inset}] [expr {$y + $inset}] \
                  [expr {$x + $size - $inset}] [expr {$y + $size - $inset}]]
    honwick::paint_box metal6 {*}$top
    honwick::paint_box mimcc [expr {$x + $inset}] [expr {$y + $inset}] \
        [expr {$x + $size - $inset - $via6 - $via6_space}] [expr {$y + $size - $inset}]
    return $top
}

# A dummy's top plate runs out past its MiM to a TopVia1 on the bottom plate.
# Returns the box that the Metal5 plate must cover.
proc honwick::caparray::tie {top side x y size} {
    variable via5
    variable via5_offset
    variable landing
    set half [expr {$via5 / 2}]
    set reach [expr {$landing / 2}]
    set cy [expr {$y + $size / 2}]
    if {$side eq "left"} {
        set cx [expr {$x - $via5_offset - $half}]
    } else {
        set cx [expr {$x + $size + $via5_offset + $half}]
    }
    set via [list [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]]
    honwick::paint_box metal6 {*}[honwick::box_union $top [list [expr {$cx - $reach}] [expr {$cy - $reach}] \
                                                             [expr {$cx + $reach}] [expr {$cy + $reach}]]]
    honwick::paint_box via5 {*}$via
    return $via
}

proc honwick::caparray {name params} {
    set p [check_params $name [caparray_spec] $params]
    dict with p {}
    set groups [llength $ratio]
    set ports [caparray_ports $groups]
    namespace upvar caparray gap gap via6 via6 stub_width stub_width \
        bus_width bus_width bus_space bus_space field_offset field_offset \
        plate_margin plate_margin inset inset

    new_cell $name

    set order [caparray_order $ratio]
    set pitch [expr {$unit + $gap}]
    set lines {}
    set plate {}
    set dummy 0
    set count [dict create]
    set stubs {}

    # Units: a dummy column on each side, and a dummy row between every two
    # active units and at each end
    set rows [expr {2 * [llength $order] + 1}]
    set last [expr {($rows - 1) * $pitch}]
    foreach c {0 2} {
        set x [expr {$c * $pitch}]
        paint_box metal6 [expr {$x + $inset}] $inset [expr {$x + $unit - $inset}] [expr {$last + $unit - $inset}]
    }
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < 3} {incr c} {
            set x [expr {$c * $pitch}]
            set y [expr {$r * $pitch}]
            set top [caparray::unit $x $y $unit]
            set plate [box_union $plate [list [expr {$x - $plate_margin}] [expr {$y - $plate_margin}] \
                [expr {$x + $unit + $plate_margin}] [expr {$y + $unit + $plate_margin}]]]
            if {$c != 1 || $r % 2 == 0} {
                lappend lines [format "XDUMMY_%d BOT BOT cap_cmim w=%su l=%su" [incr dummy] [um $unit] [um $unit]]
                if {$c == 1} {
                    # Joined to the left column's top plates
                    lassign $top tx0 ty0 tx1 ty1
                    paint_box metal6 [expr {$unit - $inset}] $ty0 $tx0 $ty1
                    continue
                }
                set via [caparray::tie $top [expr {$c == 0 ? "left" : "right"}] $x $y $unit]
                set plate [box_union $plate [list [expr {[lindex $via 0] - $plate_margin}] \
                    [expr {[lindex $via 1] - $plate_margin}] [expr {[lindex $via 2] + $plate_margin}] \
                    [expr {[lindex $via 3] + $plate_margin}]]]
                continue
            }
            set group [expr {[lindex $order [expr {$r / 2}]] + 1}]
            dict incr count $group
            lappend lines [format "XC%d_%d T%d BOT cap_cmim w=%su l=%su" \
                $group [dict get $count $group] $group [um $unit] [um $unit]]
            set vx [expr {$x + $unit - $inset - $via6 / 2}]
            set vy [expr {$y + $unit / 2}]
            lappend stubs [list $group $vx $vy]
        }
    }
    paint_box metal5 {*}$plate

    # Group buses beside the plate, and a stub of one length from every unit
    lassign $plate px0 py0 px1 py1
    set bus_x [expr {$px1 + $field_offset}]
    set buses [dict create]
    for {set k 1} {$k <= $groups} {incr k} {
        dict set buses $k [expr {$bus_x + ($k - 1) * ($bus_width + $bus_space)}]
    }
    set stub_end [expr {$bus_x + $groups * ($bus_width + $bus_space) - $bus_space}]
    set half_stub [expr {$stub_width / 2}]
    set half_via [expr {$via6 / 2}]
    set spans [dict create]
    foreach stub $stubs {
        lassign $stub group vx vy
        paint_box via6 [expr {$vx - $half_via}] [expr {$vy - $half_via}] [expr {$vx + $half_via}] [expr {$vy + $half_via}]
        paint_box metal7 [expr {$vx - $half_via}] [expr {$vy - $half_stub}] $stub_end [expr {$vy + $half_stub}]
        set cx [expr {[dict get $buses $group] + $bus_width / 2}]
        paint_box via6 [expr {$cx - $half_via}] [expr {$vy - $half_via}] [expr {$cx + $half_via}] [expr {$vy + $half_via}]
        if {[dict exists $spans $group]} {
            lassign [dict get $spans $group] low high
            dict set spans $group [list [expr {min($low, $vy)}] [expr {max($high, $vy)}]]
        } else {
            dict set spans $group [list $vy $vy]
        }
    }
    set pins [dict create]
    set index 1
    for {set k 1} {$k <= $groups} {incr k} {
        set bx [dict get $buses $k]
        lassign [dict get $spans $k] low high
        set box [list $bx [expr {$low - $half_via}] [expr {$bx + $bus_width}] [expr {$high + $half_via}]]
        paint_box metal6 {*}$box
        set pins [dict merge $pins [pin T$k metal6 $index $box]]
        incr index
    }
    set corner [list $px0 $py0 [expr {$px0 + 1000}] [expr {$py0 + 1000}]]
    set pins [dict merge $pins [pin BOT metal5 $index $corner]]

    save_cell $name
    write_spice $name caparray $ports $lines
    set bbox [list $px0 $py0 $stub_end $py1]
    return [dict create bbox [box_um $bbox] pins $pins nets $ports]
}
