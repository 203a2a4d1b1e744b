# Thirty of the 140 uA in the tail, the second stage at 90 uA, with the
# longer and wider loads of the first stage's grid and Cc from 8.9 to 11 um
lever sources {
    tail30 {oa_sources {ratio {1 3 9 1}}}
}
lever load {
    load_w2.25_l3  {oa_load {w 2.25 l 3.0}}
    load_w3.0_l3   {oa_load {w 3.0 l 3.0}}
    load_w3.0_l4   {oa_load {w 3.0 l 4.0}}
    load_w4.0_l4   {oa_load {w 4.0 l 4.0}}
}
lever driver {
    m6_w1.25_l1    {oa_driver {w 1.25 l 1.0}}
    m6_w1.5_l1     {oa_driver {w 1.5 l 1.0}}
    m6_w2.0_l1     {oa_driver {w 2.0 l 1.0}}
}
lever cc {
    cc8.9  {oa_cc {unit 8.9}}
    cc10   {oa_cc {unit 10.0}}
    cc11   {oa_cc {unit 11.0}}
}
