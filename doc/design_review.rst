Design review of the rectifier
==============================

The table holds every fault found in the plan of the rectifier and in its circuit, with the case that shows it. Rows 1 to 12 come from the review of the plan before any design was run. Rows 13 and 14 are the cases of the second review of the plan. Rows 15 to 18 were found in transient and operating-point runs of the schematic while the first sizing was made. A row whose fix is not built yet names the issue part that will build it, and a row whose figure is still unmet stands in ``signoff/pending``.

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
     - ``step.overshoot_pct`` (project row ``overshoot``) at every corner; the loop-gain analysis of ``raigm check`` comes with the check issue. Still open at -40 C (row 18).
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
     - sign-off rows at ff, 85 C, 1.08 V; the headroom table comes with the sizing and check issues.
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
     - Open. More current in Av2 or a compensation that follows the current of M2 is being tried.
     - ``rectified_error`` at -40 C, listed in ``signoff/pending`` with its figure.
