# Start-up and states of the rectifier

The rectifier has one DC state at every corner, temperature and supply, so it needs no start-up circuit. It does have two other states that a DC analysis cannot see, both oscillations. With VIN held by a charged coupling capacitor, as in the system, the cell can fall into a slow oscillation about rest, and after a cold start it usually does (design review rows 28 and 30). With only 10 pF at VIN it can fall into a relaxation oscillation of microamps (row 31). The loop mend (Stability of the rectifier, The mend) removed the first, and the kick at rest now settles. A cold start left the output off rest through the way the start-up bench held VIN (After the loop mend), and with the port's coupling range the bench holds VIN at the rest level of X and every start meets its row (Coupling range). A wake-up from an empty coupling capacitor takes up to 91 ms. `startup_small_coupling` stands in `signoff/pending` with its figures. The sections before the last two describe the cell before the mend, with VIN on 10 uF.

## DC states

X is on every DC loop of the cell. The positive half closes through MA, G1 and M1, and the negative half through G1, G2, M2, M3 and M4. The Miller path from G2 to G1 is a capacitor, and the bias has no loop of its own. With X held by a voltage source, every other node therefore has one solution, and the cell is at rest wherever it draws no current from that source. The bench `benches/rectifier/equilibria.sp` does this with VIN open at DC, as an AC-coupled input is. It sweeps X from -0.3 to 1.5 V in 20 mV steps, and `raigm.equilibria` counts the sign changes of the current into the cell. An equilibrium is stable in the DC sense where that current rises with X. A positive conductance does not prove stability at AC, which the transient benches cover. The sweep is coarse because each point takes about 50 Newton iterations under the HSPICE compatibility mode that the sign-off sets for the kit. The crossing is therefore found only to within a step (the current jumps from about -3.7 uA to +20 uA across it), and the voltage printed is a chord interpolation, not the rest level.

```
signoff sim signoff/rectifier.toml equilibria --schematic -j 4
signoff sim signoff/rectifier.toml equilibria -j 4
```

Both runs found exactly one equilibrium, stable, at each of the 18 points (tt, ss and ff, at -40, 27 and 85 C, and at 1.08 and 1.2 V), on the schematic and on the extracted netlist. The project row `startup_states` holds that count to 1. A sweep of the schematic in 2 mV steps, made by hand from the same deck before the bench was written, also found one crossing everywhere. It lay between 0.108 and 0.110 V at ff, between 0.130 and 0.134 V at tt, and between 0.150 and 0.156 V at ss. Below the crossing M2 is fully on and the cell sources about 3.7 uA into X. Above it M1 is fully on and sinks 20 to 67 uA.

## The oscillation at rest

The start-up bench `benches/rectifier/startup.sp` powers the cell from 0 V with no starting guess (every transient starts from all nodes at 0 V). VDD ramps in 1 us and in 1 ms, and IBIAS comes on 20 us before the supply, with it, or 100 us after it. IBIAS comes from a sink that loses its current below 50 mV, as a transistor sink would. VIN sits on a 10 uF capacitor, which an ideal copy of X holds until 200 us after both are up. That stands for a coupling capacitor that has charged. The output is then measured over the last 0.5 ms of the next 1 ms. Steps are at most 3 us and the junction gmin is 1e-15 S, because coarser steps and the default gmin let runs run off into a false state of the kit's resistor model or stop (design review row 29). The reference is a seventh run in which VIN stays held at X and Cin is 1 pF, so no current ever flows in R_in. It settles at the one DC state, and its output is the rest current. `settle_error_pct` is the largest distance of the output from that rest current in the measured window.

On the extracted netlist (`signoff sim signoff/rectifier.toml startup -j 6`, with the bench as committed), the figures are, in the order 1 us ramp with IBIAS before, with and after, then 1 ms ramp with IBIAS before, with and after:

