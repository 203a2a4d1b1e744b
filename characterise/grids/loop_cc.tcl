# Cc against Rz in the buffer, where INN's gate loads OUT, after extraction
lever zero {
    z3_2      {oa_zero {ratio {3 2}}}
    z3_2_l1.2 {oa_zero {ratio {3 2} l 1.2}}
    z5_4      {oa_zero {ratio {5 4}}}
    z3_3      {oa_zero {ratio {3 3}}}
    z4_4      {oa_zero {ratio {4 4}}}
}
lever cc {
    cc10.1 {oa_cc {unit 10.1}}
    cc10.4 {oa_cc {unit 10.4}}
    cc10.7 {oa_cc {unit 10.7}}
}
