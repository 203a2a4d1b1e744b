# The first layout's sizes, the chosen point and its neighbours in Cc, M6's
# width and the zero, for runs after extraction
lever candidate {
    first_layout {oa_sources {ratio {1 2 10 1} w 3.0 l 1.5} oa_load {w 1.0 l 2.0}
                  oa_driver {w 1.0} oa_zero {ratio {5 4}} oa_cc {unit 8.9}}
    chosen       {oa_sources {ratio {1 3 9 1} w 4.0 l 2.0} oa_load {w 3.5 l 4.0}
                  oa_driver {w 1.15} oa_zero {ratio {3 2}} oa_cc {unit 10.1}}
    cc9.9        {oa_sources {ratio {1 3 9 1} w 4.0 l 2.0} oa_load {w 3.5 l 4.0}
                  oa_driver {w 1.15} oa_zero {ratio {3 2}} oa_cc {unit 9.9}}
    cc10.3       {oa_sources {ratio {1 3 9 1} w 4.0 l 2.0} oa_load {w 3.5 l 4.0}
                  oa_driver {w 1.15} oa_zero {ratio {3 2}} oa_cc {unit 10.3}}
    m6_w1.1      {oa_sources {ratio {1 3 9 1} w 4.0 l 2.0} oa_load {w 3.5 l 4.0}
                  oa_driver {w 1.1} oa_zero {ratio {3 2}} oa_cc {unit 10.1}}
    zero_4_4     {oa_sources {ratio {1 3 9 1} w 4.0 l 2.0} oa_load {w 3.5 l 4.0}
                  oa_driver {w 1.15} oa_zero {ratio {4 4}} oa_cc {unit 10.1}}
}
