* Cell whose x sits 1 mV above its rest level of 0.3 V until 0.6 ms. A hold at the rest level lets
* the early starts go with VIN at 0.3 V, and a copy of x would have let them go at 0.301 V
.subckt rectifier VDD VSS VIN IBIAS IOUT
Rin VIN x 25k
Vhold x VSS PWL(0 0.301 0.6m 0.301 0.605m 0.3)
Rbias VDD IBIAS 1meg
Bout IOUT VSS I = 40n + i(Vhold)
.ends
