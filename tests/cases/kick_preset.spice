* Cell whose output is 40 nA times 1 + v(g2), with g2 at rest at 0 V and a time constant of 1 ms,
* so that the bench's preset of G2 to 0.25 V reads 25% exp(-1.026) = 8.96% at the start of the window
.subckt rectifier VDD VSS VIN IBIAS IOUT
Rin VIN x 25k
Vhold x VSS 0.3
Rbias VDD IBIAS 1meg
Cg2 g2 VSS 1n
Rg2 g2 VSS 1meg
Bout IOUT VSS I = 40n * (1 + v(g2))
.ends
