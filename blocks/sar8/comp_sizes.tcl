# The comparator's primitive instances and their parameters.

namespace eval sar8::comp {
    # Input pair, INP on D1 (X1) and INN on D2 (X2). It is a named mirror
    # rather than a pair because the pair draws both sides at one width, and
    # the comparator's planted fault gives one side a quarter of the other's
    # through its ratio here.
    variable input {mirror {type p w 4.0 l 0.2 ratio {8 8} group named}}

    # Cross-coupled pmos from X1 and X2 to Q1 and Q2
    variable latch_p {mirror {type p w 2.5 l 0.2 ratio {3 3} group named}}

    # Cross-coupled nmos from Q1 and Q2 to VSS
    variable latch_n {pair {type n w 2.5 l 0.2 fingers 12 rows 2}}

    # Tail switch from VDD, on while CLK is low
    variable tail {mos_switch {type p w 1.0 l 0.13 fingers 3}}

    # Holds TAIL at VSS while CLK is high
    variable tail_reset {mos_switch {type n w 1.0 l 0.13 fingers 1}}

    # Resets of X1, X2 and of Q1, Q2
    variable reset_x {mos_switch {type n w 1.0 l 0.13 fingers 1}}
    variable reset_q {mos_switch {type n w 1.0 l 0.13 fingers 1}}

    # Inverters from Q1, Q2 to Q1B, Q2B
    variable inverter_p {mos_switch {type p w 2.0 l 0.13 fingers 1}}
    variable inverter_n {mos_switch {type n w 1.0 l 0.13 fingers 1}}

    # NAND gates of the SR latch
    variable nand_p {mos_switch {type p w 2.0 l 0.13 fingers 1}}
    variable nand_n {mos_switch {type n w 2.0 l 0.13 fingers 1}}
}

# Every cell that the comparator places: name -> {primitive params}
proc sar8::comp::cells {} {
    set cells [dict create]
    foreach role {input latch_p latch_n tail tail_reset reset_x reset_q
                  inverter_p inverter_n nand_p nand_n} {
        dict set cells sar8_comp_$role [set [namespace current]::$role]
    }
    return $cells
}
