# The capacitor array's core pattern, its generated netlist and its plates'
# spacing.

source [file join [file dirname [info script]] common.tcl]

set binary {1 1 2 4 8 16 32 64 128}

# Cells {r c} of each group of a pattern, by group index
proc pattern_cells {pattern} {
    set cells [dict create]
    set r 0
    foreach row [dict get $pattern grid] {
        set c 0
        foreach group $row {
            dict lappend cells $group [list $r $c]
            incr c
        }
        incr r
    }
    return $cells
}

# Place of a cell from the core's centre, in pitches
proc offset {pattern cell} {
    lassign $cell r c
    list [expr {$c - ([dict get $pattern columns] - 1) / 2.0}] \
         [expr {$r - ([dict get $pattern rows] - 1) / 2.0}]
}

# Each group's centroid from the core's centre, in pitches, to 4 places
proc centroids {pattern} {
    set out {}
    dict for {group cells} [pattern_cells $pattern] {
        set sx 0.0
        set sy 0.0
        foreach cell $cells {
            lassign [offset $pattern $cell] x y
            set sx [expr {$sx + $x}]
            set sy [expr {$sy + $y}]
        }
        set n [llength $cells]
        lappend out $group [list [format %.4f [expr {$sx / $n + 0.0}]] [format %.4f [expr {$sy / $n + 0.0}]]]
    }
    return [lsort -stride 2 -integer -index 0 $out]
}

# Each group's count of sides that face the ring, per unit, to 4 places, and
# the core's mean
proc ring_sides {pattern} {
    set rows [dict get $pattern rows]
    set columns [dict get $pattern columns]
    set out {}
    dict for {group cells} [pattern_cells $pattern] {
        set sides 0
        foreach cell $cells {
            lassign $cell r c
            incr sides [expr {($r == 0) + ($r == $rows - 1) + ($c == 0) + ($c == $columns - 1)}]
        }
        lappend out $group [format %.4f [expr {double($sides) / [llength $cells]}]]
    }
    set mean [format %.4f [expr {2.0 * ($rows + $columns) / ($rows * $columns)}]]
    return [list [lsort -stride 2 -integer -index 0 $out] $mean]
}

# Each group's ratio error in percent against the whole array, under a 1 %
# gradient that reaches its full value at the core's farthest unit: along x,
# along y, along the diagonal, or with the distance from the centre
proc gradient_errors {pattern kind} {
    set values [dict create]
    set far 0.0
    dict for {group cells} [pattern_cells $pattern] {
        foreach cell $cells {
            lassign [offset $pattern $cell] x y
            set d [switch -- $kind {
                x { expr {$x} }
                y { expr {$y} }
                diagonal { expr {($x + $y) / sqrt(2.0)} }
                radial { expr {hypot($x, $y)} }
            }]
            dict lappend values $group $d
            set far [expr {max($far, abs($d))}]
        }
    }
    set scale [expr {$far > 0 ? 0.01 / $far : 0.0}]
    set all {}
    dict for {group ds} $values {
        lappend all {*}$ds
    }
    set whole [expr {1.0 + $scale * [tcl::mathop::+ {*}$all] / [llength $all]}]
    set out {}
    dict for {group ds} $values {
        set mean [expr {1.0 + $scale * [tcl::mathop::+ {*}$ds] / [llength $ds]}]
        lappend out $group [expr {100.0 * ($mean / $whole - 1.0)}]
    }
    return [lsort -stride 2 -integer -index 0 $out]
}

# The largest magnitude of the errors of the given groups, to 4 places
proc worst_error {errors {groups {}}} {
    set worst 0.0
    dict for {group error} $errors {
        if {[llength $groups] == 0 || $group in $groups} {
            set worst [expr {max($worst, abs($error))}]
        }
    }
    return [format %.4f $worst]
}

