* Ideal full-wave rectifier whose input node x is held through 25 kOhm, so it moves with the
* signal and half of the input voltage is lost across the hold
.subckt rectifier VDD VSS VIN IBIAS IOUT
Rin VIN x 25k
Rsoft x hold 25k
Vhold hold VSS 0.3
Rbias VDD IBIAS 1meg
Bout IOUT VSS I = 50n + abs(i(Vhold))
.ends
