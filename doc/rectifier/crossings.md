# Corners and crossings of the rectifier

The sign-off holds the rectifier at tt, ss and ff with their own res and cap corners, at -40, 27 and 85 C and at 1.08 and 1.2 V. This note covers the cases around that table: the corners where the passives cross the transistors, the reference current 30% off, IOUT 0.3 V from either supply, the headroom of every branch, and the loop of each half on the schematic. Every figure was made by `raigm check` on 2026-12-24 at commit fc9f319 of the cell, with the benches of this repository. The circuit has not changed since.

| run | command |
|---|---|
| schematic | `raigm check rectifier --corners tt,ss,ff --mc 40 -j 3` |
| crossing corners | `raigm check rectifier --netlist --corners sf,fs,ss-reslow,ff-reshigh --mc 0 -j 4` |
| reference 30% low | `raigm check rectifier --netlist --corners tt,ss,ff --mc 0 --at ibias=28n --at temp=-40,27,85 --at vdd=1.08` |
| reference 30% high | the same with `--at ibias=52n` |
| loop with the reference off | the same two with `--benches loop -j 6`, after the loop bench took `SIGNOFF_IBIAS` |
| IOUT at 0.3 V | `raigm check rectifier --netlist --corners tt,ss,ff --mc 0 --benches transfer,halves --at iout_v=0.3 --at temp=-40,27,85 --at vdd=1.08,1.2` |
| IOUT at VDD - 0.3 V | the same with `--at iout_top=0.3` |

The crossing runs took the benches transfer, transfer_low, halves, quiescent, step, startup, equilibria, loop and headroom at the crossing corners, and transfer, halves, quiescent, startup, loop and headroom with the reference off. Those runs held the xhigh_po resistors still over temperature, and their halves figures come from the bench that measured the first cycle through 10 uF, which reads the asymmetry about a point low (Rectifier testbenches, Measurements). Slow and cold (ss, -40 C) and fast and hot at 1.08 V (ff, 85 C) are points of the sign-off's own table, so their figures on the extracted netlist are those of the sign-off.

The sign-off itself holds the two corners where passives cross the transistors with the kit's temperature coefficient, in the rows `crossing_rectified_error_rtc_ss_reslow`, `crossing_asymmetry_rtc_ss_reslow`, `crossing_rectified_error_rtc_ff_reshigh` and `crossing_asymmetry_rtc_ff_reshigh`, at -40 and 85 C and both supplies. On the extracted netlist of the same cell (`signoff sim signoff/rectifier.toml transfer_rtc --corner ss,ff --samples 0 -j 2`, and `halves halves_rtc --samples 40 -j 3` for the asymmetry, with the steady-state halves bench) they read:

| row | limit | ss, res and cap low | ff, res and cap high |
|---|---|---|---|
| rectified current with the coefficient | within 10% | +11.28% (85 C, 1.08 V, 50 mV), 4 of 28 figures outside | -6.98% (-40 C, 1.08 V) |
| asymmetry with the coefficient | within 5% | 8.36% (85 C, 1.08 V) and 8.05% (85 C, 1.2 V) | 3.38% (-40 C, 1.2 V) |

At 85 C RX has lost about 14% and X rests at 93 mV at ss with res low, 1.08 V, where M1 copies less than M6 (design review row 74). The two rows of ss with res low stand in `signoff/pending`.

## Crossing corners

`ss-reslow` is the ss transistors with res and cap low, and `ff-reshigh` the ff transistors with res and cap high. sf and fs keep res and cap nominal. Each was run at the six temperatures and supplies of the table, on the extracted netlist.

