# The mirror load's and the second stage's W and L, each at three W/L, with
# the pair, the sources, the zero and Cc as they are
lever load {
    load_w1.0_l2   {oa_load {w 1.0 l 2.0}}
    load_w1.5_l2   {oa_load {w 1.5 l 2.0}}
    load_w2.0_l2   {oa_load {w 2.0 l 2.0}}
    load_w1.5_l3   {oa_load {w 1.5 l 3.0}}
    load_w2.25_l3  {oa_load {w 2.25 l 3.0}}
    load_w3.0_l3   {oa_load {w 3.0 l 3.0}}
    load_w2.0_l4   {oa_load {w 2.0 l 4.0}}
    load_w3.0_l4   {oa_load {w 3.0 l 4.0}}
    load_w4.0_l4   {oa_load {w 4.0 l 4.0}}
}
lever driver {
    m6_w1.0_l1     {oa_driver {w 1.0 l 1.0}}
    m6_w1.5_l1     {oa_driver {w 1.5 l 1.0}}
    m6_w2.0_l1     {oa_driver {w 2.0 l 1.0}}
    m6_w1.5_l1.5   {oa_driver {w 1.5 l 1.5}}
    m6_w2.25_l1.5  {oa_driver {w 2.25 l 1.5}}
    m6_w3.0_l1.5   {oa_driver {w 3.0 l 1.5}}
}
