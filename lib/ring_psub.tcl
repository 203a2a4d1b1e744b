# p+ substrate ring around a box, tied to one net.

# Paint the ring around an inside box given in nm; the pair and mirror use it.
proc honwick::ring_psub_draw {inside tap} {
    set ring [tap_ring psd psc $inside $tap]
    dict set ring bbox [dict get $ring outer]
    return $ring
}

proc honwick::ring_psub {name params} {
    return [ring_cell $name ring_psub $params]
}
