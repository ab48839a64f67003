# Stability of the rectifier

The rectifier is one feedback loop around X with two halves, and its stability is judged by the return ratio at G1. The loop bench (`python3 -m raigm.loop`, bench `loop` of `signoff/rectifier.toml`) breaks the wire from the drains of MAT and MPAC to the rest of G1 in a copy of the cell's netlist and measures Tian's return ratio there. It runs one AC sweep with a 1 V series source between the two sides and one with a 1 A current into the driving side, and combines the voltage ratio Tv and the current ratio Ti as T = (Tv Ti - 1) / (Tv + Ti + 2), so the loading of the break is accounted for. Every gate on G1 (M1, M6, MN2, MN2X), the plate of CC and all of G1's extracted wire capacitance stay on the load side. The copy differs from the netlist only in the two moved drains and the probe (tests/test_loop.py holds this on the schematic and on the extracted netlist).

The bench measures the loop at rest, at the six DC inputs of the step bench (+-20 nA, +-200 nA, +-2 uA), at +-4 uA, the peak of the 100 mV tone through R_in, and at ten points across and beside the hand-over of the negative half to M2, which a sweep finds in each run (The hand-over of the negative half, below). The DC input comes from a current source beside VIN, and VIN sees 1 F, a short from the 1 mHz bottom of the sweep up, which stands for a source through R_in, 62 nF (`coupling`), the least coupling capacitance of the port, or 10 pF alone (`small = 1`), the load of design review row 31. At each point it prints the low-frequency gain, the unity-gain frequency, the phase margin at the worst unity crossing, the gain margin at the worst crossing of -180 degrees, and the Nyquist count of closed-loop pole pairs in the right half plane. A point whose operating point has X outside the supplies, or whose loop gain is below 1 or positive feedback at 1 mHz, prints `not regulating` and fails the run, as does a point with no unity crossing.

| row | figure | limit | load |
|---|---|---|---|
| `loop_phase_margin` | `loop.phase_margin_deg` | at least 50 degrees | source through R_in |
| `loop_gain_margin` | `loop.gain_margin_db` | at least 10 dB | source through R_in |
| `loop_phase_margin_coupling` | `loop.phase_margin_deg` | at least 50 degrees | 62 nF |
| `loop_gain_margin_coupling` | `loop.gain_margin_db` | at least 10 dB | 62 nF |
| `loop_phase_margin_small_coupling` | `loop.phase_margin_small_deg` | at least 50 degrees | 10 pF |
| `loop_gain_margin_small_coupling` | `loop.gain_margin_small_db` | at least 10 dB | 10 pF |

A loop of an integrator and one pole overshoots a step by 18.1% at 50 degrees, by 20.2% at 48 and by 23.3% at 45, so 50 degrees is the round figure under the 20% of the `overshoot` row.

Two more views serve this note and the mend, and no row reads them. With `miller = 1` the main break is joined by 1e21 H and its driving side held by 1 F, which closes it at DC and opens it over the sweep, and the probe sits at the end of RZ on NC, so the bench measures the Miller loop alone. With `hold = 1` the gate of MN2C moves to a copy of its bias net that the same inductor joins to that net at DC and 1 F holds still, which cuts the path through that gate and leaves the rest of the loop as drawn. Before the mend that net was VBA. Since the mend it is VBN, and the Miller view's RZ runs from NC to S2.

```
signoff sim signoff/rectifier.toml loop -j 6 --out build/sim_loop_ext
signoff sim signoff/rectifier.toml loop --at miller=1 --at small=0 --at temp=-40,27,85 --at vdd=1.08,1.2 -j 6 --out build/sim_miller
signoff sim signoff/rectifier.toml loop --at hold=1 --at small=0 --at temp=-40,27,85 --at vdd=1.08,1.2 -j 6 --out build/sim_hold
python3 doc/rectifier/stability_study.py table build/sim_loop_ext
```

Every figure below comes from these runs on the extracted netlist unless it names the schematic. They were made with 40 points a decade. The bench now sweeps 20 a decade, which is cheaper, and taking every other point of the same 36 runs moved no phase margin by more than 0.25 degrees and no gain margin by more than 0.04 dB, nor any Nyquist count.

The sections from here to "What a mend must change" analyse the cell before the mend, with the gate of MN2C on VBA and CC with RZ from G1 to G2. The last section gives the mend and its figures.

## The loops

| loop | path | sense | active |
|---|---|---|---|
| positive half | X, MA (common gate, Av1), G1, M1, X | negative | at rest and for positive input |
| negative half | G1, MN2 (Av2), G2, M2, M3 and M4, X, MA, G1 | negative | for negative input, where G2 is high |
| Miller | G1, MN2, G2, RZ, CC, G1 | negative, local | wherever G2 is not railed |
| through VBA | G1, MN2, G2 and N2, gate of MN2C, VBA, MA, G1 | positive above about 0.4 kHz | wherever MN2C sees a swing |
| through VBT and VBPC | VBA, XB, VBT (MBT rides on XB), gate of MAT; VBA, MNS, VBPC, gates of MPAC and MPL2C | weak | always |

The positive and negative halves both close through MA and G1, so the break at G1 opens both, and the path through VBA, which starts at G1 and ends in MA, passes the break too and is part of the measured T. The Miller loop does not pass the break and stays closed. The bias paths through VBT and VBPC reach only the gates of cascodes, whose output moves with their gate by the ratio of the output conductance of the device below to the cascode's transconductance, about 2e-2 here, so they are left out of the hand calculation.

## Hand calculation at tt, 27 C, 1.2 V

The small-signal values come from the operating point at rest on the schematic, in a copy of the loop bench's deck (`points/run.sp` of `signoff sim signoff/rectifier.toml loop --schematic --corner tt --at temp=27,-40 --at vdd=1.2 --at small=0`) whose control part was replaced by hand with an `op` that prints each device's `gm`, `gmbs`, `gds`, `cgs`, `cgd` and `cgg`. R_in is the drop across it with 1 uA of DC input over that current, and CC the value that ngspice's `show` gives for it in the same deck.

