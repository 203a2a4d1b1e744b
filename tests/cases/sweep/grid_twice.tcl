# One lever that names a setting twice
lever load {
    load_w1.5  {oa_load {w 1.5}}
    load_w1.5  {oa_load {w 2.0}}
}
