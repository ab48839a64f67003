* Cell that runs 3% below rest once VIN has been let go
* The output is 40 nA until VIN is let go. 4 nA into VIN then charges Cin, and the current in Rin
* passes 40 pA about 70 us after a release onto 270 nF, which it never does while VIN is held.
.subckt rectifier VDD VSS VIN IBIAS IOUT
Rin VIN x 25k
Vhold x VSS 0.3
Rbias VDD IBIAS 1meg
Iprobe VDD VIN 4n
Bout IOUT VSS I = 40n * (1 + -0.03 * (1 + tanh((abs(i(Vhold)) - 40p) / 5p)) / 2)
.ends
