* Cell whose output is 40 nA plus the current into x, with 8.715 nA into VIN. While VIN is held the
* hold takes it; once VIN is let go onto Cin the current in Rin rises as 1 - exp(-t / (Rin Cin)),
* which is 3.000% of rest 1 ms after the release with 270 nF (6.75 ms) and 0.087% with 10 uF
.subckt rectifier VDD VSS VIN IBIAS IOUT
Rin VIN x 25k
Vhold x VSS 0.3
Rbias VDD IBIAS 1meg
Ileak VDD VIN 8.715n
Bout IOUT VSS I = 40n + i(Vhold)
.ends
