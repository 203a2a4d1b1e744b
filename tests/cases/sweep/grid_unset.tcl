# A parameter that the base does not set
lever load {
    load_m2  {oa_load {m 2}}
}
