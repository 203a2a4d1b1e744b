# The issue of the skewed corners: at sf, 125 C the input range's low end
# (cmr_lo) and the gain at the span's low end are set by the pair's
# source-drain voltage, VIN + |Vgs1| - Vgs3. The levers lower Vgs3 with a
# wider or shorter mirror load, or raise |Vgs1| with fewer pair fingers.
# Run on the schematic, then the promising points after extraction, at every
# corner of the crossings' configuration.
lever load {
    load_w3.5_l4 {oa_load {w 3.5 l 4.0}}
    load_w4.5_l4 {oa_load {w 4.5 l 4.0}}
    load_w5.5_l4 {oa_load {w 5.5 l 4.0}}
    load_w7_l4   {oa_load {w 7.0 l 4.0}}
    load_w3.5_l3 {oa_load {w 3.5 l 3.0}}
}
lever pair {
    pair_24 {oa_pair {fingers 24}}
    pair_20 {oa_pair {fingers 20}}
}
