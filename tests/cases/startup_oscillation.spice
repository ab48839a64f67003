* Cell whose output is 40 nA plus the current into VIN, with x swinging by 100 uV at 4 kHz from 0.6 to 1.1 ms
* and from 1.6 ms on, which moves the output of a start that has let go of VIN by +-10% of rest
.subckt rectifier VDD VSS VIN IBIAS IOUT
Rin VIN x 25k
Vhold x swing 0
Bswing swing VSS V = 0.3 + 100u * sin(2 * pi * 4k * (time - 0.6m)) * (u(time - 0.6m) - u(time - 1.1m) + u(time - 1.6m))
Rbias VDD IBIAS 1meg
Bout IOUT VSS I = 40n + i(Vhold)
.ends
