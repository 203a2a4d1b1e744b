# A larger Rz than the present zero's, on the fourth grid's two candidates
lever base {
    b1 {oa_sources {ratio {1 3 9 1} w 4.0 l 2.0} oa_load {w 4.0 l 4.0} oa_driver {w 1.5 l 1.2}}
    b2 {oa_sources {ratio {1 3 9 1} w 4.0 l 2.0} oa_load {w 3.5 l 4.0} oa_driver {w 1.25 l 1.0}}
}
lever zero {
    z4_4 {oa_zero {ratio {4 4}}}
    z4_5 {oa_zero {ratio {4 5}}}
    z3_4 {oa_zero {ratio {3 4}}}
    z4_3 {oa_zero {ratio {4 3}}}
    z3_3 {oa_zero {ratio {3 3}}}
}
lever cc {
    cc10   {oa_cc {unit 10.0}}
    cc10.5 {oa_cc {unit 10.5}}
}
