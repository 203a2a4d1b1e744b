# Deliberate test layouts for rules/structure.py, drawn at test time: each
# proc draws a cell in the current build folder and saves it. Every one but
# clean and array_top_clean breaks one rule that the structure check guards.

namespace eval structure_cases {
    variable pair {type n w 1.0 l 0.5 fingers 2 rows 2 tap 0.4}
    variable array {unit 6.0 ratio {1 1}}
    variable array_top {unit 6.0 ratio {1 1 2 4} shared top}
}

# Erase every layer in a box given in nm, then save
proc structure_cases::erase_and_save {cell box} {
    load $cell -silent
    box values {*}[honwick::box_um $box]
    erase
    honwick::save_cell $cell
}

# The ring's outer box, in nm, from the pair's bounding box in um
proc structure_cases::outer {result} {
    lmap value [dict get $result bbox] {honwick::nm $value}
}

proc structure_cases::clean {cell} {
    variable pair
    honwick::pair $cell $pair
}

# A 5 nm cut through the ring's bottom side
proc structure_cases::ring_gap {cell} {
    variable pair
    lassign [outer [honwick::pair $cell $pair]] x0 y0 x1 y1
    set x [honwick::snap [expr {($x0 + $x1) / 2}]]
    erase_and_save $cell [list $x $y0 [expr {$x + 5}] [expr {$y0 + 400}]]
}

proc structure_cases::ring_no_left {cell} {
    variable pair
    lassign [outer [honwick::pair $cell $pair]] x0 y0 x1 y1
    erase_and_save $cell [list $x0 [expr {$y0 + 400}] [expr {$x0 + 400}] [expr {$y1 - 400}]]
}

proc structure_cases::ring_no_right {cell} {
    variable pair
    lassign [outer [honwick::pair $cell $pair]] x0 y0 x1 y1
    erase_and_save $cell [list [expr {$x1 - 400}] [expr {$y0 + 400}] $x1 [expr {$y1 - 400}]]
}

# The ring erased whole, which leaves the substrate untied
proc structure_cases::no_ring {cell} {
    variable pair
    lassign [outer [honwick::pair $cell $pair]] x0 y0 x1 y1
    load $cell -silent
    foreach side [list [list $x0 $y0 $x1 [expr {$y0 + 400}]] [list $x0 [expr {$y1 - 400}] $x1 $y1] \
                       [list $x0 $y0 [expr {$x0 + 400}] $y1] [list [expr {$x1 - 400}] $y0 $x1 $y1]] {
        box values {*}[honwick::box_um $side]
        erase
    }
    honwick::save_cell $cell
}

# The gate of the first row's left or right dummy, over its diffusion
proc structure_cases::dummy_gate {side} {
    set w 1000
    set l 500
    set pitch [expr {$l + [honwick::row::sd_inner]}]
    set slot [expr {$side eq "left" ? 0 : 3}]
    set x [expr {[honwick::row::sd_end] + $slot * $pitch}]
    return [list $x 0 [expr {$x + $l}] $w]
}

# A pair whose first row has the gate of one end dummy erased over its
# diffusion, which leaves an active finger at that end
proc structure_cases::no_dummy {cell side} {
    variable pair
    honwick::pair $cell $pair
    load $cell -silent
    box values {*}[honwick::box_um [dummy_gate $side]]
    erase poly
    honwick::save_cell $cell
}

proc structure_cases::no_left_dummy {cell} {
    no_dummy $cell left
}

proc structure_cases::no_right_dummy {cell} {
    no_dummy $cell right
}

