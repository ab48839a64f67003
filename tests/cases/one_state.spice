* Cell whose node x rests at 0.2013 V, where the current it draws rises through zero
.subckt rectifier VDD VSS VIN IBIAS IOUT
Rin VIN x 25k
Cx x VSS 1p
Bx x VSS I = 200n * tanh((v(x) - 0.2013) / 0.05)
Rbias VDD IBIAS 1meg
Bout IOUT VSS I = 50n
.ends