# Quadrants of the core (signs of x and y, the middle row and column left out)
# that hold none of a group's units, for every group of at least four units
proc empty_quadrants {pattern} {
    set out {}
    dict for {group cells} [pattern_cells $pattern] {
        if {[llength $cells] < 4} {
            continue
        }
        set seen {}
        foreach cell $cells {
            lassign [offset $pattern $cell] x y
            if {$x != 0 && $y != 0} {
                lappend seen [expr {$x > 0}][expr {$y > 0}]
            }
        }
        set empty [llength [lmap quadrant {00 01 10 11} {
            if {$quadrant in $seen} continue
            set quadrant
        }]]
        if {$empty} {
            lappend out $group $empty
        }
    }
    return $out
}

# Shape and scale

foreach {name ratio columns expected} {
    1 {1 1}     4  {2 2 2 {}}
    2 {1 2}     4  {3 3 3 {}}
    3 {1 1 2 4} 4  {4 4 2 {}}
    4 {9}       4  {3 3 1 {}}
    5 {8 1 2 3} 2  {14 2 2 {}}
    6 {1 3}     4  {4 4 4 {}}
} {
    test caparray-shape-$name "ratio $ratio: core rows, columns, scale and lone groups" -body {
        set pattern [honwick::caparray_pattern $ratio $columns]
        dict with pattern {}
        list $rows $columns $scale $lone
    } -result $expected
}

test caparray-shape-7 "the binary 8-bit ratio fills a 16 x 16 core, its two lone groups undoubled" -body {
    set pattern [honwick::caparray_pattern $binary 16]
    dict with pattern {}
    list $rows $columns $scale $lone
} -result {16 16 1 {0 1}}

test caparray-shape-8 "in at most two columns 1:1:2:4 takes the core of the fewest extra ring sides, one column" -body {
    set pattern [honwick::caparray_pattern {1 1 2 4} 2]
    list [dict get $pattern rows] [dict get $pattern columns] [format %.4f [dict get $pattern deviation]]
} -result {16 1 0.3750}

test caparray-shape-9 "two odd counts beside a group of 128 cannot be doubled and are refused" -body {
    catch {honwick::caparray_pattern {1 3 128}} message
    set message
} -result "caparray: ratio 1 3 128 has more than one odd count and a group of 128 units, which cannot be doubled past 128"

# Common centroid

foreach {name ratio columns} {
    1 {1 1} 4  2 {1 2} 4  3 {1 1 2 4} 4  4 {9} 4  5 {8 1 2 3} 2  6 {8 1 2 3} 0  7 {1 3} 4
} {
    test caparray-centroid-$name "ratio $ratio: every group's centroid is the core's centre" -body {
        set pattern [honwick::caparray_pattern $ratio $columns]
        set off {}
        dict for {group centroid} [centroids $pattern] {
            if {$centroid ne {0.0000 0.0000}} {
                lappend off $group $centroid
            }
        }
        set off
    } -result {}
}

test caparray-centroid-8 "binary: the lone groups sit within p/sqrt(2) of the centre and mirror each other" -body {
    set centres [centroids [honwick::caparray_pattern $binary 16]]
    lassign [dict get $centres 0] x0 y0
    lassign [dict get $centres 1] x1 y1
    list [expr {hypot($x0, $y0) <= sqrt(0.5) + 1e-9}] [expr {hypot($x1, $y1) <= sqrt(0.5) + 1e-9}] \
        [expr {$x0 == -$x1 && $y0 == -$y1}] [lrange $centres 4 end]
} -result {1 1 1 {2 {0.0000 0.0000} 3 {0.0000 0.0000} 4 {0.0000 0.0000} 5 {0.0000 0.0000} 6 {0.0000 0.0000} 7 {0.0000 0.0000} 8 {0.0000 0.0000}}}

# Sides facing the ring: every group as many per unit as the core's mean

foreach {name ratio columns expected} {
    1 {1 1}     4 {{0 2.0000 1 2.0000} 2.0000}
    2 {1 2}     4 {{0 1.3333 1 1.3333} 1.3333}
    3 {1 1 2 4} 4 {{0 1.0000 1 1.0000 2 1.0000 3 1.0000} 1.0000}
    4 {9}       4 {{0 1.3333} 1.3333}
    5 {1 3}     4 {{0 1.0000 1 1.0000} 1.0000}
} {
    test caparray-sides-$name "ratio $ratio: each group's ring sides per unit equal the core's mean" -body {
        ring_sides [honwick::caparray_pattern $ratio $columns]
    } -result $expected
}

