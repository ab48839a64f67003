* Cell whose output is 40 nA plus the current into VIN, where 10 uV across Rin is 1% of rest
* x falls by 400 uV at 0.6 ms and again at 1.5 ms, and a start that has let go of VIN ends 40% above rest
.subckt rectifier VDD VSS VIN IBIAS IOUT
Rin VIN x 25k
Vhold x VSS PWL(0 0.3 0.6m 0.3 0.605m 0.2996 1.5m 0.2996 1.505m 0.2992)
Rbias VDD IBIAS 1meg
Bout IOUT VSS I = 40n + i(Vhold)
.ends
