rectifier half-cycle asymmetry
.include ../../cells/rectifier/rectifier.params.spice
.param iout_v=0 iout_top=0 amp=10m coupling=62n

* The operating point skips direct Newton iteration and goes straight to source stepping. Direct
* Newton overflowed the kit's resistor body model in some corners and samples, and dynamic gmin
* stepping overflows it the same way, so gmin stepping serves only to retry a false point.
* The shunt of 1e15 ohm from every node to ground (1.2 fA at 1.2 V) keeps a node between two
* resistor segments of the extracted netlist from running off to 1e15 V, where Newton took a
* false operating point in Monte Carlo samples.
* Gear integration is used because trapezoidal time steps collapsed at rest in some Monte Carlo
* samples, and a run then took over 30 minutes.
.option gminsteps=0 noopiter rshunt=1e15 method=gear klu

* SUPPLIES AND BIAS
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias IBIAS 0 {ibias}
Vout IOUT 0 {iout_v > 0 ? iout_v : (iout_top > 0 ? vdd - iout_top : vdd/2)}

* INPUT
* VIN takes the tone through `coupling`, 62 nF by default, the least capacitance of the port's
* range, and the eighth full cycle is measured, when the charge on Cin has settled to the tone. The
* mean level of X moves once the tone runs, and a Cin that has not settled to it carries a DC
* input into the measured cycle, which moves charge from one half to the other. The tone starts
* at 0.25 ms at the phase where, for an R_in of 25 kOhm, the steady current peaks and the AC
* voltage on Cin is zero, so Cin starts near its steady charge. The control part fails the run
* if the input charges of the two halves of the measured cycle differ by more than 0.1%.
.param lead = {atan(1 / (6.283185307179586e3 * 25k * coupling))}
Btone SOURCE 0 V = time < 0.25m ? 0 : {amp} * sin(6.283185307179586e3 * (time - 0.25m) + 1.5707963267948966 - lead)
Vtone SOURCE TONE 0
Cin TONE VIN {coupling}

Xdut VDD VSS VIN IBIAS IOUT rectifier
.include nodeset.spice

.control
* A wrong operating point is retried with gmin stepping, because source stepping took false
* ones in 7 of 720 Monte Carlo runs on the extracted netlist, with the joints of RS2 and RS5
* near 1e12 V. The transient pauses after its operating point and its first time step (stop
* after 2), where that point is checked. A right point resumes the same transient. A wrong one is
* dropped, and the transient starts again from a fresh circuit with gmin stepping, because one
* that followed another analysis took another path to its operating point, and the 2 mV tone then
* read 0.3 points apart at tt, 27 C, 1.2 V. Op is no guide, because it took the right point where
* the transient did not. The print step of 0.01 ps makes the first time step 0.1 fs, because a
* transient from a false point can stop at its first step, as one halves run did with the 30 ns
* first step of a 3 us print step. A pause after the operating point alone (stop after 1) solves
* the point again on resuming: the 2 mV tone then read 0.35 points and the 0.3 mV tone 2.2 points
* apart at tt, 27 C, 1.2 V.
stop after 2
tran 0.01p 8.25m 0 3u
let points = length(time)
if points ne 2
  echo "Error: the transient paused after $&points points, not after its first time step"
end
let start = v(xdut.x)[0]
let idle = -i(vout)[0]
delete all
if start le 0 or start ge v(vdd)[0] or idle lt 1n or idle gt 1u
  echo "Retried: X rested at $&start V and the output at $&idle A"
  reset
  option gminsteps=1
  tran 0.01p 8.25m 0 3u
else
  resume
end
let iout = -i(vout)

* Check the point again at the start of the transient. One from the transient fallback leaves
* Cin charged, so the tone would ride on a DC input, and a false one can put X outside the
* supplies or the output far from I_rest. A right one leaves under 1e-14 V across R_in, and 1 uV
* carries 40 pA.
let offset = abs(v(vin)[0] - v(xdut.x)[0])
let start = v(xdut.x)[0]
let idle = iout[0]
if offset gt 1u or start le 0 or start ge v(vdd)[0] or idle lt 1n or idle gt 1u
  echo "Retried: X started at $&start V and the output at $&idle A"
  reset
  option gminsteps=1
  tran 0.01p 8.25m 0 3u
  let iout = -i(vout)
  let offset = abs(v(vin)[0] - v(xdut.x)[0])
  let start = v(xdut.x)[0]
  let idle = iout[0]
  if offset gt 1u or start le 0 or start ge v(vdd)[0] or idle lt 1n or idle gt 1u
    echo "Error: X starts at $&start V, the output at $&idle A and Cin is charged to $&offset V"
  end
end

let iin = i(vtone)
meas tran restint integ iout from=0.05m to=0.2m
let rest = restint / 0.15m

* CHARGE IN EACH HALF OF THE INPUT CURRENT
let excess = iout - rest
let positive = excess * (iin gt 0)
let negative = excess * (iin lt 0)
meas tran qpos integ positive from=7.25m to=8.25m
meas tran qneg integ negative from=7.25m to=8.25m

* INPUT CHARGE IN EACH HALF: the measured cycle must carry no DC input
let inpos = iin * (iin gt 0)
let inneg = -iin * (iin lt 0)
meas tran qinpos integ inpos from=7.25m to=8.25m
meas tran qinneg integ inneg from=7.25m to=8.25m
let imbalance = 100 * (qinpos - qinneg) / ((qinpos + qinneg) / 2)
echo "input_imbalance_pct = $&imbalance"
if abs(imbalance) gt 0.1
  echo "Error: the input charges of the two halves differ by $&imbalance%, more than 0.1%, so a DC input rides on the measured cycle"
else
  let asymmetry = 100 * (qpos - qneg) / ((qpos + qneg) / 2)
  echo "asymmetry_pct = $&asymmetry"
end
.endc
.end