test caparray-sides-6 "binary: no group's ring sides per unit are more than 0.25 from the mean" -body {
    set pattern [honwick::caparray_pattern $binary 16]
    lassign [ring_sides $pattern] sides mean
    set worst 0.0
    dict for {group value} $sides {
        set worst [expr {max($worst, abs($value - $mean))}]
    }
    list [format %.4f $worst] [format %.4f [dict get $pattern deviation]]
} -result {0.2500 0.2500}

test caparray-sides-7 "8:1:2:3 in two columns keeps the smallest difference it finds" -body {
    format %.4f [dict get [honwick::caparray_pattern {8 1 2 3} 2] deviation]
} -result 0.3571

# Gradients: a 1 % gradient across the core

foreach {name ratio columns} {1 {1 1} 4  2 {1 2} 4  3 {1 1 2 4} 4  4 {1 3} 4  5 {8 1 2 3} 2} {
    test caparray-linear-$name "ratio $ratio: no error under a gradient along x, y or the diagonal" -body {
        set pattern [honwick::caparray_pattern $ratio $columns]
        lmap kind {x y diagonal} {worst_error [gradient_errors $pattern $kind]}
    } -result {0.0000 0.0000 0.0000}
}

test caparray-linear-6 "binary: only the lone groups see a linear gradient, half a pitch over 7.5 pitches of it" -body {
    set pattern [honwick::caparray_pattern $binary 16]
    set result {}
    foreach kind {x y diagonal} {
        set errors [gradient_errors $pattern $kind]
        lappend result [worst_error $errors {2 3 4 5 6 7 8}] [worst_error $errors {0 1}]
    }
    set result
} -result {0.0000 0.0667 0.0000 0.0667 0.0000 0.0667}

# Under a radial gradient the pattern cannot cancel the error, since its
# groups hold units at different distances; the limits hold each pattern
foreach {name ratio columns limit} {
    1 {1 1}     4 0.0001
    2 {1 2}     4 0.1
    3 {1 1 2 4} 4 0.05
    4 {1 3}     4 0.05
} {
    test caparray-radial-$name "ratio $ratio: under a 1 % radial gradient no group is off by more than $limit %" -body {
        expr {[worst_error [gradient_errors [honwick::caparray_pattern $ratio $columns] radial]] <= $limit}
    } -result 1
}

test caparray-radial-5 "binary: groups of four units and more within 0.1 % under a 1 % radial gradient" -body {
    expr {[worst_error [gradient_errors [honwick::caparray_pattern $binary 16] radial] {3 4 5 6 7 8}] <= 0.1}
} -result 1

# Spread: a group of four or more units in every quadrant

foreach {name ratio columns} {1 {1 1 2 4} 4  2 {1 3} 4  3 {8 1 2 3} 0} {
    test caparray-spread-$name "ratio $ratio: every group of four units or more reaches all four quadrants" -body {
        empty_quadrants [honwick::caparray_pattern $ratio $columns]
    } -result {}
}

test caparray-spread-4 "binary: every group of four units or more reaches all four quadrants" -body {
    empty_quadrants [honwick::caparray_pattern $binary 16]
} -result {}

# Units on each plate net, dummies, and lines of the wrong size
proc caparray_summary {cell params} {
    test_build $cell
    set result [honwick::caparray $cell $params]
    set path [file join $honwick::build_dir spice $cell.spice]
    set counts [dict create]
    set wrong 0
    set size [format %.3f [dict get $params unit]]
    set shared [expr {[dict exists $params shared] ? [dict get $params shared] : "bottom"}]
    set common [dict get {bottom BOT top TOP} $shared]
    foreach line [split [honwick::read_file $path] \n] {
        if {[regexp {^X(\S+) (\S+) (\S+) cap_cmim w=(\S+)u l=(\S+)u$} $line -> name top bottom w l]} {
            set group [expr {$shared eq "bottom" ? $top : $bottom}]
            set other [expr {$shared eq "bottom" ? $bottom : $top}]
            dict incr counts $group
            if {$other ne $common || $w ne $size || $l ne $size} { incr wrong }
        }
    }
    return [list [lsort -stride 2 $counts] $wrong [dict keys [dict get $result pins]]]
}

