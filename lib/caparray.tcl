# Common-centroid array of cap_cmim units: a core of active units in rows and
# columns with one ring of dummy units around it and no dummy inside.
#
# Each group has its own plate net on one side of its units, and every unit
# shares the plate on the other side. With the bottom plate shared (Metal5, one
# sheet under the array) each group's top plates climb by TopVia2 to TopMetal2
# stubs. With the top plate shared (TopMetal1, one sheet over the array) each
# unit stands on its own Metal5 plate, which drops by Via4 to a Metal4 stub.
# Every unit's stub runs along its row to a bus field beside the array, where
# it crosses every group's bus and lands on its own, and every stub of a side
# has the same length. The dummies' two plates are both on the shared net.

proc honwick::caparray_spec {} {
    return [list \
        [list unit length 6.0 [expr {[caparray::smallest top] / 1000.0}] 20.0] \
        [list ratio units {1 1} 1 [caparray_most] 9] \
        {shared choice bottom {bottom top}}]
}

# The most units that a group may hold
proc honwick::caparray_most {} {
    return 128
}

proc honwick::caparray_ports {groups shared} {
    set prefix [dict get {bottom T top B} $shared]
    set ports {}
    for {set k 1} {$k <= $groups} {incr k} {
        lappend ports $prefix$k
    }
    return [concat $ports [dict get {bottom BOT top TOP} $shared]]
}

namespace eval honwick::caparray {
    # Inset of the Vmim area and of a unit's TopMetal1 in its MiM, the kit's
    # own cap_cmim surround. The Vmim area holds at least one cut of TopVia1's
    # width at MIM.d from its edge.
    variable inset 200
    variable vmim [expr {[honwick::rule_nm TV1.a] + 2 * [honwick::rule_nm MIM.d]}]
    # Metal5 beyond every MiM (MIM.c)
    variable plate_margin [honwick::rule_nm MIM.c]
    # Space between units' MiM. A shared bottom keeps the top plates TM1.b
    # apart; a shared top keeps the Metal5 plates Mn.e apart, or Mn.f once the
    # plates, 2 MIM.c wider than their MiM, pass Mn.f.w
    variable gap_bottom [expr {[honwick::rule_nm TM1.b] - 2 * $inset}]
    variable gap_top [expr {2 * $plate_margin + [honwick::rule_nm Mn.e]}]
    variable gap_top_wide [expr {2 * $plate_margin + [honwick::rule_nm Mn.f]}]
    variable wide_unit [expr {[honwick::rule_nm Mn.f.w] - 2 * $plate_margin + [honwick::rule_nm grid]}]
    # TopVia2 area, TV2.a with its enclosures, and its space to the Vmim area
    variable via6 [expr {[honwick::rule_nm TV2.a] + 2 * [honwick::rule_nm TV2.c]}]
    variable via6_space 300
    # TopVia1 area (TV1.a and TV1.c), its distance from a dummy's MiM edge
    # (MiM contact to TopVia1 space, less the Vmim inset), its TopMetal1
    # landing (TM1.a), and the Metal5 beyond it
    variable via5 [expr {[honwick::rule_nm TV1.a] + 2 * [honwick::rule_nm TV1.c]}]
    variable via5_offset 1000
    variable landing [honwick::rule_nm TM1.a]
    variable via5_margin 100
    # Stubs and buses: TopMetal2 on TopMetal1 (TM2.a, TM2.b, TM1.b), and
    # Metal4 on Metal3
    variable stub_bottom [dict create width [honwick::rule_nm TM2.a] \
        pitch [expr {[honwick::rule_nm TM2.a] + [honwick::rule_nm TM2.b]}] \
        bus $via6 bus_space [honwick::rule_nm TM1.b]]
    variable stub_top {width 300 pitch 600 bus 300 bus_space 250 band_margin 350}
    # A bus at least this long, for the area of a group's lone stub's bus (M3.d)
    variable bus_length 1000
    # Buses stand beyond the extraction's 8 um side halo from the shared
    # plate, so that no group's bus adds to its capacitance
    variable field_offset 8100
    variable field_offset_single {bottom 1640 top 1000}
}

