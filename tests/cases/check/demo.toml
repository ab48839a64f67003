include = "tests/cases/check/demo.limits.toml"

[[corner]]
name = "ss-reslow"
process = "ss"
vdd = 1.2
temp = 27
res = "low"
cap = "low"

[[bench]]
name = "halves"
deck = "benches/halves.sp"

[[bench]]
name = "loop"
command = "python3 loop.py"
cell = "demo"

[[bench]]
name = "headroom"
deck = "benches/headroom.sp"

[[spec]]
name = "loop_phase_margin"
figure = "loop.phase_margin_deg"
min = 50
unit = "deg"
