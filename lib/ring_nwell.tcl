# n-well ring with an n+ tap around a box, the well filling the box.

# Paint the well and its ring around an inside box given in nm
proc honwick::ring_nwell_draw {inside tap} {
    lassign $inside x0 y0 x1 y1
    set grow [expr {$tap + [rule_nm NW.e]}]
    set well [list [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]]
    paint_box nwell {*}$well
    set ring [tap_ring nsd nsc $inside $tap]
    dict set ring bbox $well
    return $ring
}

proc honwick::ring_nwell {name params} {
    return [ring_cell $name ring_nwell $params]
}
