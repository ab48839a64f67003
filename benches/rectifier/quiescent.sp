rectifier quiescent supply current
.include ../../cells/rectifier/rectifier.params.spice
.param iout_v=0 iout_top=0

* Direct Newton iteration often needs more than the default 100 steps on this cell. The dynamic
* gmin stepping that follows a failure can overflow the kit's resistor body model.
.option itl1=500

* SUPPLIES AND BIAS
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias IBIAS 0 {ibias}
Vout IOUT 0 {iout_v > 0 ? iout_v : (iout_top > 0 ? vdd - iout_top : vdd/2)}

* INPUT
Cin VIN 0 10u

Xdut VDD VSS VIN IBIAS IOUT rectifier

.control
op
let level = v(xdut.x)
if level le 0 or level ge v(vdd)
  echo "Error: X rests at $&level V, outside the supplies"
end

* The reference drawn out of IBIAS comes from VDD through the bias diode, so it is already in i(vdd)
let supply = -1e6 * i(vdd)
echo "supply_ua = $&supply"
.endc
.end
