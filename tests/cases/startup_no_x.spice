* Ideal full-wave rectifier whose inner node is not called x
.subckt rectifier VDD VSS VIN IBIAS IOUT
Rin VIN inner 25k
Vhold inner VSS 0.3
Rbias VDD IBIAS 1meg
Bout IOUT VSS I = 50n + abs(i(Vhold))
.ends
