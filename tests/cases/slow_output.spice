* Full-wave rectifier whose output follows the input current through a first-order lag of 150 us
.subckt rectifier VDD VSS VIN IBIAS IOUT
Rin VIN x 25k
Vhold x VSS 0.3
Rbias VDD IBIAS 1meg

* INPUT CURRENT AS A VOLTAGE, 1 V PER UA
Bsize size VSS V = 1e6 * abs(i(Vhold))

* LAG
Rlag size late 1k
Clag late VSS 150n

Bout IOUT VSS I = 50n + 1e-6 * v(late)
.ends