# The smallest unit for each shared plate, in nm. Every unit meets MIM.a and
# MIM.f and holds its Vmim area with the inset around it. With the bottom
# shared a unit also holds a TopVia2 beside its Vmim area, its top plate
# meets TM1.a, and its row holds one TopMetal2 stub.
proc honwick::caparray::smallest {shared} {
    variable inset
    variable vmim
    variable via6
    variable via6_space
    variable gap_bottom
    set area [honwick::ceil_nm [expr {sqrt([honwick::rule MIM.f])}]]
    set smallest [expr {max([honwick::rule_nm MIM.a], $area, $vmim + 2 * $inset)}]
    if {$shared eq "bottom"} {
        set stub [stub bottom]
        set smallest [expr {max($smallest,
            $vmim + $via6 + $via6_space + 2 * $inset,
            [honwick::rule_nm TM1.a] + 2 * $inset,
            [dict get $stub pitch] - $gap_bottom)}]
    }
    return $smallest
}

# Core pattern
#
# Units are placed in pairs that mirror each other through the core's centre,
# so every group's centroid lies on it. A group with an odd count takes the
# centre, which only one group can, so where more counts are odd every count
# is doubled, unless a doubled group would pass caparray_most. Then two groups
# of one unit (a binary array's two least bits) share the pair nearest the
# centre. Each group also takes as many sides facing the dummy ring per unit
# as the core has on average: a unit beside the ring couples sideways to a
# dummy's plate on the shared net. Where that count cannot come out even, the
# counts are scaled up to four times, and failing that the pattern keeps the
# smallest difference.
proc honwick::caparray_pattern {ratio {max_columns 0}} {
    set most [caparray_most]
    set odd {}
    for {set k 0} {$k < [llength $ratio]} {incr k} {
        if {[lindex $ratio $k] % 2} {
            lappend odd $k
        }
    }
    set largest [tcl::mathfunc::max {*}$ratio]
    set lone {}
    if {[llength $odd] <= 1} {
        set base 1
    } elseif {2 * $largest <= $most} {
        set base 2
    } elseif {[llength $odd] == 2 && [lindex $ratio [lindex $odd 0]] == 1
              && [lindex $ratio [lindex $odd 1]] == 1} {
        set base 1
        set lone $odd
    } else {
        error "caparray: ratio $ratio has more than one odd count and a group of $largest units, which cannot be doubled past $most"
    }

    set best {}
    foreach multiple {1 2 3 4} {
        set scale [expr {$base * $multiple}]
        if {$multiple > 1 && $scale * $largest > $most} {
            break
        }
        set counts [lmap count $ratio {expr {$count * $scale}}]
        lassign [caparray_shapes $counts $max_columns [expr {[llength $lone] > 0}]] shapes stretched
        foreach shape $shapes {
            lassign $shape rows columns
            set trial [caparray_place $counts $rows $columns $lone]
            dict set trial scale $scale
            dict set trial stretched $stretched
            set deviation [dict get $trial deviation]
            set key [list [expr {$deviation > 1e-9}] $multiple [expr {round(100 * $deviation)}] \
                [expr {abs($rows - $columns)}] [expr {-$rows}]]
            if {$best eq "" || [caparray_before $key $best_key]} {
                set best $trial
                set best_key $key
            }
        }
        if {$best ne "" && [lindex $best_key 0] == 0} {
            break
        }
    }
    if {$best eq ""} {
        error "caparray: ratio $ratio fits no core of at most $max_columns columns"
    }
    return $best
}

proc honwick::caparray_before {a b} {
    foreach x $a y $b {
        if {$x < $y} { return 1 }
        if {$x > $y} { return 0 }
    }
    return 0
}

# Core shapes {rows columns} for the counts, and whether they are stretched:
# a lone odd count needs a centre, and a core no more than three times as long
# as wide is kept where one exists
proc honwick::caparray_shapes {counts max_columns lone} {
    set total [tcl::mathop::+ {*}$counts]
    set odd [llength [lmap count $counts {if {$count % 2} {set count} else continue}]]
    set shapes {}
    set square {}
    for {set rows 1} {$rows <= $total} {incr rows} {
        if {$total % $rows} {
            continue
        }
        set columns [expr {$total / $rows}]
        if {$max_columns > 0 && $columns > $max_columns} {
            continue
        }
        if {!$lone && $odd == 1 && ($rows % 2 == 0 || $columns % 2 == 0)} {
            continue
        }
        lappend shapes [list $rows $columns]
        if {max($rows, $columns) <= 3 * min($rows, $columns)} {
            lappend square [list $rows $columns]
        }
    }
    if {[llength $square]} {
        return [list $square 0]
    }
    return [list $shapes 1]
}

