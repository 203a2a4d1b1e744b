# A hand estimate of the op-amp's INN, computed from its drawn dimensions and the kit's
# Magic capacitance rules, for tests/opamp_caps.test.
#
# Every area couples to what lies under it, every edge fringes in full to what
# lies below, a neighbour on the same layer adds sidewall capacitance, and two
# lines that cross add their overlap and the fringe of each one's edges onto
# the other. Each part is {description nets fF}, shared evenly by the nets
# on its other side.

namespace eval opamp_hand {
    variable tech [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]
    variable layers {
        poly {allpoly active}
        m1   {allm1 metal1}
        m2   {allm2 metal2}
        m3   {allm3 metal3}
        m4   {allm4 metal4}
        m5   {allm5 metal5}
    }
    # Every line that a part below crosses is 0.30 um wide
    variable line 0.30
}

# The numbers of one rule of the nominal corner, with the layers by our names
proc opamp_hand::rule {keyword args} {
    variable tech
    variable layers
    variable rules
    if {![info exists rules]} {
        set rules {}
        set nominal 0
        foreach line [split [honwick::read_file $tech] \n] {
            set words [regexp -all -inline {\S+} $line]
            if {[lindex $words 0] eq "variants"} {
                set nominal [expr {[lrange $words 1 end] eq "()"}]
            } elseif {$nominal && [string match default* [lindex $words 0]]} {
                lappend rules $words
            }
        }
    }
    set key [list $keyword]
    foreach layer $args {
        lappend key {*}[dict get $layers $layer]
    }
    foreach words $rules {
        if {[lrange $words 0 [llength $key]-1] eq $key} {
            return [lrange $words [llength $key] end]
        }
    }
    error "no rule '$key' in $tech"
}

# aF/um between two edges s um apart
proc opamp_hand::sidewall {layer s} {
    lassign [rule defaultsidewall $layer] value offset
    expr {$value / ($s + $offset)}
}

# aF for one line of upper across one line of lower
proc opamp_hand::crossing {upper lower} {
    variable line
    expr {$line * $line * [rule defaultoverlap $upper $lower]
          + 2 * $line * [rule defaultsideoverlap $upper $lower]
          + 2 * $line * [rule defaultsideoverlap $lower $upper]}
}

proc opamp_hand::part {description nets aF} {
    list $description $nets [expr {$aF / 1000.0}]
}

# The Metal4 stub from the left edge, length by width in um, gap um below the
# INP stub, the last well um of it over the pair's n-well. The X and Y stubs
# run 1.1 um above it, between it and the INP stub, over 2.7 um of it each,
# and the X and Y trunks cross it on Metal5.
proc opamp_hand::stub {length width gap well} {
    set beside 2.7
    set substrate [expr {$length - $well}]
    set parts {}
    lappend parts [part "Metal4 stub beside the INP stub, where no X or Y stub lies between" INP \
        [expr {($length - 2 * $beside) * [sidewall m4 $gap]}]]
    lappend parts [part "Metal4 stub's area and edges over the substrate" VSS \
        [expr {$substrate * $width * [rule defaultareacap m4]
               + (2 * $substrate + $width) * [rule defaultperimeter m4]}]]
    lappend parts [part "Metal4 stub's area and edges over the pair's n-well" TAIL \
        [expr {$well * $width * [rule defaultareacap m4]
               + (2 * $well + $width) * [rule defaultperimeter m4]}]]
    lappend parts [part "Metal4 stub beside the X stub" X [expr {$beside * [sidewall m4 1.1]}]]
    lappend parts [part "Metal4 stub beside the Y stub" Y [expr {$beside * [sidewall m4 1.1]}]]
    lappend parts [part "Metal4 stub over the X, TAIL, Y and INP straps" {X TAIL Y INP} \
        [expr {4 * [crossing m4 m3]}]]
    lappend parts [part "X and INP stubs over the G1 strap" {X INP} [expr {2 * [crossing m4 m3]}]]
    lappend parts [part "X and Y trunks over the stub" {X Y} [expr {2 * [crossing m5 m4]}]]
    return $parts
}