| corner | rest current | settle_error_pct |
|---|---|---|
| tt, -40 C, 1.08 V | 64.33 nA | 30.7, 30.4, 30.2, 0.4, 35.2, 30.2 |
| tt, -40 C, 1.2 V | 64.43 nA | 41.2, 40.1, 40.5, 0.1, 41.1, 41.1 |
| tt, 27 C, 1.08 V | 65.33 nA | 12.0, 11.9, 12.0, 11.6, 14.2, 12.0 |
| tt, 27 C, 1.2 V | 65.40 nA | 15.1, 15.1, 15.1, 14.4, 17.2, 15.1 |
| tt, 85 C, 1.08 V | 67.58 nA | 3.2, 3.1, 3.2, 0.7, 3.2, 3.5 |
| tt, 85 C, 1.2 V | 67.63 nA | 2.5, 2.5, 2.5, 0.5, 2.2, 3.2 |
| ss, -40 C, 1.08 V | 62.97 nA | 0.3, 0.3, 0.3, 1.7, 0.4, 0.3 |
| ss, -40 C, 1.2 V | 63.10 nA | 59.9, 59.9, 59.5, 3.3, 57.3, 59.3 |
| ss, 27 C, 1.08 V | 64.11 nA | 19.5, 19.6, 19.6, 19.2, 22.6, 19.6 |
| ss, 27 C, 1.2 V | 64.19 nA | 25.8, 25.6, 25.8, 24.5, 27.9, 25.7 |
| ss, 85 C, 1.08 V | 65.61 nA | 6.0, 6.0, 6.0, 1.1, 4.0, 6.1 |
| ss, 85 C, 1.2 V | 65.68 nA | 4.0, 4.0, 4.0, 0.4, 2.3, 4.0 |
| ff, -40 C, 1.08 V | 65.79 nA | 24.7, 24.4, 24.7, 20.7, 27.0, 24.7 |
| ff, -40 C, 1.2 V | 65.88 nA | 30.2, 29.6, 29.6, 24.1, 31.1, 30.0 |
| ff, 27 C, 1.08 V | 66.90 nA | 1.6, 1.6, 1.6, 0.9, 1.7, 1.6 |
| ff, 27 C, 1.2 V | 66.95 nA | 5.2, 5.1, 5.1, 1.6, 5.1, 5.2 |
| ff, 85 C, 1.08 V | 73.69 nA | 0.0, 0.0, 0.1, 0.0, 1.0, 0.0 |
| ff, 85 C, 1.2 V | 73.69 nA | 0.2, 0.1, 0.0, 0.1, 1.1, 0.1 |

Only ff at 27 C, 1.08 V and at 85 C meet the 2% of the `startup` row in every start. Over the 40 Monte Carlo samples at tt, -40 C, 1.2 V (`startup_mc`), 212 of the 239 figures miss, and the worst is 100.4% (sample 5). With VIN on 10 pF (`startup_small_coupling`) the output ends at 0.87 to 1.03 uA on average, with X at 0.35 to 0.47 V, at every tt point, which is 4778 to 7456% from rest, and the bench fails those runs. The same happens at ss and at ff below 85 C, while at ff, 85 C the cell reaches rest.

In every case the cell does come up, with X and the mean output near rest. It then oscillates with a period of about 0.1 to 1 ms. In Monte Carlo sample 36 at tt, -40 C, 1.2 V on the schematic, X swings by 1.2 mV, G1 by 20 mV and G2 from 0.02 to 0.25 V, while the drop across RS2 stays under 3.3 uV, so M2 carries under 0.1 nA. The negative half is therefore not involved. With VIN open (1 pF) the same power-up settles at rest on the schematic at tt, 27 C, 1.2 V, and the reference runs of the start-up bench, whose VIN follows X, settle to within 0.13% at every point of the table above. Started from the operating point, the schematic at tt, 27 C, 1.2 V stays at rest, while the extracted netlist drifts into a smaller oscillation of about 1.3% of the output. The benches that start from the operating point therefore see a rest output that moves by about 1% on the extracted netlist.

