# Rectifier circuit

The rectifier follows our reading of section 3.1 of "A current mode feed-forward gain control system for a 0.8 V CMOS hearing aid". The schematic is `cells/rectifier/rectifier.sch` and every size is in `cells/rectifier/sizing.toml`, which the schematic and the layout generator both read. The first sizing is by hand, from the paper's 40 nA and 25 kOhm.

## Ports

| port | direction | description |
|---|---|---|
| VDD | supply | 1.2 V nominal, 1.08 V lowest binding |
| VSS | supply | ground, the substrate |
| VIN | input | input voltage, through R_in to the node X, AC-coupled by the system from a low-impedance source through at least 1 nF |
| IBIAS | input | 40 nA reference drawn out of the pin by the bias generator, which must sink it down to 0.3 V (the pin sits one PMOS gate-source voltage below VDD) |
| IOUT | output | rectified current sunk into the block, I_rest + \|I_in\|, for IOUT between 0.45 V and VDD - 0.15 V |

With less than about 1 nF at VIN the cell can fall into a relaxation oscillation of microamps (design review row 31, from runs at tt, 27 C only). A coupling capacitor that starts empty charges through R_in with a time constant of R_in times its value (0.25 s with 10 uF), and the output is not at rest until it has (row 35).

The IOUT range is part of the interface. A load that lets IOUT fall below 0.45 V at the peak current (a narrow PMOS diode from VDD, for example) squeezes the output cascodes MC5 and MC6, and the block then loses current at the peaks. The sign-off runs the transfer and halves benches with IOUT held at both ends of the range as well as at vdd/2.

## Operation

- R_in turns the input voltage into the input current at X. M1 sinks current from X and rests at I_rest = I_B + I_A, where I_B comes from MPIB and I_A is the bias of Av1.
- Av1 is a common-gate NMOS stage with its source at X. The CG device is cascoded (MA under MAT) and sits under a cascoded PMOS load (MPA, MPAC), so its gain is in the thousands. That gain is needed because the positive-half loop gain is only Av1 times V_in,min / (n UT), about Av1 / 34.
- M6 copies M1 to IOUT through the cascode MC6.
- Av2 is the inverting stage MN2 with its cascode MN2C under the PMOS load MPL2, MPL2B, MPL2C. MN2 shares G1 with M1, so at rest it carries I_rest. MPL2 and MPL2B are device-for-device copies of MPA and MPIB, so the load equals I_rest at every corner (narrow-width effects and finger counts made a single scaled device drift by 5% between ss and ff). The long, narrow MN2X beside MN2 adds 1 to 2% to the pull-down side, which sets the trip offset, so G2 rests low and M2 is cut off.
- M4D and MC4D are an off copy of M4 and MC4 that feeds G2. Their leakage cancels that of M4 into X (4.7 nA at ff, 85 C), which would otherwise lift the rest current of M1 above the trip point. The cascode on MN2 raises Av2 to several hundred. With a plain MN2 the finite gain alone moved G1 by about 5 mV at the hand-over, which cost M1 about 8 nA and the 2 mV tone 10%.
- In the negative half, M2 (cascode MC2, source degeneration RS2) draws current through M3, and M4 sources it into X. M3 and M4 form a low-voltage cascode mirror (MC3, MC4 with gates at VBPC), so that the drain of M4 follows that of M3. Without it the mirror drains sat 0.6 V apart and the negative half lost 12%.
- M5 copies M2 to IOUT through MC5, with RS5 matching RS2. The degeneration caps the gain of M2 at microamp currents, where the negative-half loop would otherwise ring, and does nothing at nanoamp currents. MC2, MC5 and MC6 share the gate bias VBT, so the drains of M2, M5 and M6 sit at the same level.
- CC with RZ from G2 back to G1 compensates the negative-half loop, which has high-impedance nodes at G1 and G2.

## Bias

The reference enters the PMOS diode MPB. MPX and MPT copy it into the NMOS diodes MBA and MBT, whose sources meet at XB. RX holds XB near 0.15 V, and because MA matches MBA, X sits at about the level of XB. MBT is narrow, so VBT is about 0.15 V above VBA and the node between MA and MAT sits about 0.1 V above X. MNS mirrors MBA into the narrow PMOS diode MPBC, which makes VBPC for every PMOS cascode.

## Known weaknesses of the first sizing

These come from transient runs of the schematic at 1 kHz.

- The 2 mV tone loses 3 to 5%, mostly in the hand-over at each zero crossing, where X moves by about 0.6 mV while G2 swings 0.35 V.
- Tones of 1 mV and below (the stretch row) lose 6 to 36%.
- The mirrors are 16 um2 (NMOS) and 72 um2 (PMOS), so the mismatch row misses by a factor of two to three.
- The positive-half loop rings on small steps at -40 C (row 23). Its return ratio at G1 has a second path through the gate of MN2C into VBA, which takes 36 to 43 degrees of phase margin at +20 nA and holds the loop gain near 0 dB at rest from a few kilohertz up (Stability of the rectifier). No corner meets the loop rows.
- ngspice holds the xhigh_po resistors constant over temperature with the kit's combined models (row 22). With the kit's coefficient applied by the `_rtc` rows, the asymmetry at ff, 85 C reads 6.4 to 6.6% against 5% on the extracted netlist.
- The Monte Carlo row needs mirror areas that slow the Av1 loop (G1 capacitance), so the sizing must trade the two.
- With VIN on a charged coupling capacitor the cell oscillates slowly at rest, through the gate of MN2C into VBA (design review row 28). After a cold start the output ends up to 42% from its rest current at tt, -40 C (Start-up and states of the rectifier). The cell has one DC state at every corner, so it needs no start-up device.
