include = "tests/cases/datasheet_limits.toml"

[[bench]]
name = "ac"
command = "python3 -m benches.ac"
cell = ["gm_unit", "gyrator"]

[[bench]]
name = "trim"
deck = "benches/trim.sp"

[[bench]]
name = "startup"
command = "python3 -m benches.startup"
cell = ["bias", "gyrator"]

[[spec]]
name = "trim_drift"
figure = "ac.drift_pct"
min = -3
max = 3
unit = "%"
about = "peak drift with the code held"
