# Needs the mirror's unit limit raised from 16 to 32 in lib/mirror.tcl, as it was
# for its one run (doc/attempts.rst); with the limit of 16 every point fails.
# The zero for M11 and M10 at 5 uA, with the tail at 35 uA
lever sources {
    tail35 {oa_sources {ratio {2 7 18 1} w 4.0 l 2.0} oa_load {w 4.0 l 4.0}
            oa_driver {w 1.0 l 1.0 ratio {18 1}} oa_cc {unit 10.5}}
}
lever zero {
    z6_2  {oa_zero {ratio {6 2}}}
    z8_2  {oa_zero {ratio {8 2}}}
    z10_2 {oa_zero {ratio {10 2}}}
    z7_3  {oa_zero {ratio {7 3}}}
}
