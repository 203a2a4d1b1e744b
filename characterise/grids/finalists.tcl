# Candidates from the schematic's grids, for runs after extraction
lever candidate {
    c1 {oa_sources {ratio {1 3 9 1} w 4.0 l 2.0} oa_load {w 3.5 l 4.0} oa_driver {w 1.25 l 1.0}
        oa_zero {ratio {4 4}} oa_cc {unit 10.5}}
    c2 {oa_sources {ratio {1 3 9 1} w 4.0 l 2.0} oa_load {w 3.5 l 4.0} oa_driver {w 1.25 l 1.0}
        oa_zero {ratio {4 3}} oa_cc {unit 10.0}}
    c3 {oa_sources {ratio {1 3 9 1} w 4.0 l 2.0} oa_load {w 3.5 l 4.0} oa_driver {w 1.25 l 1.0}
        oa_zero {ratio {5 4}} oa_cc {unit 10.0}}
    c4 {oa_sources {ratio {1 3 9 1} w 4.0 l 2.0} oa_load {w 4.0 l 4.0} oa_driver {w 1.5 l 1.2}
        oa_zero {ratio {4 4}} oa_cc {unit 10.5}}
}