| quantity | value |
|---|---|
| M1: gm | 1.584 uS at 62.6 nA |
| MA: gm, gmb, gds | 1.018 uS, 0.195 uS, 19.1 nS at 38.6 nA |
| MAT: gm + gmb, gds | 1.207 uS, 17.3 nS |
| MPA: gds; MPAC: gm + gmb, gds | 17.2 nS; 0.859 uS, 6.64 nS |
| MN2 + MN2X: gm, gds | 1.585 uS, 38.5 nS |
| MN2C: gm + gmb, gds (triode, VDS of 26 mV), cgd, cgs | 1.684 uS, 1.586 uS, 39.5 fF, 35.7 fF |
| MPL2C: gm + gmb, gds; MPL2 and MPL2B: gds | 1.409 uS, 10.5 nS; 20.4 nS |
| MBA: gm, gmb; MNS: gm, gmb | 1.110 uS, 0.211 uS; 1.126 uS, 0.214 uS |
| R_in, RX, CC | 24.86 kOhm, 1.33 MOhm, 206.0 fF |
| gates on G1 (cgg of M1, M6, MN2, MN2X) | 0.240 pF |

**Positive half.** G1 sees the cascoded NMOS side, (gm + gmb)_MAT / gds_MAT x 1 / gds_MA = 3.66 GOhm, against the cascoded PMOS load, 7.51 GOhm, so R_G1 = 2.46 GOhm and Av1 = (gm + gmb)_MA R_G1 = 2983. X sees R_in, since MA looks into a cascode and M1 into its own 43 MOhm. The low-frequency return ratio is T0 = gm_M1 R_in Av1 = 117.5 (41.4 dB).

**Miller capacitance and the dominant pole.** G2 sees MN2 under MN2C in triode, r_o,MN2 (1 + (gm + gmb)_MN2C / gds_MN2C) + 1 / gds_MN2C = 54.2 MOhm, against 6.56 GOhm of the PMOS load, so Av2 = 1.585 uS x 53.8 MOhm = 85.3. CC multiplied by 1 + Av2 gives 17.8 pF, and G1 carries 18.0 pF with its gates. The dominant pole is then 1 / (2 pi R_G1 C_G1) = 3.6 Hz, and the unity-gain frequency of this path alone is f_u0 = T0 x 3.6 Hz = 422 Hz.

**Path through VBA.** MN2C is in triode at rest, so N2 follows G2: N2 / G1 = -(gds_MN2C Av2 + gm_MN2) / (gm + gmb + gds of MN2C + gds_MN2) = -41.4 against -85.3 for G2. Both couple into VBA, through cgd and cgs of MN2C, as a charge of 39.5 fF x 85.3 + 35.7 fF x 41.4 = 4.85 pF per volt on G1. VBA is the diode MBA on XB, which RX holds with MBA and MNS both on it, so XB follows VBA by (gm_MBA + gm_MNS) / (1 / RX + sum of gm + gmb) = 0.655, and VBA looks like 1 / (gm_MBA - (gm + gmb)_MBA x 0.655) = 4.09 MOhm. A volt on G1 therefore moves VBA by -j omega K, with K = 4.85 pF x 4.09 MOhm = 1.98e-5 s. MA turns that into a current into G1 with gm_MA, while the main path reaches MA through X with (gm + gmb)_MA gm_M1 R_in. The two cancel at f_z = (gm + gmb)_MA gm_M1 R_in / (2 pi gm_MA K) = 377 Hz, a right-half-plane zero, and above it T no longer falls but levels off at

rho = f_u0 / f_z = gm_MA K / C_G1 = 1.12,

with the phase of -180 degrees. In words, above a few hundred hertz a swing on G1 reaches MA through the gate of MN2C more strongly than through X, and in the opposite sense. The Miller multiplication cancels in rho (K and C_G1 both scale with Av2), so rho is about gm_MA R_VBA (cgd + cgs N2/G2) / CC, and it needs no knowledge of the positive half.

**Against the bench.** At rest at tt, 27 C, 1.2 V:

| figure | hand | schematic | extracted |
|---|---|---|---|
| low-frequency gain | 117.5 (41.4 dB) | 127.6 (42.12 dB) | 126.9 (42.07 dB) |
| unity-gain frequency with the gate of MN2C held | 422 Hz | 444 Hz | 387 Hz |
| level of T over 5 to 30 kHz (rho) | 1.12 | 0.86 to 1.00 | 0.88 to 0.98 |
| unity-gain frequency | none, for rho above 1 | 773 Hz | 661 Hz |
| phase margin, gain margin | none | 34.5 degrees, 0.38 dB | 34.5 degrees, 0.33 dB |

The gain and the unity-gain frequency of the main path agree within 9%, and the plateau within 12 to 30%. The unity-gain frequency of the whole loop does not, and the hand figure cannot: with rho near 1 the crossing lies at f_u0 / sqrt(1 - rho^2), which moves from 460 Hz to infinity as rho goes from 0.4 to 1, so a 15% error in rho decides whether there is a crossing at all. That part of the second view is a listed miss. What the hand calculation does fix is the mechanism, and the bench's gain margin of 0.33 dB is the measure of it: the plateau sits within 4% of 0 dB.

## The bench at every corner

Least margins over the points that regulate, from `build/sim_loop_ext`. Every run fails, because at -4 uA X sits 0.38 to 0.71 V below VSS: RS2 and RS5 cap the negative half near 3.5 uA (design review row 32), so at that point no loop exists. The figures are therefore printed in the bench's log and not as figures of the rows, which stand in `signoff/pending`.

