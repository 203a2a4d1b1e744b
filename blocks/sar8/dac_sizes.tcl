# The DAC's primitive instances and their parameters (doc/sar8_dac.rst).
#
# The array: cap_cmim units of 1.6 um with the top plate shared, one group a
# bit. B1 is the termination unit, which never switches during a conversion;
# B2 to B9 are bits 0 to 7. At 1.6 um the array with its switches and wiring
# stays within the op-amp's 2 pF at wcs, and its core is 32 x 8 units.
#
# The switches: nmos only. VREFP is 0.53 V, where at ss, 1.08 V and -40 C an
# nmos with its gate at VDD has 0.55 V of gate drive and a pmos with its gate
# at 0 has 0.53 V: a transmission gate there is no better per um of width than
# the nmos alone. The nmos is then some 70 kOhm um at 4 um a finger, and
# worse the narrower it is (170 kOhm um at 1 um, 300 at 0.3 um), so the
# VREFP switches take fingers of 2 to 4 um. Each is sized for a time
# constant near 2.5 ns at that corner on everything that its plate carries:
# its units, and the wiring to the other groups' plates, which is several
# times the units' capacitance for the middle groups. The VIN switch has the
# 150 ns of sampling, while which every plate moves alike, and takes less;
# the VREFN switch, at 0.28 V where an nmos is some forty times stronger,
# less again. The top switch is a transmission gate, which holds TOP at any
# VCM that the comparator picks.

namespace eval sar8::dac {
    variable array {caparray {unit 1.6 ratio {1 1 2 4 8 16 32 64 128} shared top}}
    # Each group: its units, and its VIN, VREFP and VREFN switches as
    # {w fingers}
    variable groups {
        B1 {1   {1.0 1} {2.0 1}  {0.3 1}}
        B2 {1   {1.0 1} {2.0 1}  {0.3 1}}
        B3 {2   {1.0 1} {4.0 1}  {0.3 1}}
        B4 {4   {1.0 1} {4.0 1}  {0.3 1}}
        B5 {8   {2.0 1} {4.0 2}  {0.5 1}}
        B6 {16  {2.0 1} {4.0 3}  {1.0 1}}
        B7 {32  {4.0 1} {4.0 4}  {2.0 1}}
        B8 {64  {4.0 2} {4.0 8}  {2.0 2}}
        B9 {128 {4.0 4} {4.0 12} {2.0 4}}
    }
    variable top_switch {mos_switch {type tg w 1.0 l 0.13 fingers 4}}
}

# The name of the nmos switch cell of a size {w fingers}
proc sar8::dac::switch_cell {size} {
    lassign $size w fingers
    return "sar8_sw_[string map {. p} [format %.2f $w]]_$fingers"
}

# Every cell that the DAC places: name -> {primitive params}
proc sar8::dac::cells {} {
    variable array
    variable groups
    variable top_switch
    set cells [dict create sar8_dac_array $array sar8_dac_top $top_switch]
    dict for {group entry} $groups {
        foreach size [lrange $entry 1 end] {
            lassign $size w fingers
            dict set cells [switch_cell $size] \
                [list mos_switch [list type n w $w l 0.13 fingers $fingers]]
        }
    }
    return $cells
}