A fresh review found the same loop from the operating point with no input at all, near 43 kHz at -40 C at every process corner (design review row 30), and a second large-signal state when VIN sees only 10 pF (row 31). The bench runs that case as well, with `small = 1` (row `startup_small_coupling`): VIN on 10 pF, a 100 us supply ramp with IBIAS, and VIN let go at once. On the schematic at tt, 27 C, 1.2 V the output then ends at 0.95 uA on average, 5806% from rest, and the bench fails the run.

The loop that oscillates runs through the gate of MN2C. G2 and N2 swing by 0.1 to 0.2 V at rest, where MN2C leaves and re-enters saturation, and its gate capacitance (4 x 4 um) couples that swing into VBA. X follows VBA one for one through the common-gate stage MA, and with VIN held the change in X drives a current through R_in of 40 nA per mV. That current moves G1, and Av2 turns a millivolt on G1 into a large swing of G2, which closes the loop with positive feedback. The same feedback speeds up the hand-over between the halves, so the 2 mV tone depends on it today.

## The kick at rest

The loop at rest has a return ratio that levels off near 0 dB above a few kilohertz, through the gate of MN2C into VBA, and above it at -40 C (Stability of the rectifier). That explains why the cell leaves rest, but not where it ends, because the cycle it falls into is large-signal: G2 parks at one of its levels and drifts back with a current of the order of the trip offset. The start-up bench therefore has a kick case (`kick = 1`, row `startup_kick`). It starts from the operating point with VIN on 10 uF, sets G2 to 0.25 V for 1 us, then drives 1 uA into X for 20 us, and measures the output from 1.03 to 1.53 ms against the rest current. On the extracted netlist (`signoff sim signoff/rectifier.toml startup --samples 0 --at kick=1 --at temp=-40,27,85 --at vdd=1.08,1.2 -j 4`) it reads 25.0 and 32.4% at tt, -40 C (1.08 and 1.2 V), 8.0 and 13.9% at ff, -40 C, 0.40 and 0.42% at ss, -40 C, and under 0.1% at every point at 27 and 85 C, against 2%.

## Attempts at a mend

Each change below was run as the power-up of the start-up bench on the schematic, at the 18 corner points and at 80 Monte Carlo samples, except where the table says fewer (40 at tt, -40 C, 1.2 V and 40 at tt, 27 C, 1.08 V). Those runs and the transfer runs beside them were made by hand from edited netlists and are not part of the repository. A run counts as oscillating where the output moves by more than 1% in the last 2 ms of a 4 ms run.

| change | runs that oscillate | worst swing | 2 mV tone, worst of the corners run |
|---|---|---|---|
| none | 19 of 80 samples, 9 of 18 corners | 73% | -5.2% at ss, 85 C, 1.2 V (6 corners) |
| MOS capacitors of 10 x 20 um on VBA and VBT | 6 of 80 samples | 31% | not run |
| the same, and a PMOS capacitor of 10 x 20 um on G1 | 1 of 98 | 5.2% | -5.5% at ss, -40 C, 1.08 V (4 corners) |
| MOS capacitors of 10 x 40 um on VBA, VBT and G1 | 0 of 98, and 3 of 120 more samples (40 each at tt, -40 C, 1.08 V, ss, -40 C, 1.2 V and ff, 27 C, 1.2 V) | 10.5% | -8.8% at tt, 85 C, 1.2 V (18 corners), and the step overshoot at ff, -40 C, 1.08 V rose from 9.6 to 53% |
| gate of MN2C on VBT | 0 of 98 | 0.1% | -10.4% at ss, -40 C, 1.08 V (6 corners) |
| MN2C of 1 x 1 um | 0 of 98 | 0.15% | -15.3% at ff, 85 C, 1.08 V (6 corners) |
| gate of MN2C on VBPC | 0 of 98 | 0.14% | -100% at ss, -40 C, 1.08 V (6 corners) |

