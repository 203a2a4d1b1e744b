# The zero's M8 and M10 on two candidates of the third grid, with Cc
lever base {
    b1 {oa_sources {ratio {1 3 9 1} w 4.0 l 2.0} oa_load {w 4.0 l 4.0} oa_driver {w 1.5 l 1.2}}
    b2 {oa_sources {ratio {1 3 9 1} w 4.0 l 2.0} oa_load {w 3.5 l 4.0} oa_driver {w 1.25 l 1.0}}
}
lever zero {
    z5_4 {oa_zero {ratio {5 4}}}
    z6_4 {oa_zero {ratio {6 4}}}
    z7_4 {oa_zero {ratio {7 4}}}
    z8_4 {oa_zero {ratio {8 4}}}
    z6_3 {oa_zero {ratio {6 3}}}
}
lever cc {
    cc9.5 {oa_cc {unit 9.5}}
    cc10  {oa_cc {unit 10.0}}
}
