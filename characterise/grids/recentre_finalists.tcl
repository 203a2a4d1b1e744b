# The first layout's sizes, the chosen point and its two neighbours in Cc
# and M6's width, for runs after extraction
lever candidate {
    first_layout {}
    chosen {oa_sources {ratio {1 3 9 1} w 4.0 l 2.0} oa_load {w 3.5 l 4.0}
            oa_driver {w 1.15} oa_zero {ratio {4 4}} oa_cc {unit 10.1}}
    chosen_cc10.25 {oa_sources {ratio {1 3 9 1} w 4.0 l 2.0} oa_load {w 3.5 l 4.0}
            oa_driver {w 1.15} oa_zero {ratio {4 4}} oa_cc {unit 10.25}}
    chosen_m6_w1.2 {oa_sources {ratio {1 3 9 1} w 4.0 l 2.0} oa_load {w 3.5 l 4.0}
            oa_driver {w 1.2} oa_zero {ratio {4 4}} oa_cc {unit 10.1}}
}
