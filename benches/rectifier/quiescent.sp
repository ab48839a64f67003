rectifier quiescent supply current
.include ../../cells/rectifier/rectifier.params.spice
.param iout_v=0 iout_top=0

* The operating point skips direct Newton iteration and goes straight to source stepping. Direct
* Newton overflowed the kit's resistor body model in some corners and samples, which prints an
* error even where source stepping then succeeds, dynamic gmin stepping overflows it the same way,
* so it serves only to retry a false point, and a longer Newton run found a false operating point
* with GP3 above VDD in one sample.
.option gminsteps=0 noopiter rshunt=1e15 klu

* SUPPLIES AND BIAS
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias IBIAS 0 {ibias}
Vout IOUT 0 {iout_v > 0 ? iout_v : (iout_top > 0 ? vdd - iout_top : vdd/2)}

* INPUT
Cin VIN 0 10u

Xdut VDD VSS VIN IBIAS IOUT rectifier
.include nodeset.spice

.control
op

* A false operating point can put X outside the supplies or the output far from I_rest. It is
* retried once with gmin stepping (the testbench notes, Guards).
let level = v(xdut.x)
let idle = -i(vout)
if level le 0 or level ge v(vdd) or idle lt 1n or idle gt 1u
  echo "Retried: X rested at $&level V and the output at $&idle A"
  option gminsteps=1
  op
  let level = v(xdut.x)
  let idle = -i(vout)
  if level le 0 or level ge v(vdd) or idle lt 1n or idle gt 1u
    echo "Error: X rests at $&level V and the output at $&idle A"
  end
end

* The reference drawn out of IBIAS comes from VDD through the bias diode, so it is already in i(vdd)
let supply = -1e6 * i(vdd)
echo "supply_ua = $&supply"
.endc
.end
