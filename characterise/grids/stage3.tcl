# Around the 30 uA tail: the current sources' length for M7's output
# resistance, the load and M6 at matched densities, and Cc
lever sources {
    src_l1.5 {oa_sources {ratio {1 3 9 1} w 3.0 l 1.5}}
    src_l2.0 {oa_sources {ratio {1 3 9 1} w 4.0 l 2.0}}
}
lever load {
    load_w3.5_l4   {oa_load {w 3.5 l 4.0}}
    load_w4.0_l4   {oa_load {w 4.0 l 4.0}}
    load_w5.0_l5   {oa_load {w 5.0 l 5.0}}
}
lever driver {
    m6_w1.25_l1    {oa_driver {w 1.25 l 1.0}}
    m6_w1.5_l1     {oa_driver {w 1.5 l 1.0}}
    m6_w1.5_l1.2   {oa_driver {w 1.5 l 1.2}}
}
lever cc {
    cc10   {oa_cc {unit 10.0}}
    cc10.5 {oa_cc {unit 10.5}}
}