# The group of every unit of a rows x columns core. Returns a dict: rows,
# columns, grid (a list of rows from the bottom, each a list of group
# indices), lone and deviation, the largest difference of any group's dummy
# sides per unit from the core's mean.
proc honwick::caparray_place {counts rows columns lone} {
    set total [expr {$rows * $columns}]
    set mean [expr {2.0 * ($rows + $columns) / $total}]
    set grid [lrepeat $rows [lrepeat $columns -1]]

    # Sides of a cell that face the ring, and the pairs through the centre
    set pairs {}
    set centre {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set sides [expr {($r == 0) + ($r == $rows - 1) + ($c == 0) + ($c == $columns - 1)}]
            set mate [list [expr {$rows - 1 - $r}] [expr {$columns - 1 - $c}]]
            set here [list $r $c]
            if {$here eq $mate} {
                set centre $here
            } elseif {[caparray_before $here $mate]} {
                lappend pairs [list $here $mate $sides]
            }
        }
    }

    # Centre cell, or the pair nearest the centre for two lone groups
    set need [dict create]
    set sides_of [dict create]
    for {set k 0} {$k < [llength $counts]} {incr k} {
        dict set need $k [expr {[lindex $counts $k] / 2}]
        dict set sides_of $k 0
    }
    if {[llength $lone]} {
        set pairs [lsort -command [list honwick::caparray_nearer $rows $columns] $pairs]
        lassign [lindex $pairs 0] first second sides
        set pairs [lrange $pairs 1 end]
        lset grid {*}$first [lindex $lone 0]
        lset grid {*}$second [lindex $lone 1]
        foreach k $lone {
            dict set need $k 0
            dict set sides_of $k $sides
        }
    } else {
        foreach k [lsearch -all -regexp $counts {[13579]$}] {
            lset grid {*}$centre $k
            dict set sides_of $k [expr {($rows == 1) * 2 + ($columns == 1) * 2}]
        }
    }

    # Pairs of each class (sides facing the ring) for each group
    set classes [lsort -integer -decreasing -unique [lmap pair $pairs {lindex $pair 2}]]
    set available [dict create]
    foreach pair $pairs {
        dict lappend available [lindex $pair 2] $pair
    }
    set targets [dict create]
    dict for {k units} [caparray_counts $counts] {
        dict set targets $k [expr {$units * $mean - [dict get $sides_of $k]}]
    }
    set shares [caparray_exact $classes $available $need $targets]
    if {$shares eq ""} {
        set shares [caparray_nearest $classes $available $need $targets $counts]
    }

    # Within a class, pairs taken by distance from the centre and then by
    # angle, dealt so that every group falls behind its share the least
    set deviation 0.0
    foreach class $classes {
        set ordered [lsort -command [list honwick::caparray_nearer $rows $columns] [dict get $available $class]]
        set groups {}
        set share {}
        dict for {k counts_by_class} $shares {
            set taken [expr {[dict exists $counts_by_class $class] ? [dict get $counts_by_class $class] : 0}]
            if {$taken > 0} {
                lappend groups $k
                lappend share $taken
            }
        }
        set index 0
        foreach slot [mirror_order $share] {
            lassign [lindex $ordered $index] first second sides
            set k [lindex $groups $slot]
            lset grid {*}$first $k
            lset grid {*}$second $k
            dict set sides_of $k [expr {[dict get $sides_of $k] + 2 * $sides}]
            incr index
        }
    }
    dict for {k units} [caparray_counts $counts] {
        set deviation [expr {max($deviation, abs([dict get $sides_of $k] / double($units) - $mean))}]
    }
    if {$total <= 64} {
        set grid [caparray_spread $grid $pairs]
    }
    return [dict create rows $rows columns $columns grid $grid lone $lone deviation $deviation]
}

