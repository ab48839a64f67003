# gm/ID tables and mismatch

The sizing reads the lvt devices (nfet_01v8_lvt and pfet_01v8_lvt) from lookup tables swept in ngspice, and their mismatch from Pelgrom coefficients fitted to the kit's Monte Carlo sections. `make tables` builds the tables at tt, ss and ff and the fit at tt. The sf and fs corners are built on request.

```
raigm table --device nfet_01v8_lvt --corner tt                 # the sizing's lengths
raigm table --device pfet_01v8_lvt --L 0.35,1,4 --corner ss    # chosen lengths
raigm pelgrom --corner tt --samples 40 --seed 1 -j 4
```

## Tables

One ngspice process builds each corner and device. It loads that corner's section of the kit's combined model library once and holds one device for every length, each 5 um wide, so every DC sweep covers all lengths at once. VSB and the temperature are stepped inside the same run (`alter` on the bulk source and `option temp`). The grid is as follows.

| axis | values |
|---|---|
| VGS, VDS | 0 to 1.2 V in 10 mV steps (negative on the PMOS) |
| VSB | 0, 0.1, 0.2, 0.3 and 0.4 V |
| temperature | -40, 27 and 85 C |
| L, NMOS | 0.5, 0.7, 1, 1.4, 2, 2.8, 4, 5.6, 8, 11, 16 and 20 um |
| L, PMOS | 0.35 and the NMOS set |

The lvt models end at 20 um (design review row 17), so a longer device is drawn as devices in series and the command refuses a longer L, as well as an NMOS below 0.15 um and a PMOS below 0.35 um. Each point keeps ID, gm, gds, gmbs, Cgg, VTH and VDSAT as the device reports them, all as magnitudes. The file `build/tables/CORNER/DEVICE.npz` holds them as float32 arrays (temperature, VSB, L, VDS, VGS) with a record of the kit section, lengths, grid and temperatures. It is written under another name and renamed only once the whole sweep has been read, so a failed run leaves no table.

A lookup (`raigm.table.load(device, corner).lookup(gm_id, L, vds, vsb, temp)`) takes the nearest length in the table and refuses one outside it, interpolates linearly in VDS and VSB, and takes one of the three temperatures. Along VGS it uses the branch above the peak of gm/ID, where gm/ID falls monotonically, and returns ID/W, gm/gds, VGS, fT = gm / (2 pi Cgg) and Cgg/W at the asked gm/ID. ID and gds are interpolated in their logarithm. A process reads each table file once and keeps it while the file stays unchanged.

A second lookup (`at_current(id_w, L, vds, vsb, temp)`) goes the other way, for a device of known W and current: it finds VGS on the rising part of the swept current, interpolated in log ID, and returns the same figures there, with gm and gds interpolated in their logarithm. On a synthetic table the two lookups take each other's points back within 1% of ID/W.

The tables hold 5 um fingers, and the kit's models are binned by finger width, so ID/W does not carry over to a narrower finger. At the same VGS, a 4 um NMOS finger at L = 4 um and 60 nA carried 6.4% less than ID/W from the table predicts, and a 2 um PMOS finger at L = 8 um and -40 C 14.8% more, while fingers of 5 um (one or two) matched within 0.06% (`.op` runs of single devices, 2026-12-23). The sizing's device figures (`raigm.size`) therefore refuse a device whose fingers are not of the tables' width.

Each table took 36 to 40 s on one core (six built at once on six cores of this machine, 2026-12-23): tt 36.6 s (NMOS) and 39.5 s (PMOS), ss 38.4 s and 40.4 s, ff 36.5 s and 40.1 s. A table holds 74 MB (NMOS) or 80 MB (PMOS).

The tests compare the built tables with ngspice directly. A lookup at gm/ID = 15 /V, L = 1 um, VDS = 0.605 V, VSB = 0.1 V and 27 C on the NMOS, and at 12 /V, L = 2 um, VDS = 0.455 V, VSB = 0.05 V and 85 C on the PMOS, gives a VGS whose `.op` in a separate run matches the looked-up ID and gm within 2%. The saved gm matches the slope of the swept ID within 2% between 0.35 and 0.9 V.

## One load against one deck per point

The one-load sweep was timed against one deck per (L, VSB) point, each loading the models and stepping the three temperatures, in one run on one core:

