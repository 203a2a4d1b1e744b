# Three of the op-amp's cells, in the form of blocks/miller_opamp/sizes.tcl

namespace eval miller_opamp {
    variable cells {
        oa_load    {mirror   {type n w 1.0 l 2.0 ratio {1 1}}}
        oa_driver  {mirror   {type n w 1.0 l 1.0 ratio {13 1}}}
        oa_cc      {caparray {unit 8.9 ratio 9}}
    }
}
