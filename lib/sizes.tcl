# The three sizes of each primitive, by cell name: the primitive and its parameters.

namespace eval honwick {
    variable sizes {
        pair_n_small   {pair {type n w 1.0 l 0.5 fingers 2 rows 2}}
        pair_n_medium  {pair {type n w 2.0 l 1.0 fingers 4 rows 2}}
        pair_n_large   {pair {type n w 4.0 l 2.0 fingers 8 rows 2}}
        pair_p_small   {pair {type p w 1.0 l 0.5 fingers 2 rows 2}}
        pair_p_medium  {pair {type p w 2.0 l 1.0 fingers 4 rows 2}}
        pair_p_large   {pair {type p w 4.0 l 2.0 fingers 8 rows 2}}
        mirror_n_small    {mirror {type n w 1.0 l 1.0 ratio {1 1}}}
        mirror_n_medium   {mirror {type n w 2.0 l 1.0 ratio {1 2}}}
        mirror_n_large    {mirror {type n w 2.0 l 2.0 ratio {1 4 2}}}
        mirror_p_small    {mirror {type p w 1.0 l 1.0 ratio {1 1}}}
        mirror_p_medium   {mirror {type p w 2.0 l 1.0 ratio {1 2}}}
        mirror_p_large    {mirror {type p w 2.0 l 2.0 ratio {1 4 2}}}
        caparray_small    {caparray {unit 6.0 ratio {1 1}}}
        caparray_medium   {caparray {unit 6.0 ratio {1 2} shared top}}
        caparray_large    {caparray {unit 6.0 ratio {1 1 2 4} shared top}}
        ring_psub_small   {ring_psub {inside_width 5.0 inside_height 5.0}}
        ring_psub_medium  {ring_psub {inside_width 10.0 inside_height 20.0}}
        ring_psub_large   {ring_psub {inside_width 40.0 inside_height 40.0}}
        ring_nwell_small  {ring_nwell {inside_width 5.0 inside_height 5.0}}
        ring_nwell_medium {ring_nwell {inside_width 10.0 inside_height 20.0}}
        ring_nwell_large  {ring_nwell {inside_width 40.0 inside_height 40.0}}
        switch_n_small    {mos_switch {type n w 0.4 l 0.13 fingers 1}}
        switch_n_medium   {mos_switch {type n w 1.0 l 0.13 fingers 1}}
        switch_n_large    {mos_switch {type n w 1.0 l 0.13 fingers 3}}
        switch_p_small    {mos_switch {type p w 0.4 l 0.13 fingers 1}}
        switch_p_medium   {mos_switch {type p w 1.0 l 0.13 fingers 1}}
        switch_p_large    {mos_switch {type p w 1.0 l 0.13 fingers 3}}
        switch_tg_small   {mos_switch {type tg w 0.4 l 0.13 fingers 1}}
        switch_tg_medium  {mos_switch {type tg w 1.0 l 0.13 fingers 1}}
        switch_tg_large   {mos_switch {type tg w 1.0 l 0.13 fingers 3}}
    }
}
