* Ideal full-wave rectifier whose x sits at 0 V until VDD passes 0.6 V. A coupling capacitor
* charged to 0.3 V loses 12 uA x 20.5 us, 0.91 mV on 270 nF, before the supply comes up
.subckt rectifier VDD VSS VIN IBIAS IOUT
Rin VIN x 25k
Vhold x level 0
Blevel level VSS V = 0.15 * (1 + tanh((v(VDD) - 0.6) / 0.01))
Rbias VDD IBIAS 1meg
Bout IOUT VSS I = 50n + abs(i(Vhold))
.ends
