# The op-amp's wiring capacitance tally, on written netlists, against a second extraction and a hand estimate.

source [file join [file dirname [info script]] common.tcl]
source characterise/opamp_caps.tcl
source [file join [file dirname [info script]] opamp_hand.tcl]

set cases tests/cases/opamp_caps
set case_nets {X Y INN INP TAIL}

proc case_aliases {} {
    opamp_caps::aliases $::cases/schematic.spice
}

proc tally_case {name {nets ""} {ground VSS}} {
    if {$nets eq ""} {
        set nets $::case_nets
    }
    set totals [opamp_caps::tally $::cases/$name.spice [case_aliases] $nets $ground]
    set rounded {}
    foreach net $nets {
        set couplings {}
        foreach other [lsort [dict keys [dict get $totals $net]]] {
            lappend couplings $other [format %.3f [dict get $totals $net $other]]
        }
        lappend rounded $net $couplings
    }
    return $rounded
}

proc tally_error {name args} {
    catch {tally_case $name {*}$args} message
    regsub "^$::cases/" $message {} message
    return $message
}

# Names

test opamp-caps-names-1 "pieces, instance ports and nets map to the schematic's nets" -body {
    set aliases [case_aliases]
    lmap node {x__a_1t0 INN__label3xt1 Xpair/S xpair.d2 Xload.G VSS nb__a_1 a_n20_40#} {
        opamp_caps::net_of $aliases $node
    }
} -result {X INN TAIL Y X VSS nb__a_1 a_n20_40#}

test opamp-caps-names-2 "an instance of a cell with no subcircuit fails" -body {
    catch {opamp_caps::aliases $cases/unknown_cell.spice} message
    set message
} -result {tests/cases/opamp_caps/unknown_cell.spice: Xpair is of pair, which has no subcircuit}

test opamp-caps-names-3 "an instance with a node too few fails" -body {
    catch {opamp_caps::aliases $cases/short_instance.spice} message
    set message
} -result {tests/cases/opamp_caps/short_instance.spice: Xpair has 4 nodes for the ports of pair}

test opamp-caps-names-4 "two nets whose names differ only in case fail" -body {
    catch {opamp_caps::aliases $cases/case_names.spice} message
    set message
} -result {nets VDD and vdd have names that differ only in case}

test opamp-caps-names-5 "a missing schematic fails" -body {
    catch {opamp_caps::aliases $cases/no_such.spice} message
    set message
} -result {there is no file tests/cases/opamp_caps/no_such.spice}

# Tally

test opamp-caps-tally-1 "each net sums its pieces' capacitors by other net, in any unit" -body {
    tally_case known
} -result {X {VSS 3.000 Y 0.250} Y {VSS 3.000 X 0.250} INN {INP 2.000 TAIL 4.000} INP {INN 2.000 TAIL 4.000} TAIL {INN 4.000 INP 4.000 VDD 1000.000}}

test opamp-caps-tally-2 "a line cut short fails" -body {
    tally_error garbled
} -result {garbled.spice: unparsed line 'Cw1 INN INP'}

test opamp-caps-tally-3 "an unreadable value fails" -body {
    tally_error bad_value
} -result {unreadable value '1.5x'}

test opamp-caps-tally-4 "a device without nodes fails" -body {
    tally_error bare_device
} -result {bare_device.spice: unparsed line 'X0 sg13_lv_nmos w=1u l=1u'}

test opamp-caps-tally-5 "a net that appears nowhere fails" -body {
    tally_error known {X Z}
} -result {known.spice: net Z is on no device or capacitor}

test opamp-caps-tally-6 "a net on devices only fails" -body {
    tally_error known {X OUT}
} -result {known.spice: no capacitance on net OUT}

test opamp-caps-tally-7 "a ground that appears nowhere fails" -body {
    tally_error known {X Y} GND
} -result {known.spice: net GND is on no device or capacitor}

test opamp-caps-tally-8 "a missing netlist fails" -body {
    tally_error no_such
} -result {there is no file tests/cases/opamp_caps/no_such.spice}

# Mirror images

test opamp-caps-mirror-1 "each coupling stands beside its mirror image, whichever side is larger" -body {
    set totals {X {INN 2.0 INP 1.0 TAIL 5.0 Y 3.0} Y {INP 1.5 INN 4.0 TAIL 5.0 X 3.0}}
    list [opamp_caps::mirrored $totals X Y $opamp_caps::mirror] \
        [opamp_caps::mirrored $totals Y X $opamp_caps::mirror]
} -result {{{INN 2.0 1.5} {INP 1.0 4.0} {TAIL 5.0 5.0}} {{INN 4.0 1.0} {INP 1.5 2.0} {TAIL 5.0 5.0}}}

# Freshness

test opamp-caps-fresh-1 "a netlist older than the layout fails, a newer one passes" -body {
    set dir [test_build opamp_caps_fresh]
    write_text $dir/layout.mag "magic\n"
    write_text $dir/netlist.spice "* netlist\n"
    file mtime $dir/netlist.spice [expr {[file mtime $dir/layout.mag] - 10}]
    set old [catch {opamp_caps::check_fresh $dir/netlist.spice $dir/layout.mag}]
    file mtime $dir/netlist.spice [expr {[file mtime $dir/layout.mag] + 10}]
    set new [catch {opamp_caps::check_fresh $dir/netlist.spice $dir/layout.mag}]
    list $old $new
} -result {1 0}

test opamp-caps-fresh-2 "a missing netlist fails" -body {
    set dir [test_build opamp_caps_fresh_missing]
    write_text $dir/layout.mag "magic\n"
    catch {opamp_caps::check_fresh $dir/netlist.spice $dir/layout.mag} message
    string map [list $dir DIR] $message
} -result {there is no file DIR/netlist.spice}

# The built op-amp, as signoff extracts it (make test runs signoff extract)

set signoff_netlist build/extracted/miller_opamp.spice

proc opamp_totals {} {
    if {![info exists ::opamp_totals]} {
        opamp_caps::check_fresh $::signoff_netlist build/mag/miller_opamp.mag
        set aliases [opamp_caps::aliases build/spice/miller_opamp.spice]
        set ::opamp_totals [opamp_caps::tally $::signoff_netlist $aliases $opamp_caps::nets VSS]
    }
    return $::opamp_totals
}

proc opamp_total {net} {
    opamp_caps::total [dict get [opamp_totals] $net]
}

test opamp-caps-extractions-1 "signoff's netlist and Magic's extraction of the flattened layout agree within 5% on every net" -body {
    set dir [file normalize [test_build opamp_caps_flat]]
    set aliases [opamp_caps::aliases build/spice/miller_opamp.spice]
    set second [opamp_caps::tally [opamp_caps::extract_flat build $dir] $aliases $opamp_caps::nets VSS]
    lmap net $opamp_caps::nets {
        expr {abs([opamp_caps::total [dict get $second $net]] / [opamp_total $net] - 1) < 0.05}
    }
} -result {1 1 1 1 1 1 1}

# The bounding box in um of a layer's paint inside a box across the whole
# op-amp, subcells included, or an empty list where it has none
proc opamp_paint {layer x0 y0 x1 y1} {
    load build/mag/miller_opamp
    select top cell
    expand
    box values $x0 $y0 $x1 $y1
    select area $layer
    set bbox [expr {[llength [lindex [what -list] 0]] ? [select bbox] : {}}]
    select clear
    return $bbox
}

# The Metal4 on the track of a port's pin across the whole op-amp, in um
proc pin_track {port} {
    load build/mag/miller_opamp
    select top cell
    lassign [box values] left bottom right top
    findlabel $port
    lassign [box values] x0 y0 x1 y1
    opamp_paint metal4 $left $y0 $right $y1
}

# G1's Metal1, Metal2 and Metal3 in oa_pair as Magic measures them, area in
# um2 and perimeter in um. The node line lists them by the kit's resistance
# classes: the well, hvndiffres, Metal1, Metal2, Metal3 and so on.
proc pair_gate_metal {ext} {
    set scale ""
    set node ""
    foreach line [split [honwick::read_file $ext] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            scale { set scale [expr {[lindex $words 3] * 0.01}] }
            node { if {[lindex $words 1] eq "\"G1\""} { set node $words } }
        }
    }
    if {$scale eq "" || $node eq ""} {
        error "$ext: no scale or no node G1"
    }
    set result {}
    foreach layer {m1 m2 m3} index {11 13 15} {
        lappend result $layer [format %.3f [expr {[lindex $node $index] * $scale * $scale}]] \
            [format %.2f [expr {[lindex $node $index+1] * $scale}]]
    }
    return $result
}

