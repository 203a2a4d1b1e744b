# M6 and M11's width on c5, which sets the first stage's output Y against X
lever base {
    c5 {oa_sources {ratio {1 3 9 1} w 4.0 l 2.0} oa_load {w 3.5 l 4.0}
        oa_zero {ratio {4 4}} oa_cc {unit 10.25}}
}
lever driver {
    m6_w1.0  {oa_driver {w 1.0}}
    m6_w1.05 {oa_driver {w 1.05}}
    m6_w1.1  {oa_driver {w 1.1}}
    m6_w1.15 {oa_driver {w 1.15}}
    m6_w1.2  {oa_driver {w 1.2}}
    m6_w1.25 {oa_driver {w 1.25}}
}
