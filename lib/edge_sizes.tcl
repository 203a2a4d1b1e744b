# Cells at the edges of each primitive's parameter ranges, which `make edges`
# draws and checks for DRC and LVS beside the library's own sizes.

namespace eval honwick {
    variable sizes {
        edge_pair_n_min      {pair {type n w 0.3 l 0.13 fingers 2 rows 2 tap 0.3}}
        edge_pair_p_min      {pair {type p w 0.3 l 0.13 fingers 2 rows 2 tap 0.3}}
        edge_pair_n_short    {pair {type n w 0.3 l 0.13 fingers 32 rows 2}}
        edge_pair_p_short    {pair {type p w 0.3 l 0.13 fingers 32 rows 2}}
        edge_pair_n_max      {pair {type n w 20.0 l 10.0 fingers 2 rows 2 tap 2.0}}
        edge_pair_p_rows     {pair {type p w 0.5 l 0.3 fingers 32 rows 4}}
        edge_pair_n_odd      {pair {type n w 0.6 l 0.135 fingers 10 rows 2}}
        edge_pair_n_grid     {pair {type n w 1.005 l 0.505 fingers 4 rows 2}}
        edge_pair_p_grid     {pair {type p w 3.335 l 0.735 fingers 6 rows 2 tap 0.305}}
        edge_pair_n_wide     {pair {type n w 7.5 l 0.35 fingers 12 rows 4 tap 0.75}}
        edge_mirror_n_min    {mirror {type n w 0.3 l 0.13 ratio 1 pattern interdigitated tap 0.3}}
        edge_mirror_p_four   {mirror {type p w 0.3 l 0.13 ratio {1 2 3 4}}}
        edge_mirror_n_max    {mirror {type n w 20.0 l 10.0 ratio {2 1} tap 2.0}}
        edge_mirror_p_many   {mirror {type p w 2.0 l 1.0 ratio {16 1}}}
        edge_mirror_n_named  {mirror {type n w 1.005 l 0.505 ratio {1 1} group named}}
        edge_mirror_p_named  {mirror {type p w 0.5 l 0.13 ratio {2 1} group named pattern interdigitated}}
        edge_caparray_min    {caparray {unit 3.74 ratio 1}}
        edge_caparray_max    {caparray {unit 20.0 ratio {1 2}}}
        edge_caparray_four   {caparray {unit 4.505 ratio {8 1 2 3}}}
        edge_caparray_top    {caparray {unit 20.0 ratio {1 1 2 4} shared top}}
        edge_caparray_binary {caparray {unit 1.54 ratio {1 1 2 4 8 16 32 64 128} shared top}}
        edge_switch_n_min    {mos_switch {type n w 0.3 l 0.13 fingers 1 tap 0.3}}
        edge_switch_p_min    {mos_switch {type p w 0.3 l 0.13 fingers 1 tap 0.3}}
        edge_switch_tg_min   {mos_switch {type tg w 0.3 l 0.13 fingers 1 tap 0.3}}
        edge_switch_n_grid   {mos_switch {type n w 1.005 l 0.135 fingers 2 tap 0.305}}
        edge_switch_tg_max   {mos_switch {type tg w 20.0 l 10.0 fingers 16 tap 2.0}}
        edge_ring_psub_min   {ring_psub {inside_width 1.0 inside_height 1.0 tap 0.3}}
        edge_ring_psub_max   {ring_psub {inside_width 200.0 inside_height 200.0 tap 2.0}}
        edge_ring_nwell_min  {ring_nwell {inside_width 1.0 inside_height 1.0 tap 0.3}}
        edge_ring_nwell_grid {ring_nwell {inside_width 1.005 inside_height 200.0 tap 0.305}}
    }
}
