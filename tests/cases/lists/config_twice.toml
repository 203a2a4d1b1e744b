# Test input: a configuration that lists a cell twice.
name = "lists"

[library]
cells = ["cell_a", "cell_b", "cell_a"]
