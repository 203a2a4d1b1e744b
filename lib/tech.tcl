# SG13G2 layout rules that the generators draw to, in um.

namespace eval honwick {
    variable kit ihp-sg13g2
    variable rules [dict create]

    # Keys are the rules' names in the SG13G2 Layout Rules; the values are
    # those that the kit's KLayout deck checks.
    foreach {name value} {
        grid    0.005
        NW.e    0.24
        Gat.a   0.13
        Cnt.a   0.16
        Cnt.b   0.18
        Cnt.c   0.07
        Cnt.d   0.07
        Cnt.f   0.11
        M1.b    0.18
        M1.c1   0.05
        V1.a    0.19
        V1.c    0.01
        V1.c1   0.05
        M2.b    0.21
        M2.c1   0.05
        M2.d    0.144
        V2.a    0.19
        M3.c1   0.05
        Vn.a    0.19
        Vn.c1   0.05
        Mn.e    0.24
        Mn.f    0.6
        Mn.f.w  10.0
        TV1.a   0.42
        TV1.c   0.1
        TV1.d   0.42
        TM1.a   1.64
        TM1.b   1.64
        TV2.a   0.9
        TV2.c   0.5
        TM2.a   2.0
        TM2.b   2.0
        MIM.a   1.14
        MIM.b   0.6
        MIM.c   0.6
        MIM.d   0.36
        MIM.f   1.3
    } {
        dict set rules $name $value
    }

    # grid   manufacturing grid of every drawn edge
    # NW.e   NWell enclosure of an NWell tie in N+Activ
    # Gat.a  GatPoly width, the shortest gate
    # Cnt.a  Cont width, the one size of a contact
    # Cnt.b  Cont space
    # Cnt.c  Activ enclosure of Cont
    # Cnt.d  GatPoly enclosure of Cont
    # Cnt.f  Cont on Activ space to GatPoly
    # M1.b   Metal1 space
    # M1.c1  Metal1 endcap enclosure of Cont
    # V1.a   Via1 width
    # V1.c   Metal1 enclosure of Via1
    # V1.c1  Metal1 endcap enclosure of Via1
    # M2.b   Metal2 space
    # M2.c1  Metal2 endcap enclosure of Via1
    # M2.d   Metal2 area, in um2
    # V2.a   Via2 width
    # M3.c1  Metal3 endcap enclosure of Via2
    # Vn.a   Via3 and Via4 width
    # Vn.c1  Metal endcap enclosure of Via2 to Via4
    # Mn.e   Metal2 to Metal5 space beside a line wider than 0.39 um
    # Mn.f   Metal2 to Metal5 space beside a line wider than Mn.f.w over a
    #        run above Mn.f.w
    # Mn.f.w the width and run from which Mn.f applies
    # TV1.a  TopVia1 width
    # TV1.c  Metal5 enclosure of TopVia1
    # TV1.d  TopMetal1 enclosure of TopVia1
    # TM1.a  TopMetal1 width
    # TM1.b  TopMetal1 space
    # TV2.a  TopVia2 width
    # TV2.c  TopMetal1 and TopMetal2 enclosure of TopVia2 (TV2.d is the same)
    # TM2.a  TopMetal2 width
    # TM2.b  TopMetal2 space
    # MIM.a  MIM width
    # MIM.b  MIM space
    # MIM.c  Metal5 enclosure of MIM
    # MIM.d  MIM enclosure of TopVia1, and so of a Vmim cut
    # MIM.f  MIM area of one device, in um2
}

proc honwick::rule {name} {
    variable rules
    if {![dict exists $rules $name]} {
        error "no rule $name in lib/tech.tcl"
    }
    return [dict get $rules $name]
}

# The generators know this kit only; PDK names the kit that the build is for.
proc honwick::check_kit {name} {
    variable kit
    if {$name ne $kit} {
        error "kit $name is not supported: the generators hold the rules of $kit only"
    }
}
