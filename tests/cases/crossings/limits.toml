# Test limits: two corners and rows of both senses
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "s11"
figure = "sp.s11_db"
max = -10   # a comment after the value
unit = "dB"
about = "Match # not a comment inside quotes"

[[spec]]
name = "s11_mismatch"
figure = "sp.s11_db"
max = -10
samples = 10

[[spec]]
name = "s21"
figure = "sp.s21_db"
min = 11
unit = "dB"

[[spec]]
name = "s21_typical"
figure = "sp.s21_db"
min = 14
corners = ["tt"]
stretch = true

[[spec]]
name = "settling"
figure = "startup.settle_pct"
max = 2

[[spec]]
name = "power"
figure = "startup.power_mw"
max = 12
corners = [
    "tt",
]
reason = "bound at the typical corner only"

[[spec]]
name = "model_error"
figure = "model.s21_err_db"
max = 0.5
