rectifier step response
.include ../../cells/rectifier/rectifier.params.spice
.param iout_v=0 iout_top=0
.param idc=20n rnom=25k rest=0.14 rdrive=1t span=300u
.param dv={0.1*idc*rnom}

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
* The operating point is found at zero input and the DC input is ramped in over a third of a span.
* An operating point solved with the DC input applied can land far outside the supplies on this cell.
* Each level is then held for one span, +10% and back, then -10% and back, from 5/3 spans on.
Vbase BASE 0 PWL(0 {rest} {span/3} {rest + idc*rnom})
Vstep DRIVE BASE PWL(0 0 {5*span/3} 0 {5*span/3 + 0.1n} {dv} {8*span/3} {dv} {8*span/3 + 0.1n} 0
+ {11*span/3} 0 {11*span/3 + 0.1n} {-dv} {14*span/3} {-dv} {14*span/3 + 0.1n} 0)
Rdrive DRIVE VIN {rdrive}

Xdut VDD VSS VIN IBIAS IOUT rectifier
.include nodeset.spice

.control
* Vectors used across analyses are made in the constant plot, because a vector of another plot
* is not found once a new analysis has run
let first = 0
let gmin = 0

* REST LEVEL OF X
* A false operating point is retried once with gmin stepping, which the steps then keep
op
let level = v(xdut.x)
let idle = -i(vout)
if level le 0 or level ge v(vdd) or idle lt 1n or idle gt 1u
  echo "Retried: X rested at $&level V and the output at $&idle A"
  let const.gmin = 1
  option gminsteps=1
  op
  let level = v(xdut.x)
  let idle = -i(vout)
  if level le 0 or level ge v(vdd) or idle lt 1n or idle gt 1u
    echo "Error: X rests at $&level V and the output at $&idle A"
  end
end
alterparam rest = $&level
alterparam rdrive = 1

* STEPS AROUND EACH OPERATING POINT
* The loop is faster at higher currents, so the span and the time step shrink with the current
foreach current 20n -20n 200n -200n 2u -2u
  setplot const
  let span = 300u * sqrt(20n / abs($current))
  let tmax = span / 300
  let tstop = 17 * span / 3 + tmax
  alterparam idc = $current
  alterparam span = $&span
  reset
  if const.gmin eq 1
    option gminsteps=1
  end
  tran $&tmax $&tstop 0 $&tmax
  let iout = -i(vout)
  * The windows stop short of the next edge, so that its first point is not taken as a peak
  foreach edge 5 8 11 14
    let start = $edge * span / 3
    let hold = start - span / 15
    let settle = start + 0.8 * span
    let stop = start + 0.98 * span
    meas tran before avg iout from=$&hold to=$&start
    meas tran after avg iout from=$&settle to=$&stop
    meas tran high max iout from=$&start to=$&stop
    meas tran low min iout from=$&start to=$&stop
    let size = after - before
    let expected = 0.1 * abs($current)

    * Fail the run when the output had not settled before the first step, because that step would
    * then read large. The output after the second step is back at the same input.
    if $edge eq 5
      let const.first = before
    end
    if $edge eq 8
      if abs(after - const.first) gt 0.1 * expected
        echo "Error: the output at $current had not settled before the first step"
      end
    end

    * Fail the run when the output does not follow the step, because the overshoot means nothing then
    if abs(size) lt 0.5 * expected
      echo "Error: the output moved by $&size A on an input step of $&expected A"
    else
      if size gt 0
        let overshoot = 100 * (high - after) / size
      else
        let overshoot = 100 * (low - after) / size
      end
      echo "overshoot_pct = $&overshoot"
    end
  end
  destroy all
end
.endc
.end
