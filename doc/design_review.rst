Design review of the rectifier
==============================

The table holds every fault found in the plan of the rectifier and in its circuit, with the case that shows it. Rows 1 to 12 come from the review of the plan before any design was run. Rows 13 and 14 are the cases of the second review of the plan. Rows 15 to 18 were found in transient and operating-point runs of the schematic while the first sizing was made. Rows 19 to 26 come from a review of the changed circuit, made with the benches of this repository and DC operating points on the schematic. Row 27 was found in the first whole sign-off runs on the extracted netlist. Rows 28 and 29 come from the start-up analysis that settled row 27. Rows 30 to 35 come from a fresh review of the circuit after row 26 and of the start-up change, made with the benches of this repository and decks of its own. Rows 36 to 39 are the cases of the review of the stability plan, before the loop bench was written, and row 40 is its fifth case, which goes with the mend. Rows 41 to 48 come from a fresh review of the first version of the loop mend, and rows 49 to 56 from a second fresh review of the mend as built, both made with the benches of this repository and decks of their own. Row 57 is the port condition at VIN, found after the mend, and row 58 came up while the coupling range was set. Rows 59 to 65 are the cases of a fresh review of the coupling range, made with the same benches and copies of their decks. Row 66 came from a second probe of the loop, Tian's return ratio at the same break with the current injected on the load side, run between the loop bench's points, and row 67 from the sweep that the loop bench gained for it. Rows 68 to 72 come from the runs of ``raigm check`` on the schematic and at the crossings (Corners and crossings of the rectifier). Row 73 came from the two compactions of the layout that were tried and taken out (Layout of the rectifier, Compaction). Row 74 came from the crossing runs with the resistors' temperature coefficient. A row whose fix is not built yet names the issue part that will build it, and a row whose figure is still unmet stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 1
     - The negative-half loop (X, Av1, G1, Av2, G2, M2, M3/M4, X) has two high-impedance nodes. With mirror gates near 1 pF the phase margin is 0 to 3 degrees at 10 mV, tt, 27 C.
     - blocks a release
     - Miller capacitor CC with nulling resistor RZ from G2 back to G1. G2 rests just below the threshold of M2.
     - ``step.overshoot_pct`` (project row ``overshoot``) at every corner; the loop margins of both halves in the report of ``raigm check``. Still open at -40 C (row 18).
   * - 2
     - Only Av1 gm1 holds X in the positive half. With Av1 of 30 to 110 the positive half carries 70 to 91% of V_in / R_in at 10 mV, so the asymmetry is -8 to -35%.
     - blocks a release
     - Av1 is a cascoded common-gate stage (MA under MAT) under a cascoded PMOS load. Its DC gain is about 4000 at tt.
     - transfer and halves benches at every corner; the agreement bench compares the Av1 gain when the sizing issue builds it.
   * - 3
     - Av1's bias current flows into X, so Av2 trips only after M1 falls by delta + I_A, and equation 6 comes out twice too large.
     - blocks a release
     - I_rest = I_B + I_A everywhere. The load of Av2 is set against I_rest.
     - transfer bench at 2 mV; agreement bench (sizing issue).
   * - 4
     - Mirror drains at different voltages (M1 at X, M6 at IOUT; M3 at its gate, M4 at X) part the halves by about 18%.
     - blocks a release
     - Cascodes MC2, MC5 and MC6 share VBT, so M2, M5 and M6 see the same drain voltage. M3 and M4 form a low-voltage cascode mirror.
     - transfer and halves benches at ff and ss; the unit test of the drain-voltage error term comes with the sizing issue.
   * - 5
     - G1 falls to 0.15 to 0.22 V at ff, 85 C, where M1 and the Av1 device need 0.22 to 0.25 V.
     - blocks a release
     - X is set low (about 0.13 V) by RX in the bias branch, and the Av1 cascode node sits 0.1 V above X.
     - sign-off rows at ff, 85 C, 1.08 V; the headroom table of ``raigm check`` (at rest M1 keeps 61 mV and MA 63 mV at worst on the schematic). The sizing record holds no headroom figures to compare with until the sizing issue.
   * - 6
     - A fault planted in the lookup cannot fail a bench that reads stored predictions.
     - blocks a release
     - The agreement bench computes its predictions when it runs.
     - the sizing issue (fault ``swap_gmid_axes``).
   * - 7
     - On the extracted netlist devices are renumbered and only labelled nets can be probed.
     - blocks a release
     - The layout puts text labels on X, G1, G2 and GP3 (the gate of M3). The agreement bench finds devices by terminal nets.
     - labels: ``raigm layout``; bench and faults: the sizing and layout-rule issues.
   * - 8
     - In weak inversion gm/ID is 1.29 times higher at -40 C, so a design at 3 sigma = 8% at 27 C reaches 10.3% at -40 C.
     - costs a row
     - The sizing evaluates mismatch with the -40 C table and holds mean plus 3 sigma to (10% - \|mean\|) / 1.2.
     - ``asymmetry_mc`` at every corner, temperature and supply in the sign-off.
   * - 9
     - A_VT defined as a pair coefficient doubles the mirror area, or understates sigma by sqrt(2).
     - costs a row
     - A_VT is the single-device coefficient.
     - the table issue (unit test of the fit).
   * - 10
     - Mirrors sized for row 8 need about 4700 um2 of gate, and the drawn cell reaches 12000 to 13400 um2.
     - costs a row
     - Long devices and a drawn-area model calibrated on the first layout.
     - ``area`` row (``rectifier.area_um2`` from the sign-off's LVS); the model comes with the sizing and layout-rule issues.
   * - 11
     - The reference drawn out of IBIAS is supplied from VDD, so VDD plus reference counts it twice.
     - costs effort
     - ``supply_ua`` is the current from VDD alone.
     - the quiescent bench, and the hand calculation of the bias branches against it at tt in the bench tests.
   * - 12
     - About 830 runs at a flat 3 s overrun the two-core budget once faults are added.
     - costs effort
     - CPU time is budgeted per bench.
     - CI wall time, printed by ``.ci/run``.
   * - 13
     - The transfer bench divided by the measured I_in. With X rising, a 2 mV tone that is 11% low read -8% and passed, and a slow Av1 loop was hidden the same way.
     - costs a row
     - The mean output is compared with 2 Vpk / (pi R_in), with Vpk the tone at VIN and R_in measured in the same run as (VIN - X) / I_in.
     - transfer and transfer_low benches; the bench arithmetic tests on behavioural rectifiers.
   * - 14
     - IOUT had no stated range and was signed off at vdd/2 only. A PMOS diode load drops IOUT to about 0.38 V at the peak, where an output cascode that needs 0.45 V loses current.
     - costs a row
     - The port table states IOUT from 0.45 V to VDD - 0.15 V, and the output cascodes are sized for it.
     - project rows ``rectified_error_iout_low``, ``rectified_error_iout_high``, ``asymmetry_iout_low`` and ``asymmetry_iout_high``.
   * - 15
     - Av1 with 24 nA and 36 um2 mirror gates on G1 has a gain-bandwidth near 85 kHz. At 1 kHz X then moved by 37% of VIN, and the 2 mV tone lost 39%.
     - blocks a release
     - I_A raised to about 40 nA and the gates on G1 cut to 16 um2 each. X moves by 0.7% of VIN at 1 kHz, tt.
     - transfer bench at 2 mV at every corner.
   * - 16
     - With a plain MN2 (gain near 100) G1 must fall about 5 mV before G2 reaches the threshold of M2. That costs M1 about 8 nA, and the 2 mV tone read -22%.
     - blocks a release
     - MN2 is cascoded (MN2C at VBA), so the hand-over moves G1 by well under 1 mV.
     - transfer bench at 2 mV.
   * - 17
     - The plan's tables run to L of 32 um, but the kit's lvt models end at L = 20 um, so a longer device has no model.
     - costs effort
     - Tables and sizes stop at 20 um. Longer mirrors are drawn as devices in series only if the sizing needs them.
     - the table issue (a length outside the models is refused).
   * - 18
     - At -40 C the negative-half loop rings at input currents of a few uA (non-dominant pole gm(MN2) / C(G2)), so the 100 mV tone reads about 30% high. A larger CC cures it but slows the hand-over, and the 2 mV tone then loses 27 to 35%.
     - costs a row
     - M2 and M5 are degenerated by RS2 and RS5 (about 45 kOhm each), which caps the gain of M2 at high current and leaves the nanoamp hand-over alone. The 100 mV tone reads -2.6 to -1.9% at -40 C on the schematic.
     - ``rectified_error`` at -40 C; ``step.overshoot_pct`` at -2 uA.
   * - 19
     - The trip offset delta is the difference of two PMOS currents of different widths, drain voltages and leakage. MPL2 / (MPA + MPIB) is 0.946 at ff and 1.016 at ss, and M4 leaks 4.7 nA into X at ff, 85 C. At ff, 85 C, 1.08 V the negative half loses about 15 nA and the 2 mV tone reads -13.6 to -16.8%. At ss, -40 C the offset turns negative and M2 conducts at rest.
     - blocks a release
     - MPL2 and MPL2B are device-for-device copies of MPA and MPIB, the narrow MN2X beside MN2 sets the trip offset at 1 to 2% of I_rest, and the off copy M4D, MC4D cancels the leakage of M4 at the trip point. The 2 mV tone reads -3.0% at ff, 85 C, 1.08 V on the schematic.
     - ``rectified_error`` at ff, 85 C, 1.08 V and at ss, -40 C.
   * - 20
     - MC6 at VBT puts the drain of M6 at 0.28 to 0.36 V against X at 0.11 to 0.16 V, so the positive half gains 2.6 to 4.3%. With row 19 the halves bench reads +9.0% at ff, 85 C, 1.08 V and +5.6% at ff, 27 C, 1.2 V.
     - blocks a release
     - Partly. With row 19 mended the asymmetry is 3.7% at ff, 85 C, 1.08 V on the schematic. Biasing MC6 from VBA mends the pair but costs 13 to 29% on the 100 mV tone, so the drain of M6 needs its own bias, left to the sizing issue.
     - ``asymmetry`` at ff.
   * - 21
     - At ff, 85 C, 1.08 V X is only 0.114 V, and at the positive peak of the 100 mV tone M1 leaves saturation. The positive half reads +14% and the asymmetry at 100 mV +17%, while the mean still passes at +5.3%.
     - costs a row
     - Check the top side at ff, 85 C with the 100 mV peak as well as at ss, -40 C. Raise X at low res, or widen M1 and M6.
     - transfer bench at ff, 85 C; the headroom table of ``raigm check`` (M1 -132 mV and M6 -107 mV at the positive peak, ff, 85 C, 1.08 V, on the schematic).
   * - 22
     - ngspice ignores the temperature coefficient of res_xhigh_po, because the kit writes the body resistance as a voltage-dependent expression. A 20 um resistor reads 147.3 mV at 1 uA at -40, 27 and 85 C alike, where tc1 of -2.47e-3 per K gives +17% and -14%. RX, RIN and RZ therefore do not move with temperature in any bench, so X and R_in are too steady in every temperature row. With the coefficient applied by hand at ff, 85 C X falls from 0.114 to 0.097 V and the asymmetry at 10 mV rises from +9.4 to +11.5%.
     - blocks a release
     - None in the kit. The project rows ``rectified_error_rtc`` and ``asymmetry_rtc`` run the transfer and halves benches through ``raigm.rtc``, which redefines the sheet resistance of the run's res corner with the kit's tc1 and tc2 at the run temperature. In a whole ``signoff run`` on a clean clone, on the extracted netlist, ``rectified_error_rtc`` is met (worst +8.87% at ff, 85 C, 1.08 V) and ``asymmetry_rtc`` misses at ff, 85 C (6.58% at 1.08 V, 6.38% at 1.2 V), so it stands in ``signoff/pending`` until the circuit is mended.
     - rows ``rectified_error_rtc`` and ``asymmetry_rtc`` at -40 and 85 C, both supplies, every corner; the test that one 20 um resistor reads 13.9% lower at 85 C and 17.2% higher at -40 C than at 25 C under the same bench.
   * - 23
     - The positive-half loop (X, Av1, G1, M1) rings at small currents. The step bench reads 30 to 41% overshoot at +20 nA at -40 C, with a period near 28 us, through coupling into the bias nodes VBA and VBT.
     - costs a row
     - Extra capacitance on G1 or decoupling of VBA and VBT cures it, at a cost in the 2 mV tone or in area. Open.
     - project row ``overshoot``, listed in ``signoff/pending`` while it fails.
   * - 24
     - Mismatch of every mirror pair is near 5% sigma at 4 x 4 um NMOS and 72 um2 PMOS. Ten tt_mm seeds at 10 mV give a mean of 2.1% and a sigma of 5.4% at 27 C (6.3% at -40 C), so mean plus 3 sigma is about 18 to 20% against 10%.
     - costs a row
     - Mirrors of about 200 um2 per NMOS and several hundred um2 per PMOS, traded against the G1 and G2 poles by the sizing tool.
     - ``asymmetry_mc``, listed in ``signoff/pending``; the sizing issue.
   * - 25
     - At 0.8 V, ss, -40 C the bias collapses. VBT needs about 0.69 V, MNS carries 5.8 nA instead of 40 nA and VBPC falls to 0.13 V.
     - costs effort
     - Shorter bias stacks for VBT and VBPC, if the stretch rows are wanted.
     - stretch rows at 0.8 V (printed, not gating).
   * - 26
     - The voltage of the IBIAS pin was not stated. It sits one PMOS gate-source voltage below VDD, 0.37 V at ss, -40 C, 1.08 V, and the benches drive it with an ideal sink.
     - costs effort
     - The port table states it, so that the bias generator's sink complies down to 0.3 V.
     - the port table of ``doc/rectifier/design.md``.
   * - 27
     - The cell has a second state far from rest. On the extracted netlist at ss, -40 C, 1.2 V, a transient of the 20 mV tone with 5 us time steps left the rest state and the output read +5972%. Operating points started from ngspice's own guess aborted in the resistor model or landed outside the supplies in 52 of 720 Monte Carlo runs and at every bench at ff, 27 C, 1.2 V. With 2 us steps, a starting guess near rest and source stepping alone most runs settle normally, but in the last whole run one run at ff, -40 C, 1.08 V with IOUT at 0.45 V still overflowed the resistor model, and 24 of 720 Monte Carlo runs stopped at the first time point.
     - blocks a release
     - Settled by the start-up analysis (Start-up and states of the rectifier). There is one DC state at every corner, so no start-up device is drawn. The aborts were false operating points (row 29), and the second state is an oscillation at rest (row 28).
     - project rows ``startup_states`` (one stable DC state at every corner, temperature and supply), ``startup`` and ``startup_mc``; the whole sign-off, in which no run aborts.
   * - 28
     - With VIN on a charged coupling capacitor the cell oscillates at rest with a period of 0.1 to 1 ms. The swing of G2 and N2 couples into VBA through the gate of MN2C, X follows VBA through MA, and R_in turns the change into 40 nA per mV, which Av2 amplifies back onto G2. After a cold start the output ends up to 41.6% from its rest current at tt, -40 C, 1.2 V on the extracted netlist (start-up bench), and started from the operating point the extracted netlist at tt, 27 C, 1.2 V moves by about 1.3% at rest.
     - blocks a release
     - Not mended. Moving the gate of MN2C to VBT or VBPC, or shrinking MN2C to 1 x 1 um, removes the oscillation in 98 of 98 power-ups, but the 2 mV tone then reads -10.4% to -100% because the hand-over relies on the same feedback. Decoupling VBA and VBT, and G1, leaves 1 to 6 oscillating runs. The mend belongs with the sizing of the hand-over and the G1 and G2 poles (``raigm size``).
     - ``startup`` at every corner, temperature and supply, and ``startup_mc`` at tt, -40 C, 1.2 V, both listed in ``signoff/pending`` with their figures.
   * - 29
     - In Monte Carlo sample 24 at tt, -40 C, 1.08 V source stepping reported an operating point with the node between the two segments of RS5 at 2.4e15 V, where the kit's xhigh_po body has a negative resistance and the relative tolerance exceeds any Newton step. The first time point then failed. The same kind of runaway overflowed the resistor model at ff, -40 C, 1.08 V with IOUT at 0.45 V and in the step run at ss, -40 C, 1.08 V.
     - blocks a release
     - Every deck sets ``rshunt=1e15`` (1.2 fA at 1.2 V on every node), which moved the halves figure at tt, 27 C, 1.2 V on the extracted netlist from 3.148 to 3.150%. It was not enough alone. In a whole sign-off 6 of 720 Monte Carlo halves runs and the step run at ff, 27 C, 1.08 V still took a false point with the joints of RS2 and RS5 near 1e12 V, so every bench that starts from an operating point now retries a point that fails its guard once with gmin stepping. The tone benches check the point that the transient itself starts from, because one halves run whose transient began at a false point stopped at its first step, while op had found the right point. They first ran a separate transient of 10 ps and started the transient proper afresh after it; they now pause the transient proper after its operating point and a first step of 0.1 fs (``stop after 2``) and resume it where the point is right, which gave the same figures within 0.022 points at tt, 27 C, 1.2 V on the extracted netlist, caught the six false points of the Monte Carlo halves runs of a whole sign-off, and saves one operating point a run. In a run of all 886 halves and transfer runs with their samples no run then failed, and 6 were retried. Clamps of 1 mA per volt beyond 2 V on every named joint did not prevent them and were left out. The start-up bench steps by at most 3 us, because with 5 us three samples ran off into the same kind of state in mid-run.
     - the whole sign-off, in which no run may abort; ``rectified_error_iout_low`` and ``asymmetry_iout_low`` are measured and met.
   * - 30
     - With no input, from the operating point, the cell oscillates near 43 kHz at -40 C at ss, tt and ff and at both supplies on the schematic. At ss, -40 C, 1.08 V the output swings from 42 to 94 nA about a rest of 62.8 nA, and on the extracted netlist at tt, -40 C, 1.2 V from 50 to 89 nA. The mean moves by 0.3 nA, so the tone benches average it away, and the equilibria bench calls the state stable because it sees only the DC slope.
     - blocks a release
     - Not mended. Ideal capacitors of 10 to 30 pF from VBA and VBT to VSS stop it, 2 pF on G1 leaves a smaller swing and 10 pF on X does not help. MOS capacitors of 10 x 40 um on VBA, VBT and G1 left 3 of 120 Monte Carlo power-ups oscillating but raised the step overshoot at ff, -40 C, 1.08 V from 9.6 to 53% (Start-up and states of the rectifier). The loop at rest needs a loop-gain analysis and the sizing of the bias decoupling against row 23, with the sizing issue.
     - ``startup`` at -40 C (31 to 42% on the extracted netlist), listed in ``signoff/pending``; the loop-gain analysis comes with the check issue.
   * - 31
     - With VIN on 10 pF instead of a charged coupling capacitor, a cold start with a 100 us supply ramp, or a 1 uA, 20 us disturbance at rest, leaves the cell in a relaxation oscillation with a period near 240 us. X swings from about 0.06 to 0.69 V and the output reaches 2.3 to 4.9 uA, at every corner tried. At tt, 27 C, 1.2 V 100 pF still rings, 300 pF settles and 1 nF wakes normally.
     - blocks a release
     - The port table first asked for at least 1 nF, a bound from runs at tt, 27 C only, which the tone cannot pass (row 57). It now states 62 to 270 nF, and this bound lies below that range.
     - project row ``startup_small_coupling`` (the start-up bench with VIN on 10 pF), listed in ``signoff/pending``; rows ``loop_phase_margin_coupling`` and ``loop_gain_margin_coupling`` at the least capacitance of the range.
   * - 32
     - RS2 and RS5 cap the negative half near 3.5 uA, below the 4 uA peak of the 100 mV tone. At -4 uA of DC input the negative half reads -13 to -19% at every corner, with M2 left 24 mV below its cascode. The halves bench at 100 mV reads +13% at tt, 27 C, 1.08 V and +30% at ff, 85 C, 1.08 V. The transfer row passes at 100 mV only because the excess of the positive half (row 21) cancels the clip, and ``transfer_rtc`` at ff, 85 C, 1.08 V reads +8.66% at 50 mV and then -3.28% at 100 mV.
     - costs a row
     - Not mended. Lower RS2 and RS5 to what still damps row 18 (near 15 kOhm by estimate), or bias MC2 and MC5 from a higher cascode voltage than VBT, and repeat the step bench at -2 uA.
     - the halves bench at 100 mV (``signoff sim signoff/rectifier.toml halves --schematic --at amp=0.1``). No row holds it yet, because a new failing row cannot stand in the pending list; a halves row at 100 mV comes with the sizing issue.
   * - 33
     - The trip offset set by MN2X does not survive mismatch. In 22 to 23 of the 40 samples at tt, 27 C, 1.2 V, ss, -40 C, 1.08 V and ff, 85 C, 1.08 V, M2 conducts at rest (up to 8.4 nA). The 2 mV tone at tt, 27 C, 1.2 V reads -8.6 to -16.3% in ten samples, so eight of ten miss the binding ``rectified_error`` row, which the specification does not run over mismatch.
     - blocks a release
     - Not mended. The mirrors that set the offset (M1, MN2, MPA, MPIB, MPL2, MPL2B) need their sigma brought down first (row 24), and the offset set from that sigma, with the sizing issue.
     - the transfer bench over mismatch (``signoff sim signoff/rectifier.toml transfer --schematic --corner tt --at temp=27 --at vdd=1.2 --samples 40``). No row holds it yet, for the reason of row 32.
   * - 34
     - The shunt of row 29 changes no operating point of the schematic in its printed digits, and the DC count of ``startup_states`` cannot see rows 30 and 31, so one stable DC state says nothing about whether rest is stable.
     - costs effort
     - None for the shunt. Rest stability is judged by the start-up rows, which run transients.
     - ``startup``, ``startup_mc`` and ``startup_small_coupling``.
   * - 35
     - The start-up bench starts with the coupling capacitor charged. From an empty 10 uF the negative half charges it through R_in at its limit of about 3.4 uA for as long as a run lasts, and with R_in Cin of 0.25 s the cell needs of the order of a second to reach rest (an estimate, not a run).
     - costs effort
     - The port takes at most 270 nF, which wakes the cell within 100 ms, the release time of the gain control. With the source at VDD at ss, -40 C, 1.2 V and the resistors' coefficient the run reads 91.2 ms, against 91.2 ms by hand, and 70.4 ms with the source at VSS (row 57).
     - row ``startup_wake_rtc``; the coupling range in the design note.
   * - 36
     - The plan's loop bench drove VIN through R_in from a source only. With VIN on a coupling capacitor alone, X adds a second integrator, and a positive half of one integrator keeps about atan(omega_u R_in C_in) of phase margin: 8 degrees at 10 pF, 25 at 100 pF, 42 at 300 pF and 66 at 1 nF, which follows the runs of row 31. A bench that never loads VIN that way cannot see row 31.
     - costs a row
     - The loop bench has a second load, VIN on 10 pF with the DC input from a current source beside it, with rows of its own. On the extracted netlist it reads -17.5 to -41.5 degrees and -12.2 to -25.3 dB, with -2 uA unstable at every corner. The 10 pF start-up run rings at 115 to 130 kHz, against the bench's -180 degree crossings of 92 to 111 kHz at the unstable points at tt, 27 C, 1.2 V (Stability of the rectifier, row 31).
     - rows ``loop_phase_margin_small_coupling`` and ``loop_gain_margin_small_coupling``, listed in ``signoff/pending``; ``startup_small_coupling``.
   * - 37
     - G1 is no single-wire break. CC joins G1 and G2, so with CC on the driving side the feed-forward loop G1, CC, G2, M2, M3 and M4, X, MA, G1 stays closed inside the opened network and is positive, and at -20 nA the opened network has a right-half-plane pole near 9e3 rad/s. A margin read there means nothing.
     - costs a row
     - The break is the wire from the drains of MAT and MPAC to the rest of G1. Every gate on G1, the plate of CC and all of G1's wire capacitance stay on the load side, and a test holds that the copy of the netlist differs only there. The Miller loop G1, MN2, G2, RZ, CC stays closed and is measured alone (the bench's ``miller`` view): 71.8 degrees and 19.1 dB or more at every corner where it has gain, and a gain under 0.61 at the positive points.
     - ``tests/test_loop.py``: a two-stage Miller loop that reads its closed form with CC on the load side and misreads with CC drawn on the driving side, the Miller view against its closed form, and the break on the schematic and extracted netlists.
   * - 38
     - The slow oscillation of row 28 is large-signal. At tt, 27 C, 1.2 V on the extracted netlist one operating point ends 1.3% from rest when started from its operating point and 14 to 17% after a cold start, so it has two amplitudes, and no AC margin can show that. Its period fits the slewing of G2 by the trip-offset current, about 0.4 pF x 0.23 V / 1.3 nA per edge.
     - costs a row
     - A kick case of the start-up bench at rest: 1 uA into X for 20 us after G2 is set to 0.25 V, which must be within 2% of rest from 1 ms on. On the extracted netlist it reads 25.0 and 32.4% at tt, -40 C and 8.0 and 13.9% at ff, -40 C, 0.4% at ss, -40 C and under 0.1% elsewhere. The stability note gives the slewing estimate (92 us per edge by hand) and calls the loop rows necessary and not sufficient.
     - row ``startup_kick``, listed in ``signoff/pending``.
   * - 39
     - The plan took the loop at rest, +-20 nA and +-4 uA only, so nothing between, and at -4 uA both stages rail and no crossing exists, so that point would have dropped out of the least. A loop of an integrator and one pole at 45 degrees overshoots a step by 23.3%, over the 20% of the overshoot row.
     - costs a row
     - The bench takes rest, the six points of the step bench and +-4 uA. A point that does not regulate prints ``not regulating`` and fails the run, and so does one with no unity-gain crossing. The rows ask for 50 degrees (18.1% by the same relation), and the sizing target follows them. At -4 uA every corner fails today (X 0.38 to 0.71 V below VSS, row 32).
     - rows ``loop_phase_margin`` and ``loop_gain_margin``, listed in ``signoff/pending``; ``overshoot``; ``tests/test_loop.py`` (a railed stage and a loop without a crossing each fail, the least over unequal points in both orders).
   * - 40
     - A mend of the loops could make a pending row worse, or leave the start-up rows out of reach by calling them outside the port's condition, so that a cell that oscillates at rest would still be signed off.
     - costs a row
     - Only the rows with VIN on 10 pF may stand as out of reach. The start-up rows within the port's condition (``startup``, ``startup_mc``, ``startup_kick``) stay binding, and the mend is judged by the worst figure of every row before and after it, on the extracted netlist.
     - the before-and-after table of the mend (Stability of the rectifier, The mend), and rows ``startup``, ``startup_mc`` and ``startup_kick``.
   * - 41
     - After the first version of the mend, 74 of 108 cold starts on the schematic missed 2%, the worst 17.7% at tt, 85 C, 1.08 V, and ff, 85 C read 14.6 to 16.0% against 0.0 to 1.1% before. ``ring_hz`` reads 0, so no oscillation is left: VIN is let go while X is still 0.44 mV from its final rest, which leaves about 14 nA of input on Cin for R_in Cin. GP3 is still 0.1 V from its rest then, because the M3 diode recovers on the sub-nanoamp current of M2.
     - blocks a release
     - Not fixed in the circuit. Traces of the cold start confirm GP3 (1.07 to 1.18 V over 1 ms after the start). A standing current of 5 nA through M3, with a matching current into G2, brings GP3 to rest within 20 us, but X still moves by 0.1 to 0.3 mV at the release, through the slow settling of G1 at rest after M2 has fired once in the power-up. That variant read 16.6% and failed a step run on settling, so it was not kept. With 10 uF held by a copy of X the 1 us ramps ended up to 22.6% from rest. With the port's 270 nF held at the rest level of X (row 58) the same settling costs 0.6% at worst, and a capacitor that the power-up moves is bounded by the wake-up from an empty one.
     - rows ``startup`` and ``startup_mc``; ``startup_wake_rtc``.
   * - 42
     - The first version of the mend cost the 2 mV tone 2.4 to 2.7 points (-9.07% at worst on the schematic, -9.39% on the extracted netlist). Doubling MC2 and MC5 cost 1.1 to 1.3 points and the direct capacitor from G1 to G2 1.0 to 1.5, and MC2 and MC5 carry the 4 uA peak at their first width too.
     - costs a row
     - MC2 and MC5 are back at W = 20 um. The direct capacitor is gone, and CC from G1 to S2 is 31 x 31 um alone, which keeps the negative half above 60 degrees at -20 nA.
     - ``rectified_error`` and the IOUT rows at every corner.
   * - 43
     - Row 33 is still open after the mend and has a worse tail: over 40 samples at tt, 27 C, 1.2 V on the schematic, 19 read below -10% at 2 mV, the worst -18.7%.
     - blocks a release
     - None in the mend, which does not touch the trip-offset mirrors. The mirrors grow with the sizing.
     - row ``rectified_error_mc``, listed in ``signoff/pending``.
   * - 44
     - With VIN on 10 pF the mended loop is worse than before (-30.6 to -74.1 degrees, every negative point unstable), and at the port's 1 nF it stays stable but below 50 degrees in places (38.2 degrees at rest at ff, -40 C, 1.08 V on the schematic, from a deck of the review).
     - costs effort
     - The port's range starts at 62 nF (row 57), where the loop keeps the margins it has with VIN on a source. The 10 pF rows lie far outside the range and stand as out of reach.
     - rows ``loop_phase_margin_coupling`` and ``loop_gain_margin_coupling``; rows ``loop_phase_margin_small_coupling`` and ``loop_gain_margin_small_coupling``, listed in ``signoff/pending``.
   * - 45
     - With the clip of row 32 mended, the 100 mV tone shows row 21: +15.2% asymmetry at ff, 85 C, 1.08 V on the schematic, from a positive half that reads +15.2% at +4 uA DC, where M1 is near triode with X low.
     - costs a row
     - None in the mend. Raising X or widening M1 and M6 belongs to the sizing.
     - row ``asymmetry_full_scale``, listed in ``signoff/pending``.
   * - 46
     - The sizing comment put VBN 40 to 80 mV above VBA, while the operating points read 0 to 77 mV, so the trip offset moved with VBN and with the resistors' temperature coefficient (``asymmetry_rtc`` 8.13% against 6.48% before).
     - costs effort
     - VBN is now a replica of VBA (three MPX, three MBA and a copy of RX), so it sits within a millivolt of VBA and follows RX. Raising it by 24 or 48 mV lowered G2 at rest but raised ``asymmetry_rtc`` to 6.9 and 7.5%.
     - ``asymmetry_rtc``; the operating points of the stability note.
   * - 47
     - At the -4 uA peak, M2 sits 35 to 113 mV below its saturation voltage at 1.08 V at several corners, against the comment on RS2 and RS5.
     - costs effort
     - The comment now says what holds: M5 sits there alike, so the output still copies the peak, and the loop at -4 uA keeps 53 degrees or more.
     - the loop bench at -4 uA; ``asymmetry_full_scale``.
   * - 48
     - With M4 at 48 um the leakage into X doubled at 85 C (9.41 nA at ff, 85 C against 9.20 nA in the replica), so the residual of the replica grew.
     - costs effort
     - M3, M4 and the replica are back at 24 um.
     - ``rectified_error`` at 85 C.
   * - 49
     - The loop is weakest at the hand-over, between the bench's points. On the extracted netlist at tt, -40 C, 1.2 V the phase margin is 43.8 degrees at -0.8 nA, and at ff, -40 C, 1.08 V the gain margin is 9.75 dB at -1.2 nA, while every -20 nA point keeps 64 degrees. Near the trip M2 carries about a nanoamp, S2 hardly follows G2, and CC acts as a capacitor to ground rather than as a Miller capacitor.
     - costs a row
     - Not fixed. A capacitor from G1 to G2 would act there (reasoned, not run at these points). Added as 33 fF to the cell as built, it cost the 2 mV tone 1.4 points (-8.81% at worst) and left one step run unsettled at +20 nA, ss, -40 C, 1.08 V. The loop rows now measure this band: row 66.
     - row 66.
   * - 50
     - Mismatch puts rest into the band of row 49. Over 20 samples at tt, -40 C, 1.2 V, sample 9 rests with M2 conducting (63.1 dB of low-frequency gain against 43.7 dB nominal), at 44.7 degrees and 13.5 dB. The kick case still settles in 9 samples (0.016 to 0.103%).
     - costs a row
     - None. The trip offset survives mismatch only with the larger mirrors of the sizing (row 33). No row runs the loop over mismatch.
     - ``startup_mc`` and ``rectified_error_mc``, listed in ``signoff/pending``; a listed miss for the loop.
   * - 51
     - The loop bench took a false operating point at +4 uA, tt, -40 C, 1.2 V in a whole sign-off, with X and the output right but the joints of RS2, RZ and S2 near 1e8 V, and printed a gain margin of -36.8 dB. CC now hangs on those joints, so a false joint corrupts the compensation itself.
     - blocks a release
     - The bench prints every node of each operating point and treats one more than 0.15 V outside the supplies as a false point, which it runs again with gmin stepping. The same point then reads 24.9 dB.
     - ``tests/test_loop.py`` (nodes just inside and just past each supply, the first bad node named in either order, missing and garbled node lists, the deck prints every node); rows ``loop_phase_margin`` and ``loop_gain_margin``.
   * - 52
     - The gain margin at rest depends on the layout's wiring. At ff, 27 C, 1.2 V the schematic reads 9.15 dB and the extracted netlist 23.8 dB. With CC on S2, G1 carries only about 2 pF at rest, and the gate-drain capacitance of MAT couples G1 into VBT, XB and VBA, the bias path of row 23. 1 F on VBT, VBA or XB lifts the schematic to 49 to 52 dB, and 16.8 fF of G1 to G2 wiring in the extracted netlist is part of what the layout adds.
     - costs effort
     - None in this change. A decoupled VBT, or a capacitor from G1 to G2 drawn on purpose, belongs with the sizing. The loop rows read the extracted netlist.
     - rows ``loop_phase_margin`` and ``loop_gain_margin`` on the extracted netlist; the schematic figure in Stability of the rectifier, The mend.
   * - 53
     - One Monte Carlo sample at tt, 85 C, 1.2 V took a false point with GP3 at -0.58 V, and its transient stopped before the first time step at the joint of RS5, so ``rectified_error_mc`` and ``asymmetry_mc`` printed an error and hid 19 of 39 samples below -10%.
     - blocks a release
     - The starting guess now puts NC at 0 V, where RZ holds it on S2, and gives VBN and XN, the new nets. All 40 samples then run, and the row reads its figure.
     - rows ``rectified_error_mc`` and ``asymmetry_mc``, listed in ``signoff/pending``.
   * - 54
     - The mend raised the 3 sigma of the 10 mV asymmetry over mismatch from 26.3% to 36.9% at ss, -40 C, 1.2 V (sigma 7.4 to 11.3%).
     - costs a row
     - Not fixed; the cause is not isolated. At tt, 27 C, 1.2 V the row reads 31.1% as built, 26.1% with a 33 fF capacitor from G1 to G2, 24.7% with VBN on the first long diode and 30.5% with RS2 and RS5 at 45 kOhm. At ss, -40 C, 1.2 V the capacitor gives 31.2%. The capacitor leaves a step run unsettled (row 49), the long diode read 8.1% on ``asymmetry_rtc`` in attempt 2 of the mend, and 45 kOhm brings back the clip of row 32.
     - row ``asymmetry_mc``, listed in ``signoff/pending``.
   * - 55
     - The 0.8 V stretch row got worse: ``rectified_error_0v8`` reads 60.9% at ss, -40 C against 21.3% before the mend, and ss, 27 C now reads 10.3%.
     - costs effort
     - None yet. The likely cause, not run, is that the replica VBN no longer follows VBA once MNS starves at 0.8 V (row 25).
     - the stretch row ``rectified_error_0v8``.
   * - 56
     - The replica bias of MN2C draws three times the reference, so the quiescent current rose from 0.304 to 0.426 uA at ff, 85 C, 1.2 V.
     - costs effort
     - None. It stays under the 1.5 uA of the row. A single copy with RXN three times the length of RX would save 80 nA for more resistor area.
     - row ``quiescent``.
   * - 57
     - The port table asked for at least 1 nF at VIN, a bound from the relaxation oscillation of row 31 and not from the signal. With R_in of 18.3 to 33.4 kOhm, 1 nF makes a high-pass at 4.8 to 8.7 kHz, so a 1 kHz tone reaches X at 11 to 21% of its amplitude and every transfer row misses by far more than 10%. The benches drove VIN through 10 uF, which passes the tone but needs about 3.4 s to wake the cell from an empty capacitor (R_in C_in times 10.1 at ss, -40 C).
     - blocks a release
     - The port takes 62 to 270 nF from a low-impedance source at any DC level between the supplies. 62 nF keeps the tone within 1% at the smallest R_in, and 270 nF wakes the cell within 100 ms (Rectifier circuit, Coupling range). The transfer bench takes the capacitance as ``coupling`` and prints ``source_error_pct`` against the source's amplitude, and weights its first half cycles so that a small capacitor carries no DC into the measured cycle.
     - row ``rectified_error_coupling`` (-5.72% at worst); rows ``loop_phase_margin_coupling``, ``loop_gain_margin_coupling`` and ``startup_wake_rtc``; the start-up rows at 270 nF.
   * - 58
     - With the port's 270 nF the start-up bench's hold, a copy of X behind the switch's 1 ohm, lags X by 0.27 us, which acts on X as about -11 pF. The held cell swung X from 0.07 to 0.64 V every 19 us in the fourth start at tt, 27 C, 1.2 V, and the starts read up to 94631% from rest. With 10 uF the same hold lagged by 10 us and let VIN go at a delayed copy of X.
     - costs a row
     - The six starts hold VIN at the rest level of X, the mean of X over the reference run's window, which is where a charged coupling capacitor sits. The reference and the 10 pF start keep the copy. A copy behind 1 mOhm read 0.27% and the rest-level hold 1.42% in the start above (copies of the run's deck).
     - rows ``startup`` and ``startup_mc``; ``tests/test_bench_startup.py`` (a cell whose X sits 1 mV high until 0.6 ms reads the closed form of a release at the rest level, 5.40% in the early starts, where a copy of X would read about 100%).
   * - 59
     - ``startup`` and ``startup_mc`` pass because VIN is held until the release. With the 270 nF charged to the rest level and no hold at ss, -40 C, 1.2 V, the 1 us ramps read 19.0% and the 1 ms ramps 47.3 and 90.8% at the end of the window, because the unpowered cell drains the capacitor through R_in before the supply comes up (5.5 uA for 20 us, 0.41 mV).
     - costs effort
     - The rows judge the cell with its input held, and any hold that does not lag X meets them: the rest-level hold reads 0.60% at worst over the corners, and the old copy of X behind 10 mOhm instead of 1 ohm read 0.014 to 0.111% at ss, -40 C, 1.2 V. A free capacitor is a wake-up, and no cell can bring the output back within the 1 ms of these rows once R_in C_in is 7 to 9 ms. The wake-up bench runs the charged capacitor that the unpowered cell drains as its third case: 18.0 ms.
     - rows ``startup``, ``startup_mc`` and ``startup_wake_rtc``.
   * - 60
     - The wake-up bound leaves no room for the capacitor's tolerance. 297 nF (270 nF plus 10%) wakes in 100.4 ms at ss, -40 C, 1.2 V with the coefficient.
     - costs a row
     - The port table bounds the capacitance itself, tolerance and ageing included, so a 270 nF part must be specified as its largest value (a 220 nF part of 10% fits).
     - the port table; row ``startup_wake_rtc`` at 270 nF.
   * - 61
     - 62 nF passes 1 kHz and not the low end of the audio band. At the smallest R_in it loses 42% at 100 Hz and 12.8% at 250 Hz. The transfer bench at ff, 85 C, 1.2 V with the capacitance scaled to the same w R_in C_in reads -31.4 to -33.6% for 100 Hz (6.2 nF) and -4.9 to -7.7% for 250 Hz (15.5 nF). 10% at 100 Hz needs 180 nF, and 1% at 100 Hz needs 611 nF, above the wake-up bound.
     - costs effort
     - None in the range, whose least value the 1 kHz tone of the specification sets. The design note gives the band that each capacitance keeps and the 180 nF that a system with a 100 Hz band edge must use.
     - a listed miss; no row runs tones below 1 kHz.
   * - 62
     - The port said only "low-impedance source". The source's resistance adds to R_in: 1 kOhm loses another 5.2% of the tone, and 3.3 kOhm stretches the wake-up to 100.2 ms.
     - costs a row
     - The port table bounds it to 180 ohm, 1% of the smallest R_in.
     - the port table; the benches drive VIN from an ideal source.
   * - 63
     - A dip of the supply with the source at VDD puts VIN about 1 V below VSS while Cin holds its charge, and about 30 uA flows out of X through R_in while the cell is off, which can forward-bias the junctions on X. Reasoned, not run. The recovery after a 1 ms dip is about 71 ms and after 10 ms about 88 ms by hand, below the empty capacitor's 91 ms.
     - costs effort
     - None. A dip case in the wake-up bench, with the least V(X) and the wake-up time, is not built.
     - a listed miss.
   * - 64
     - Through 62 nF the 2 mV tone reads 1.26 to 1.76 points above the binding row through 10 uF at the same point, where the coupling alone would put it 0.41 to 0.74 points below, and the mean input current at 2 mV is larger with the capacitor than without. At 100 mV it reads 0.06 to 0.53 points below. The cell's input at X is therefore not a plain resistor at small tones, and the binding rows through 10 uF may not read what the cell does in the system at 2 mV.
     - costs effort
     - Not isolated. Under the 2 mV tone at tt, 27 C, 1.2 V, X swings by 1.42 mV peak to peak with either capacitor, a third of the tone, mostly at the hand-over between the halves, and the mean of abs(I_in) is 1.5% larger through 62 nF (copies of the two runs' decks that write the nodes out). How VIN's impedance meets that swing sets the current, so the row and the binding row differ by more than the coupling alone. The weighted first half cycles of the transfer bench move the row by under 0.15 points on an ideal cell, so they are not the cause.
     - row ``rectified_error_coupling``.
   * - 65
     - From an empty 270 nF in front of VDD the cell reports about 30 uA of input while it wakes, seven times the full scale, so the gain control takes it for a loud sound and releases only afterwards. The system then comes up in about 91 + 100 ms, not within one release time.
     - costs effort
     - The design note states the system's start-up as about 0.2 s, which is what the 3 Hz envelope filter needs on its own to settle from empty.
     - the design note, Coupling range.
   * - 66
     - The loop bench read its margins at fixed inputs (rest, +-20 nA, +-200 nA, +-2 uA, +-4 uA) and none falls in the hand-over of row 49, so ``loop_phase_margin`` read met (53.7 degrees at least, at -4 uA, ff, 85 C, 1.08 V, in the sign-off of the commit before the change) while the loop held 43.1 degrees at -0.65 nA, ss, -40 C, 1.2 V (the second probe; 11.8 dB there). A -0.1 nA step from that point rang at 52.5 kHz with a damping near 0.32. Over mismatch the trip moves by several nanoamperes (rows 43 and 50), so rest itself can sit in the band.
     - blocks a release
     - The bench finds the hand-over in each run from a slow ramp of the input from +20 nA to -20 nA with the loop closed, and adds points at 0.25, 1, 2, 3, 5, 10, 25, 50 and 99% of M2's rise and one beyond it. The rows now read the band: 42.7 degrees at 1% (-0.64 nA), ss, -40 C, 1.2 V, and 9.73 dB at ff, -40 C, 1.08 V; over 40 samples at ss, -40 C, 1.2 V every sample misses 50 degrees (39.0 to 49.8). The mend belongs to the sizing, which takes the band as a constraint; no device of the cell changed.
     - ``loop_phase_margin``, ``loop_gain_margin``, their ``_coupling`` rows, ``loop_phase_margin_mc`` and ``loop_gain_margin_mc`` (all in ``signoff/pending``); tests/test_loop.py (a behavioural loop whose margin dips between fixed points, caught by the hand-over points alone; the finder by hand; sweeps without a hand-over, garbled or running away, which fail); the second view in Stability of the rectifier.
   * - 67
     - A slow ramp of the input from rest to +20 nA, VIN on 62 nF and the loop closed, does not pass through in every mismatch sample. Of 40 samples at ss, -40 C, 1.2 V (the loop bench's sweep), four stopped with a time step too small between +1.2 and +9.4 nA and two ran VIN out to some -26 kV, and in the sample whose M2 carries 7 nA at rest, X ran up to 2.3 V near +6.6 nA. The ramp down from +20 nA passes in every sample, and every DC point of these samples regulates. Whether a real input ramp can meet the same event is not known.
     - costs effort
     - Not analysed. A fast event where the positive half takes over from M2 on the positive side of rest is the likeliest reading (reasoned, not run). The loop bench starts its sweep at +20 nA and lets its points on that side start from the guess near rest.
     - a listed miss; the notes of the loop bench's runs at ss, -40 C, 1.2 V over mismatch.
   * - 68
     - The schematic has no wiring capacitance, and its loop is unstable across the hand-over at -40 C: -14.9 degrees and -2.8 dB at 0.25% of the hand-over (-0.67 nA), ff, -40 C, 1.08 V, and -11.6 to -14.3 degrees at ss and tt. The extracted netlist reads 42.7 to 45.3 degrees at the same points. On the schematic the start-up row over 40 samples at ff, -40 C, 1.2 V reads up to 40960% (sample 34).
     - costs effort
     - None yet. The layout's wiring damps the hand-over, mostly through the coupling of the G1 and G2 trunks (row 73), so a loop model built from device capacitances alone reads it too low. The sizing's loop model must take the wiring capacitance from the extraction, and its second view compares it with the loop bench on the extracted netlist.
     - the report of ``raigm check`` on the schematic; Corners and crossings of the rectifier, The loop on the schematic.
   * - 69
     - The reference current 30% off. At 28 nA the rectified current reads -11.23% and the asymmetry 9.41% at ff, 85 C, 1.08 V, the 100 mV asymmetry 26.5%, and at -4 uA X leaves the supplies at ff and at tt, -40 C, so the negative half no longer carries the full-scale peak. At 52 nA the loop across the hand-over falls to 34.9 degrees and 7.63 dB at ff, -40 C, 1.08 V, and the rectified current misses by 0.34 points together with IOUT at VDD - 0.15 V (ss, 85 C).
     - blocks a release
     - None yet. The rest current and the trip offset are variables of the sizing, which must hold the rows over the reference's tolerance once the system states it. The loop bench now takes the reference of the run, which it ignored before.
     - ``crossing_rectified_error_ibias_low``, ``crossing_asymmetry_ibias_low`` and the four ``crossing_loop_`` rows (in ``signoff/pending`` where they miss), ``crossing_rectified_error_ibias_high`` and ``crossing_asymmetry_ibias_high`` (met); tests/test_loop.py for the reference in the loop deck.
   * - 70
     - At sf, 27 C, 1.08 V the operating point of the start-up bench's kick case puts the output at 11.5 uA with X at 0.134 V, with source stepping and again with gmin stepping, so the run is voided. The cold starts at the same point settle within 0.56%, and the quiescent bench's operating point there is right.
     - costs effort
     - Not analysed. Whether this is a second state of the cell with VIN on 270 nF or a false point of the solver is not known.
     - a listed miss; the report of ``raigm check`` at the crossing corners.
   * - 71
     - At the crossing corners (sf, fs, ss with res low, ff with res high) the rows met at the binding corners are met with less room: the rectified current reads -9.52% at ff with res high, 85 C, 1.2 V. The loop rows read 41.7 degrees and 9.79 dB, as at the binding corners.
     - costs a row
     - None needed for the binding rows. The corners run through ``raigm check`` alone, because a corner added to the sign-off would hold every row of the table at it.
     - the report of ``raigm check`` at the crossing corners (Corners and crossings of the rectifier).
   * - 72
     - At either peak of the 100 mV tone the devices that carry the signal leave saturation at every corner: M1 by up to 132 mV and M6 by 107 mV at the positive peak, M2 and M5 by 289 mV and M3 and M4 by 138 mV at the negative peak, all at ff, 85 C, 1.08 V on the schematic. M2 and M5 lose their drain voltage to RS2 and RS5.
     - costs a row
     - None yet. Rows 21 and 45 name the mend of the positive half (raise X, or widen M1 and M6). The negative half needs less drop across RS2 and RS5 or more headroom below M3 and M4. Both belong to the sizing.
     - ``asymmetry_full_scale`` (in ``signoff/pending``); the headroom table of ``raigm check``.
   * - 73
     - The loop margins across the hand-over on the extracted netlist lean on 16.8 fF between the G1 and G2 trunks, which run side by side in the trunk column. This is a Miller capacitance across Av2 that the schematic does not have. A layout with trunks sharing columns (7.0% less area) put X beside G1 (1.1 to 11.8 fF) and G2 away from G1 (9.2 fF), and the least phase margin fell from 42.7 to 36.3 degrees (tt, -40 C, 1.2 V) and the gain margin from 9.73 to 9.04 dB. Rows placed tallest first (2.7% less area) left 10.9 fF between G1 and G2, and the phase margin fell to 39.6 degrees. Every other row moved by less than 0.3 points.
     - costs a row
     - Both compactions were taken out, so the layout keeps one trunk column a net, with the ports first and the other nets by name, which holds G1 beside G2 and X away from G1. The sizing must draw the compensation that the loop needs as a device, with the wiring capacitance from the extraction (row 68). Until then a change of the placement or the trunk order must be run on the loop rows.
     - the loop rows (in ``signoff/pending``); Layout of the rectifier, Compaction.
   * - 74
     - With the coefficient X falls to 93 mV (ss, res low, 85 C), so M1 copies less than M6. Asymmetry 8.4%, rectified current +11.3%.
     - costs a row
     - None kept. Raising X starved Av1, failing the 2 mV tone.
     - ``crossing_..._rtc``, ``asymmetry_rtc``
