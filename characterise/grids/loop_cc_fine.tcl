# A larger Rz by M8 and M10's length or M10's width, against Cc, around the
# points of loop_cc.tcl that met the loop's phase margin goal
lever zero {
    z3_2_l1.2 {oa_zero {ratio {3 2} l 1.2}}
    z3_2_l1.3 {oa_zero {ratio {3 2} l 1.3}}
    z4_4      {oa_zero {ratio {4 4}}}
    z4_4_l1.1 {oa_zero {ratio {4 4} l 1.1}}
}
lever cc {
    cc10.5 {oa_cc {unit 10.5}}
    cc10.6 {oa_cc {unit 10.6}}
    cc10.7 {oa_cc {unit 10.7}}
}