# A pmos row in an n-well tied to its tail S, whose dummies' gates sit on a
# VDD line of their own
proc structure_cases::dummy_at_vdd {cell} {
    honwick::new_cell $cell
    lassign [honwick::pair_pattern 2 0] gates sds
    set rails [honwick::pair_rails 0]
    set straps [honwick::row::strap_spans {G1 D1 S D2 G2} 2000]
    set row [honwick::row::draw [dict create type p w 1000 l 500 gates $gates sds $sds \
        dummy VDD top G1 rails $rails straps $straps x0 0 y0 0]]
    lassign [dict get $row bbox] bx0 by0 bx1 by1
    set inside [list [expr {$bx0 - 600}] [expr {$by0 - 1500}] [expr {$bx1 + 600}] [expr {$by1 + 600}]]
    set ring [honwick::ring_nwell_draw $inside 400]

    # VDD under the row joins both dummy gates
    set vdd_y [expr {$by0 - 900}]
    foreach side {left right} {
        lassign [dict get $row bars $side] px0 py0 px1 py1
        honwick::paint_box metal1 $px0 $vdd_y $px1 $py0
    }
    honwick::paint_box metal1 [lindex [dict get $row bars left] 0] [expr {$vdd_y - 300}] \
        [lindex [dict get $row bars right] 2] $vdd_y
    box values {*}[honwick::box_um [list [lindex [dict get $row bars left] 0] [expr {$vdd_y - 300}] \
        [lindex [dict get $row bars right] 2] $vdd_y]]
    label VDD c metal1

    # The S rail ties the well's ring
    lassign [dict get $row buses S] sx0 sy0 sx1 sy1
    lassign $inside ix0 iy0 ix1 iy1
    honwick::paint_box metal2 $sx1 $sy0 [expr {$ix1 + 200}] $sy1
    honwick::paint_via via1 [expr {$ix1 + 200 - 150}] [expr {($sy0 + $sy1) / 2}]
    box values {*}[honwick::box_um [list $sx0 $sy0 $sx1 $sy1]]
    label S c metal2
    honwick::save_cell $cell
}

# The pitch of an array's units in nm, from its parameters
proc structure_cases::pitch {params} {
    set full [honwick::check_params pitch [honwick::caparray_spec] $params]
    set unit [dict get $full unit]
    return [expr {$unit + [honwick::caparray::gap [dict get $full shared] $unit]}]
}

# Erase the MiM and Vmim of the unit in a row and column of the array's grid,
# the ring's included, counted from 0 at the bottom left. Its plates stay.
proc structure_cases::erase_unit {cell params row column} {
    set pitch [pitch $params]
    set unit [honwick::nm [dict get $params unit]]
    set x [expr {$column * $pitch}]
    set y [expr {$row * $pitch}]
    load $cell -silent
    box values {*}[honwick::box_um [list $x $y [expr {$x + $unit}] [expr {$y + $unit}]]]
    erase mimcap,mimcc
    honwick::save_cell $cell
}

# A capacitor array whose right column of dummies is erased
proc structure_cases::array_open {cell} {
    variable array
    set result [honwick::caparray $cell $array]
    set pitch [pitch $array]
    set half [expr {($pitch - [honwick::nm [dict get $array unit]]) / 2}]
    set column [expr {[dict get $result pattern columns] + 1}]
    lassign [outer $result] x0 y0 x1 y1
    erase_and_save $cell [list [expr {$column * $pitch - $half}] $y0 \
        [expr {($column + 1) * $pitch - $half}] $y1]
}

# A shared-bottom array without the dummy above the left ring column's corner
proc structure_cases::array_no_left_unit {cell} {
    variable array
    honwick::caparray $cell $array
    erase_unit $cell $array 1 0
}

# A shared-top array without the second dummy of its top ring row
proc structure_cases::array_no_top_unit {cell} {
    variable array_top
    set result [honwick::caparray $cell $array_top]
    erase_unit $cell $array_top [expr {[dict get $result pattern rows] + 1}] 1
}

proc structure_cases::array_top_clean {cell} {
    variable array_top
    honwick::caparray $cell $array_top
}

proc structure_cases::ring_cell_gap {cell} {
    honwick::ring_psub $cell {inside_width 5.0 inside_height 5.0}
    erase_and_save $cell {2500 -400 2505 0}
}
