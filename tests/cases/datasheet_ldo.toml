include = "tests/cases/datasheet_limits.toml"

[[bench]]
name = "regulation"
deck = "benches/regulation.sp"

[[bench]]
name = "load_step"
deck = "benches/load_step.sp"

[[bench]]
name = "stability"
command = "python3 scripts/stability.py"

[[bench]]
name = "logic"
command = "python3 scripts/logic_bench.py"
no_corners = "RTL simulation in Icarus has no analog corner"

[[spec]]
name = "calibrated_code"
figure = "regulation.code"
min = 1
max = 62