# G1 of oa_pair: 24 gate fingers of 1.0 um in four rows of 19.62 um, a Metal2
# bus along each row and a Metal3 strap of 33.26 um across them
proc opamp_hand::pair_gate {} {
    set fingers 24
    set strap 33.26
    set row 19.62
    set parts {}
    lappend parts [part "Metal3 strap beside the D1 strap, 0.30 um apart" X \
        [expr {$strap * [sidewall m3 0.30]}]]
    lappend parts [part "Metal3 strap's area and edges" TAIL \
        [expr {$strap * 0.30 * [rule defaultareacap m3] + 2 * $strap * [rule defaultperimeter m3]}]]
    lappend parts [part "Metal3 strap over 16 Metal2 lines, 16 straps over the buses" {X TAIL Y INP} \
        [expr {32 * [crossing m3 m2]}]]
    lappend parts [part "Metal2 buses beside the D2 rail, 0.21 um apart, in two rows" Y \
        [expr {2 * $row * [sidewall m2 0.21]}]]
    lappend parts [part "Metal2 buses beside a G2 bus, 0.34 um apart, three times" INP \
        [expr {3 * $row * [sidewall m2 0.34]}]]
    lappend parts [part "Metal2 buses' area and edges" TAIL \
        [expr {4 * $row * 0.30 * [rule defaultareacap m2] + 8 * $row * [rule defaultperimeter m2]}]]

    # Each finger's poly leaves the diffusion by 0.53 um below and 2.03 um
    # above. A row of six fingers a side has three places where a G1 finger
    # faces a G2 finger, and one G1 finger at an end, beside a dummy.
    set field 2.56
    lappend parts [part "Poly over the field, area and edges" TAIL \
        [expr {$fingers * ($field * [rule defaultareacap poly] + 2 * ($field + 1.0) * [rule defaultperimeter poly])}]]
    lappend parts [part "Poly beside 12 G2 fingers, 0.38 um apart" INP \
        [expr {12 * $field * [sidewall poly 0.38]}]]
    lappend parts [part "Poly beside 4 dummy fingers, 0.38 um apart" TAIL \
        [expr {4 * $field * [sidewall poly 0.38]}]]

    # Each finger has an S strip and a D1 strip beside it, 0.085 um away. Above
    # the diffusion they climb 0.495 um (S) and 1.005 or 1.515 um (D1), half
    # the fingers each.
    lappend parts [part "Metal1 strips beside the gates over the diffusion" {TAIL X} \
        [expr {2 * $fingers * 5.48 * [rule defaultsideoverlap m1 poly]}]]
    set beside [expr {[rule defaultsideoverlap m1 poly] + [rule defaultsideoverlap poly m1]}]
    lappend parts [part "S strips beside the poly above the diffusion" TAIL \
        [expr {$fingers * 0.495 * $beside}]]
    lappend parts [part "D1 strips beside the poly above the diffusion" X \
        [expr {$fingers / 2 * (1.005 + 1.515) * $beside}]]
    lappend parts [part "Gate pads' ends beyond the poly" TAIL \
        [expr {$fingers * 0.30 * [rule defaultperimeter m1]}]]
    return $parts
}

# fF by net on the other side
proc opamp_hand::by_net {parts} {
    set nets [dict create]
    foreach part $parts {
        lassign $part description shared value
        foreach net $shared {
            dict set nets $net [expr {([dict exists $nets $net] ? [dict get $nets $net] : 0.0)
                                      + $value / [llength $shared]}]
        }
    }
    return $nets
}

proc opamp_hand::sum {parts} {
    set total 0.0
    foreach part $parts {
        set total [expr {$total + [lindex $part 2]}]
    }
    return $total
}