| corner | phase margin, source (point, unity) | gain margin, source (point, -180 degrees) | unstable, source | phase margin, 10 pF | gain margin, 10 pF | unstable, 10 pF |
|---|---|---|---|---|---|---|
| tt, -40 C, 1.08 V | -30.0 (rest, 52 kHz) | -0.9 dB (rest, 6.4 kHz) | rest | -27.9 (-2 uA) | -21.0 dB (-2 uA) | +20 nA, -200 nA, -2 uA |
| tt, -40 C, 1.2 V | -35.2 (rest, 61 kHz) | -1.2 dB (rest, 6.3 kHz) | rest | -28.2 (-2 uA) | -21.0 dB (-2 uA) | +20 nA, -200 nA, -2 uA |
| tt, 27 C, 1.08 V | 35.5 (rest, 629 Hz) | 0.7 dB (rest, 12 kHz) | none | -30.0 (-2 uA) | -22.4 dB (-2 uA) | -200 nA, -2 uA |
| tt, 27 C, 1.2 V | 34.5 (rest, 661 Hz) | 0.3 dB (rest, 12 kHz) | none | -30.3 (-2 uA) | -22.4 dB (-2 uA) | +20 nA, -200 nA, -2 uA |
| tt, 85 C, 1.08 V | 45.8 (-2 uA, 146 kHz) | 3.6 dB (rest, 9.6 kHz) | none | -32.7 (-2 uA) | -24.2 dB (-2 uA) | -200 nA, -2 uA |
| tt, 85 C, 1.2 V | 45.5 (-2 uA, 152 kHz) | 3.6 dB (rest, 11 kHz) | none | -33.0 (-2 uA) | -24.1 dB (-2 uA) | -200 nA, -2 uA |
| ss, -40 C, 1.08 V | 18.1 (rest, 911 Hz) | 0.1 dB (rest, 5.6 kHz) | none | -17.5 (-2 uA) | -12.6 dB (-2 uA) | +20 nA, -2 uA |
| ss, -40 C, 1.2 V | -20.3 (rest, 34 kHz) | -0.5 dB (rest, 5.5 kHz) | rest | -18.0 (-2 uA) | -12.2 dB (-2 uA) | +20 nA, -2 uA |
| ss, 27 C, 1.08 V | 30.9 (rest, 491 Hz) | 0.9 dB (rest, 11 kHz) | none | -19.4 (-2 uA) | -17.6 dB (-2 uA) | -2 uA |
| ss, 27 C, 1.2 V | 31.9 (rest, 495 Hz) | 0.5 dB (rest, 11 kHz) | none | -20.0 (-2 uA) | -16.8 dB (-2 uA) | -2 uA |
| ss, 85 C, 1.08 V | 29.9 (rest, 897 Hz) | 2.4 dB (rest, 4.9 kHz) | none | -23.1 (-2 uA) | -21.5 dB (-2 uA) | -200 nA, -2 uA |
| ss, 85 C, 1.2 V | 33.5 (rest, 832 Hz) | 2.9 dB (rest, 6.3 kHz) | none | -22.8 (-2 uA) | -20.7 dB (-2 uA) | -200 nA, -2 uA |
| ff, -40 C, 1.08 V | -26.1 (rest, 47 kHz) | -0.6 dB (rest, 7.8 kHz) | rest | -38.8 (-2 uA) | -24.9 dB (-2 uA) | +20 nA, -200 nA, -2 uA |
| ff, -40 C, 1.2 V | -32.3 (rest, 58 kHz) | -0.9 dB (rest, 7.6 kHz) | rest | -39.1 (-2 uA) | -25.0 dB (-2 uA) | +20 nA, -200 nA, -2 uA |
| ff, 27 C, 1.08 V | 40.1 (-2 uA, 173 kHz) | 1.6 dB (rest, 16 kHz) | none | -40.5 (-2 uA) | -25.2 dB (-2 uA) | +20 nA, -200 nA, -2 uA |
| ff, 27 C, 1.2 V | 39.0 (-2 uA, 179 kHz) | 1.2 dB (rest, 15 kHz) | none | -40.9 (-2 uA) | -25.3 dB (-2 uA) | +20 nA, -200 nA, -2 uA |
| ff, 85 C, 1.08 V | 44.0 (-2 uA, 143 kHz) | 6.1 dB (+20 nA, 36 kHz) | none | -41.4 (-2 uA) | -25.2 dB (-2 uA) | -200 nA, -2 uA |
| ff, 85 C, 1.2 V | 43.4 (-2 uA, 148 kHz) | 5.9 dB (+20 nA, 36 kHz) | none | -41.5 (-2 uA) | -25.3 dB (-2 uA) | -200 nA, -2 uA |

With VIN driven through R_in the least margins lie at rest at every corner except three at 85 C and ff, 27 C, where the negative half at -2 uA has the least phase margin (39.0 to 45.8 degrees). No corner meets either row.

**The Miller loop alone** (`build/sim_miller`) is stable wherever it has gain. At rest and at -20 nA, -200 nA and -2 uA its phase margin is 71.8 degrees or more and its gain margin 19.1 dB or more at every corner, with unity near 0.3 MHz. At the positive points G2 sits low, MN2 and MN2C leave saturation, and the Miller loop's gain stays below 0.61 over the whole sweep (`python3 doc/rectifier/stability_study.py peak build/sim_miller`), so it cannot encircle -1. The network opened at G1 is therefore stable, and the Nyquist counts above need no open-loop poles added.

**With the gate of MN2C held** (`build/sim_hold`) no point is unstable, and the least margins move to -2 uA at every corner: 44.8 to 57.6 degrees and 11.1 to 14.7 dB. At rest at tt, 1.2 V the phase margin becomes 90.7 degrees at -40 C and 95.6 degrees at 27 C (102.2 degrees on the schematic). The rows at 50 degrees then miss only at ff (44.8 to 48.4 degrees below 85 C) and at tt, -40 C, 1.2 V they pass by 0.2 degrees.

## Why -40 C is the worst

The plateau rho sets both margins at rest. The phase margin is about arccos rho where the integrator part of T has fallen to sqrt(1 - rho^2), and the gain margin is -20 log rho. rho is gm_MA R_VBA (cgd + cgs N2/G2) / CC. MA runs in weak inversion, where gm = ID / (n UT) grows as the temperature falls, while R_VBA, set by RX and the ratio of the diode's gm to that of XB's load, barely moves, and CC is a MIM capacitor. From the operating points of the schematic, gm_MA rises by 12.7% from 27 to -40 C, R_VBA falls by 5% (4.09 to 3.89 MOhm) and the coupling capacitance cgd + cgs N2/G2 rises by 10% (N2/G2 is 0.53 against 0.49), so rho should rise by 18%, to 1.32. The bench's plateau at 10 kHz on the extracted netlist is 0.949 at 27 C, 1.148 at -40 C (21% higher) and 0.658 at 85 C. Above 1 the loop is unstable at rest, and the Nyquist count says so at tt and ff at both supplies and at ss, 1.2 V, while ss, -40 C, 1.08 V reads 0.1 dB of gain margin and stable. That is the same split as the start-up table (Start-up and states of the rectifier): every -40 C point misses by 27 to 60% in its worst start except ss, -40 C, 1.08 V at 0.4%. ngspice holds RX still over temperature with the kit's combined models (design review row 22). With the kit's coefficient RX is 17% higher at -40 C, R_VBA with it, and -40 C worse still.

## Phase margin and overshoot

The second-order relation overstates the step overshoot of this loop, because the path through VBA is in T but not in the forward path to the output. The output follows the input through X and MA alone, so the closed loop from input to G1 is T_held / (1 + T) rather than T / (1 + T), and its step response has far less peaking than a second-order loop with the same margin. `python3 doc/rectifier/stability_study.py overshoot` computes the step response of T_held / (1 + T) from the two runs by the sine integral of its real part. Against the step bench on the extracted netlist (`signoff sim signoff/rectifier.toml step --corner tt --at temp=27,-40 --at vdd=1.2`):

