# The op-amp's primitive instances and their parameters, started from the
# sizing's hand design (doc/sizing.rst), refined on the schematic and
# re-centred over the corners and crossings after extraction (doc/recentre.rst).
# Rz and Cc allow for the input device's gate on OUT in the unity-gain
# buffer (Attempts on missed rows, The loop's phase margin in the buffer).

namespace eval miller_opamp {
    variable cells {
        oa_pair    {pair     {type p w 5.5 l 1.0 fingers 24 rows 4}}
        oa_load    {mirror   {type n w 3.5 l 4.0 ratio {1 1}}}
        oa_sources {mirror   {type p w 4.0 l 2.0 ratio {1 3 9 1}}}
        oa_driver  {mirror   {type n w 1.15 l 1.0 ratio {13 1} group named pattern interdigitated}}
        oa_zero    {mirror   {type n w 1.0 l 1.3 ratio {3 2} group named pattern interdigitated}}
        oa_cc      {caparray {unit 10.6 ratio 9}}
    }
}
