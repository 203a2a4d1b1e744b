# M10 at a higher current density, so that M8 runs further above its
# threshold at the slow, cold corners, around the chosen point
lever base {
    f2 {oa_sources {ratio {1 3 9 1} w 4.0 l 2.0} oa_load {w 3.5 l 4.0}
        oa_driver {w 1.15 l 1.0} oa_zero {ratio {4 4} w 1.0} oa_cc {unit 10.1}}
}
lever zero {
    z3_2 {oa_zero {ratio {3 2}}}
    z4_2 {oa_zero {ratio {4 2}}}
    z5_3 {oa_zero {ratio {5 3}}}
}
lever cc {
    cc10.1 {oa_cc {unit 10.1}}
    cc10.3 {oa_cc {unit 10.3}}
}
