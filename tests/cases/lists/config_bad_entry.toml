# Test input: a configuration with an unquoted cell.
name = "lists"

[library]
cells = ["cell_a", cell_b]