proc pair_gate_extracted {} {
    if {![info exists ::pair_gate_extracted]} {
        set dir [file normalize [test_build opamp_caps_pair]]
        set netlist [pair_caps::extract_cell oa_pair build $dir]
        set ::pair_gate_extracted [list [dict get [pair_caps::tally $netlist {G1}] G1] $dir/oa_pair.ext]
    }
    return $::pair_gate_extracted
}

# INN's stub: its length and width, the INP stub's gap above it and the
# offsets of its ends, the X and Y stubs between the two (gap above INN's and
# length along it), the Metal5 across it either side of the axis (centre and
# width; TAIL's trunk there would widen both) and its length over the n-well
proc inn_stub {} {
    lassign [pin_track INN] x0 y0 x1 y1
    lassign [pin_track INP] px0 py0 px1 py1
    set stub [format "%.2f %.2f %.2f %.2f %.2f" [expr {$x1 - $x0}] [expr {$y1 - $y0}] \
        [expr {$py0 - $y1}] [expr {$px0 - $x0}] [expr {$px1 - $x1}]]
    set between {}
    set trunks {}
    foreach {left right} [list $x0 0 0 $x1] {
        lassign [opamp_paint metal4 $left $y1 $right $py0] sx0 sy0 sx1 sy1
        lappend between [format "%.2f %.2f" [expr {$sy0 - $y1}] [expr {$sx1 - $sx0}]]
        lassign [opamp_paint metal5 $left $y0 $right $y1] tx0 ty0 tx1 ty1
        lappend trunks [format "%.2f %.2f" [expr {($tx0 + $tx1) / 2}] [expr {$tx1 - $tx0}]]
    }
    lassign [opamp_paint nwell $x0 $y0 $x1 $y1] wx0
    list $stub $between $trunks [format %.2f [expr {$x1 - $wx0}]]
}

