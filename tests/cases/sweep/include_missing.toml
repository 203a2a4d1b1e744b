include = "tests/cases/sweep/none.toml"

[[corner]]
name = "tt"
process = "tt"
