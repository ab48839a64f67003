rectifier start-up from a cold supply
.include ../../cells/rectifier/rectifier.params.spice
.param iout_v=0 iout_top=0
.param ramp=1u bias_on=0 bias_ramp=1u release=1m coupling=1p small=0 kick=0
.param awake=0 kick_at=1 kicked=0 kick_ua=1 preset=1 empty=0 level=0 held=1 pinned=0 rest_x=0 charge=0

* No starting guess is given. Every transient starts with all nodes at 0 V (uic). Steps are at
* most 3 us, because with 5 us three Monte Carlo samples at tt, -40 C, 1.2 V ran off into a false
* state of the kit's resistor model, with the inner nodes of RS5 near -48 V. The junction gmin is
* 1e-15 S, because at 1e-12 S the time step collapsed at ss, -40 C, 1.2 V during the 1 ms ramp.
.option rshunt=1e15 method=gear klu gmin=1e-15

* SUPPLIES
* VDD rises from 20 us on, or is up from the start where awake = 1
Vdd VDD 0 PWL(0 {awake * vdd} 20u {awake * vdd} {20u + ramp} {vdd})
Vss VSS 0 0
Eout LOAD 0 VDD 0 0.5
Vout LOAD IOUT 0

* BIAS GENERATOR
* The sink loses its current below about 50 mV across it, as a transistor sink would, so it can
* be switched on while VDD is still at 0 V
Venable ENABLE 0 PWL(0 {awake} {bias_on} {awake} {bias_on + bias_ramp} 1)
Bbias IBIAS 0 I = {ibias} * v(enable) * tanh(max(v(ibias), 0) / 0.05)

* INPUT
* Cin stands for the system's coupling capacitor, at the largest capacitance of the port's range
* (270 nF), which holds a charge longest, in front of a low-impedance source at VSS (or at VDD with
* level = 1). In the six starts it has charged to the rest level of X, and until the release a
* source at that level (rest_x, from the reference run) holds VIN there, so the power-up moves no
* charge on it (pinned = 1). Elsewhere an ideal copy of X holds VIN until the release, so no DC
* flows in R_in. A copy behind the switch's 1 ohm was the hold of the six starts with 10 uF; with
* 270 nF it lags X by 0.27 us, which puts about -11 pF on X (1 ohm x 270 nF / R_in), and the held
* cell then swung X from 0.07 to 0.64 V every 19 us at tt, 27 C, 1.2 V in the fourth start.
Esource SOURCE 0 VDD 0 {level}
Cin VIN SOURCE {coupling} ic={charge}
Bcopy COPY 0 V = {pinned} > 0.5 ? {rest_x} : v(xdut.x)
Shold COPY VIN HOLD 0 hold
Vhold HOLD 0 PWL(0 {held} {release} {held} {release + 1u} 0)
.model hold sw vt=0.5 vh=0.1 ron=1 roff=1e15

* KICK
* With kick = 1 the transient starts from the operating point, where Cin holds VIN at the rest
* level of X. G2 is set to 0.25 V for 1 us from kick_at + 1 us, and kick_ua (1 uA) flows into X
* for 20 us after that. kick_at lies past every other run, so its edges place no time steps there.
* With preset = 0 and a small kick_ua the kick is a small signal, for the loop study.
Ikick 0 xdut.x PWL(0 0 {kick_at + 2u} 0 {kick_at + 2.01u} {kicked * kick_ua * 1u} {kick_at + 22u}
+ {kicked * kick_ua * 1u} {kick_at + 22.01u} 0)
Vpreset PRESET 0 0.25
Spreset PRESET xdut.g2 PRESETON 0 hold
Vpreseton PRESETON 0 PWL(0 0 {kick_at + 1u} 0 {kick_at + 1.01u} {kicked * preset} {kick_at + 2u} {kicked * preset}
+ {kick_at + 2.01u} 0)
Vkick KICK 0 {kick}

