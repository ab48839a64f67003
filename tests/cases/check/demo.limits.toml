kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "asymmetry"
figure = "halves.asymmetry_pct"
min = -5
max = 5
unit = "%"
at = {temp = [-40, 27], vdd = 1.2}

[[spec]]
name = "asymmetry_mc"
figure = "halves.asymmetry_pct"
min = -10
max = 10
unit = "%"
samples = 3
statistic = "3sigma"
at = {temp = 27, vdd = 1.2}