test caparray-netlist-1 "1:1:2:4 with the top shared: units of each group, a ring of 20 dummies" -body {
    caparray_summary caparray_net1 {unit 6.0 ratio {1 1 2 4} shared top}
} -result {{B1 2 B2 2 B3 4 B4 8 TOP 20} 0 {B1 B2 B3 B4 TOP}}

test caparray-netlist-2 "1:2 at the smallest unit with the bottom shared stands in one column" -body {
    caparray_summary caparray_net2 {unit 3.74 ratio {1 2}}
} -result {{BOT 12 T1 1 T2 2} 0 {T1 T2 BOT}}

test caparray-netlist-3 "the top plate comes first on every unit, whichever plate is shared" -body {
    set lines {}
    foreach {cell shared} {caparray_net3 bottom caparray_net4 top} {
        test_build $cell
        honwick::caparray $cell [list ratio {1 2} shared $shared]
        lappend lines [lindex [regexp -inline -line {^XC2_1 .*$} \
            [honwick::read_file [file join $honwick::build_dir spice $cell.spice]]] 0]
    }
    set lines
} -result {{XC2_1 T2 BOT cap_cmim w=6.000u l=6.000u} {XC2_1 TOP B2 cap_cmim w=6.000u l=6.000u}}

test caparray-netlist-4 "the binary 8-bit array: 256 units in nine groups and a ring of 68 dummies" -body {
    caparray_summary caparray_net5 [list unit 4.0 ratio $binary shared top]
} -result {{B1 1 B2 1 B3 2 B4 4 B5 8 B6 16 B7 32 B8 64 B9 128 TOP 68} 0 {B1 B2 B3 B4 B5 B6 B7 B8 B9 TOP}}

# Smallest units. With the top shared a unit holds its Vmim area, TV1.a and
# MIM.d on each side, and the 0.2 um inset around it; with the bottom shared
# it also holds a TopVia2 beside the Vmim area.

test caparray-limit-1 "the smallest units come from the rules in lib/tech.tcl" -body {
    list [honwick::caparray::smallest top] [honwick::caparray::smallest bottom]
} -result {1540 3740}

test caparray-limit-2 "a unit of 1.535 um is refused and nothing is written" -body {
    set message [build_error caparray caparray_limit2 [list unit 1.535 ratio $binary shared top]]
    list $message [written caparray_limit2]
} -result {{caparray_limit2: parameter unit = 1.535 um is below its limit of 1.54 um} 0}

test caparray-limit-3 "with the bottom shared a unit of 3.735 um is refused and nothing is written" -body {
    set message [build_error caparray caparray_limit3 {unit 3.735 ratio {1 2}}]
    list $message [written caparray_limit3]
} -result {{caparray_limit3: parameter unit = 3.735 um is below its limit of 3.74 um with the bottom plate shared} 0}

test caparray-limit-4 "the binary 8-bit array draws at 1.54 um in a 128 x 2 core, 264 dummies around it" -body {
    set summary [caparray_summary caparray_limit4 [list unit 1.54 ratio $binary shared top]]
    set pattern [honwick::caparray_pattern $binary 6]
    list {*}$summary [dict get $pattern rows] [dict get $pattern columns]
} -result {{B1 1 B2 1 B3 2 B4 4 B5 8 B6 16 B7 32 B8 64 B9 128 TOP 264} 0 {B1 B2 B3 B4 B5 B6 B7 B8 B9 TOP} 128 2}

# Space between separate Metal5 plates wider than 10 um over a run above
# 10 um, which the kit's deck does not flag, measured by rules/wide_metal.py

