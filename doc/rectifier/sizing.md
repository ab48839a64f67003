# Sizing of the rectifier: device figures and first numbers

`raigm size` is not built yet (signoff/pending, `raigm:size`). This note holds what its device figures do today and the first numbers they give, so that the sizing starts from them.

## Device figures

`raigm.size` reads the gm/ID tables (gm/ID tables and mismatch) and the Pelgrom fit:

- `operating_point(device, corner, temp, W, L, ID, VDS, VSB)`: VGS, gm, gds and Cgg of a device of known size and current, through the tables' lookup at a current density.
- `width_for(device, corner, temp, L, gm_id, ID, VDS, VSB)`: the W that puts a current at a gm/ID.
- `drain_error(...)`: the current error of a mirror copy whose drain sits at another voltage than its reference, at the same gate voltage, from the swept current itself rather than from gds times the difference.
- `mirror_sigma(coefficients, device, temp, W, L, gm_id)`: the relative sigma of the current ratio of a mirror pair, sqrt(2) sqrt((gm/ID A_VT)^2 + A_beta^2) / sqrt(W L), with the single-device coefficients of the fit.

Every device is drawn in fingers of the tables' width (5 um), and the figures refuse any other finger width, because the kit's models are binned by finger width and a narrower finger carries another current at the same VGS (-6.4% for a 4 um NMOS finger, +14.8% for a 2 um PMOS finger; gm/ID tables and mismatch, Tables). The devices of the first, hand-sized rectifier have fingers of 0.42 to 6 um, so the figures cannot be taken at its sizes as drawn. With fixed fingers, W comes in steps of 5 um, and gm/ID at a given L and current moves in steps with it; the issue's continuous gm/ID is therefore a whole number of fingers, and a device that needs a smaller W/L than 5 um over 20 um is drawn as devices in series.

The tests (tests/test_size.py) hold each figure against a separate ngspice run:

| figure | case | ngspice | predicted |
|---|---|---|---|
| drain_error | NMOS 5 x 4 um, 60 nA, 27 C, reference drain at 0.13 V, copy at 0.6 V, and the two swapped | `.op` of the two devices | within 10% of the measured error, which is above 2% |
| drain_error | PMOS 5 x 2.8 um, 60 nA, -40 C, 0.45 V against 1 V | as above | as above |
| mirror_sigma | NMOS 5 x 4 um at 60 nA, -40 C, drains at 0.3 V | 40 pairs in one `.op` on tt_mm, seed 2001 | ratio within 1.2 either way, and a sqrt(2) off either way outside it |
| mirror_sigma | PMOS 5 x 8 um at 60 nA, -40 C, drains at 0.4 V | as above | as above |

In the runs of 2026-12-23 that set these tests up, 40 pairs of NMOS 4 x 4 um at 60 nA and -40 C read 5.64% against 6.02% predicted (ratio 0.94), and 40 pairs of PMOS 8 x 8 um read 3.62% against 3.78% (0.96), with gm/ID from the tt table at -40 C.

## Sizing specification

`specs/rectifier.toml` holds the targets that `raigm size` will size to: the reference of 40 nA and R_in of 25 kOhm, the corners where the low and the top side of each branch are judged (ff, 85 C, 1.08 V and ss, -40 C, 1.08 V) and the temperature of the mismatch figures (-40 C), and seven targets (equation 6, the 3 sigma and the sum of the asymmetry terms, the phase margin, the headroom, the quiescent current and the drawn area). Each target names the row it serves. `raigm.size.read_spec` reads it and refuses an unknown key, a missing or non-numeric value, a corner or temperature the tables do not hold, a row the sign-off does not have, a kit other than the machine's (the test uses nokit), and a target in a row's own unit whose bound is looser than that row's limit.

## Picking a sizing

`raigm.size.least_area(candidates, targets)` takes the candidate of least drawn area among those that meet every target, and keeps the first given of equal areas. A target with a spread (the Monte Carlo one) is held on |mean| + spread x 3 sigma, which is the same as holding 3 sigma to (max - |mean|) / spread. Where no candidate meets every target, the error names each candidate's misses. The tests take two candidates in both orders, a candidate just past each kind of target (a max, a min, and the spread target with a mean of either sign) against one just inside, and garbled candidates. Nothing yet makes candidates: the rectifier's equations, its phase margins and the drawn-area model come next.

## First numbers

From `operating_point` and `mirror_sigma` at tt, -40 C, 60 nA (the rest current of M1), with the drains of the NMOS at 0.15 V and of the PMOS at 0.45 V, the least gate area of one device that brings the sigma of a mirror pair under 1.25% is:

