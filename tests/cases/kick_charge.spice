* Cell whose output is 40 nA times 1 + v(q), where q gathers the charge that flows into x on
* 100 pF, so that the kick's 1 uA for 20 us reads 20%
.subckt rectifier VDD VSS VIN IBIAS IOUT
Rin VIN x 25k
Vhold x VSS 0.3
Rbias VDD IBIAS 1meg
Fq VSS q Vhold 1
Cq q VSS 100p
Rq q VSS 1t
Bout IOUT VSS I = 40n * (1 + v(q))
.ends