* With small = 1 the six starts become one, with VIN on 10 pF as an on-chip coupling capacitor
* would leave it, a supply ramp of 100 us with IBIAS and VIN let go at once
Vsmall SMALL 0 {small}

* WAKE-UP
* With empty = 1 the six starts become three wake-ups with 270 nF: from an empty capacitor with the
* source at VSS and then at VDD, and from one charged to the rest level of X with the source at VSS,
* which the unpowered cell drains before the supply comes up. VIN is free from the start, and the
* supply ramps in 1 us after IBIAS, as in the second start. The run goes on for 120 ms after the
* supply is up, and wake_ms is the time from then until the output last lies more than 2% from the
* rest current of the reference run.
Vempty EMPTY 0 {empty}

Xdut VDD VSS VIN IBIAS IOUT rectifier

.control
* REST
* With VIN held at X for the whole run, and Cin at 1 pF so that VIN does not lag, no current flows
* in R_in, so the cell settles where it draws nothing from its input. That is its one DC
* equilibrium (the equilibria bench), and its output is the rest current.
let rest = 0
let xrest = 0
let case = 0
compose ramps values 1e-6 1e-6 1e-6 1e-6 1e-3 1e-3 1e-3
compose starts values 20e-6 0 20e-6 121e-6 0 20e-6 1.12e-3
compose lengths values 1e-6 1e-6 1e-6 1e-6 1e-6 1e-3 1e-6
let cases = 7
let kicking = 0
let coupled = 270n
let small = 0
let empty = 0
if @vsmall[dc] gt 0.5
  let const.cases = 2
  let const.coupled = 10p
  let const.small = 1
end
if @vempty[dc] gt 0.5
  let const.cases = 4
  let const.empty = 1
end

* KICK AT REST
* The supply and IBIAS are up from the start, and the rest current is the output at the
* operating point, checked and retried as in the other benches. The kick then runs as the one
* case below, from that operating point, and is measured over 0.5 ms from about 1 ms after it
* ends.
if @vkick[dc] gt 0.5
  option gminsteps=0 noopiter
  alterparam awake = 1
  alterparam release = 1u
  alterparam kick_at = 2u
  alterparam coupling = 270n
  alterparam kicked = 1
  let gmin = 0
  reset
  op
  let level = v(xdut.x)
  let const.rest = i(vout)
  if level le 0 or level ge v(vdd) or const.rest lt 1n or const.rest gt 1u
    echo "Retried: X rested at $&level V and the output at $&const.rest A"
    let const.gmin = 1
    option gminsteps=1
    reset
    op
    let level = v(xdut.x)
    let const.rest = i(vout)
    if level le 0 or level ge v(vdd) or const.rest lt 1n or const.rest gt 1u
      echo "Error: X rests at $&level V and the output at $&const.rest A"
    end
  end
  echo "rest: output $&const.rest A, X at $&level V"
  destroy all
  let const.cases = 1
  let const.case = 1
  let const.kicking = 1
end

