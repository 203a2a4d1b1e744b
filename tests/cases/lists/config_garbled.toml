# Test input: a configuration whose cells list is not closed.
name = "lists"

[library]
cells = ["cell_a", "cell_b",