| point | phase margin | second-order overshoot | T_held / (1 + T) | step bench, four edges |
|---|---|---|---|---|
| +20 nA, tt, 27 C, 1.2 V | 47.4 | 20.8% | 8.7% | 7.6, 7.4, 9.3, 9.2% |
| +200 nA, tt, 27 C, 1.2 V | 75.0 | 0.0% | 1.1% | 1.1, 1.4, 1.2, 1.4% |
| +2 uA, tt, 27 C, 1.2 V | 85.3 | 0.0% | 2.4% | 2.5, 2.6, 2.6, 2.7% |
| -2 uA, tt, 27 C, 1.2 V | 43.4 | 25.1% | 21.2% | 15.3, 10.7, 11.4, 17.6% |
| +20 nA, tt, -40 C, 1.2 V | 40.4 | 28.5% | 19.8% | 17.1, 19.1, 22.7, 21.5% |
| +200 nA, tt, -40 C, 1.2 V | 74.2 | 0.1% | 2.2% | 2.6, 2.5, 2.4, 2.6% |
| +2 uA, tt, -40 C, 1.2 V | 86.3 | 0.0% | 2.8% | 3.2, 3.1, 3.2, 3.3% |
| -2 uA, tt, -40 C, 1.2 V | 40.9 | 27.9% | 24.7% | 19.5, 13.2, 13.7, 21.8% |

At the positive points the closed loop built from the bench's two runs gives the step bench's overshoot within 3.6 points, and the second-order relation is 2.4 times too high at +20 nA and 27 C. At -2 uA both predictions exceed the steps of 10% (200 nA), whose edges differ by 7 to 8 points from each other, as a small-signal figure of a loop whose gain changes along the step would. Against the rows, the second-order relation is the safe side, which is why the row asks for 50 degrees. A gain off by 2 would move the plateau to 0.5 or 1.9 and the +20 nA margin by tens of degrees, and an injection of the wrong sense reads as positive feedback at DC, so either would show here.

## The rows of the design review

**Row 23, overshoot of the +-20 nA steps (36.6% at ss, -40 C, 1.2 V).** This is the positive-half loop at +20 nA with the path through VBA. At ss, -40 C, 1.2 V it has 37.7 degrees and 3.3 dB there, and with the gate of MN2C held 83 degrees at tt. The path removes 36 to 43 degrees of margin at +20 nA at tt, 1.2 V, and T_held / (1 + T) reproduces the overshoot at tt (table above).

**Row 30, the oscillation from the operating point at -40 C.** The loop is linearly unstable at rest, with rho above 1. A rational fit of 1 + T at rest (`python3 doc/rectifier/stability_study.py poles`, AAA to 1e-4 from 1 Hz to 100 MHz) puts its right-half-plane zeros, the growing closed-loop poles, at 3.1e4 and 5.6e4 per second at tt, -40 C, 1.2 V, at 3.0e4 to 3.5e4 per second with 4.3 kHz of ringing at 1.08 V, at 2.3e4 to 3.6e4 per second with 5.7 to 7.0 kHz at ff, and at 1.4e4 per second with 5.0 kHz at ss, -40 C, 1.2 V. At ss, -40 C, 1.08 V and at tt, 27 C, 1.2 V it finds none. The start-up bench started from the operating point with 1 nA into X for 20 us and no preset of G2 (`signoff sim signoff/rectifier.toml startup --samples 0 --corner tt,ss,ff --at kick=1 --at kick_ua=0.001 --at preset=0 --at temp=-40,27 --at vdd=1.2`) shows the growth. At tt, -40 C, 1.2 V, in a copy of that run's deck with steps of at most 0.2 us and the output written out (edited by hand, not in the repository), the output leaves rest without ringing and grows by e every 5.5 to 6.4 us (1.6e5 to 1.8e5 per second) from 10 to 28 us. In the run as committed, with steps of 3 us, it swings from 50 to 88 nA between 30 and 100 us. That is the kind the bench names, a real growth in the band where |T| exceeds 1 with the phase past -180 degrees (6.3 to 61 kHz), but three times faster than the fit. The zeros of 1 + T are ill-conditioned there: |1 + T| is 0.15 over the plateau, so an error of 10% in T is one of 70% in 1 + T. At ff, -40 C, 1.2 V the same small kick leaves the output 13.6% from rest after 1 ms, while at tt, ss and ff, 27 C it decays (0.0002, 0.0006 and 0.00001% after 1 ms). The runaway does not settle into a sine. It ends in the relaxation of row 28, so in these runs we did not see the 43 kHz of row 30, whose runs were on the schematic.

**Row 28, the slow oscillation after a cold start.** This is large-signal. Once the fast loop runs away, G2 is driven to one of its levels (0.03 or 0.24 V in the run above), MN2C changes region, Av2 and with it rho collapse, and the fast loop is stable again with G2 parked. G2 then drifts back with the small difference between MN2 and its load until rho exceeds 1 and the loop runs away again. By hand, G2 carries CC (0.206 pF, to the large Miller capacitance of G1), the gates of M2 and M5 (37 fF each), MN2C's cgd (40 fF) and the junctions of MC4D, MPL2C and MN2C, about 0.4 pF, and the trip offset set by MN2X is 0.97 nA at tt, 27 C. One edge of 0.23 V then takes 0.4 pF x 0.23 V / 1 nA = 92 us, and a period of two edges about 0.2 ms, inside the 0.1 to 1 ms seen. In the run above the drift is slower than that bound (0.15 to 0.42 mV/us, 0.06 to 0.17 nA on 0.4 pF) and the bursts come about 0.5 ms apart, since the positive half holds M1 near the trip while G2 drifts. The kick case (`startup_kick`, G2 set to 0.25 V and 1 uA into X for 20 us) puts the cell straight into this cycle, and from 1 ms on it reads 25.0 and 32.4% at tt, -40 C and 8.0 and 13.9% at ff, -40 C, against 0.4% at ss, -40 C and under 0.1% at 27 and 85 C. At tt, 27 C the loop is stable (gain margin 0.3 dB) and the kick decays, while a cold start ends 11.6 to 17.2% from rest: one operating point with two amplitudes, which no AC margin can show.

