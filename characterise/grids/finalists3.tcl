# Third round after extraction: M6's width against Cc on c5
lever base {
    c5 {oa_sources {ratio {1 3 9 1} w 4.0 l 2.0} oa_load {w 3.5 l 4.0}
        oa_zero {ratio {4 4}}}
}
lever candidate {
    f1 {oa_driver {w 1.15 l 1.0} oa_cc {unit 10.25}}
    f2 {oa_driver {w 1.15 l 1.0} oa_cc {unit 10.1}}
    f3 {oa_driver {w 1.1 l 1.0} oa_cc {unit 10.05}}
    f4 {oa_driver {w 1.2 l 1.0} oa_cc {unit 10.1}}
}
