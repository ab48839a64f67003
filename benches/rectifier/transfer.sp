rectifier transfer
.include ../../cells/rectifier/rectifier.params.spice
.param iout_v=0 iout_top=0 coupling=10u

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
* Seven tones of 2 to 100 mV follow each other in one run, from 0.5 ms on, 1.5 ms each, and the
* second millisecond of each is measured. Cin is 10 uF, which takes nothing from the tone, unless
* coupling sets another value (the least capacitance of the port's range for
* rectified_error_coupling). At a zero crossing of the source, Cin holds a charge proportional to
* the amplitude of the tone, opposite in sign at the start and the end of a half cycle, and a
* charge away from that level decays by carry = exp(-0.5 ms / (R_in Cin)) over a half cycle. The
* first half cycle of each tone therefore runs at (new + carry old) / (1 + carry), which lands Cin
* on the charge of the new tone. With 10 uF that is the mean of the two amplitudes within 0.05% of
* the step. R_in is taken as 25 kOhm here: at the 62 nF of the coupling row, an ideal cell with an
* R_in of 18.27 or 33.4 kOhm reads within 0.15 points of a steady tone. The mean level of X still
* moves with the tone, which leaves a DC input of about 1% of the tone on the measured cycle
* through 10 uF. That moves the halves apart but the mean rectified current only in the second
* order, a few thousandths of a percent.
.param carry = {exp(-0.5m / (25k * coupling))}
Venv ENV 0 PWL(0m 0 0.5m 0 0.5001m {2m/(1+carry)} 1m {2m/(1+carry)} 1.0001m 2m 2m 2m
+ 2.0001m {(3m+carry*2m)/(1+carry)} 2.5m {(3m+carry*2m)/(1+carry)} 2.5001m 3m 3.5m 3m
+ 3.5001m {(5m+carry*3m)/(1+carry)} 4m {(5m+carry*3m)/(1+carry)} 4.0001m 5m 5m 5m
+ 5.0001m {(10m+carry*5m)/(1+carry)} 5.5m {(10m+carry*5m)/(1+carry)} 5.5001m 10m 6.5m 10m
+ 6.5001m {(20m+carry*10m)/(1+carry)} 7m {(20m+carry*10m)/(1+carry)} 7.0001m 20m 8m 20m
+ 8.0001m {(50m+carry*20m)/(1+carry)} 8.5m {(50m+carry*20m)/(1+carry)} 8.5001m 50m 9.5m 50m
+ 9.5001m {(100m+carry*50m)/(1+carry)} 10m {(100m+carry*50m)/(1+carry)} 10.0001m 100m 11m 100m)
Btone SOURCE 0 V = v(env) * sin(6.283185307179586e3 * (time - 0.5m))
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
tran 0.01p 11.0m 0 3u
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
  tran 0.01p 11.0m 0 3u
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
  tran 0.01p 11.0m 0 3u
  let iout = -i(vout)
  let offset = abs(v(vin)[0] - v(xdut.x)[0])
  let start = v(xdut.x)[0]
  let idle = iout[0]
  if offset gt 1u or start le 0 or start ge v(vdd)[0] or idle lt 1n or idle gt 1u
    echo "Error: X starts at $&start V, the output at $&idle A and Cin is charged to $&offset V"
  end
end

let iin = i(vtone)
let drop = abs(v(vin) - v(xdut.x))
let size = abs(iin)

* REST OUTPUT
meas tran restint integ iout from=0.1m to=0.45m
let rest = restint / 0.35m

* MEASURED CYCLE OF EACH TONE
let begin = 1m
repeat 7
  let finish = begin + 1m
  meas tran outint integ iout from=$&begin to=$&finish
  meas tran dropint integ drop from=$&begin to=$&finish
  meas tran sizeint integ size from=$&begin to=$&finish
  meas tran top max v(vin) from=$&begin to=$&finish
  meas tran bottom min v(vin) from=$&begin to=$&finish
  meas tran crest max v(source) from=$&begin to=$&finish
  meas tran trough min v(source) from=$&begin to=$&finish
  let mean = outint / 1m
  let rin = dropint / sizeint
  let peak = (top - bottom) / 2
  let amplitude = (crest - trough) / 2

  * ERROR AGAINST 2 VPK / (PI RIN), with Vpk the amplitude at VIN and, for source_error_pct, that
  * of the source before Cin, so that a coupling capacitor that takes part of the tone counts
  let expected = 2 * peak / (3.14159265358979 * rin)
  let error = 100 * ((mean - rest) / expected - 1)
  echo "error_pct = $&error"
  let expected = 2 * amplitude / (3.14159265358979 * rin)
  let error = 100 * ((mean - rest) / expected - 1)
  echo "source_error_pct = $&error"
  let begin = begin + 1.5m
end
.endc
.end
