# Deliberate test layout: a dummy on an island of its own beside a one-gate row,
# which tests/layout.test expects islands.py to report as two rows.
honwick::new_cell split_island
honwick::paint_box ndiff 0 0 1000 1000
honwick::paint_box poly 400 -200 600 1200
honwick::paint_box ndiff 1300 0 2000 1000
honwick::paint_box poly 1550 -200 1750 1200
