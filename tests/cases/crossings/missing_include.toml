# Test configuration whose include is absent
include = "tests/cases/crossings/absent.toml"

[[corner]]
name = "cold"
process = "ss"
