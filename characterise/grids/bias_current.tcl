# Needs the mirror's unit limit raised from 16 to 32 in lib/mirror.tcl, as it was
# for its one run (doc/attempts.rst); with the limit of 16 every point fails.
# M12 at 5 uA, its 5 uA moved into the tail or M7, with M6 and M11 at one
# density, the zero and Cc
lever sources {
    tail35 {oa_sources {ratio {2 7 18 1} w 4.0 l 2.0} oa_load {w 4.0 l 4.0}}
    m7_95  {oa_sources {ratio {2 6 19 1} w 4.0 l 2.0} oa_load {w 3.5 l 4.0}}
}
lever driver {
    m6_18_1 {oa_driver {w 1.0 l 1.0 ratio {18 1}}}
}
lever zero {
    z4_4 {oa_zero {ratio {4 4}}}
    z4_3 {oa_zero {ratio {4 3}}}
    z4_2 {oa_zero {ratio {4 2}}}
    z5_3 {oa_zero {ratio {5 3}}}
}
lever cc {
    cc10.5 {oa_cc {unit 10.5}}
    cc11   {oa_cc {unit 11.0}}
}
