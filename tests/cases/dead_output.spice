* Rectifier whose output ignores the input
.subckt rectifier VDD VSS VIN IBIAS IOUT
Rin VIN x 25k
Vhold x VSS 0.3
Rbias VDD IBIAS 1meg
Iout IOUT VSS 50n
.ends
