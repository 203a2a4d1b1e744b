# The re-centring's levers, each at the first layout's setting and the
# chosen point's: the current sources' split and length, the mirror load,
# M6's width, the zero and Cc. Run on the schematic at every corner of the
# crossings' configuration.
lever sources {
    tail20 {oa_sources {ratio {1 2 10 1} w 3.0 l 1.5}}
    tail30 {oa_sources {ratio {1 3 9 1} w 4.0 l 2.0}}
}
lever load {
    load_w1_l2   {oa_load {w 1.0 l 2.0}}
    load_w3.5_l4 {oa_load {w 3.5 l 4.0}}
}
lever driver {
    m6_w1.0  {oa_driver {w 1.0}}
    m6_w1.15 {oa_driver {w 1.15}}
}
lever zero {
    z5_4 {oa_zero {ratio {5 4}}}
    z3_2 {oa_zero {ratio {3 2}}}
}
lever cc {
    cc8.9  {oa_cc {unit 8.9}}
    cc10.1 {oa_cc {unit 10.1}}
}
