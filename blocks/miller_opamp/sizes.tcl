# The op-amp's primitive instances and their parameters, started from the
# sizing's hand design (doc/sizing.rst) and refined on the schematic.

namespace eval miller_opamp {
    variable cells {
        oa_pair    {pair     {type p w 5.5 l 1.0 fingers 24 rows 4}}
        oa_load    {mirror   {type n w 1.0 l 2.0 ratio {1 1}}}
        oa_sources {mirror   {type p w 3.0 l 1.5 ratio {1 2 10 1}}}
        oa_driver  {mirror   {type n w 1.0 l 1.0 ratio {13 1} group named pattern interdigitated}}
        oa_zero    {mirror   {type n w 1.0 l 1.0 ratio {5 4} group named pattern interdigitated}}
        oa_cc      {caparray {unit 8.9 ratio 9}}
    }
}
