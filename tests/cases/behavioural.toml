# Runs the rectifier benches on a behavioural cell: signoff sim tests/cases/behavioural.toml BENCH -D schematic=FILE
kind = "analog"
kit = "sky130"
name = "behavioural"

[vars]
schematic = "tests/cases/full_wave.spice"

[library]
cells = ["rectifier"]
layout = ""
schematic = "$schematic"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[spice]
options = "reltol=1e-4 abstol=1e-14"

# BENCHES
[[bench]]
name = "transfer"
deck = "benches/rectifier/transfer.sp"

[[bench]]
name = "transfer_low"
deck = "benches/rectifier/transfer_low.sp"

[[bench]]
name = "halves"
deck = "benches/rectifier/halves.sp"

[[bench]]
name = "quiescent"
deck = "benches/rectifier/quiescent.sp"

[[bench]]
name = "step"
deck = "benches/rectifier/step.sp"

[[bench]]
name = "startup"
deck = "benches/rectifier/startup.sp"

[[bench]]
name = "equilibria"
deck = "benches/rectifier/equilibria.sp"
post = "python3 -m raigm.equilibria"

[[bench]]
name = "resistor"
deck = "tests/cases/resistor.sp"

[[bench]]
name = "resistor_rtc"
command = "python3 -m raigm.rtc tests/cases/resistor.sp"
cell = "rectifier"

[[bench]]
name = "loop"
command = "python3 -m raigm.loop"
cell = "rectifier"