| device | W x L (um) | W L (um2) | gm/ID (1/V) | sigma of the pair | Cgg of one device |
|---|---|---|---|---|---|
| NMOS | 20 x 20 | 400 | 28.8 | 1.20% | 1.77 pF |
| PMOS | 40 x 20 | 800 | 21.0 | 1.12% | 1.69 pF |

The budget of the Monte Carlo row is (10% - |mean|) / 1.2 for 3 sigma (design review of the plan, fault 8), about 1.9% sigma for a mean of 3%. Split evenly over the three mirrors that carry the halves (M1 and M6, M2 and M5, M3 and M4) that is 1.1% a pair, so the mirrors alone need about 3200 um2 of gate against 16 um2 (NMOS) and 72 um2 (PMOS) a device today, and G1 would carry about 5 pF of gate from M1, M6 and MN2 instead of about 0.2 pF. That is the trade against the G1 and G2 poles that the sizing must make.

The first layout is 5491.7 um2 for 910.3 um2 of gate, resistor body and MIM capacitor (the sizes of cells/rectifier/sizing.toml), a ratio of 6.0. Most of its devices are a few um2, so the wiring and spacing around each device dominate; one ratio over the whole cell would put mirrors of 3200 um2 far over the 12000 um2 row, so the drawn-area model needs a term for each device as well as one for its area, which one layout cannot fit alone.

The device cells that Magic's generators draw for that layout (build/rectifier/layout/cells, read with KLayout on 2026-12-23) add up to 1769.4 um2, so placement, rings, dummies and channels take the cell to 3.1 times its device cells. The MOS cells follow one rule to within 0.01 um in every cell of that layout, with L and the finger width W/nf in um and nf the fingers of the cell (both devices and no dummy for a pair):

| device | cell width along the fingers (um) | cell height (um) |
|---|---|---|
| NMOS | nf L + 0.83 + 0.29 (nf - 1) | W / nf + 0.64 |
| PMOS | nf L + 0.94 + 0.29 (nf - 1) | W / nf + 0.81 |

For a 5 um finger at L = 20 um that is 20.8 x 5.6 um for 100 um2 of gate (1.17 times), against 4.8 x 4.6 um for the 16 um2 of M1 today (1.4 times), so large mirrors cost little beyond their gate and the drawn-area model can be built from these cells and the placement rather than from one ratio.

## Mismatch of the first rectifier

`raigm.size.asymmetry_sigma` adds the mismatch terms of the half-cycle asymmetry: the positive half goes through the M1 to M6 mirror and the negative half through M2 to M5 and M4 from M3, so their errors add as eps16 - eps25 + eps34, and the trip offset delta costs the negative half 2 delta (raigm architecture, Rectifier), which adds 2 delta / mean |I_in|, with delta spread by the mirrors that set it (M1 to MN2, MPA to MPL2, MPIB to MPL2B). An equal source degeneration divides a mirror's term by 1 + gm R.

`python3 doc/rectifier/mismatch_study.py` applies it to the first rectifier at tt with the 10 mV tone (mean |I_in| of 0.255 uA, a rest current of 65 nA, RS2 and RS5 near 45 kOhm). Its devices have fingers of 1 to 6 um, so gm/ID is read in the 5 um tables at the drawn current density and the 3 um PMOS at 2.8 um, an approximation of a few percent in gm/ID. Against the Monte Carlo halves runs of the whole sign-off of eca2f75 (extracted netlist, 40 samples each, 2026-12-23):

| tt, 1.2 V | M1 to M6 | M2 to M5 | M3 to M4 | trip offset (sigma of delta) | predicted sigma | measured sigma (mean) |
|---|---|---|---|---|---|---|
| -40 C | 5.16% | 4.11% | 3.71% | 3.96% (5.04 nA) | 8.54% | 8.07% (0.97%) |
| 27 C | 4.46% | 3.68% | 3.19% | 3.41% (4.35 nA) | 7.44% | 7.06% (1.43%) |

The predicted sigma reads 5 to 6% above the measured one at both temperatures, so the composition holds for sizing. No term dominates: each of the four must come down by about four times for a sigma near 1.9%, which takes every mirror that sets the trip offset, not only the three that carry the halves, to hundreds of um2. Measured at 1.08 V the sigma is the same to 0.02 points; at ss it is 8.56 to 8.57% at -40 C and at ff 7.56 to 7.57%.

## A first scale-up, on the schematic

