# Test input: a configuration of two cells.
name = "lists"

[library]
cells = [
    "cell_a",  # the first
    "cell_b",
]
layout = "build/mag/{cell}.mag"