test opamp-caps-hand-geometry "the drawn dimensions of the hand estimate are those of the built layout" -body {
    list {*}[inn_stub] [pair_gate_metal [lindex [pair_gate_extracted] 1]]
} -result {{41.54 0.30 2.50 0.00 0.00} {{1.10 2.70} {1.10 2.70}} {{-3.00 0.30} {3.00 0.30}} 14.50 {m1 2.448 30.72 m2 23.544 159.36 m3 9.978 67.12}}

test opamp-caps-hand-1 "INN's stub, estimated from its drawing, is within 25% of what the op-amp adds to oa_pair's G1" -body {
    lassign [inn_stub] stub between trunks well
    lassign $stub length width gap
    set hand [opamp_hand::sum [opamp_hand::stub $length $width $gap $well]]
    set added [expr {[opamp_total INN] - [lindex [pair_gate_extracted] 0]}]
    list [expr {$added > 1.0}] [expr {abs($hand / $added - 1) < 0.25}]
} -result {1 1}

test opamp-caps-hand-2 "INN estimated from its drawing, the stub and oa_pair's G1, is within 25% of signoff's extraction" -body {
    set parts [concat [opamp_hand::stub 41.54 0.30 2.50 14.50] [opamp_hand::pair_gate]]
    expr {abs([opamp_hand::sum $parts] / [opamp_total INN] - 1) < 0.25}
} -result 1
