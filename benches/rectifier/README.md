# Rectifier testbenches

Every bench holds VDD at `{vdd}`, draws the reference `{ibias}` out of IBIAS with a current source to ground, and holds IOUT with a voltage source whose current is the output. IOUT sits at `iout_v` when that is set, at VDD - `iout_top` when that is set, and at vdd/2 otherwise. The transfer benches drive VIN from a 1 kHz source through a 10 uF capacitor (Cin), so X keeps its own level and the capacitor takes nothing from the tone. The transfer bench takes another value as `coupling` (62 nF, the least of the port's range, for `rectified_error_coupling`). The halves bench drives VIN through 62 nF and measures in steady state.

| bench | figure | what is printed |
|---|---|---|
| transfer | `error_pct`, `source_error_pct` | one value each for each tone of 2, 3, 5, 10, 20, 50 and 100 mV |
| transfer_low | `error_pct` | one value for each tone of 0.3, 0.5 and 1 mV |
| halves | `asymmetry_pct` | one value for the tone of `amp` (10 mV, or 100 mV for `asymmetry_full_scale`) |
| quiescent | `supply_ua` | current from VDD with no input |
| step | `overshoot_pct` | one value for each of 4 edges at 6 operating points |
| startup | `settle_error_pct`, `ring_hz`, `wake_ms` | one value each for each of 6 cold starts, for 1 with `small = 1`, or for the kick at rest with `kick = 1`; `wake_ms` for each of 3 wake-ups with `empty = 1` |
| equilibria | `states`, `equilibria` | stable and all DC states with the loop broken at X (from `raigm.equilibria`) |
| headroom | `headroom_POINT_DEVICE_mv`, `current_POINT_DEVICE_na`, `x_positive_v`, `x_negative_v` | for POINT rest, positive and negative, and each device that must stay saturated; run by `raigm check` on the schematic, judged by no row |
| loop | `phase_margin_deg`, `gain_margin_db` (`_small_` with `small = 1`) | least margins of the return ratio at G1 over rest, eight DC inputs and ten points of the hand-over to M2, with VIN on 1 F, 10 pF (`small = 1`) or `coupling` farads (from `raigm.loop`, a command bench) |

## Measurements

The output between 0.1 and 0.45 ms (0.05 and 0.2 ms in the halves bench) is the rest output of the same run. The tones follow it at 1 kHz with time steps of at most 3 us (2 us in the transfer_low bench). In the transfer benches the first half cycle of each tone runs at the mean of the amplitude before and after it (half the amplitude for the first tone), so the charge that the tone itself leaves on Cin has no mean. The mean level of X still moves with the tone, and the charge that this leaves on 10 uF puts a DC input of about 1% of the tone on the measured cycle. That moves the halves apart but changes the mean rectified current only in the second order, a few thousandths of a percent. In the transfer bench that mean is weighted by what is left after a half cycle of a charge on Cin through 25 kOhm, exp(-0.5 ms / (25 kOhm x Cin)), as (new + carry x old) / (1 + carry). With 10 uF it is the plain mean within 0.05% of the step and moved no figure at tt, 27 C, 1.2 V by more than 2e-4 points. With 62 nF a plain mean leaves a DC input on the measured cycle, and on an ideal cell the tones read up to 0.5 points below a steady tone (an integration of the RC alone, run once and not kept). The weighted mean reads within 0.15 points of a steady tone for an R_in of 18.27 or 33.4 kOhm (`tests/test_bench_arithmetic.py`). The full cycle after that half cycle is measured. The transfer bench runs its seven tones one after the other in a single run, 1.5 ms each, and the halves bench runs its one tone from 0.25 ms. Against the earlier benches, which ran each tone, and each polarity of the halves tone, from its own operating point and measured the second cycle, this moved no figure by more than 0.06 points at tt, 27 C, 1.2 V on the extracted netlist. Steps of 3 us instead of 2 us moved no figure by more than 0.03 points at tt, 27 C, 1.2 V, ss, -40 C, 1.2 V and ff, -40 C, 1.08 V, nor the halves figure at five more points and samples. Together with the retry of false operating points (Guards) they cut a halves run from 5.4 to 2.1 CPU seconds and a transfer run from 18.3 to 7.9 at tt, 27 C, 1.2 V, timed on one core of an idle machine. Checking the operating point on the paused transient proper instead of a separate transient (Guards) then cut a halves run from 1.84 to 1.58 CPU seconds, a transfer run from 7.40 to 6.49 and a transfer_low run from 7.21 to 6.68, each pair timed one after the other on one core while a CI run held two others; this machine's speed changes from hour to hour, so only figures timed together compare. The transfer_low bench still runs each tone from its own operating point, because the output at rest moves by about 1% on the extracted netlist (Start-up and states of the rectifier) and a 0.3 mV tone read 0.8 points apart when it followed another tone. Note that a 5 us limit is not safe: at ss, -40 C, 1.2 V the 20 mV tone then left the rest state and read +5972%. Averages are integrals over the window divided by its length, because `meas avg` runs past the end of its window.

- The transfer error compares the mean output less the rest output with 2 Vpk / (pi R_in). Vpk is half the peak-to-peak of V(VIN), and R_in is the ratio of the integrals of |V(VIN) - V(X)| and |I_in| over the measured cycle. We do not divide by the measured input current, because the current lost when X moves would then go uncounted. `source_error_pct` takes Vpk from the source in front of Cin instead, so that the part of the tone that the coupling capacitor takes counts as error. With 10 uF the two agree within 0.01 points.
- The halves bench splits the output charge less its rest value by the sign of the current in Cin and prints (Q+ - Q-) / ((Q+ + Q-) / 2). The measured cycle must carry no DC input, because a DC input moves charge from one half to the other. The mean level of X moves once the tone runs, and through 10 uF the rest charge then stays on Cin for about 0.2 s, so the first cycle after the tone began, which this bench measured before, carried a DC input of -1.0 to -1.4% of the tone and read the asymmetry about a point low (4.22% from the half gains against 3.25% at ff, 27 C, 1.08 V). The bench therefore drives VIN through 62 nF, the least capacitance of the port's range, where the charge on Cin settles with R_in Cin, 1.1 to 2.1 ms, and measures the eighth full cycle. The tone starts at 0.25 ms at the phase where, for an R_in of 25 kOhm, the steady current peaks and the AC voltage on Cin is zero. The bench also prints `input_imbalance_pct`, the difference of the input charges of the two halves of the measured cycle in percent of their mean, and fails the run where it exceeds 0.1%. On the extracted netlist it read 0.09% at the sixth cycle at ff with res and cap high, 85 C, 1.08 V, and 0.03% at the eighth. On an ideal full-wave cell with 100 kOhm in place of R_in, so that the start misses its phase, the bench reads -0.096% at 101.86 nF and -0.104% at 96 nF, against -0.110% and -0.118% by integrating the decaying term of a plain RC over the eighth cycle (`tests/test_bench_arithmetic.py`). Through 270 nF, the top of the port's range, Cin settles 4.4 times more slowly, and at ff, 85 C, 1.08 V the imbalance of the eighth cycle reads -0.074% (`--at coupling=2.7e-7`), close to the guard, with the asymmetry at 4.23% against 4.31% through 62 nF. The bench is meant for 62 nF, and because no DC flows through Cin in steady state, that capacitance stands for the whole range. Eight cycles are not enough everywhere: at the crossing corner ff with res and cap high, 85 C, 1.08 V with the reference at 52 nA, which no row of the sign-off holds, the eighth cycle still carried -0.129% and the run failed (Corners and crossings of the rectifier). A halves run takes 8.25 ms of simulated time, about four times the 1.8 ms of the first-cycle bench, so the 720 Monte Carlo runs of `asymmetry_mc` alone take about an hour of CPU time more than before, which breaks the plan's budget of about 2 s a Monte Carlo run.
- The quiescent figure is the current from VDD alone. The reference drawn out of IBIAS already comes from VDD through MPB.
- The start-up bench powers the cell from 0 V with no starting guess, for supply ramps of 1 us and 1 ms and IBIAS on 20 us before, with, or 100 us after the supply. VIN sits on 270 nF, the largest capacitance of the port's range, charged to the rest level of X and held there by a source until 200 us after both are up, and the last 0.5 ms of the next 1 ms are compared with a reference run whose VIN stays on an ideal copy of X with 1 pF. The rest level is the mean of X over the reference run's window. `settle_error_pct` is the largest distance from that rest current, in percent of it. A copy of X through the switch's 1 ohm, the hold used with 10 uF, lags X by 0.27 us on 270 nF, which puts about -11 pF on X, and the held cell then oscillated (Start-up and states of the rectifier, Coupling range).
- With `empty = 1` the start-up bench wakes the cell with a free 270 nF: empty in front of a source at VSS, empty in front of a source at VDD, and charged to the rest level of X in front of VSS, which the unpowered cell drains before the supply comes up. The supply ramps in 1 us after IBIAS, and VIN is free from the start. The run goes on for 120 ms after the supply is up, and `wake_ms` is the time from then to the last time step on which the output lies more than 2% from rest. An output still out at the end prints 120 and says so.
- With `kick = 1` the start-up bench starts from the operating point instead, with VIN on 270 nF at the rest level of X. G2 is set to 0.25 V for 1 us, then 1 uA (`kick_ua`) flows into X for 20 us, and the output from 1.03 to 1.53 ms is compared with the rest current of the same operating point. With `preset = 0` and a small `kick_ua` the kick is a small signal, for the stability note. `ring_hz` counts the crossings of the window's mean output and gives the cycles between the first and last crossing over the time between them, or 0 where the output crosses fewer than two times or moves by less than 1% of rest. It reads a clean oscillation, such as that of VIN on 10 pF, and only half a cycle of a relaxation with bursts far apart.
- The loop bench (`python3 -m raigm.loop`) moves the drains of MAT and MPAC off G1 in a copy of the cell's netlist and joins the two sides with a probe, and moves the source of M2 onto a 0 V source that reads its current. A sweep first ramps the input from +20 nA to -20 nA in 8 s in one transient with the loop closed and VIN on 62 nF, from an operating point at +20 nA found by source stepping, and finds the inputs at which M2 has made 0.25, 1, 2, 3, 5, 10, 25, 50 and 99% of its rise from its least current in the sweep to its current at -20 nA; a point a quarter of the 1% to 99% span beyond the 99% point comes with them. A rise under 1 nA, or a sweep that does not run to its end or whose VIN or X leaves the supplies, fails the run. Legs of the same transient run on to -4 uA and from rest to +4 uA. At rest, at DC inputs of +-20 nA, +-200 nA, +-2 uA and +-4 uA from a current source beside VIN, and at the points of the hand-over, it runs an AC sweep from 1 mHz to 1 GHz at 20 points a decade with 1 V in series and one with 1 A into the driving side, and combines them into Tian's return ratio. VIN sees 1 F, 10 pF with `small = 1`, or `coupling` farads (62 nF for the rows `loop_phase_margin_coupling` and `loop_gain_margin_coupling`). Each point runs in an ngspice process of its own, with the sweep's state at its input as the guess of every node; both AC runs try Newton from it first and fall back to source stepping, and a point whose leg of the sweep gave no guess starts from the guess near rest. At each point of the hand-over M2's share of the rise at the point's own operating point must lie within a quarter of the sweep's share (0.2 points at least), or the run fails. A point whose operating point fails or is false, whose two sweeps start from operating points more than 1 mV apart at X or 1% apart at the output, or any of whose nodes lies more than 0.15 V outside the supplies at the operating point, is run again alone with gmin stepping. The node check came with the compensation on S2: source stepping took a point at +4 uA, tt, -40 C, 1.2 V with X and the output right and the joints of RS2, RZ and S2 near 1e8 V, and the sweep from there read a gain margin of -36.8 dB. A point with X outside the supplies or a loop gain below 1 or of the wrong sign at 1 mHz prints `not regulating`, one with no unity crossing says so, and either fails the run. `miller = 1` measures the Miller loop alone and `hold = 1` the loop with the gate of MN2C held still (Stability of the rectifier). An `ibias` set for the run (a crossing row, or `raigm check --at ibias=28n`) replaces the reference of the sizing's parameters in every deck of the bench.
- The headroom bench prints |VDS| - |VDSAT| of every device that must stay saturated, with VDSAT as the model gives it, and the device's current, at rest and at both peaks of the 100 mV tone. Diodes are left out. It solves the rest point, drives VIN from a source through a 1 ohm resistor at the rest level of X, and ramps it in 200 us to rest + 100 mV and, after a return to rest, to rest - 100 mV, holding each peak for 100 us. The peaks are read at the end of each hold. The ramp stands in for the tone, because the peak is reached slowly and an operating point solved with the peak applied can land outside the supplies. The device quantities are read by instance name, so the bench runs on the schematic only. At the positive peak at tt, 27 C, 1.2 V, M1 carries 4.08 uA with X at 0.1384 V, and the square law with the kit's u0 (0.032 m2/Vs) and toxe (4.148 nm) gives VDSAT = 175 mV and a headroom of -37 mV, against -35 mV from the bench (`tests/test_check.py`).
- The equilibria bench holds X with a voltage source, sweeps it from -0.3 to 1.5 V in 20 mV steps with VIN open, and writes the current into the cell to `sweep_x.txt`. `python3 -m raigm.equilibria`, run by the sign-off after the deck, counts the sign changes of that current and calls one stable where the current rises with X.
- The step bench drives VIN from a voltage source at the rest level of X plus `idc` times 25 kOhm, for `idc` of +-20 nA, +-200 nA and +-2 uA. It steps the input by +10% and back, then by -10% and back, holding each level for one span. The span is 300 us at 20 nA and shrinks as 1/sqrt(idc), with the time step at 1/300 of it, because the loop is faster at higher currents and a 1 us step overstated the overshoot at +-2 uA by up to 4 points. The overshoot is the excursion past the final output, relative to the output step.

## Guards

The cell is hard for ngspice to bias, and a bad operating point does not always raise an error. The benches therefore fail a run in these cases:

- X outside the supplies, or an output at rest below 1 nA or above 1 uA, at the operating point. The benches retry such a point once with gmin stepping. The tone benches pause the transient proper after its operating point and its first time step (`stop after 2`) and check that point. A right one resumes the same transient; a wrong one is dropped, and the transient starts again from a fresh circuit (reset) with gmin stepping, and is checked again at its start. The first time step is 0.1 fs (`tran 0.01p ...`, the first step being a hundredth of the print step), because a transient that starts from a false point can stop at its first step, as one halves run did with the first step of 30 ns that the print step of 3 us gives. Op is no guide, because in one Monte Carlo sample it took the right point where the transient did not. Until this bench change the tone benches ran a separate transient of 10 ps first and started the transient proper afresh after it, which solved the operating point twice; a pause after the operating point alone (`stop after 1`) solves it again on resuming, and then the 2 mV tone read 0.35 points and the 0.3 mV tone 2.2 points apart at tt, 27 C, 1.2 V. The step bench keeps gmin stepping for its steps once it has needed it.
- More than 1 uV across R_in at the start of a tone, which means the operating point came from the transient fallback and Cin is charged.
- In the step bench, an output that has not settled before the first step, or that moves by less than half the input step. A loop in a limit cycle fails this way.
- In the start-up bench, a reference run whose output moves by more than 0.5% or lies outside 1 nA to 1 uA. A start whose output ends more than 50% from rest or with X outside the supplies still prints its figure, which then reads the miss, and says so in the run's log. The kick case checks its operating point and retries it once with gmin stepping, as the step bench does.
- In the equilibria bench, a sweep that is missing or garbled, or in which the current never changes sign.

Every tone and step deck includes `nodeset.spice`, a starting guess near the rest point for the inner nets, and sets `gminsteps=0 noopiter`, so that the operating point is found by source stepping alone. Direct Newton iteration overflowed the resistor body model at ss, 27 C, 1.08 V and in 13 of 720 Monte Carlo runs even with the guess. Without the guess, 52 of 720 Monte Carlo runs and every bench at ff, 27 C, 1.2 V aborted in the kit's resistor model during the operating point on the extracted netlist. Every deck also sets `rshunt=1e15`, which puts 1e15 ohm from every node to ground. Source stepping reported false operating points in which a joint between two segments of one resistor sat at 1e12 to 1e15 V, and the runs then stopped at their first time point (design review row 29). The shunt carries 1.2 fA at 1.2 V, moved the halves figure at tt, 27 C, 1.2 V from 3.148 to 3.150%, and removed some of these, but in a whole sign-off 7 of 720 Monte Carlo halves runs and one step run still found one, which the guard above catches and the retry with gmin stepping mends. Gmin stepping alone is no better: it took false points in 7 other Monte Carlo runs and one IOUT-low run. Without the reset a transient that followed op landed on another point, and the 2 mV tone at tt, 27 C, 1.2 V moved by 0.3 points. Raising the source-stepping limit (itl6=200) moved it by 0.4 points. The rest output of the extracted netlist wanders (design review row 28), so the figures depend on the exact rest point by that much. The layout names each joint (RS2_1, RX_1 and so on) so that it can be probed on the extracted netlist. The start-up bench takes steps of at most 3 us, because with 5 us three Monte Carlo samples ran off into a false state of the resistor model in mid-run, with the inner nodes of RS5 near -48 V. The decks use the KLU solver, which took 14% less time than the default solver in one halves run on the extracted netlist. The tone benches integrate with Gear, because trapezoidal time steps collapsed at rest in two Monte Carlo samples of the halves bench, and one of those runs did not finish in 30 minutes. Their figures move by less than 0.01 points with it. The step bench keeps trapezoidal integration, which does not damp ringing. It finds its operating point at zero input and ramps the DC input in over a third of a span, because an operating point solved at -2 uA landed with X at -5.7 V at ss. The start-up bench starts every run from all nodes at 0 V (uic), and the tone benches therefore rely on the start-up bench to show that a cold supply reaches the same rest point.

## Running

Every bench runs through the sign-off, which supplies the models, corners, temperature, seed and cell netlist:

```
signoff sim signoff/rectifier.toml transfer --schematic --corner ss --at temp=-40 --at vdd=1.08
signoff sim signoff/rectifier.toml halves --corner tt --at temp=27 --at vdd=1.2 --samples 0
```

The first runs the schematic, and the second the extracted netlist with the Monte Carlo rows left out. `raigm check` runs every bench of the rows at a set of corners the same way (see the README). The tests in `tests/test_bench_arithmetic.py`, `tests/test_bench_startup.py`, `tests/test_equilibria.py` and `tests/test_loop.py` run the decks the same way on the behavioural rectifiers in `tests/cases/`, through `tests/cases/behavioural.toml`.

## Resistor temperature coefficient

The kit's combined models write the res_xhigh_po body as a voltage-dependent expression, so ngspice drops the tc1 and tc2 of its model card and RIN, RX, RZ, RS2 and RS5 hold their value from -40 to 85 C. The benches `transfer_rtc` and `halves_rtc` run `transfer.sp` and `halves.sp` through `python3 -m raigm.rtc`, a command bench that places one card after the run header. It redefines the sheet resistance of the run's res corner as the kit's own expression times 1 + tc1 (T - 25) + tc2 (T - 25)^2, with tc1 = -1.47e-3 - 5e-7 x sheet resistance and tc2 = 2.7e-6, as the kit's model card gives them. At 2000 ohm per square that is -13.9% at 85 C and +17.2% at -40 C. The rows `rectified_error_rtc` and `asymmetry_rtc` hold these benches at -40 and 85 C. `startup_rtc` runs `startup.sp` the same way for the wake-up row `startup_wake_rtc`. A row that sets `res_low = 1` or `res_high = 1` crosses the passives with the transistors: the command points the run header's four res and cap includes (the parameter files of res and of cap, and the two files of `rescap/`) at the low or high corner, and fails if it does not find each exactly once. The `crossing_..._rtc` rows run ss with res and cap low and ff with both high this way. At tt and 25 C the 20 um resistor of `tests/cases/resistor.spice` then reads 0.8500 and 1.1500 of its nominal value, as the kit's sheet resistances of 1700 and 2300 ohm give (`tests/test_rtc.py`). A parameter of the row that the deck defines (`empty`, for example) comes in as SIGNOFF_EMPTY and is set again after the deck's body, as the sign-off does for a deck of its own.
