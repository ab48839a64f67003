rectifier equilibria with the loop broken at X
.include ../../cells/rectifier/rectifier.params.spice
.param iout_v=0 iout_top=0

* X is on every DC loop of the cell (the positive half through G1 and M1, the negative half
* through G2, M2 and M3/M4), and the bias has no loop, so with X held by Vbreak every other node
* has one solution. The cell is at rest wherever it draws no current from Vbreak. The sweep runs
* in 20 mV steps, because each point takes about 50 Newton iterations under the HSPICE
* compatibility mode.
.option rshunt=1e15 klu

* SUPPLIES AND BIAS
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias IBIAS 0 {ibias}
Vout IOUT 0 {iout_v > 0 ? iout_v : (iout_top > 0 ? vdd - iout_top : vdd/2)}

* INPUT
* VIN is AC-coupled, so it carries no DC
Cin VIN 0 1p

Xdut VDD VSS VIN IBIAS IOUT rectifier
Vbreak xdut.x 0 0

.control
dc vbreak -0.3 1.5 20m
let icell = -i(vbreak)
let iout = -i(vout)
set wr_singlescale
set wr_vecnames
wrdata sweep_x.txt icell iout
.endc
.end