| row | limit | worst | where |
|---|---|---|---|
| rectified_error | within 10% | -9.52% | ff-reshigh, 85 C, 1.2 V |
| asymmetry | within 5% | 4.05% | ss-reslow, 85 C, 1.08 V |
| quiescent | at most 1.5 uA | 0.450 uA | fs, 85 C, 1.2 V |
| rectified_error_iout_high | within 10% | 9.66% | ss-reslow, 85 C, 1.08 V |
| rectified_error_coupling | within 10% | 8.01% | ss-reslow, 85 C, 1.08 V |
| overshoot | at most 20% | 0.60% | ss-reslow, 85 C, 1.08 V |
| startup | at most 2% | 0.56% | fs, -40 C, 1.08 V |
| loop_phase_margin | at least 50 degrees | 41.7 | ff-reshigh, -40 C, 1.2 V |
| loop_gain_margin | at least 10 dB | 9.79 | fs, -40 C, 1.2 V |
| asymmetry_full_scale | within 5% | 19.7% | ss-reslow, 85 C, 1.2 V |

Without the coefficient the rectified-current rows met in the sign-off's table are met here too, with less room: the rectified current comes to within 0.5 points of its limit at ff-reshigh, where R_in is largest against the fastest transistors. The asymmetry is not. The steady-state halves bench, run again at the four crossing corners on the extracted netlist (`signoff sim signoff/rectifier_check.toml halves --corner ss-reslow,ff-reshigh,sf,fs --samples 0 -j 4`), reads 5.27% at ss-reslow, 85 C, 1.08 V (2 of its 6 points over 5%, and the same with IOUT at either end of its range), where the first-cycle bench read 4.05%. sf, fs and ff-reshigh read 3.30 to 3.74% at worst. In the same runs the halves bench failed its own guard at ff-reshigh, 85 C, 1.08 V with the reference at 52 nA (an input imbalance of -0.129% on the eighth cycle), so that point has no figure. With the coefficient, ss-reslow misses both the rectified-current and the asymmetry row at 85 C (above). The loop rows and `asymmetry_full_scale` miss here as they do at the binding corners (`signoff/pending`). Of the stretch rows, `asymmetry_0v8` reads 5.99% at ss-reslow, 85 C, 0.8 V and 5.09% at sf, 27 C, 0.8 V with the steady-state bench, against 4.65% at worst in the sign-off. Two start-up runs gave no figure:

- `startup_kick` at sf, 27 C, 1.08 V. The operating point of the kick case put the output at 11.5 uA with X at 0.134 V, both with source stepping and with gmin stepping, so the bench voided the run. The cold starts at the same point settle within 0.56%, and the quiescent bench's operating point there is right. This is design review row 70, not analysed.
- `startup_small_coupling` at ss-reslow, 27 C, 1.08 V stopped on a time step too small. The 10 pF load is already listed as unmet.

## Reference current 30% off

The reference sets every bias current, so the rest current of M1 moves with it. The runs hold the three binding corners at 1.08 V, the supply where the rows are worst.

| row | 28 nA | 52 nA |
|---|---|---|
| rectified_error | -11.23% (ff, 85 C) | -9.70% (ss, 85 C) |
| asymmetry | 9.41% (ff, 85 C) | 2.85% (ff, -40 C) |
| rectified_error_iout_high | 12.54% (ff, 85 C) | -10.34% (ss, 85 C) |
| rectified_error_coupling | 10.98% (ff, 85 C) | -8.41% (ss, 85 C) |
| quiescent | 0.310 uA | 0.545 uA |
| startup | 1.09% | 0.06% |
| startup_kick | 1.41% | 0.41% |
| asymmetry_full_scale | 26.5% (ff, 85 C) | 9.63% (ff, 85 C) |
| loop_phase_margin | no figure at tt, -40 C and at ff (-4 uA does not regulate); 56.0 degrees at least at the other points | 34.9 degrees (ff, -40 C, 2% of the hand-over) |
| loop_gain_margin | as above; 13.1 dB at least at the other points | 7.63 dB (ff, -40 C, 2% of the hand-over) |