```
raigm table --device nfet_01v8_lvt --corner tt --compare
```

| sweep | decks | wall time | CPU time |
|---|---|---|---|
| one load per corner | 1 | 31.1 s | 30.6 s |
| one deck per (L, VSB) | 60 | 53.6 s | 53.1 s |

The one-load sweep is 1.7 times faster, and the two give the same currents (the greatest relative difference of ID is 7e-12). Each deck gives the lines of the corner's section of the combined library (`raigm.kit.section`, with the includes made absolute) rather than a `.lib` line. Read through `.lib`, one section took ngspice 5.1 to 5.9 s, and the same lines given directly 0.26 s (a deck with one device and an `.op`, 2026-12-23), so with `.lib` the same comparison read 35.2 s against 342.1 s (9.7 times) on an idle core earlier the same day, most of it loading the models. The tables that the two ways write are the same to the bit, and so are the Pelgrom coefficients; a table now takes about 26 to 31 s on one core, and the fit of `make tables` about 6 s on two cores against about 2 minutes.

## Mismatch

The kit draws the threshold mismatch of each device as delvto = sw_mm_vth0 x AGAUSS(0, 1, 1) / sqrt(W L), with W and L in um, and has no mismatch of the current factor. We fit single-device coefficients, defined once in `raigm.pelgrom`:

    sigma(VT) = A_VT / sqrt(W L),    sigma(beta) / beta = A_beta / sqrt(W L)

so a pair differs by sqrt(2) times that. Each sample is one ngspice process with its own `.option seed` and one thread, on the `tt_mm` section. It holds an NMOS and a PMOS at W = L = 1, 2, 4 and 8 um (1 to 64 um2), sweeps VGS at |VDS| = 50 mV and steps the three temperatures. VT is the gate voltage at 100 nA x W / L, and beta is represented by the current 0.2 V above the device's own VT, which a pure shift of the threshold leaves alone. A_VT and A_beta are the least-squares fits of the spreads over the four areas.

`raigm pelgrom --corner tt` (40 samples, seeds 1 to 40, the fit that `make tables` writes) gave:

| device | temperature | A_VT (mV um) | A_beta (% um) |
|---|---|---|---|
| nfet_01v8_lvt | -40 C | 5.91 | 0.02 |
| nfet_01v8_lvt | 27 C | 5.93 | 0.02 |
| nfet_01v8_lvt | 85 C | 5.94 | 0.03 |
| pfet_01v8_lvt | -40 C | 10.68 | 1.18 |
| pfet_01v8_lvt | 27 C | 10.56 | 0.94 |
| pfet_01v8_lvt | 85 C | 10.49 | 0.82 |

The kit's own coefficients are 5.456 mV um (NMOS) and 10.89 mV um (PMOS), 8.6% below and 3.0% above the fit at 27 C, which is within the spread of a 40-sample estimate (about 11% for one sigma). A separate run checks the fit: 40 pairs of 2 x 4.5 um in saturation (|VDS| = 0.6 V, 27 C), all in one ngspice process from seed 1001. The kit draws the mismatch of each instance afresh, so each pair is one sample, and one model load serves them all (a few seconds, against about 78 s on two cores for one process a pair). It gave a sigma of the gate-voltage difference at 100 nA x W / L of 2.48 mV on the NMOS and 4.24 mV on the PMOS, against 2.79 and 4.98 mV predicted from the fit (ratios 0.89 and 0.85). A run of 400 pairs from seed 5001, made once to see where the ratio settles, gave 2.59 and 4.48 mV (ratios 0.93 and 0.90); the kit's own coefficient predicts 2.57 mV on the NMOS, so the fit reads about 9% high on the NMOS, within the spread of a 40-sample estimate. The test holds the ratio of the 40-pair run within 1.2 either way, which a definition off by sqrt(2) would fail.

The PMOS shows a beta spread of about 1% at 1 um2 although the kit draws only a threshold. Its current does not follow the threshold as a pure shift. A first fit that took VT from the point of greatest gm at |VDS| = 50 mV read A_VT = 1.6 mV um for the PMOS (12 samples), because that point lies near |VGS| = 1.3 V, where the drain current hardly follows the drawn threshold. The constant-current VT replaced it.
