* Ideal full-wave rectifier whose output ripples at 2 kHz by 0.3% of 40 nA peak to peak, with or without an input
.subckt rectifier VDD VSS VIN IBIAS IOUT
Rin VIN x 25k
Vhold x VSS 0.3
Rbias VDD IBIAS 1meg
Bout IOUT VSS I = 40n * (1 + 0.0015 * sin(2 * pi * 2k * time)) + abs(i(Vhold))
.ends
