lever load {
    load_w1.5  {oa_load {w 1.5}}