proc array_space {cell params} {
    test_build $cell
    honwick::caparray $cell $params
    lassign [run_command $::env(PYTHON_EXE) rules/wide_metal.py [write_gds $cell] $cell] status output
    set lines {}
    foreach line [split $output \n] {
        if {[regexp {^VIOLATION \S+ (.*)$} $line -> rest]} {
            lappend lines $rest
        } elseif {[string match "wide_metal: *" $line]} {
            lappend lines $line
        }
    }
    list $status $lines
}

test caparray-space-1 "20 um units with the top shared keep their plates 0.6 um apart" -body {
    array_space caparray_space1 {unit 20.0 ratio {1 1} shared top}
} -result {0 {{wide_metal: 0 violations in 1 cells}}}

test caparray-space-2 "8.805 um units, whose plates pass 10 um, keep them 0.6 um apart" -body {
    array_space caparray_space2 {unit 8.805 ratio {1 1} shared top}
} -result {0 {{wide_metal: 0 violations in 1 cells}}}

test caparray-space-3 "8.8 um units: plates of 10 um, not wider, keep the plain space" -body {
    array_space caparray_space3 {unit 8.8 ratio {1 1} shared top}
} -result {0 {{wide_metal: 0 violations in 1 cells}}}

test caparray-space-4 "8.805 um units drawn at the narrow units' space fail Mn.f" -body {
    set wide $honwick::caparray::gap_top_wide
    set honwick::caparray::gap_top_wide $honwick::caparray::gap_top
    set result [array_space caparray_space4 {unit 8.805 ratio {1 1} shared top}]
    set honwick::caparray::gap_top_wide $wide
    list [lindex $result 0] [llength [lindex $result 1]] \
        [regexp {^Mn.f Metal5 at \S+ \S+ space 0.240 um beside a shape 10.005 um wide} [lindex $result 1 0]]
} -result {1 25 1}

# Areas that the dense array was drawn to reach

proc cell_area {cell params} {
    test_build $cell
    lassign [dict get [honwick::caparray $cell $params] bbox] x0 y0 x1 y1
    expr {($x1 - $x0) * ($y1 - $y0)}
}

test caparray-area-1 "caparray_large takes at most a third of the column array's 12,159 um2" -body {
    set area [cell_area caparray_area1 [lindex [dict get $honwick::sizes caparray_large] 1]]
    list [expr {$area <= 4050}] [format %.0f $area]
} -result {1 3885}

# The model's area and perimeter terms at typical: 1.5 fF/um2, 40 aF/um
proc unit_model_ff {side} {
    expr {1.5 * $side * $side + 0.04 * 4 * $side}
}

# The column array drew Cc as two 19.5 um units in 8,212 um2. The op-amp's Cc
# has grown since, so the column's area is scaled to its capacitance.
test caparray-area-2 "the op-amp's Cc takes at most half the column array's area for its capacitance" -body {
    source blocks/miller_opamp/sizes.tcl
    set params [lindex [dict get $miller_opamp::cells oa_cc] 1]
    set area [cell_area caparray_area2 $params]
    set capacitance [expr {[tcl::mathop::+ {*}[dict get $params ratio]] * [unit_model_ff [dict get $params unit]]}]
    set column [expr {8212 * $capacitance / (2 * [unit_model_ff 19.5])}]
    list [expr {$area <= $column / 2}] [format %.0f $area] [format %.0f $column]
} -result {1 4557 10969}

# The dense array first took the op-amp's Cc over at this size; the layout's
# attempts then cut Cc to nine 8.9 um units (doc/attempts.rst)
test caparray-area-3 "nine 9.165 um units keep the capacitance of two 19.5 um units within 1 %" -body {
    set params {unit 9.165 ratio 9}
    set now [expr {[tcl::mathop::+ {*}[dict get $params ratio]] * [unit_model_ff [dict get $params unit]]}]
    set before [expr {2 * [unit_model_ff 19.5]}]
    set change [expr {100 * ($now / $before - 1)}]
    list [expr {abs($change) <= 1}] [format %.3f $change]
} -result {1 0.015}