**Row 31, VIN on 10 pF.** X then has R_in in series with 10 pF to ground, a second integrator below 0.64 MHz, and the loop's low-frequency gain rises to 80 dB and more. At tt, 27 C, 1.2 V the bench reads 29.6 degrees at rest, and +20 nA, -200 nA and -2 uA unstable, with the phase through -180 degrees at 92, 111 and 95 kHz. The start-up run with VIN on 10 pF (`signoff sim signoff/rectifier.toml startup --samples 0 --corner tt,ss,ff --at small=1 --at temp=27,-40 --at vdd=1.2`) ends in an oscillation of about 1 uA mean whose output crosses its mean at 124 kHz at tt, 27 C, 1.2 V, and at 115 to 130 kHz at the other five points. The cycle passes through the unstable points, and its frequency is within 1.35 times the bench's -180 degree crossings there, against a unity-gain frequency of 52 kHz at rest.

## Which rows judge rest

The loop rows are necessary for rest and not sufficient. A loop that meets them at every bias point can still hold a large-signal cycle such as that of row 28, which leaves the small-signal region at G2. Rest is judged by the start-up rows, which run transients: `startup` (cold starts with VIN on a charged coupling capacitor), `startup_mc` (the same over mismatch), `startup_kick` (a large kick at rest), `startup_wake_rtc` (a wake-up from an empty coupling capacitor) and `startup_small_coupling` (VIN on 10 pF, outside the port's condition). `startup_states` counts DC states and sees none of this (design review row 34).

## What a mend must change

- The path through VBA must go. rho must fall below 0.64 for 50 degrees at rest and below 0.32 for 10 dB, at -40 C with the kit's coefficient on RX, so at least a factor of 4 from 1.32 by hand. Holding the gate of MN2C still does this at every corner (the held view). A stiff VBA, a separate bias for MN2C, or an Av2 whose cascode sees no swing are the ways to it. The hand-over that now leans on this path must then become fast on its own.
- The negative half at -2 uA keeps 44.8 to 57.6 degrees with the gate held, and misses 50 degrees at ff below 85 C. This note has no hand figure for that loop yet. Its poles lie at G2 and at the mirror M3 and M4, and RS2 sets the gain of M2 at microamps.
- At -4 uA the negative half clips (row 32), and the loop does not exist there until RS2 and RS5 are lowered or MC2 and MC5 get more headroom.
- With VIN on 10 pF the second integrator at X takes 90 degrees, so only a much faster positive half or a minimum coupling capacitance, as the port table states, can help. The margin there is atan(omega_u R_in C_in), which with 10 pF needs a unity-gain frequency near 0.8 MHz for 50 degrees (design review row 36).

## The mend

The mend changes three things and keeps every block of the paper.

- The gate of MN2C sits on VBN, a bias of its own. MPN and MBN are three copies of MPX and MBA, and the source of MBN sits on XN, which RXN, a copy of RX, holds where RX holds XB. VBN equals VBA within a millivolt (0.52874 V against 0.52939 V at tt, 27 C, 1.2 V) and follows RX over temperature, but no gate on a signal node reaches VBA any more. MA's own gate, with its source on X, is the last coupling into VBA, and X is the regulated node.
- CC with RZ runs from G1 to S2, the source of M2, instead of to G2. While M2 is off, S2 sits at VSS through RS2, so the hand-over between the halves moves no charge through CC. Before the mend the hand-over had to move CC by the 0.19 V step of G2, and that charge came through Av1, so X left its level by up to 0.94 mV for about 75 us at each crossing (a trace of the 2 mV tone at ss, 85 C, 1.2 V with the gate of MN2C on its own bias and CC still on G2). The lost input charge is CC x dV_G2 / (gm_MA R_in), about 40 times the charge on CC. The path through VBA had hidden this, because it fed the same step of G2 into MA, which is why every attempt that cut that path cost the 2 mV tone 10% or more.
- RS2 and RS5 are shorter (L = 3 um, 21.6 kOhm at tt, 27 C), so the negative half carries the 4 uA peak of the 100 mV tone. With 45 kOhm, M2 sat between 0.15 V of degeneration and MC2, and X left the supplies at -4 uA (row 32).

Once M2 conducts, S2 follows G2 by alpha = gm2 RS2 / (1 + (gm2 + gmb2) RS2), and CC becomes a Miller capacitor of alpha CC around MN2 and M2. The current through M2 is then alpha / RS2 times the swing of G2, so at microamps the unity-gain frequency of the negative half is

f_u = gm_MA R_in / (2 pi RS2 CC),

whatever the current and whatever M2's transconductance. At -2 uA at tt, 27 C, 1.2 V on the schematic (gm_MA 1.018 uS, R_in 24.86 kOhm, RS2 21.57 kOhm as the drop over the current, CC 1.941 pF as ngspice lists it, gm2 26.0 uS, gmb2 5.1 uS, so alpha 0.336) that is 96 kHz, against 119.5 kHz from the bench (`signoff sim signoff/rectifier.toml loop --schematic --corner tt --at temp=27 --at vdd=1.2 --at small=0`), and 107 kHz at -4 uA. The G2 pole at tens of nanoamps limits how large f_u may grow, and a CC of 1.94 pF keeps the phase margin at -4 uA above 50 degrees at ff, where M2 sits closest to triode.

At rest and in the positive half, S2 is at VSS and CC is simply part of C_G1, which is now about 2.2 pF against 18 pF of Miller capacitance before. By hand the main path then crosses unity near 3.5 kHz at tt, 27 C, 1.2 V (T0 of 117.5 over 2 pi x 2.46 GOhm x 2.18 pF). The bench reads 13.3 kHz on the schematic, with a gain margin of 10.0 dB at 42 kHz, and 9.15 dB at ff, 27 C, 1.2 V. With only 2 pF on G1, the gate-drain capacitance of MAT couples G1 into VBT, XB and VBA, the bias path of design review row 23, and T levels off at +3 to +5 dB from 1.5 to 6 kHz. Holding VBT, VBA or XB with 1 F lifts that gain margin to 49 to 52 dB, while holding VBN, VBPC, IBIAS or S2 changes nothing (decks of the second fresh review, design review row 52). On the extracted netlist the layout's wiring, 16.8 fF of it from G1 to G2, lifts the least gain margin at rest to 16.5 dB.

### Least margins after the mend

From the whole sign-off of the mend on the extracted netlist (`signoff run signoff/rectifier.toml`, then `python3 doc/rectifier/stability_study.py table` on its folder), with VIN driven through R_in. The figures after the mend in this section come from that run.

| corner | least phase margin (point, unity Hz) | least gain margin (point, Hz) |
|---|---|---|
| ff, -40 C, 1.08 V | 62.1 (-4 uA, 1.09e+05) | 17.3 (-2 uA, 9.466e+05) |
| ff, -40 C, 1.2 V | 63.2 (-200 nA, 1.2e+05) | 17.1 (-2 uA, 9.558e+05) |
| ff, 27 C, 1.08 V | 55.9 (-4 uA, 9.22e+04) | 19.4 (-2 uA, 8.343e+05) |
| ff, 27 C, 1.2 V | 59.6 (-4 uA, 9.85e+04) | 19.2 (-2 uA, 8.413e+05) |
| ff, 85 C, 1.08 V | 53.7 (-4 uA, 8e+04) | 16.7 (rest, 1.243e+05) |
| ff, 85 C, 1.2 V | 56.4 (-4 uA, 8.54e+04) | 16.5 (rest, 1.242e+05) |
| ss, -40 C, 1.08 V | 66.4 (-20 nA, 8.14e+04) | 12.9 (-2 uA, 1.015e+06) |
| ss, -40 C, 1.2 V | 66.1 (-20 nA, 8.21e+04) | 12.8 (-2 uA, 1.024e+06) |
| ss, 27 C, 1.08 V | 67.8 (-20 nA, 6.72e+04) | 15.2 (-2 uA, 9.308e+05) |
| ss, 27 C, 1.2 V | 67.6 (-20 nA, 6.74e+04) | 15.0 (-2 uA, 9.351e+05) |
| ss, 85 C, 1.08 V | 72.5 (-20 nA, 4.76e+04) | 17.1 (-2 uA, 8.331e+05) |
| ss, 85 C, 1.2 V | 72.4 (-20 nA, 4.77e+04) | 16.8 (-2 uA, 8.355e+05) |
| tt, -40 C, 1.08 V | 64.3 (-20 nA, 8.07e+04) | 15.0 (-2 uA, 9.993e+05) |
| tt, -40 C, 1.2 V | 64.1 (-20 nA, 8.09e+04) | 14.8 (-2 uA, 1.007e+06) |
| tt, 27 C, 1.08 V | 68.7 (-4 uA, 9.25e+04) | 17.3 (-2 uA, 9.013e+05) |
| tt, 27 C, 1.2 V | 68.9 (-200 nA, 1.02e+05) | 17.1 (-2 uA, 9.071e+05) |
| tt, 85 C, 1.08 V | 64.6 (-4 uA, 7.93e+04) | 18.9 (-2 uA, 7.927e+05) |
| tt, 85 C, 1.2 V | 67.1 (-200 nA, 8.54e+04) | 18.5 (rest, 1.084e+05) |

Every point regulates, -4 uA included, and no point is unstable by the Nyquist count. The least phase margin sits at -4 uA at ff, and the least gain margin at -2 uA at ss, -40 C. With VIN on 10 pF the mended loop is worse than before (-25.1 to -65.5 degrees and -31.0 to -35.7 dB, all at -20 nA, against -17.5 to -41.5 degrees and -12.2 to -25.3 dB at -2 uA before), because the second integrator at X now meets a negative half that is faster at tens of nanoamps. Those rows lie outside the port's condition and stand as out of reach in `signoff/pending`. With VIN on 62 nF, the least coupling capacitance of the port, every point reads the margins of the source case within 0.1 degrees and 0.01 dB (53.66 degrees at -4 uA, ff, 85 C, 1.08 V and 12.77 dB at -2 uA, ss, -40 C, 1.2 V, rows `loop_phase_margin_coupling` and `loop_gain_margin_coupling`).

### Before and after

The worst figure of every rectifier row on the extracted netlist, before the mend (the last whole sign-off before it) and after it (the sign-off above):

| row | before | after |
|---|---|---|
| `rectified_error` | -6.376% (ff -40 1.08) | -7.384% (ss 85 1.2) |
| `asymmetry` | 3.963% (ff 27 1.08) | 3.367% (ff 27 1.08) |
| `asymmetry_mc` | 26.27% (ss -40 1.2, 3sigma of 40 samples) | 36.86% (ss -40 1.2, 3sigma of 40 samples) |
| `quiescent` | 0.304 uA (ff 85 1.2) | 0.4263 uA (ff 85 1.2) |
| `area` | 5492 um2 (the bounding box of rectifier) | 8418 um2 (the bounding box of rectifier) |
| `overshoot` | 36.64% (ss -40 1.2) | 0.6297% (ss 85 1.08) |
| `rectified_error_iout_low` | -6.719% (ff iout_v=0.45 -40 1.08) | -6.634% (ss iout_v=0.45 85 1.2) |
| `rectified_error_iout_high` | 5.217% (ff iout_top=0.15 85 1.08) | -7.443% (ss iout_top=0.15 85 1.2) |
| `asymmetry_iout_low` | 3.949% (ff iout_v=0.45 27 1.08) | 3.369% (ff iout_v=0.45 27 1.08) |
| `asymmetry_iout_high` | 3.98% (ff iout_top=0.15 27 1.08) | 3.375% (ff iout_top=0.15 27 1.08) |
| `startup` | 60.06% (ss -40 1.2) | 22.56% (ss -40 1.2) |
| `asymmetry_full_scale` | no row | 16.78% (ff amp=0.1 85 1.2) |
| `rectified_error_mc` | no row | -33.2% (tt 85 1.2 sample 39) |
| `startup_mc` | 100.4% (tt -40 1.2 sample 5) | 17.14% (tt -40 1.2 sample 15) |
| `startup_small_coupling` | no figure (16 of 18 runs failed) | no figure (1 of 18 runs failed) |
| `startup_kick` | 32.43% (tt kick=1 -40 1.2) | 0.05117% (ss kick=1 27 1.2) |
| `startup_states` | 1 (at least 1, at most 1) at tt temp=-40 | 1 (at least 1, at most 1) at tt temp=-40 |
| `loop_phase_margin` | no figure (18 of 18 runs failed) | 53.74 degrees (ff 85 1.08) |
| `loop_gain_margin` | no figure (18 of 18 runs failed) | 12.77 dB (ss -40 1.2) |
| `loop_phase_margin_small_coupling` | no figure (18 of 18 runs failed) | -65.49 degrees (ff small=1 85 1.2) |
| `loop_gain_margin_small_coupling` | no figure (18 of 18 runs failed) | -35.66 dB (ff small=1 85 1.2) |
| `rectified_error_rtc` | 8.896% (ff 85 1.08) | 8.413% (ff 85 1.08) |
| `asymmetry_rtc` | 6.483% (ff 85 1.08) | 5.487% (ff 85 1.08) |

The loop rows had no figure before, because every run failed at -4 uA. Every row met before is still met. Of the pending rows, `overshoot`, `startup_kick`, `loop_phase_margin` and `loop_gain_margin` are now met, `startup`, `startup_mc` and `asymmetry_rtc` improved, and `asymmetry_mc` grew from 26.3 to 36.9%, which breaks the mend's condition that no pending figure grows (design review row 54). The rows with VIN on 10 pF read worse, and `rectified_error` lost a point at ss, 85 C while it stays met.

### Attempts

Each attempt below was built from source (schematic, layout and extraction) in a scratch copy that is not in the repository and run with `signoff sim` over all 18 points on the extracted netlist, except the first, which ran on the schematic.

| attempt | change | loop margins | 2 mV tone | asymmetry with the coefficient | start-up |
|---|---|---|---|---|---|
| 1 | gate of MN2C on a long, narrow diode of its own; CC still on G2 | 52.4 degrees, 10.4 dB (schematic, without -4 uA) | -12.0% | not run | kick 0.18% (schematic) |
| 2 | as 1, with CC (25 x 25 um) on S2 through RZ, a 33 fF capacitor from G1 to G2, RS2 and RS5 at 25 kOhm, M3, M4 and the replica at 48 um, MC2 and MC5 at 40 um | 44.4 degrees, 14.7 dB | -9.14% | 8.13% | 36.1%, Monte Carlo 32.3%, kick 0.06% |
| 3 | as 2, with VBN a replica of VBA, the mirrors and cascodes back at their first widths, no capacitor from G1 to G2, CC at 31 x 31 um and RZ at 40 um (as built) | 53.7 degrees, 12.8 dB | -7.38% | 5.49% | 22.6%, Monte Carlo 17.1%, kick 0.05% |
| 3a | as 3, with 5 nA standing in M3 and the same current into G2 | 53.8 degrees, 12.6 dB | -8.33% | not run | 16.6%, and one step run at +-20 nA did not settle |
| 3b | as 3, with VBN 24 or 48 mV above VBA | not run on the extracted netlist | -8.50 / -9.54% | 6.90 / 7.51% | not run |

The start-up rows still miss after the third attempt, with no oscillation left (Start-up and states of the rectifier, After the loop mend).

## The hand-over of the negative half

The bench's fixed points miss the hand-over of the input to M2. Between rest and -20 nA, G2 rises from its rest level to where M2 conducts, the loop gain at 1 mHz climbs from about 45 to 75 dB, and the unity-gain frequency moves up towards the -180 degree crossing near 100 kHz (design review rows 49 and 66). Since this change the bench finds the hand-over in every run and measures it.

**How the bench finds it.** The sweep closes the loop and ramps the input from +20 nA to -20 nA in 8 s in one transient, VIN on 62 nF, from an operating point at +20 nA found by source stepping, and reads M2's current through a 0 V source moved into its source. ngspice's own `dc` sweep was tried first: under the sign-off's `ngbehavior=hsa` it starts every point afresh, and on this cell each point then falls back to source stepping (about 0.35 s a point). The inputs at which M2 has made 0.25, 1, 2, 3, 5, 10, 25, 50 and 99% of its rise, from its least current in the sweep to its current at -20 nA, become points, with one more beyond the 99% point by a quarter of the 1% to 99% span. The shares crowd the low end because the band where the margins dip lies between about 0.5 and 3% of the rise. A rise under 1 nA, a sweep that does not run to its end, or one whose input or X leaves the supplies fails the run with a line that says so. Legs of the same transient run on to -200 nA, -2 uA and -4 uA and from rest to +4 uA.

Each point, fixed or found, runs in an ngspice process of its own, with the state of the sweep at its input as a guess of every node. From there Newton converges in a few steps, where source stepping took 200 to 1000 iterations a point, and both AC runs of a point start from the same operating point. A point whose leg of the sweep failed starts from the guess near rest by source stepping, and a point that fails is run again with gmin stepping, as before. At each point of the hand-over the bench reads M2's current at the point's own operating point and fails the run if its share of the rise differs from the share the sweep gave by more than a quarter of it (0.2 points of share at least), so a ramp too fast to follow cannot place the points where it says.

**The operating point in the band is soft.** At -0.64 nA, ss, -40 C, 1.2 V three solutions that all meet the sign-off's tolerances put G2 at 0.2923 V (the sweep), 0.2935 V (a transient from rest that held still there) and 0.2948 V (Newton from the sweep, and source stepping), because G2 moves about 90 mV per nanoampere of input there and the sign-off's reltol of 1e-4 leaves a few picoamperes of current unbalanced. The phase margin moves by about 60 degrees per nanoampere in the same band, so a reading there carries up to about 1.6 degrees of this softness (2.5 mV of G2 is 0.027 nA of input). Before this change the bench found each point's operating point twice, by source stepping and by Newton, and at -0.5 nA the two runs could sit 10 uV apart at X and read 49.7 against 47.7 degrees at 100 times tighter tolerances (runs of this change, not in the repository).

**Least margins with the hand-over.** From `signoff sim signoff/rectifier.toml loop -j 6` on the extracted netlist with this change, VIN driven through R_in (1 F). The hand-over columns give the inputs at 1, 50 and 99% of M2's rise.

| corner | least phase margin (point) | least gain margin (point) | 1% | 50% | 99% |
|---|---|---|---|---|---|
| ff, -40 C, 1.08 V | 45.3 (1%, -0.988 nA) | 9.73 (2%, -1.2 nA) | -0.988 nA | -10.43 nA | -19.81 nA |
| ff, -40 C, 1.2 V | 45.3 (1%, -0.956 nA) | 9.73 (2%, -1.16 nA) | -0.956 nA | -10.42 nA | -19.81 nA |
| ff, 27 C, 1.08 V | 55.9 (-4 uA) | 11.76 (3%, -1.06 nA) | -0.590 nA | -10.36 nA | -19.81 nA |
| ff, 27 C, 1.2 V | 58.8 (2%, -0.82 nA) | 11.74 (3%, -1.04 nA) | -0.568 nA | -10.34 nA | -19.81 nA |
| ff, 85 C, 1.08 V | 53.7 (-4 uA) | 15.69 (5%, -0.599 nA) | +2.146 nA | -9.363 nA | -19.78 nA |
| ff, 85 C, 1.2 V | 56.4 (-4 uA) | 15.61 (5%, -0.583 nA) | +2.163 nA | -9.354 nA | -19.78 nA |
| ss, -40 C, 1.08 V | 43.1 (1%, -0.673 nA) | 10.88 (2%, -0.875 nA) | -0.673 nA | -10.26 nA | -19.81 nA |
| ss, -40 C, 1.2 V | 42.7 (1%, -0.639 nA) | 10.84 (2%, -0.841 nA) | -0.639 nA | -10.24 nA | -19.80 nA |
| ss, 27 C, 1.08 V | 57.1 (2%, -0.786 nA) | 12.88 (3%, -0.998 nA) | -0.549 nA | -10.23 nA | -19.80 nA |
| ss, 27 C, 1.2 V | 55.8 (2%, -0.766 nA) | 12.74 (3%, -0.978 nA) | -0.528 nA | -10.22 nA | -19.80 nA |
| ss, 85 C, 1.08 V | 70.7 (beyond, -24.9 nA) | 17.05 (-2 uA) | +0.417 nA | -10.26 nA | -19.81 nA |
| ss, 85 C, 1.2 V | 70.7 (beyond, -24.9 nA) | 16.29 (5%, -1.2 nA) | +0.439 nA | -10.25 nA | -19.81 nA |
| tt, -40 C, 1.08 V | 43.4 (1%, -0.836 nA) | 10.12 (2%, -1.04 nA) | -0.836 nA | -10.34 nA | -19.81 nA |
| tt, -40 C, 1.2 V | 43.4 (1%, -0.806 nA) | 10.12 (2%, -1.01 nA) | -0.806 nA | -10.32 nA | -19.81 nA |
| tt, 27 C, 1.08 V | 56.8 (2%, -0.893 nA) | 12.16 (3%, -1.11 nA) | -0.647 nA | -10.35 nA | -19.81 nA |
| tt, 27 C, 1.2 V | 56.4 (2%, -0.873 nA) | 12.12 (3%, -1.09 nA) | -0.626 nA | -10.34 nA | -19.81 nA |
| tt, 85 C, 1.08 V | 64.6 (-4 uA) | 16.13 (5%, -1.06 nA) | +0.877 nA | -10.11 nA | -19.80 nA |
| tt, 85 C, 1.2 V | 67.1 (-200 nA) | 15.83 (5%, -1.04 nA) | +0.898 nA | -10.10 nA | -19.80 nA |

At every -40 C point the phase margin falls under 50 degrees at the start of the hand-over, and at ff, -40 C the gain margin under 10 dB. At 85 C the trip lies on the positive side of rest, and M2 carries about a nanoampere at rest. Every point regulates, and no point is unstable by the Nyquist count. The fixed points read as in the sign-off of the commit before this change within 0.14 degrees, except rest, where the new operating point moves the phase margin by up to 2.6 degrees (113.5 against 116.1 degrees at ff, 27 C, 1.2 V with VIN on 62 nF), far above any least margin. With VIN on 62 nF the least margins read as with 1 F within 0.01 degrees and 0.001 dB; with VIN on 10 pF the least phase margin is now -313.5 to -46.9 degrees, the hand-over as unstable as -20 nA.

**Over mismatch** (rows `loop_phase_margin_mc` and `loop_gain_margin_mc`, 40 samples at ss, -40 C, 1.2 V, same run) every sample misses 50 degrees, from 39.0 degrees (sample 9, whose hand-over starts at +0.03 nA) to 49.8 degrees, and the least gain margin is 9.91 dB, under 10 dB in two samples. The 1% point of the hand-over lies between +16.2 and -11.6 nA over the samples. In six samples the leg of the sweep from rest to +4 uA gave no guess, four stopping with a time step too small between +1.2 and +9.4 nA and two with VIN running away, and their positive points started from the guess near rest; in one of the first sweeps, which rose from rest to +20 nA before falling, X ran up to 2.3 V near +6.6 nA in the sample whose M2 carries 7 nA at rest, which is why the sweep now starts at +20 nA.

**Second view at the least point.** `python3 doc/rectifier/stability_study.py step` on the run at ss, -40 C, 1.2 V starts a transient from the state of the sweep at the least point (1%, -0.639 nA: 42.69 degrees, unity 44.2 kHz), steps the source behind the 1 F at VIN by -1.25 uV (-0.05 nA into R_in), runs again without the step from the same state, and fits the difference of the outputs with a slow exponential and one damped cosine (raigm.ringing, with short tests on cosines of known frequency and damping). The operating point solved at that input does not hold still in a transient: with no step at all, G2 fell by 28 mV in 300 us from it, so the view starts from the sweep's state and takes the run without the step away.

| fit over | ringing | damping |
|---|---|---|
| 3 periods | 47.4 kHz | 0.247 |
| 4 periods | 45.5 kHz | 0.274 |
| 6 periods | 58.7 kHz | 0.219 |
| 8 periods | 61.5 kHz | 0.233 |
| 10 periods | 54.6 kHz | 0.210 |
| second-order loop, 42.69 degrees, 44.2 kHz | 47.4 kHz | 0.395 |

The tolerance we set for agreement is 30% in frequency and 0.1 in damping. The ringing frequency holds it (0.96 to 1.30 of the second-order loop's), and the damping does not: the cell rings with 0.21 to 0.27 where a second-order loop with its phase margin would ring with 0.40. The step rings more than the phase margin says, as the second probe of design review row 66 saw (52.5 kHz, damping near 0.32, for a step ten times larger), and the fit moves with its window because the ringing rides on the slow settling of G2 along the hand-over. The view is a listed miss of this note, not a row.

**Cost.** The three loads of `signoff sim signoff/rectifier.toml loop --corner ss --at temp=-40 --at vdd=1.2` took 37.6 s of CPU before this change (nine points a run) and 42.7 s after it (twenty points a run and the sweep), so a run costs about 14 s. Most of it is ngspice reading the kit's models, about 0.3 s for each point's process. Sharing one process among the points was tried three ways and dropped. With every point found by source stepping in one process, as before, twenty points took 21.8 s. Twenty copies of the cell in one deck, each with its own guess of every node, took 13 to 15 s, no less, and each copy draws its own mismatch, so the Monte Carlo rows could not use them. Setting the guess by `alterparam` and `reset` took 0.67 s a point. Starting each transistor from its bias (`ic`) did not make Newton converge.