With the reference 30% low the cell misses the rectified-current and asymmetry rows at ff, 85 C, and the negative half no longer carries the 4 uA peak: at -4 uA X leaves the supplies at ff at every temperature and at tt, -40 C. With it 30% high the rectified current holds alone but misses by 0.34 points together with IOUT at VDD - 0.15 V, and the loop across the hand-over loses 8 degrees and 2 dB at -40 C. The loop runs were made after the loop bench learnt to take the reference of the run (`SIGNOFF_IBIAS`). In the first crossing runs it still read the sizing's 40 nA and printed the nominal margins, and those figures were dropped. The project rows `crossing_rectified_error_ibias_low`, `crossing_asymmetry_ibias_low`, `crossing_rectified_error_ibias_high` and `crossing_asymmetry_ibias_high` hold these cases at -40 and 85 C and 1.08 V, and the four `crossing_loop_` rows hold the loop at -40 C and 1.08 V. Those that miss stand in `signoff/pending` (design review row 69).

## IOUT at 0.3 V from either supply

The output cascodes are sized for IOUT from 0.45 V to VDD - 0.15 V. At 0.3 V and at VDD - 0.3 V the rectified current reads -7.39% and -7.48% at worst (ss, 85 C, 1.2 V) and the asymmetry 3.39% and 3.37% (ff, 27 C, 1.08 V), as at the port's own range. `asymmetry_full_scale` reads 17.1% and 16.5%, as in the sign-off. The rows `crossing_rectified_error_iout_0v3` and `crossing_rectified_error_iout_top_0v3` hold the two levels at -40 and 85 C and both supplies.

## Headroom

The headroom bench gives |VDS| - |VDSAT| of every device that must stay saturated, at rest and at either peak of the 100 mV tone, on the schematic. At rest every such device keeps at least 30 mV, except:

- MN2C, the cascode of Av2's input, sits in triode by 5 to 39 mV at rest. Av2's output rests just below the threshold of M2, so its output node is low by design.
- MAT keeps 6 mV at ss, 85 C, 1.2 V and MN2 30 mV at ff, 85 C, 1.08 V.

At the peaks the devices that carry the signal leave saturation at every corner:

| device | peak | least headroom | where |
|---|---|---|---|
| M1 | positive | -132 mV | ff, 85 C, 1.08 V |
| M6 | positive | -107 mV | ff, 85 C, 1.08 V |
| M2, M5 | negative | -289 mV | ff, 85 C, 1.08 V |
| M3 | negative | -138 mV | ff, 85 C, 1.08 V |
| M4 | negative | -134 mV | ff, 85 C, 1.08 V |
| MPL2C | negative | -42 mV | ff, 85 C, 1.08 V |

MN2 also leaves saturation at the positive peak, where Av2 pulls G2 to ground and M2 is off, which is harmless. The rest are the source of the 100 mV asymmetry (design review rows 21 and 45). M1 sits with its drain at X, about 0.13 V, against a VDSAT of 0.17 to 0.26 V at 4 uA. M2 and M5 lose their drain voltage to RS2 and RS5, which carry 4 uA across 25 kOhm. The sizing record holds no headroom figures yet, so the table has nothing to compare with. The least-area sizing adds them.

## The loop on the schematic

The schematic has no wiring capacitance, and its loop is unstable across the hand-over at -40 C. The least phase margin is -14.9 degrees and the least gain margin -2.8 dB at 0.25% of the hand-over (-0.67 nA), ff, -40 C, 1.08 V, with -14.3 and -11.6 degrees at tt and ss. On the extracted netlist the same points read 42.7 to 45.3 degrees. Over 40 samples at ff, -40 C, 1.2 V the schematic's start-up row reads up to 40960% (sample 34), and the extracted netlist was not run there. The positive half holds 87 to 90 degrees on both views, and rest 67 to 134 degrees. The layout adds about 0.9 pF of wiring, and part of it damps the hand-over, so a sizing that models the loop from device capacitances alone will read it too low (design review row 68).

## Mismatch on the schematic

The schematic gives 3 sigma of the 10 mV asymmetry of 28.96% at ss, -40 C, 1.2 V over 40 samples (mean +2.2%, sigma 8.9%), against 36.9% on the extracted netlist in the sign-off. The transfer row over mismatch reads -21.2% at worst (ss, 85 C, 1.2 V, sample 2), against -33.2% at tt, 85 C, 1.2 V on the extracted netlist.
