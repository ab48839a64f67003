rectifier step response
.include ../../cells/rectifier/rectifier.params.spice
.param iout_v=0 iout_top=0
.param idc=20n rnom=25k rest=0.14 rdrive=1t
.param dv={0.1*idc*rnom}

* Direct Newton iteration often needs more than the default 100 steps on this cell. The dynamic
* gmin stepping that follows a failure can overflow the kit's resistor body model.
.option itl1=500

* SUPPLIES AND BIAS
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias IBIAS 0 {ibias}
Vout IOUT 0 {iout_v > 0 ? iout_v : (iout_top > 0 ? vdd - iout_top : vdd/2)}

* INPUT
* The operating point is found at zero input and the DC input is ramped in during the run. An
* operating point solved with the DC input applied can land far outside the supplies on this cell.
Vbase BASE 0 PWL(0 {rest} 100u {rest + idc*rnom})
Vstep DRIVE BASE PWL(0 0 500u 0 500.1u {dv} 800u {dv} 800.1u 0 1100u 0 1100.1u {-dv} 1400u {-dv} 1400.1u 0)
Rdrive DRIVE VIN {rdrive}

Xdut VDD VSS VIN IBIAS IOUT rectifier

.control
* Vectors kept across runs must be made in the constant plot, before the first analysis
let first = 0

* REST LEVEL OF X
op
let level = v(xdut.x)
if level le 0 or level ge v(vdd)
  echo "Error: X rests at $&level V, outside the supplies"
end
alterparam rest = $&level
alterparam rdrive = 1

* STEPS AROUND EACH OPERATING POINT
foreach current 20n -20n 200n -200n 2u -2u
  alterparam idc = $current
  reset
  tran 0.1u 1.71m 0 1u
  let iout = -i(vout)
  foreach edge 500u 800u 1100u 1400u
    let start = $edge
    let hold = start - 20u
    let settle = start + 250u
    let stop = start + 300u
    meas tran before avg iout from=$&hold to=$&start
    meas tran after avg iout from=$&settle to=$&stop
    meas tran high max iout from=$&start to=$&stop
    meas tran low min iout from=$&start to=$&stop
    let size = after - before
    let expected = 0.1 * abs($current)

    * Fail the run when the output had not settled before the first step, because that step would
    * then read large. The output after the second step is back at the same input.
    if start eq 500u
      let const.first = before
    end
    if start eq 800u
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
