# Test input: a size table that does not parse.
namespace eval honwick {
    variable sizes {
        cell_a {pair {type n}
