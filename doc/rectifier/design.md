# Rectifier circuit

The rectifier follows our reading of section 3.1 of "A current mode feed-forward gain control system for a 0.8 V CMOS hearing aid". The schematic is `cells/rectifier/rectifier.sch` and every size is in `cells/rectifier/sizing.toml`, which the schematic and the layout generator both read. The first sizing is by hand, from the paper's 40 nA and 25 kOhm.

## Ports

| port | direction | description |
|---|---|---|
| VDD | supply | 1.2 V nominal, 1.08 V lowest binding |
| VSS | supply | ground, the substrate |
| VIN | input | input voltage, through R_in to the node X, AC-coupled by the system through 62 to 270 nF, tolerance included, from a source of at most 180 ohm whose DC level lies anywhere from VSS to VDD (Coupling range) |
| IBIAS | input | 40 nA reference drawn out of the pin by the bias generator, which must sink it down to 0.3 V from a 1.08 V supply up (the pin sits one PMOS gate-source voltage below VDD) |
| IOUT | output | rectified current sunk into the block, I_rest + \|I_in\|, for IOUT between 0.45 V and VDD - 0.15 V |

The coupling range sets the least capacitance by the tone and the largest by the wake-up time, and the stability bound of design review row 31 lies below both (Coupling range).

The IOUT range is part of the interface. A load that lets IOUT fall below 0.45 V at the peak current (a narrow PMOS diode from VDD, for example) squeezes the output cascodes MC5 and MC6, and the block then loses current at the peaks. The sign-off runs the transfer and halves benches with IOUT held at both ends of the range as well as at vdd/2.

## Coupling range

X is held by the loop, so the coupling capacitor C_in and R_in form a high-pass in front of it, and the current that reaches X is Vpk / R_in times w R_in C_in / sqrt(1 + (w R_in C_in)^2). R_in runs from 20.9 kOhm (ff) to 28.3 kOhm (ss) in the transfer runs of the mend's whole sign-off, which hold the resistors still over temperature (design review row 22), and from 18.27 kOhm at ff, 85 C to 33.38 kOhm at ss, -40 C in its `transfer_rtc` runs, which apply the kit's coefficient. The range is worked out with the latter.

- Least capacitance. The tone stays within 1% of its amplitude where w R_in C_in / sqrt(1 + (w R_in C_in)^2) >= 0.99, that is w R_in C_in >= 0.99 / sqrt(1 - 0.99^2) = 7.02. At 1 kHz and the smallest R_in, C_in >= 7.02 / (2 pi x 1 kHz x 18.27 kOhm) = 61.1 nF, so the port takes at least 62 nF. With 62 nF the tone loses 0.97% at ff, 85 C with the coefficient, 0.74% at the 20.9 kOhm of ff in ngspice and 0.41% at ss. The coupling bound holds at 1 kHz and above. A tone at f loses 1% where C_in is 61.1 nF x 1 kHz / f, so 270 nF keeps it down to 226 Hz, while 62 nF loses 42% at 100 Hz. A system that needs 100 Hz within 10% must use at least 180 nF (w R_in C_in of 2.07), and 1% at 100 Hz (611 nF) lies beyond the wake-up bound below.
- Largest capacitance. From an empty capacitor the input starts at (X - V_source) / R_in, and once the loop holds X it decays as exp(-t / (R_in C_in)). The output is awake, within the 2% of the start-up row, when the input has fallen to 0.02 I_rest: t_wake = R_in C_in ln(|X - V_source| / (0.02 I_rest R_in)). It is longest with the source at VDD at ss, -40 C, 1.2 V. With the kit's coefficient, R_in is 33.38 kOhm, I_rest 62.95 nA and X rests at 0.188 V (the reference run of the wake-up bench), so |X - V_source| = 1.012 V against 0.02 x 62.95 nA x 33.38 kOhm = 42.0 uV, and ln(24 080) = 10.09. A wake-up within 100 ms therefore needs C_in <= 100 ms / (10.09 x 33.38 kOhm) = 297 nF, so the port takes at most 270 nF, 90.9 ms by this estimate and 91.2 ms in the run of `startup_wake_rtc`. The bound is on the capacitance itself, so a part's tolerance and ageing must stay inside it: 270 nF plus 10% (297 nF) wakes in 100.4 ms.
- The wake-up time. The gain control that the rectifier feeds releases in 100 ms, and its envelope filter sets that with a corner of 3 Hz, a time constant of 53 ms ("A current mode feed-forward gain control system for a 0.8 V CMOS hearing aid", section 2.2). While the capacitor charges, the cell reports an input of up to 30 uA, seven times the full scale, which the gain control takes for a loud sound and then releases. A wake-up within 100 ms therefore brings the system up in about 0.2 s, which is what the 3 Hz filter needs on its own to come within 2% from empty (4 time constants, 0.21 s).
- The source. Its resistance adds to R_in, so at most 180 ohm (1% of the smallest R_in) keeps the tone's extra loss under 1% and lengthens the wake-up by 0.5%. The benches drive VIN from an ideal source.
- Stability. With VIN on 10 pF the cell falls into a relaxation oscillation, and before the loop mend 100 pF still rang at tt, 27 C, 1.2 V while 300 pF settled (design review rows 31 and 36). That bound lies below the range and does not set it. On 62 nF the loop keeps the margins it has with VIN on a source, at least 53.7 degrees and 12.8 dB (rows `loop_phase_margin_coupling` and `loop_gain_margin_coupling`), because the phase that C_in takes at the unity-gain frequency, atan(1 / (w_u R_in C_in)), is under 0.2 degrees at the 47 kHz and more at which the loop crosses unity.

