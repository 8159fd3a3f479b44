# Test crossings in reverse order
include = "tests/cases/crossings/limits.toml"

[[bench]]
name = "startup"
deck = "benches/startup.spice"
as_printed = ["startup_gate_mv"]

[[spec]]
name = "startup_off"
figure = "startup.startup_gate_mv"
max = 100

[[corner]]
name = "hot"
process = "ff"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "mid"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "cold"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"
