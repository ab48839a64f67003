* Cell whose output is 40 nA plus the current into VIN, where 10 uV across Rin is 1% of rest
* After the release the output runs 2% above rest and then 5% below it, from 0.6 and 0.95 ms or from 1.5 and 1.95 ms
.subckt rectifier VDD VSS VIN IBIAS IOUT
Rin VIN x 25k
Vhold x VSS PWL(0 0.3 0.6m 0.3 0.605m 0.29998 0.95m 0.29998 0.955m 0.30005 1.5m 0.30005 1.505m 0.30003 1.95m 0.30003 1.955m 0.3001)
Rbias VDD IBIAS 1meg
Bout IOUT VSS I = 40n + i(Vhold)
.ends