# Swaps of two pairs that face the ring on as many sides, while they spread
# the groups further: each group's crowding, the sum of 1/d2 over its units'
# distances and of the squared difference of each quadrant's units from a
# quarter of the group, over its count, falls. Small cores only, and a fixed
# count of passes.
proc honwick::caparray_spread {grid pairs} {
    for {set pass 0} {$pass < 20} {incr pass} {
        set swapped 0
        for {set i 0} {$i < [llength $pairs]} {incr i} {
            for {set j [expr {$i + 1}]} {$j < [llength $pairs]} {incr j} {
                lassign [lindex $pairs $i] a1 a2 sides_a
                lassign [lindex $pairs $j] b1 b2 sides_b
                set ga [lindex $grid {*}$a1]
                set gb [lindex $grid {*}$b1]
                if {$sides_a != $sides_b || $ga == $gb || $ga < 0 || $gb < 0} {
                    continue
                }
                set before [expr {[caparray_crowding $grid $ga] + [caparray_crowding $grid $gb]}]
                set trial $grid
                foreach cell [list $a1 $a2] { lset trial {*}$cell $gb }
                foreach cell [list $b1 $b2] { lset trial {*}$cell $ga }
                set after [expr {[caparray_crowding $trial $ga] + [caparray_crowding $trial $gb]}]
                if {$after < $before - 1e-9} {
                    set grid $trial
                    set swapped 1
                }
            }
        }
        if {!$swapped} {
            break
        }
    }
    return $grid
}

proc honwick::caparray_crowding {grid group} {
    set cells {}
    for {set r 0} {$r < [llength $grid]} {incr r} {
        foreach c [lsearch -all -exact [lindex $grid $r] $group] {
            lappend cells [list $r $c]
        }
    }
    set sum 0.0
    for {set i 0} {$i < [llength $cells]} {incr i} {
        lassign [lindex $cells $i] r1 c1
        for {set j [expr {$i + 1}]} {$j < [llength $cells]} {incr j} {
            lassign [lindex $cells $j] r2 c2
            set sum [expr {$sum + 1.0 / (($r1 - $r2) ** 2 + ($c1 - $c2) ** 2)}]
        }
    }
    set n [llength $cells]
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    set quadrants [dict create]
    foreach cell $cells {
        lassign $cell r c
        set y [expr {2 * $r - ($rows - 1)}]
        set x [expr {2 * $c - ($columns - 1)}]
        if {$x != 0 && $y != 0} {
            dict incr quadrants [expr {$x > 0}],[expr {$y > 0}]
        }
    }
    set uneven 0.0
    foreach quadrant {0,0 0,1 1,0 1,1} {
        set here [expr {[dict exists $quadrants $quadrant] ? [dict get $quadrants $quadrant] : 0}]
        set uneven [expr {$uneven + ($here - $n / 4.0) ** 2}]
    }
    return [expr {($sum + $uneven) / $n}]
}

proc honwick::caparray_counts {counts} {
    set result [dict create]
    for {set k 0} {$k < [llength $counts]} {incr k} {
        dict set result $k [lindex $counts $k]
    }
    return $result
}

# Order of pairs by their first cell's distance from the centre, then angle
proc honwick::caparray_nearer {rows columns a b} {
    set keys {}
    foreach pair [list $a $b] {
        lassign [lindex $pair 0] r c
        set y [expr {$r - ($rows - 1) / 2.0}]
        set x [expr {$c - ($columns - 1) / 2.0}]
        lappend keys [list [expr {round(1e6 * ($x * $x + $y * $y))}] [expr {round(1e6 * atan2($y, $x))}]]
    }
    if {[caparray_before [lindex $keys 0] [lindex $keys 1]]} { return -1 }
    if {[caparray_before [lindex $keys 1] [lindex $keys 0]]} { return 1 }
    return 0
}

# Pairs of each class for each group such that every group meets its target
# of ring sides exactly, or "" where none is found within a fixed count of
# trials. Returns a dict: group -> class -> pairs.
proc honwick::caparray_exact {classes available need targets} {
    dict for {k target} $targets {
        if {abs($target - round($target)) > 1e-9} {
            return ""
        }
    }
    set left [dict create]
    foreach class $classes {
        dict set left $class [llength [dict get $available $class]]
    }
    set trials 0
    set found [caparray_search $classes $left [dict keys $need] $need $targets trials]
    if {$found eq "none"} {
        return ""
    }
    return $found
}

