* Ideal full-wave rectifier with the ports of the rectifier cell
.subckt rectifier VDD VSS VIN IBIAS IOUT
Rin VIN x 25k
Vhold x VSS 0.3
Rbias VDD IBIAS 1meg
Bout IOUT VSS I = 50n + abs(i(Vhold))
.ends
