# M6's width against Cc with the zero at 3:2, after extraction
lever base {
    z3_2 {oa_sources {ratio {1 3 9 1} w 4.0 l 2.0} oa_load {w 3.5 l 4.0}
          oa_zero {ratio {3 2} w 1.0}}
}
lever driver {
    m6_w1.1  {oa_driver {w 1.1}}
    m6_w1.15 {oa_driver {w 1.15}}
    m6_w1.2  {oa_driver {w 1.2}}
}
lever cc {
    cc9.9  {oa_cc {unit 9.9}}
    cc10.1 {oa_cc {unit 10.1}}
    cc10.3 {oa_cc {unit 10.3}}
}