proc honwick::caparray_search {classes left groups need targets trials_name} {
    upvar 1 $trials_name trials
    if {[llength $groups] == 0} {
        return [dict create]
    }
    set k [lindex $groups 0]
    foreach choice [caparray_choices $classes $left [dict get $need $k] \
                        [expr {round([dict get $targets $k])}]] {
        if {[incr trials] > 20000} {
            return none
        }
        set rest $left
        dict for {class taken} $choice {
            dict incr rest $class [expr {-$taken}]
        }
        set found [caparray_search $classes $rest [lrange $groups 1 end] $need $targets trials]
        if {$found ne "none"} {
            return [dict merge [dict create $k $choice] $found]
        }
    }
    return none
}

# Ways to take a number of pairs from the classes left that add up to a
# target of ring sides (a pair of class c faces the ring on 2 c sides)
proc honwick::caparray_choices {classes left pairs target} {
    if {[llength $classes] == 0} {
        return [expr {$pairs == 0 && $target == 0 ? [list [dict create]] : {}}]
    }
    set class [lindex $classes 0]
    set rest [lrange $classes 1 end]
    set choices {}
    set most [expr {min($pairs, [dict get $left $class])}]
    for {set taken $most} {$taken >= 0} {incr taken -1} {
        set remaining [expr {$target - 2 * $class * $taken}]
        if {$remaining < 0} {
            continue
        }
        foreach tail [caparray_choices $rest $left [expr {$pairs - $taken}] $remaining] {
            lappend choices [dict merge [dict create $class $taken] $tail]
        }
    }
    return $choices
}

# Pairs of each class for each group, given one at a time from the class
# with the most sides to the group whose sides per unit it brings nearest the
# mean
proc honwick::caparray_nearest {classes available need targets counts} {
    set shares [dict create]
    set slots $need
    set missing $targets
    dict for {k pairs} $need {
        dict set shares $k [dict create]
    }
    foreach class $classes {
        foreach pair [dict get $available $class] {
            set best -1
            dict for {k free} $slots {
                if {$free == 0} {
                    continue
                }
                set units [lindex $counts $k]
                set before [expr {[dict get $missing $k] / $units}]
                set after [expr {([dict get $missing $k] - 2 * $class) / $units}]
                set gain [expr {$before * $before - $after * $after}]
                if {$best < 0 || $gain > $best_gain + 1e-12} {
                    set best $k
                    set best_gain $gain
                }
            }
            dict incr slots $best -1
            dict set missing $best [expr {[dict get $missing $best] - 2 * $class}]
            set share [dict get $shares $best]
            dict incr share $class
            dict set shares $best $share
        }
    }
    return $shares
}

# Drawing

# One unit at (x, y), its lower left corner: MiM, and its Vmim area under the
# top plate, clear of a TopVia2 column on the given side (none for a full
# Vmim). Returns the top plate's box.
proc honwick::caparray::unit {x y size via_side} {
    variable inset
    variable via6
    variable via6_space
    honwick::paint_box mimcap $x $y [expr {$x + $size}] [expr {$y + $size}]
    set plate [list [expr {$x + $inset}] [expr {$y + $inset}] \
                    [expr {$x + $size - $inset}] [expr {$y + $size - $inset}]]
    lassign $plate px0 py0 px1 py1
    set clear [expr {$via6 + $via6_space}]
    switch -- $via_side {
        left  { set px0 [expr {$px0 + $clear}] }
        right { set px1 [expr {$px1 - $clear}] }
    }
    honwick::paint_box mimcc $px0 $py0 $px1 $py1
    return $plate
}

