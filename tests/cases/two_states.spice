* Cell whose node x can rest at 0.1103 V or 0.8996 V, with an unstable point at 0.5047 V between
.subckt rectifier VDD VSS VIN IBIAS IOUT
Rin VIN x 25k
Cx x VSS 1p
Bx x VSS I = 1u * (v(x) - 0.1103) * (v(x) - 0.5047) * (v(x) - 0.8996)
Rbias VDD IBIAS 1meg
Bout IOUT VSS I = 50n
.ends
