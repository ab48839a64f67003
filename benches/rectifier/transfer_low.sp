rectifier transfer at low levels
.include ../../cells/rectifier/rectifier.params.spice
.param iout_v=0 iout_top=0 amp=1m

* The operating point skips direct Newton iteration and goes straight to source stepping. Direct
* Newton overflowed the kit's resistor body model in some corners and samples, and dynamic gmin
* stepping overflows it the same way, so gmin stepping serves only to retry a false point.
* The shunt of 1e15 ohm from every node to ground (1.2 fA at 1.2 V) keeps a node between two
* resistor segments of the extracted netlist from running off to 1e15 V, where Newton took a
* false operating point in Monte Carlo samples.
* Gear integration is used because trapezoidal time steps collapsed at rest in some Monte Carlo
* samples, and a run then took over 30 minutes.
* The tones get a run each, unlike the transfer bench, because the output at rest moves by about
* 1% on the extracted netlist, and a 0.3 mV tone read 0.8 points apart with a different phase.
.option gminsteps=0 noopiter rshunt=1e15 method=gear klu

* SUPPLIES AND BIAS
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias IBIAS 0 {ibias}
Vout IOUT 0 {iout_v > 0 ? iout_v : (iout_top > 0 ? vdd - iout_top : vdd/2)}

* INPUT
* The tone starts at 0.5 ms, so the first 0.5 ms give the output at rest
Vtone TONE 0 SIN(0 {amp} 1k 0.5m)
Cin TONE VIN 10u

Xdut VDD VSS VIN IBIAS IOUT rectifier
.include nodeset.spice

.control
foreach level 0.3m 0.5m 1m
  alterparam amp = $level
  reset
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
  tran 0.01p 2.55m 0 2u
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
    tran 0.01p 2.55m 0 2u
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
    tran 0.01p 2.55m 0 2u
    let iout = -i(vout)
    let offset = abs(v(vin)[0] - v(xdut.x)[0])
    let start = v(xdut.x)[0]
    let idle = iout[0]
    if offset gt 1u or start le 0 or start ge v(vdd)[0] or idle lt 1n or idle gt 1u
      echo "Error: X starts at $&start V, the output at $&idle A and Cin is charged to $&offset V"
    end
  end

  let iin = -i(vtone)
  let drop = abs(v(vin) - v(xdut.x))
  let size = abs(iin)

  * REST AND MEAN OUTPUT
  meas tran restint integ iout from=0.1m to=0.45m
  meas tran outint integ iout from=1.5m to=2.5m
  let rest = restint / 0.35m
  let mean = outint / 1m

  * INPUT RESISTANCE AND AMPLITUDE
  meas tran dropint integ drop from=1.5m to=2.5m
  meas tran sizeint integ size from=1.5m to=2.5m
  meas tran top max v(vin) from=1.5m to=2.5m
  meas tran bottom min v(vin) from=1.5m to=2.5m
  let rin = dropint / sizeint
  let peak = (top - bottom) / 2

  * ERROR AGAINST 2 VPK / (PI RIN)
  let expected = 2 * peak / (3.14159265358979 * rin)
  let error = 100 * ((mean - rest) / expected - 1)
  echo "error_pct = $&error"
  destroy all
end
.endc
.end