# A ring dummy's TopVia1 on its outward side, and the box that ties it: on a
# shared bottom, its top plate widened over the via; on a shared top, its
# Metal5 plate widened under it
proc honwick::caparray::tie {side x y size} {
    variable via5
    variable via5_offset
    variable via5_margin
    variable landing
    variable plate_margin
    variable inset
    set reach [expr {$via5_offset + $via5 / 2}]
    set half [expr {$via5 / 2}]
    switch -- $side {
        left   { set cx [expr {$x - $reach}]; set cy [expr {$y + $size / 2}] }
        right  { set cx [expr {$x + $size + $reach}]; set cy [expr {$y + $size / 2}] }
        bottom { set cx [expr {$x + $size / 2}]; set cy [expr {$y - $reach}] }
        top    { set cx [expr {$x + $size / 2}]; set cy [expr {$y + $size + $reach}] }
    }
    set via [list [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]]
    set land [expr {$landing / 2}]
    set metal [expr {$half + $via5_margin}]
    # Widened on the whole side, so that every stub passes the same metal
    switch -- $side {
        left {
            set top [list [expr {$cx - $land}] [expr {$y + $inset}] [expr {$x + $inset}] [expr {$y + $size - $inset}]]
            set bottom [list [expr {$cx - $metal}] [expr {$y - $plate_margin}] $x [expr {$y + $size + $plate_margin}]]
        }
        right {
            set top [list [expr {$x + $size - $inset}] [expr {$y + $inset}] [expr {$cx + $land}] [expr {$y + $size - $inset}]]
            set bottom [list [expr {$x + $size}] [expr {$y - $plate_margin}] [expr {$cx + $metal}] [expr {$y + $size + $plate_margin}]]
        }
        bottom {
            set top [list [expr {$x + $inset}] [expr {$cy - $land}] [expr {$x + $size - $inset}] [expr {$y + $inset}]]
            set bottom [list [expr {$x - $plate_margin}] [expr {$cy - $metal}] [expr {$x + $size + $plate_margin}] $y]
        }
        top {
            set top [list [expr {$x + $inset}] [expr {$y + $size - $inset}] [expr {$x + $size - $inset}] [expr {$cy + $land}]]
            set bottom [list [expr {$x - $plate_margin}] [expr {$y + $size}] [expr {$x + $size + $plate_margin}] [expr {$cy + $metal}]]
        }
    }
    return [dict create via $via top $top bottom $bottom]
}

# Stubs a row can hold under or over one unit, from the unit's size in nm
proc honwick::caparray::tracks {shared size gap} {
    variable plate_margin
    variable inset
    set stub [stub $shared]
    set width [dict get $stub width]
    set pitch [dict get $stub pitch]
    if {$shared eq "bottom"} {
        # Every TopMetal2 stub lies wholly over the top plates of its row,
        # and the rows' stubs keep their space
        set band [expr {$size - 2 * $inset}]
        return [expr {min(($band - $width) / $pitch + 1, ($size + $gap) / $pitch)}]
    }
    set band [expr {$size + 2 * $plate_margin - 2 * [dict get $stub band_margin]}]
    return [expr {($band - $width) / $pitch + 1}]
}

proc honwick::caparray::stub {shared} {
    variable stub_bottom
    variable stub_top
    return [expr {$shared eq "bottom" ? $stub_bottom : $stub_top}]
}

proc honwick::caparray::gap {shared size} {
    variable gap_bottom
    variable gap_top
    variable gap_top_wide
    variable wide_unit
    if {$shared eq "bottom"} {
        return $gap_bottom
    }
    return [expr {$size >= $wide_unit ? $gap_top_wide : $gap_top}]
}

