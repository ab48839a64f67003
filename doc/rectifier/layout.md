# Layout of the rectifier

![Layout of the rectifier](layout.png)

The picture is drawn from the built GDS by `make picture` (raigm/layout/picture.py, the kit's layer colours, text and pin layers hidden). The resistors and CC are at the bottom, then two bands of NMOS rows and two of PMOS rows in the n-well, and the trunk column runs up the left edge.

`raigm layout` generates each device with Magic's generators and places them with KLayout Python (raigm/layout/build.py). The placement works on items:

- Each matched pair of the sizing record (M1/M6, M2/M5, M3/M4) is drawn in one closed tap ring with a dummy at each end. A pair whose devices share gate, source and finger is interdigitated as one device (M1/M6, M3/M4).
- The other MOSFETs are drawn in runs of a row, each run in a tap ring of its own.
- Every resistor is a row of straight xhigh_po segments in its own guard ring, and CC is a MIM cap with its plate tabs.

Rows are paired into bands that face one met3 channel. Each device terminal reaches its channel on a met2 stub, and a net that has tracks in more than one channel gets a met2 trunk in the column at the left. The placer tries every row width from the widest item upwards in 1 um steps and keeps the least bounding box.

## Guard-ring rule

`rules/guard_ring.py` reads the GDS and the sizing record's `[matched]` pairs. It finds each device by its cell name and checks that a closed tap polygon has both devices' diffusion in its hole. That ring must be P+ (psdm) all round for an NMOS pair, or N+ (nsdm) inside the n-well for a PMOS pair. li1 and met1 must cover it, with licon and mcon on it. The nets joined to it through li1, met1 to met4 and the vias must carry the rail's label and no other (VSS for NMOS, VDD for PMOS). `make check` runs it on the built layout. Its cases are small layouts in tests/cases/guard_ring/, drawn by tests/test_guard_ring.py: a closed ring, one with a gap, one of the wrong implant, one around one device only, one off its rail, one also joined to a device net, one without licon, a PMOS ring partly outside the n-well and nested rings in both orders.

## Layout faults

| fault | planted in | caught by | found |
|---|---|---|---|
| `guard_ring_deleted` | parts.py leaves out the ring of the M3/M4 group | the guard-ring rule | `FAIL M3/M4: no closed tap ring encloses the pair` |
| `av2_output_shorted` | build.py draws the trunk of G2 on that of G1 | `lvs` | 28 nets in the layout against 29, G1 and G2 merged |

Both were run by hand in a copy of the project, and both are `[[fault]]` entries of the sign-off. The second entry of `av2_output_shorted`, which must fail `spec:agreement` on the extracted netlist, comes with the agreement bench of the sizing and stays in `signoff/pending` until then.

## Drawn-area model

The model (raigm/layout/area.py) predicts the drawn area from the netlist and the sizing record alone, with no cell generated. It has two parts:

- The cell rule gives each generated cell's footprint from W/nf, L and nf. In nm, a MOSFET is nf L + 290 (nf + 1) + 250 (NMOS) or + 360 (PMOS) wide and W/nf + 640 (NMOS) or + 815 (PMOS) high. A resistor is 830 a segment + 1070 wide and a segment + 5710 high. The MIM cap is W + 1860 by L + 400. The constants were fitted to the generated cells of this layout and give all 42 of them to the nanometre (tests/test_area.py). The MIM cap has only its one size here.
- The placement is the layout's own. It forms the same items and rows from these footprints and searches the same row widths. The only estimate is the channel, which is given one track for each net of its two rows. The router shares a level between nets whose tracks do not overlap, and it drew 56 levels where the model counts 59.

`raigm layout rectifier` prints both figures. On the committed sizing the model picks the same rows as the drawing:

| | um2 | share of the model |
|---|---|---|
| device cells, dummies included | 3004 | 35% |
| tap rings, gaps and straps of the items | 978 | 11% |
| row ends short of the widest row, and gaps between items | 857 | 10% |
| channels and the gaps between bands | 2151 | 25% |
| trunk column | 1650 | 19% |
| model | 8640.9 | |
| drawn (bounding box) | 8417.5 | model 2.7% high |

The sizing specification holds the model to 10800 um2 and the sign-off holds the drawn area to 12000 um2. Both are met. Device cells are only a third of the area, and the channels and the trunk column take 44%.

## Compaction

We tried two changes where the model shows waste.

1. Trunks whose spans do not overlap shared a column, so 20 trunks took 12 columns. The drawn area fell 7.0%, from 8417.5 to 7830.4 um2, with DRC and LVS clean. On the extracted netlist the least phase margin across the hand-over fell from 42.7 to 36.3 degrees (tt, -40 C, 1.2 V), and the least gain margin from 9.73 to 9.04 dB (ff, -40 C, 1.08 V). The new trunk order put X beside G1 (coupling 1.1 to 11.8 fF) and took G2 away from G1 (16.8 to 9.2 fF). The 16.8 fF between the G1 and G2 trunks is a Miller capacitance across Av2 that the schematic does not have, and it is part of what damps the hand-over on the extracted netlist (design review rows 68 and 73). We took the change out.
2. The items of each kind were placed tallest first, so that rows hold items of like height. The drawn area fell 2.7%, to 8188.1 um2, and the row waste of the model from 857 to 568 um2. The cell grew taller and the G1 and G2 trunks ran side by side for less of their length (16.8 to 10.9 fF). The least phase margin across the hand-over fell to 39.6 degrees (ss, -40 C, 1.2 V) and the gain margin to 9.39 dB (ff, -40 C, 1.08 V). We took this change out too.

Neither change moved any other row by more than 0.3 points, and the loop rows were already in `signoff/pending`. The area is not needed yet, and a loop that leans on the wiring should not be made weaker for it. The compaction waits for a sizing that draws the compensation it needs, and it stays in `signoff/pending` under `raigm:layout`.

Runs: `signoff sim signoff/rectifier.toml loop transfer halves step startup quiescent --samples 0 -j 6` on each changed layout (extracted netlist, C only), compared point by point with the values of the sign-off on the unchanged layout (CI at e2f4eba). The couplings are summed from the capacitor cards of the two extracted netlists.
