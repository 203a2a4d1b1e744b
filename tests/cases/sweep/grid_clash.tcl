# Two levers whose settings join to the same point name twice
lever first {
    a   {oa_load {w 1.5}}
    a_b {oa_load {w 2.0}}
}
lever second {
    b_c {oa_cc {unit 9.0}}
    c   {oa_cc {unit 10.0}}
}
