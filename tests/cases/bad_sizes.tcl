# A size table whose pair_n_small has fingers narrower than a contact.
dict set honwick::sizes pair_n_small {pair {type n w 0.2 l 0.5 fingers 2 rows 1}}