These rows hold the range:

- `rectified_error_coupling` runs the transfer bench through 62 nF and compares the output with the source's amplitude. It reads -5.72 to +4.69% on the extracted netlist, where the binding row through 10 uF reads -7.38 to +5.01%. At 2 mV it reads 1.26 to 1.76 points above the binding row at the same point, where the coupling alone would put it 0.41 to 0.74 points below, so the cell's input is not a plain resistor at small tones (design review row 64). At 100 mV it reads 0.06 to 0.53 points below.
- `loop_phase_margin_coupling` and `loop_gain_margin_coupling` load VIN with 62 nF.
- `startup` and `startup_mc` start the cell with 270 nF held at the rest level of X until 200 us after the supply is up, so they judge the cell alone.
- `startup_wake_rtc` wakes it with a free 270 nF, empty in front of a source at VSS or at VDD, or charged to the rest level and drained by the unpowered cell (Start-up and states of the rectifier, Coupling range).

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

The reference enters the PMOS diode MPB. MPX and MPT copy it into the NMOS diodes MBA and MBT, whose sources meet at XB. RX holds XB near 0.16 V. MA carries the current of MBA on half its width, so X rests about 22 mV below XB (0.138 against 0.160 V at tt, 27 C, 1.2 V, from an operating point of the extracted cell). MBT is narrow, so VBT is about 0.15 V above VBA and the node between MA and MAT sits about 0.1 V above X. MNS mirrors MBA into the narrow PMOS diode MPBC, which makes VBPC for every PMOS cascode.

## Known weaknesses

- Tones of 1 mV and below (the stretch row) lose 7.5 to 29%.
- The mirrors are 16 um2 (NMOS) and 72 um2 (PMOS), so the mismatch rows miss by a factor of three to four. Sized up to the areas the mismatch row needs, the mended cell's negative half loses its phase margin (Sizing of the rectifier, The scale-up on the mended circuit), so the sizing must trade the two.
- From an empty coupling capacitor of 270 nF the cell takes up to 91 ms to wake, and after a cold start X settles slowly once M2 has fired in the power-up, which a held input shows as up to 0.6% at the end of the start-up window (Start-up and states of the rectifier).
- Tones below 1 kHz lose more in the coupling than the 1% that sets the least capacitance (42% at 100 Hz through 62 nF). A dip of the supply with the source at VDD drives VIN about 1 V below VSS, which no run holds yet (design review rows 61 and 63).
- At 100 mV the positive half gains up to 17% at ff, 85 C, where M1 is near triode with X low (design review rows 21 and 45).
- ngspice holds the xhigh_po resistors constant over temperature with the kit's combined models (row 22). With the kit's coefficient applied by the `_rtc` rows, RX falls about 14% from 25 to 85 C and X with it, to 93 mV at ss with res and cap low, 85 C, 1.08 V. M1, whose drain is X, then copies less than M6, and on the extracted netlist the 10 mV asymmetry reads 6.9% at ff, 85 C, 1.08 V and 8.4% at ss with res and cap low, where the rectified current reads +11.3% at 50 mV (rows `asymmetry_rtc` and `crossing_..._rtc`, design review row 74). Raising X mends the copy but leaves Av1 too little room between X and G1, and the 2 mV tone then fails its 10% at ss, 85 C, most with the reference 30% high.
- With VIN on 10 pF, far below the port's 62 nF, the loop is unstable and the cell relaxes (row 31).
- The 0.8 V stretch rows are met only with the resistors held still over temperature and an ideal reference sink. With the kit's coefficient the 0.8 V asymmetry fails 5% at 85 C, and the IBIAS pin sits far below 0.3 V.
- The transfer is specified at the 1 kHz test tone. Above it, small tones fail the 10% of the rectified-current row.
- On the schematic the gain margin at rest is 9.2 dB at ff, 27 C, 1.2 V, through the gate-drain capacitance of MAT into the bias (Stability of the rectifier, The mend). The row on the extracted netlist reads 16.5 dB or more at rest, with the layout's wiring.
- The loop is weakest at the hand-over, between the bench's points: 43.8 degrees at -0.8 nA at tt, -40 C, 1.2 V (design review row 49).
