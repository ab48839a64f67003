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
- The gate of MN2C sits on VBN, a bias of its own. MPN and MBN are three copies of MPX and MBA, and the source of MBN sits on XN, which RXN, a copy of RX, holds where RX holds XB. VBN therefore equals VBA at every corner and follows it when the resistors change with temperature, while no signal node reaches VBA. With the gate on VBA, as first drawn, the swing of G2 and N2 reached MA through the gate capacitance of MN2C and closed a loop of positive feedback that oscillated at rest (Stability of the rectifier).
- M4D and MC4D are an off copy of M4 and MC4 that feeds G2. Their leakage cancels that of M4 into X (4.7 nA at ff, 85 C), which would otherwise lift the rest current of M1 above the trip point. The cascode on MN2 raises Av2 to several hundred. With a plain MN2 the finite gain alone moved G1 by about 5 mV at the hand-over, which cost M1 about 8 nA and the 2 mV tone 10%.
- In the negative half, M2 (cascode MC2, source degeneration RS2) draws current through M3, and M4 sources it into X. M3 and M4 form a low-voltage cascode mirror (MC3, MC4 with gates at VBPC), so that the drain of M4 follows that of M3. Without it the mirror drains sat 0.6 V apart and the negative half lost 12%.
- M5 copies M2 to IOUT through MC5, with RS5 matching RS2. RS2 and RS5 are about 25 kOhm, low enough that the negative half carries the 4 uA peak of the 100 mV tone at ss, -40 C, 1.08 V. MC2, MC5 and MC6 share the gate bias VBT, so the drains of M2, M5 and M6 sit at the same level.
- CC with RZ runs from G1 to S2, the source of M2. While M2 is off, S2 stays at VSS, so the hand-over between the halves moves no charge through CC and G2 slews on its own small capacitance. Once M2 conducts, S2 follows G2 and CC becomes a Miller capacitor around MN2 and M2. At microamps that sets the unity-gain frequency of the negative half near gm_MA R_in / (2 pi RS2 CC), whatever the current.

## Bias

The reference enters the PMOS diode MPB. MPX and MPT copy it into the NMOS diodes MBA and MBT, whose sources meet at XB. RX holds XB near 0.15 V, and because MA matches MBA, X sits at about the level of XB. MBT is narrow, so VBT is about 0.15 V above VBA and the node between MA and MAT sits about 0.1 V above X. MNS mirrors MBA into the narrow PMOS diode MPBC, which makes VBPC for every PMOS cascode.

## Known weaknesses

- Tones of 1 mV and below (the stretch row) lose 7.5 to 29%.
- The mirrors are 16 um2 (NMOS) and 72 um2 (PMOS), so the mismatch rows miss by a factor of three to four. Sized up to the areas the mismatch row needs, the mended cell's negative half loses its phase margin (Sizing of the rectifier, The scale-up on the mended circuit), so the sizing must trade the two.
- After a cold start with a supply ramp of 1 us, the output ends up to 22.6% from rest, with no oscillation left: the coupling capacitor is let go while X still settles and keeps a few nanoamps of input for R_in C_in (Start-up and states of the rectifier).
- At 100 mV the positive half gains up to 17% at ff, 85 C, where M1 is near triode with X low (design review rows 21 and 45).
- ngspice holds the xhigh_po resistors constant over temperature with the kit's combined models (row 22). With the kit's coefficient applied by the `_rtc` rows, the asymmetry at ff, 85 C reads 5.5% against 5% on the extracted netlist.
- With VIN on 10 pF, below the port's 1 nF, the loop is unstable and the cell relaxes (row 31).
- On the schematic the gain margin at rest is 9.2 dB at ff, 27 C, 1.2 V, through the gate-drain capacitance of MAT into the bias (Stability of the rectifier, The mend). The row on the extracted netlist reads 16.5 dB or more at rest, with the layout's wiring.
- The loop is weakest at the hand-over, between the bench's points: 43.8 degrees at -0.8 nA at tt, -40 C, 1.2 V (design review row 49).
