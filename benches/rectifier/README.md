# Rectifier testbenches

Every bench holds VDD at `{vdd}`, draws the reference `{ibias}` out of IBIAS with a current source to ground, and holds IOUT with a voltage source whose current is the output. IOUT sits at `iout_v` when that is set, at VDD - `iout_top` when that is set, and at vdd/2 otherwise. The tone benches drive VIN from a 1 kHz source through a 10 uF capacitor (Cin), so X keeps its own level.

| bench | figure | what is printed |
|---|---|---|
| transfer | `error_pct` | one value for each tone of 2, 3, 5, 10, 20, 50 and 100 mV |
| transfer_low | `error_pct` | one value for each tone of 0.3, 0.5 and 1 mV |
| halves | `asymmetry_pct` | one value for the 10 mV tone |
| quiescent | `supply_ua` | current from VDD with no input |
| step | `overshoot_pct` | one value for each of 4 edges at 6 operating points |

## Measurements

Each tone starts at 0.5 ms. The output between 0.1 and 0.45 ms is the rest output of the same run, the first cycle of the tone is left to settle, and the next cycle is measured, with time steps of at most 2 us. Against two measured cycles this moved no figure by more than 0.01 points at ff, 27 C, 1.2 V on the extracted netlist, and it cut a halves run there from 7.0 to 4.6 CPU seconds. Note that a 5 us limit is not safe: at ss, -40 C, 1.2 V the 20 mV tone then left the rest state and read +5972%. Averages are integrals over the window divided by its length, because `meas avg` runs past the end of its window.

- The transfer error compares the mean output less the rest output with 2 Vpk / (pi R_in). Vpk is half the peak-to-peak of V(VIN), and R_in is the ratio of the integrals of |V(VIN) - V(X)| and |I_in| over the measured cycle. We do not divide by the measured input current, because the current lost when X moves would then go uncounted.
- The halves bench splits the output charge less its rest value by the sign of the current in Cin and prints (Q+ - Q-) / ((Q+ + Q-) / 2). Cin starts uncharged to the tone, which leaves a DC input of about 0.06% of the peak and 0.2% of asymmetry, so the tone is run in both polarities and the charges are summed.
- The quiescent figure is the current from VDD alone. The reference drawn out of IBIAS already comes from VDD through MPB.
- The step bench drives VIN from a voltage source at the rest level of X plus `idc` times 25 kOhm, for `idc` of +-20 nA, +-200 nA and +-2 uA. It steps the input by +10% and back, then by -10% and back, holding each level for one span. The span is 300 us at 20 nA and shrinks as 1/sqrt(idc), with the time step at 1/300 of it, because the loop is faster at higher currents and a 1 us step overstated the overshoot at +-2 uA by up to 4 points. The overshoot is the excursion past the final output, relative to the output step.

## Guards

The cell is hard for ngspice to bias, and a bad operating point does not always raise an error. The benches therefore fail a run in these cases:

- X outside the supplies, or an output at rest below 1 nA or above 1 uA, at the operating point.
- More than 1 uV across R_in at the start of a tone, which means the operating point came from the transient fallback and Cin is charged.
- In the step bench, an output that has not settled before the first step, or that moves by less than half the input step. A loop in a limit cycle fails this way.

Every deck includes `nodeset.spice`, a starting guess near the rest point for the inner nets, and sets `gminsteps=0 noopiter`, so that the operating point is found by source stepping alone. Direct Newton iteration overflowed the resistor body model at ss, 27 C, 1.08 V and in 13 of 720 Monte Carlo runs even with the guess, and ngspice prints that as an error although source stepping then finds the right point. Without the guess, 52 of 720 Monte Carlo runs and every bench at ff, 27 C, 1.2 V aborted in the kit's resistor model during the operating point on the extracted netlist. Dynamic gmin stepping overflowed the resistor body model in Monte Carlo samples, and a Newton run of 500 iterations found a false operating point with GP3 above VDD in one. With source stepping all 240 samples at tt solved cleanly. The tone benches integrate with Gear, because trapezoidal time steps collapsed at rest in two Monte Carlo samples of the halves bench, and one of those runs did not finish in 30 minutes. Their figures move by less than 0.01 points with it. The step bench keeps trapezoidal integration, which does not damp ringing. It finds its operating point at zero input and ramps the DC input in over a third of a span, because an operating point solved at -2 uA landed with X at -5.7 V at ss.

## Running

Every bench runs through the sign-off, which supplies the models, corners, temperature, seed and cell netlist:

```
signoff sim signoff/rectifier.toml transfer --schematic --corner ss --at temp=-40 --at vdd=1.08
signoff sim signoff/rectifier.toml halves --corner tt --at temp=27 --at vdd=1.2 --samples 0
```

The first runs the schematic, and the second the extracted netlist with the Monte Carlo rows left out. The tests in `tests/test_bench_arithmetic.py` run the decks the same way on the behavioural rectifiers in `tests/cases/`, through `tests/cases/behavioural.toml`.

## Resistor temperature coefficient

The kit's combined models write the res_xhigh_po body as a voltage-dependent expression, so ngspice drops the tc1 and tc2 of its model card and RIN, RX, RZ, RS2 and RS5 hold their value from -40 to 85 C. The benches `transfer_rtc` and `halves_rtc` run `transfer.sp` and `halves.sp` through `python3 -m raigm.rtc`, a command bench that places one card after the run header. It redefines the sheet resistance of the run's res corner as the kit's own expression times 1 + tc1 (T - 25) + tc2 (T - 25)^2, with tc1 = -1.47e-3 - 5e-7 x sheet resistance and tc2 = 2.7e-6, as the kit's model card gives them. At 2000 ohm per square that is -13.9% at 85 C and +17.2% at -40 C. The rows `rectified_error_rtc` and `asymmetry_rtc` hold these benches at -40 and 85 C.
