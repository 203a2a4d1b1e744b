* Test input: a deck whose first line is a comment in place of a title
vsup vdd 0 1.2
.end