proc honwick::caparray {name params} {
    set p [check_params $name [caparray_spec] $params]
    dict with p {}
    set smallest [caparray::smallest $shared]
    if {$unit < $smallest} {
        error "$name: parameter unit = [um $unit] um is below its limit of [expr {$smallest / 1000.0}] um with the $shared plate shared"
    }
    set groups [llength $ratio]
    set ports [caparray_ports $groups $shared]
    set common [lindex $ports end]
    namespace upvar caparray inset inset via6 via6 plate_margin plate_margin \
        via5 via5 via5_offset via5_offset via5_margin via5_margin landing landing
    set stub [caparray::stub $shared]
    set gap [caparray::gap $shared $unit]
    set tracks [caparray::tracks $shared $unit $gap]
    if {$tracks < 1} {
        error "$name: a unit of [um $unit] um holds no stub"
    }
    # Cores of up to four columns, whose stubs see their row alike; a wide
    # core takes more columns where it must
    set pattern [caparray_pattern $ratio [expr {min(4, 2 * $tracks)}]]
    if {[dict get $pattern stretched] && 2 * $tracks > 4} {
        set pattern [caparray_pattern $ratio [expr {2 * $tracks}]]
    }
    set rows [dict get $pattern rows]
    set columns [dict get $pattern columns]
    set grid [dict get $pattern grid]
    set pitch [expr {$unit + $gap}]

    new_cell $name

    # The shared plate: a Metal5 sheet under every unit and tie, or a
    # TopMetal1 sheet over them
    set width [expr {($columns + 1) * $pitch + $unit}]
    set height [expr {($rows + 1) * $pitch + $unit}]
    set reach [expr {$via5_offset + $via5 / 2 + $landing / 2}]
    set span [list [expr {-$reach}] [expr {-$reach}] [expr {$width + $reach}] [expr {$height + $reach}]]
    if {$shared eq "bottom"} {
        set metal [expr {$via5_offset + $via5 + $via5_margin}]
        paint_box metal5 [expr {-$metal}] [expr {-$metal}] [expr {$width + $metal}] [expr {$height + $metal}]
    } else {
        paint_box metal6 {*}$span
    }

    # Side and track of each core column. A stub shields its neighbour from
    # the shared plate, so an even count of columns splits between two sides
    # and every row side holds as many stubs. With two sides the middle column
    # of an odd count goes left in the lower half of the rows.
    set two_sides [expr {$columns > $tracks || ($columns % 2 == 0 && $columns > 2)}]
    set used [expr {$two_sides ? ($columns + 1) / 2 : $columns}]
    set lines {}
    set dummy 0
    set numbers [dict create]
    set stubs {}
    for {set ar 0} {$ar < $rows + 2} {incr ar} {
        for {set ac 0} {$ac < $columns + 2} {incr ac} {
            set x [expr {$ac * $pitch}]
            set y [expr {$ar * $pitch}]
            set own [list [expr {$x - $plate_margin}] [expr {$y - $plate_margin}] \
                [expr {$x + $unit + $plate_margin}] [expr {$y + $unit + $plate_margin}]]
            if {$ar == 0 || $ac == 0 || $ar == $rows + 1 || $ac == $columns + 1} {
                set top [caparray::unit $x $y $unit none]
                if {$ac == 0} {
                    set side left
                } elseif {$ac == $columns + 1} {
                    set side right
                } else {
                    set side [expr {$ar == 0 ? "bottom" : "top"}]
                }
                set tie [caparray::tie $side $x $y $unit]
                if {$shared eq "bottom"} {
                    paint_box metal6 {*}[box_union $top [dict get $tie top]]
                } else {
                    paint_box metal5 {*}[box_union $own [dict get $tie bottom]]
                }
                paint_box via5 {*}[dict get $tie via]
                lappend lines [format "XDUMMY_%d %s %s cap_cmim w=%su l=%su" [incr dummy] \
                    $common $common [um $unit] [um $unit]]
                continue
            }

            set r [expr {$ar - 1}]
            set c [expr {$ac - 1}]
            set group [lindex $grid $r $c]
            if {!$two_sides} {
                lassign [list left $c] side track
            } elseif {2 * $c + 1 < $columns || (2 * $c + 1 == $columns && 2 * $r + 1 < $rows)} {
                lassign [list left [expr {min($c, $used - 1)}]] side track
            } else {
                lassign [list right [expr {min($columns - 1 - $c, $used - 1)}]] side track
            }
            set vy [expr {$y + $unit / 2 + (2 * $track - $used + 1) * [dict get $stub pitch] / 2}]
            if {$side eq "left"} {
                set vx [expr {$x + $inset + $via6 / 2}]
            } else {
                set vx [expr {$x + $unit - $inset - $via6 / 2}]
            }
            lappend stubs [list $group $side $vx $vy]

            dict incr numbers $group
            set number [dict get $numbers $group]
            set net [lindex $ports $group]
            if {$shared eq "bottom"} {
                paint_box metal6 {*}[caparray::unit $x $y $unit $side]
                set plates [list $net $common]
            } else {
                caparray::unit $x $y $unit none
                paint_box metal5 {*}$own
                set plates [list $common $net]
            }
            lappend lines [format "XC%d_%d %s %s cap_cmim w=%su l=%su" [expr {$group + 1}] $number \
                {*}$plates [um $unit] [um $unit]]
        }
    }

    set middle [expr {($columns + 1) * $pitch / 2 + $unit / 2}]
    set pins [caparray::route $shared $stubs $span $groups $two_sides $middle $ports]
    lassign $span sx0 sy0
    if {$shared eq "bottom"} {
        set metal [expr {$via5_offset + $via5 + $via5_margin}]
        set corner [list [expr {-$metal}] [expr {-$metal}] [expr {1000 - $metal}] [expr {1000 - $metal}]]
        set pins [dict merge $pins [pin BOT metal5 [expr {$groups + 1}] $corner]]
    } else {
        set corner [list $sx0 $sy0 [expr {$sx0 + 2000}] [expr {$sy0 + 2000}]]
        set pins [dict merge $pins [pin TOP metal6 [expr {$groups + 1}] $corner]]
    }

    save_cell $name
    write_spice $name caparray $ports $lines
    select top cell
    set bbox [lmap value [box values] {nm $value}]
    return [dict create bbox [box_um $bbox] pins $pins nets $ports pattern $pattern]
}

