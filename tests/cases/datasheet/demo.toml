kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.2
temp = 27

[[bench]]
name = "transfer"
deck = "benches/transfer.sp"

[[bench]]
name = "halves"
deck = "benches/halves.sp"

[[spec]]
name = "rectified_error"
figure = "transfer.error_pct"
min = -10
max = 10
unit = "%"
about = "mean rectified current against 2|I_in|/pi"
at = {temp = 27, vdd = 1.2}

[[spec]]
name = "asymmetry_mc"
figure = "halves.asymmetry_pct"
min = -10
max = 10
unit = "%"
samples = 3
statistic = "3sigma"
at = {temp = 27, vdd = 1.2}
