* Full-wave rectifier whose output follows the input current through a second-order low-pass
* of 200 kHz and damping 0.4037, which overshoots a step by 25%
.subckt rectifier VDD VSS VIN IBIAS IOUT
Rin VIN x 25k
Vhold x VSS 0.3
Rbias VDD IBIAS 1meg

* INPUT CURRENT AS A VOLTAGE, 1 V PER UA
Bsize size VSS V = 1e6 * abs(i(Vhold))

* LOW-PASS
Lfilter size middle 633.3u
Rfilter middle late 642.5
Cfilter late VSS 1n

Bout IOUT VSS I = 50n + 1e-6 * v(late)
.ends