Moving or shrinking the gate of MN2C removes the oscillation in every run, which confirms the mechanism, but it also takes away the feedback that the hand-over relies on, and the 2 mV tone then misses its row. Decoupling only reduces the loop gain, and enough of it on G1 to quiet every power-up makes the positive half ring on steps. The mend needs a hand-over that is fast without that feedback, for example a stiff bias for MN2C together with a larger Av1 bandwidth at rest, and that belongs with the sizing of the mirrors and the G1 and G2 poles (`raigm size`). A start-up circuit cannot help, because the cell already comes up at its one DC state.

## Operating points and aborted runs

The runs that aborted in the last sign-off were false operating points, not a second DC state. In a Monte Carlo sample at tt, -40 C, 1.08 V source stepping "converged" with the node between the two 3 um segments of RS5 at 2.4e15 V. That node joins only two resistor segments, and at that voltage the relative tolerance is larger than any step Newton takes, while the body resistance of the kit's xhigh_po model turns negative at some tens of volts across a segment. Every deck now sets `rshunt=1e15`, which puts 1e15 ohm from every node to ground (1.2 fA at 1.2 V, below the junction leakage of any device in the cell). That alone was not enough. In a whole sign-off 6 of 720 Monte Carlo halves runs and one step run still took a false point, and one halves run stopped at its first step. The benches therefore check the operating point (the tone benches that of the transient proper, paused after its first step of 0.1 fs) and retry a false one once with gmin stepping from a fresh circuit (design review row 29, the testbench notes, Guards). The start-up bench uses steps of at most 3 us and a junction gmin of 1e-15 S, because with 5 us steps three samples ran off in mid-run and with the default gmin one run stopped. With these, the runs that aborted all complete, and the final whole sign-off on two cores had no aborted run and seven retried ones:

- transfer and halves at ff, -40 C, 1.08 V with IOUT at 0.45 V: -6.72 to +0.71% and 3.44% in the final run, so both IOUT-low rows are met there;
- step at ss, -40 C, 1.08 V: overshoot up to 30.9%, which still misses the `overshoot` row;
- all 40 halves samples at tt, -40 C, 1.08 V: 3 sigma of 25.2%, which still misses `asymmetry_mc`.

The tone and step benches keep their starting guess (`nodeset.spice`) and source stepping first. The start-up bench does not use them, and its reference run reaches the same rest point from a cold supply (X within 0.1 mV of the operating point of the quiescent bench at tt, 27 C, 1.2 V). With VIN held by a charged coupling capacitor the cell does not stay there, as the table above shows.

## After the loop mend

