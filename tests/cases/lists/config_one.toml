# Test input: a configuration of one cell.
name = "lists"

[library]
cells = ["cell_a"]
