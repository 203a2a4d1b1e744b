Test input: a sweep deck whose devices have two finger widths and no foreach
xn1 d g 0 b sg13_lv_nmos w=2u l=0.5u
xn2 d g 0 b sg13_lv_nmos w=1u l=1u
