* Half-wave rectifier that passes the current flowing out of x
.subckt rectifier VDD VSS VIN IBIAS IOUT
Rin VIN x 25k
Vhold x VSS 0.3
Rbias VDD IBIAS 1meg
Bout IOUT VSS I = 50n + max(-i(Vhold), 0)
.ends