* START-UP CASES
* Supply ramps of 1 us and 1 ms, with IBIAS switched on before the supply, with it, and 100 us
* after it. VIN is let go 200 us after both are up, and the last 0.5 ms of the 1 ms after that
* are measured.
repeat $&cases
  setplot const
  if kicking eq 1
    let stop = 1.53m
    let from = stop - 0.5m
  else
    let supply = ramps[case]
    let bias = starts[case]
    let rise = lengths[case]
    if small eq 1 and case eq 1
      let supply = 100u
      let bias = 20u
      let rise = 100u
    end
    let awake = 20u + supply
    if bias + rise gt awake
      let awake = bias + rise
    end
    let free = awake + 200u
    let stop = free + 1m
    let from = stop - 0.5m
    let load = coupled
    let letgo = free
    let side = 0
    let grip = 1
    let pin = 1
    let stored = 0
    if case eq 0
      let letgo = stop + 1m
      let load = 1p
      let pin = 0
    end
    if small eq 1 and case eq 1
      let letgo = 1u
      let pin = 0
    end
    if empty eq 1 and case gt 0
      let supply = ramps[1]
      let bias = starts[1]
      let rise = lengths[1]
      let awake = 20u + supply
      let stop = awake + 120m
      let from = stop - 0.5m
      let letgo = 1u
      let side = case eq 2
      let grip = 0
      let pin = 0
      if case eq 3
        let stored = const.xrest
      end
    end
    alterparam level = $&side
    alterparam held = $&grip
    alterparam pinned = $&pin
    alterparam rest_x = $&const.xrest
    alterparam charge = $&stored
    alterparam ramp = $&supply
    alterparam bias_on = $&bias
    alterparam bias_ramp = $&rise
    alterparam release = $&letgo
    alterparam coupling = $&load
  end
  reset
  if kicking eq 1
    if gmin eq 1
      option gminsteps=1
    end
    tran 1u $&stop 0 3u
  else
    tran 3u $&stop 0 3u uic
  end
  let iout = i(vout)
  meas tran least min iout from=$&from to=$&stop
  meas tran most max iout from=$&from to=$&stop
  meas tran level avg v(xdut.x) from=$&from to=$&stop
  meas tran charge integ iout from=$&from to=$&stop
  let mean = charge / 0.5m

  * Only the reference run fails the bench. A start that ends far from rest (dead, latched, or
  * X off the supplies) still prints its figure, so the row reads the miss.
  if const.case eq 0
    let const.rest = (least + most) / 2
    let const.xrest = level
    let spread = 100 * (most - least) / const.rest
    echo "rest: output $&const.rest A, spread $&spread %, X at $&level V"
    if spread gt 0.5 or const.rest lt 1n or const.rest gt 1u or level le 0 or level ge vecmax(v(vdd))
      echo "Error: with VIN held at X the output ends between $&least and $&most A, with X at $&level V"
    end
  end
  if const.case gt 0 and empty eq 1
    * The last time step on which the output lies more than 2% from rest. An output still out at
    * the end prints the whole 120 ms, which misses any limit below it, and says so.
    let away = abs(iout - const.rest) gt 0.02 * const.rest
    let count = length(away)
    let last = vecmax(time * away)
    let wake = 1e3 * (last - awake)
    let final = iout[count - 1]
    if away[count - 1] gt 0.5
      echo "Not awake: in case $&const.case the output still lies at $&final A against $&const.rest A at rest after 120 ms"
    end
    if wake lt 0
      let wake = 0
    end
    echo "wake_ms = $&wake"
  end
  if const.case gt 0 and empty eq 0
    let error = 100 * max(abs(most - const.rest), abs(least - const.rest)) / const.rest
    echo "settle_error_pct = $&error"
    * Ringing in the window, for the loop study: the cycles between the first and the last
    * crossing of the window's mean output over the time between them, or 0 where the output
    * crosses its mean less than twice or moves by less than 1% of rest
    let inside = (time ge from) * (time le stop)
    let above = iout gt mean
    let count = length(above)
    let steps = abs(above[1,count-1] - above[0,count-2]) * inside[1,count-1]
    let crossings = mean(steps) * (count - 1)
    let first = vecmin(time[1,count-1] * steps + (1 - steps))
    let last = vecmax(time[1,count-1] * steps)
    let ring = 0
    if crossings ge 2 and most - least ge 0.01 * const.rest
      let ring = (crossings - 1) / 2 / (last - first)
    end
    echo "ring_hz = $&ring"
    if abs(mean - const.rest) gt 0.5 * const.rest or level le 0 or level ge vecmax(v(vdd))
      echo "Far from rest: in case $&const.case the output ends at $&mean A on average against $&const.rest A at rest, with X at $&level V"
    end
  end
  let const.case = const.case + 1
  destroy all
end
.endc
.end
