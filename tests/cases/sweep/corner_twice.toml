include = "tests/cases/sweep/included.toml"

[[corner]]
name = "ff"
process = "ff"