# Stubs from every unit to the bus field of its side, each group's bus, and
# with two sides the foot of the U that joins a group's two buses below the
# array. Every stub crosses every bus of its side. Returns the group pins.
proc honwick::caparray::route {shared stubs span groups two_sides middle ports} {
    variable field_offset
    variable field_offset_single
    variable bus_length
    set stub [stub $shared]
    dict with stub {}
    if {$shared eq "bottom"} {
        lassign {metal7 metal6 via6 via6 950 950} stub_layer bus_layer unit_via bus_via unit_reach bus_reach
        set unit_cut 1900
        set bus_cut 1900
    } else {
        lassign {metal4 metal3 via4 via3 150 150} stub_layer bus_layer unit_via bus_via unit_reach bus_reach
        set unit_cut 200
        set bus_cut 200
    }
    set offset [expr {$groups > 1 ? $field_offset : [dict get $field_offset_single $shared]}]
    set space [expr {$pitch - $width}]
    lassign $span sx0 sy0 sx1 sy1

    # Bus g of each side, counted outward from the array
    set field [expr {$groups * $bus + ($groups - 1) * $bus_space}]
    set outer [dict create left [expr {$sx0 - $offset - $field}] right [expr {$sx1 + $offset + $field}]]
    set bus_x [dict create]
    for {set g 0} {$g < $groups} {incr g} {
        set step [expr {$g * ($bus + $bus_space)}]
        dict set bus_x left,$g [expr {$sx0 - $offset - $step - $bus}]
        dict set bus_x right,$g [expr {$sx1 + $offset + $step}]
    }

    # Stubs, all of one length on a side
    set far [tcl::mathfunc::max {*}[lmap entry $stubs {lindex $entry 2}]]
    set ends [dict create]
    if {$two_sides} {
        dict set ends left [list [dict get $outer left] [expr {$middle - $space / 2}]]
        dict set ends right [list [expr {$middle + $space / 2}] [dict get $outer right]]
    } else {
        dict set ends left [list [dict get $outer left] [expr {$far + $unit_reach}]]
    }
    set heights [dict create]
    set half_width [expr {$width / 2}]
    foreach entry $stubs {
        lassign $entry group side vx vy
        lassign [dict get $ends $side] x0 x1
        honwick::paint_box $stub_layer $x0 [expr {$vy - $half_width}] $x1 [expr {$vy + $half_width}]
        honwick::paint_box $unit_via {*}[honwick::square $vx $vy $unit_cut]
        set bx [expr {[dict get $bus_x $side,$group] + $bus / 2}]
        honwick::paint_box $bus_via {*}[honwick::square $bx $vy $bus_cut]
        dict lappend heights $side,$group $vy
    }

    # Buses, and the foot of each U
    set pins [dict create]
    for {set g 0} {$g < $groups} {incr g} {
        set sides {}
        foreach side {left right} {
            if {[dict exists $heights $side,$g]} {
                lappend sides $side
            }
        }
        set foot [expr {$sy0 - $offset - $g * ($bus + $bus_space)}]
        set both [expr {[llength $sides] == 2}]
        set box {}
        foreach side $sides {
            set ys [dict get $heights $side,$g]
            set high [expr {[tcl::mathfunc::max {*}$ys] + $bus_reach}]
            set low [expr {$both ? $foot - $bus : min([tcl::mathfunc::min {*}$ys] - $bus_reach, $high - $bus_length)}]
            set x [dict get $bus_x $side,$g]
            set piece [list $x $low [expr {$x + $bus}] $high]
            honwick::paint_box $bus_layer {*}$piece
            if {$box eq ""} {
                set box $piece
            }
        }
        if {$both} {
            honwick::paint_box $bus_layer [dict get $bus_x left,$g] [expr {$foot - $bus}] \
                [expr {[dict get $bus_x right,$g] + $bus}] $foot
        }
        set pins [dict merge $pins [honwick::pin [lindex $ports $g] $bus_layer [expr {$g + 1}] $box]]
    }
    return $pins
}

