# Test configuration with a line that is not TOML
include = "tests/cases/crossings/limits.toml"

[[corner]]
name = "cold"
process: "ss"
