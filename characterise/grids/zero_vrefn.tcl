# The zero against the phase margin at VREFN on the slow, cold crossings,
# around the chosen point
lever base {
    f2 {oa_sources {ratio {1 3 9 1} w 4.0 l 2.0} oa_load {w 3.5 l 4.0}
        oa_driver {w 1.15 l 1.0} oa_zero {ratio {4 4} w 1.0} oa_cc {unit 10.1}}
}
lever zero {
    z4_4      {oa_zero {ratio {4 4} w 1.0}}
    z4_3      {oa_zero {ratio {4 3} w 1.0}}
    z4_3_w0.9 {oa_zero {ratio {4 3} w 0.9}}
    z5_4_w0.9 {oa_zero {ratio {5 4} w 0.9}}
}
lever cc {
    cc10.1 {oa_cc {unit 10.1}}
    cc10.3 {oa_cc {unit 10.3}}
}