The halves figures of both scale-ups come from the bench that measured the first cycle through 10 uF, which reads the asymmetry about a point low (Rectifier testbenches, Measurements).

To see what the larger mirrors do to the rest of the table before the sizing trades them, the sizes of the first rectifier were changed by hand in a scratch copy (not committed) and run on the schematic at tt, 27 C, 1.2 V (`signoff sim signoff/rectifier.toml BENCH --schematic --corner tt --at temp=27 --at vdd=1.2`, 2026-12-23): M1, M6, MN2, M2 and M5 at 20 x 16 um (four 5 um fingers), M3, M4 and M4D at 40 x 20 um (eight), the bias PMOS MPB, MPX, MPT, MPA and MPL2 at 20 x 20 um and MPIB and MPL2B at 10 x 20 um, MN2X at 0.42 x 16 um (a trip offset near 2.1% of MN2, as now); every other device as drawn. `raigm.size.asymmetry_sigma` with the same currents puts the sigma of the asymmetry at 2.01% at -40 C and 1.75% at 27 C (terms of 0.8 to 1.2% each), against 8.54% and 7.44% before, near the 1.9% the Monte Carlo row needs; it was not run over mismatch.

| figure | first rectifier | scaled |
|---|---|---|
| transfer error_pct, 2 / 3 / 5 / 10 / 20 / 50 / 100 mV | -4.24 / -2.65 / -1.38 / -0.38 / 0.15 / 0.65 / -0.22 | -9.88 / -7.51 / -4.90 / -1.72 / 5.02 / 14.47 / 4.08 |
| halves asymmetry_pct at 10 mV | | -2.49 |
| halves asymmetry_pct at 50 mV (`--at amp=0.05`) | | -24.2 to -26.1 (IOUT at vdd/2, 0.45 V and VDD - 0.15 V) |
| quiescent supply_ua | | 0.279 (run with MN2X at 0.42 x 8 um, a first try) |

The scaled cell misses the rectified-current row at 2 mV and at 50 mV. At DC it still copies within 3%: an operating point with 2 uA drawn out of VIN gave 2.025 uA out (M3 and M4 below VDSAT, 0.125 V against 0.209 V, but with equal drains), and with 2 uA pushed in 2.118 uA out against 2.059 uA (rest plus input; M6's drain sits 60 mV above M1's). So the losses are in the transient, where G1 and G2 now carry about 20 times the gate: the hand-over at each zero crossing is slower, and at 50 mV the negative half carries about 25% more charge than the positive one. Neither cause was probed further. The sizing has to hold the phase margin and the hand-over time together with the mismatch target. Sized for the mismatch target alone, this cell fails its binding row.

## The scale-up on the mended circuit

The same sizes were run on the mended circuit (gate of MN2C on the VBA replica, CC on S2, RS2 and RS5 at 25 kOhm), in a scratch copy of the schematic netlist that is not committed, at tt, 27 C, 1.2 V (`signoff sim signoff/rectifier.toml BENCH --schematic --corner tt --at temp=27 --at vdd=1.2`). MPN, three copies of MPX, went to three 20 x 20 um devices with it.

| figure | mended cell as drawn | scaled |
|---|---|---|
| transfer error_pct, 2 / 3 / 5 / 10 / 20 / 50 / 100 mV | -3.38 / -2.32 / -1.46 / -0.67 / -0.18 / 0.39 / 1.20 | -9.96 / -8.53 / -5.37 / -2.39 / -0.41 / 1.94 / 7.73 |
| halves asymmetry_pct at 10 mV | 2.40 | -4.41 |
| halves asymmetry_pct at 50 mV (`--at amp=0.05`) | | -4.41 to -4.53 (IOUT at vdd/2, 0.45 V and VDD - 0.15 V) |
| loop: least phase margin, least gain margin (`loop --at small=0`) | 67.1 degrees (-20 nA), 10.0 dB (rest) | 2.4 degrees, 2.0 dB (-4 uA) |

The mend takes away the 25% excess of the negative half at 50 mV that the first scale-up showed, and the transfer row holds, if by 0.04 points at 2 mV, where the scaled cell loses 6.6 points against the cell as drawn. The loop does not: with about 20 times the gate on G1 and G2, the negative half keeps 2.4 to 9.0 degrees from -20 nA to -4 uA and would ring. CC on S2 sets the unity-gain frequency near gm_MA R_in / (2 pi RS2 CC) at microamps, while the G2 pole falls with the gate of M2 and M5, so the sizing has to grow CC with the mirrors. The scaled sizes are therefore not the cell's sizing.
