# Two loads against three second stages
lever load {
    load_w1.5  {oa_load {w 1.5}}
    load_l3    {oa_load {l 3.0}}
}
lever driver {
    m6_w1.5    {oa_driver {w 1.5}}
    m6_l1.5    {oa_driver {l 1.5}}
    m6_cc10    {oa_driver {w 2.0} oa_cc {unit 10.0}}
}
