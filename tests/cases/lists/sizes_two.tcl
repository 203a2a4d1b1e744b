# Test input: a size table of two cells.
namespace eval honwick {
    variable sizes {
        cell_a {pair {type n}}
        cell_b {pair {type p}}
    }
}
