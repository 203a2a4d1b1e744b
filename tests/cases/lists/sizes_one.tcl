# Test input: a size table of one cell.
namespace eval honwick {
    variable sizes {
        cell_a {pair {type n}}
    }
}