With the gate of MN2C on its own bias and CC on S2, the whole sign-off on the extracted netlist (`signoff run signoff/rectifier.toml`, the run of the mend's closing figures) reads, in the order of the first table:

| corner | rest current | settle_error_pct |
|---|---|---|
| tt, -40 C, 1.08 V | 64.33 nA | 11.7, 12.1, 12.1, 0.9, 0.6, 12.2 |
| tt, -40 C, 1.2 V | 64.43 nA | 12.0, 12.4, 12.4, 0.9, 0.1, 12.4 |
| tt, 27 C, 1.08 V | 65.33 nA | 3.5, 3.1, 3.1, 2.0, 4.3, 3.3 |
| tt, 27 C, 1.2 V | 65.40 nA | 3.0, 2.6, 2.7, 2.1, 4.4, 2.9 |
| tt, 85 C, 1.08 V | 67.59 nA | 13.1, 12.8, 12.9, 2.9, 0.6, 13.1 |
| tt, 85 C, 1.2 V | 67.66 nA | 11.9, 11.6, 11.6, 3.7, 2.7, 11.7 |
| ss, -40 C, 1.08 V | 62.97 nA | 21.2, 21.5, 21.5, 0.7, 0.5, 21.5 |
| ss, -40 C, 1.2 V | 63.10 nA | 22.2, 22.6, 22.5, 0.4, 0.9, 22.5 |
| ss, 27 C, 1.08 V | 64.11 nA | 3.3, 3.8, 3.8, 2.5, 5.2, 3.7 |
| ss, 27 C, 1.2 V | 64.19 nA | 4.9, 5.4, 5.4, 2.6, 5.3, 5.3 |
| ss, 85 C, 1.08 V | 65.60 nA | 10.3, 9.9, 10.1, 3.6, 1.4, 10.5 |
| ss, 85 C, 1.2 V | 65.68 nA | 7.4, 7.0, 7.2, 4.9, 6.1, 7.5 |
| ff, -40 C, 1.08 V | 65.79 nA | 1.3, 1.7, 1.7, 0.6, 1.1, 1.7 |
| ff, -40 C, 1.2 V | 65.88 nA | 1.5, 1.9, 1.9, 0.6, 1.0, 1.8 |
| ff, 27 C, 1.08 V | 66.90 nA | 7.4, 7.1, 7.3, 2.6, 4.9, 7.3 |
| ff, 27 C, 1.2 V | 66.96 nA | 7.4, 7.1, 7.2, 2.8, 5.1, 7.2 |
| ff, 85 C, 1.08 V | 73.80 nA | 13.0, 12.8, 12.7, 2.6, 0.5, 14.7 |
| ff, 85 C, 1.2 V | 73.85 nA | 13.0, 12.7, 12.6, 2.6, 0.8, 14.5 |

`ring_hz` is 0 in every start, so no start ends in an oscillation. The kick at rest settles to within 0.06% at every point (`startup_kick`, met), against up to 32.4% before. The Monte Carlo starts at tt, -40 C, 1.2 V read up to 17.1% (sample 15), against 100.4% before.

What is left is a DC input on the coupling capacitor. The bench lets VIN go 200 us after the supply is up, and from then on Cin holds whatever the copy of X held at that moment, for R_in C_in of about 0.25 s. Traces of the 1 us ramp with IBIAS before the supply (a copy of the run's deck that writes the nodes out, not committed) show how X is still moving then:

- At tt, 27 C, 1.2 V, G1 overshoots to 0.60 V while the supply comes up, and on its way back it passes the trip of Av2 near 120 us. M2 fires, G2 rises to 0.44 V and falls back on the trip-offset current by about 200 us. X moves by 0.7 mV over that time and is still 0.2 mV below its final level when VIN is let go, which leaves about 3 nA of input, so the output ends 2.6 to 3.0% from rest there and up to 22.6% at ss, -40 C.
- GP3, the gate of the M3 diode, recovers on the tens of picoamps that M2 carries at rest, from 1.02 to 1.13 V between 160 and 400 us, and M4 leaks the difference into X while it does. A standing current of 5 nA through M3, with the same current into G2 (attempt 3a of the mend), brought GP3 to rest within 20 us but left X moving through the slow settling of G1 (16.6% at worst), and it cost a step run its settling, so it was not kept.

The positive half at rest crosses unity at a few kilohertz, so X settles with a time constant of tens of microseconds, and the excursion after M2 has fired needs several of them. A cell that meets the row would have to keep M2 from firing during the power-up, or settle G1 at rest an order of magnitude faster. Neither is in this circuit, and the three recorded attempts of the mend (Stability of the rectifier, Attempts) leave the start-up rows open.

## Coupling range

The port now takes VIN through 62 to 270 nF (Rectifier circuit, Coupling range), and the start-up bench runs at the top of that range, where a charge on the capacitor lasts longest. Two things changed with it.

The hold of the six starts was an ideal copy of X behind the switch's 1 ohm. With 10 uF it lagged X by 10 us, and VIN was let go at the level X had held about 10 us before. With 270 nF it lags by only 0.27 us, and a lag that short acts on X as a capacitance of -1 ohm x 270 nF / R_in, about -11 pF. In the fourth start at tt, 27 C, 1.2 V the held cell then swung X from 0.07 to 0.64 V every 19 us until the release, and the starts at the 18 points read up to 94631% from rest (a run of the bench at 270 nF with the old hold). The same start with the copy behind 1 mOhm read 0.27%, and with VIN held at the rest level of X it read 1.42% (copies of the run's deck, not kept). The bench now holds VIN at the rest level of X, the mean of X over the window of the reference run, which is where a coupling capacitor that has charged sits. The old hold let VIN go at a lagged copy of X while X still settled, and the 22.6% of the previous section measured that moment. A charged capacitor holds the rest level instead. The slow settling of X after M2 has fired in the power-up is still in the cell, and in the new starts it shows as up to 0.6%.

A capacitor that the power-up itself moves is not in the six starts. X runs up to 1.19 V in the fourth start before it settles, and through R_in that would move a free 270 nF by several millivolts, which then takes R_in C_in times a logarithm to leave. No excursion can leave the capacitor farther from the rest level of X than VDD - X, which is the offset of an empty capacitor in front of a source at VDD. The wake-up runs cover that case.

The whole sign-off of the change (`signoff run signoff/rectifier.toml` on the extracted netlist) reads, in the order of the first table:

| corner | settle_error_pct |
|---|---|
| tt, -40 C, 1.08 V | 0.55, 0.55, 0.55, 0.01, 0.01, 0.55 |
| tt, -40 C, 1.2 V | 0.59, 0.59, 0.59, 0.01, 0.02, 0.59 |
| tt, 27 C | 0.06 to 0.12 |
| tt, 85 C | 0.02 to 0.03 |
| ss, -40 C, 1.08 V | 0.60, 0.60, 0.60, 0.03, 0.04, 0.60 |
| ss, -40 C, 1.2 V | 0.54, 0.54, 0.54, 0.04, 0.03, 0.54 |
| ss, 27 C | 0.08 to 0.14 |
| ss, 85 C | 0.01 to 0.02 |
| ff, -40 C, 1.08 V | 0.36, 0.36, 0.36, 0.02, 0.01, 0.36 |
| ff, -40 C, 1.2 V | 0.35, 0.35, 0.35, 0.05, 0.04, 0.35 |
| ff, 27 C | 0.05 to 0.12 |
| ff, 85 C | 0.00 to 0.01 |

The 1 us ramps at -40 C are the slowest, as before, and every start meets the 2% of `startup`. The 40 Monte Carlo samples at tt, -40 C, 1.2 V read 0.65% at worst (sample 2), so `startup_mc` is met too. The kick at rest now leaves 0.21 to 0.71% in its window against 0.05% before, because the charge that the kick pushes onto Cin decays with R_in C_in of about 7 ms instead of 0.25 s. The row `startup_kick` is still met.

The wake-up runs (`startup_wake_rtc`, ss, -40 C, 1.2 V with the resistors' coefficient, R_in of 33.38 kOhm) read 70.4 ms with the empty capacitor in front of VSS, 91.2 ms in front of VDD, and 18.0 ms charged to the rest level of X and drained by the unpowered cell. The hand estimate of the design note gives 90.9 ms for the second. For the first, R_in C_in ln(X / (0.02 I_rest R_in)) = 9.01 ms x ln(0.188 V / 42.0 uV) gives 75.7 ms, and the run is 5.3 ms faster, which we have not analysed. For the third, the 20 us before the supply drain 5.6 uA x 20 us from Cin, 0.42 mV, which alone would take 20.7 ms to leave, and the run reads 18.0 ms. A short dip of the supply with the capacitor charged sits between the third case and the empty ones, and no run holds it (design review row 63).
