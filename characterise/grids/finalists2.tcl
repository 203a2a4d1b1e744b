# Second round after extraction: Cc, the pair and a 40 uA tail around c1
lever candidate {
    c5 {oa_sources {ratio {1 3 9 1} w 4.0 l 2.0} oa_load {w 3.5 l 4.0} oa_driver {w 1.25 l 1.0}
        oa_zero {ratio {4 4}} oa_cc {unit 10.25}}
    c6 {oa_sources {ratio {1 3 9 1} w 4.0 l 2.0} oa_load {w 3.5 l 4.0} oa_driver {w 1.25 l 1.0}
        oa_zero {ratio {4 4}} oa_cc {unit 10.5} oa_pair {fingers 28}}
    c7 {oa_sources {ratio {1 4 8 1} w 4.0 l 2.0} oa_load {w 4.5 l 4.0} oa_driver {w 1.25 l 1.0}
        oa_zero {ratio {4 4}} oa_cc {unit 11.5}}
    c8 {oa_sources {ratio {1 4 8 1} w 4.0 l 2.0} oa_load {w 4.5 l 4.0} oa_driver {w 1.25 l 1.0}
        oa_zero {ratio {4 4}} oa_cc {unit 12.0}}
}
