# The second set of levers for the skewed corners. With OUT held, the
# first-stage output rests at Vgs6, so M2's source-drain voltage at the
# input range's low end is VIN + |Vgs2| - Vgs6; a wider M6 lowers Vgs6, and
# fewer pair fingers raise |Vgs2|. Run on the schematic at every corner of
# the crossings' configuration.
lever driver {
    m6_w1.15 {oa_driver {w 1.15}}
    m6_w1.3  {oa_driver {w 1.3}}
    m6_w1.5  {oa_driver {w 1.5}}
}
lever pair {
    pair_24 {oa_pair {fingers 24}}
    pair_20 {oa_pair {fingers 20}}
}
