# Extraction of the rectifier

The sign-off simulates the layout with capacitance only (`parasitics = "c"` in the `[vars]` of `signoff/rectifier.toml`). An R+C netlist of the same layout holds 17423 resistor cards against 1319 capacitor cards, and a transfer run on it is about 38 times slower, so a whole R+C sign-off of some 950 runs is out of reach in CI. No branch of the cell carries more than a few microamps, so wire drops are microvolts. We compared the two netlists once on the transfer and halves benches to see what the C netlist leaves out.

## Commands

Both runs were made from the same sources, on the layout built by `make rectifier`, at tt, 27 C and 1.2 V with the Monte Carlo rows left out. They used the benches as they stood before the one-transient halves and transfer benches, which read within 0.04 points of these C figures (Rectifier testbenches, Measurements):

```
signoff sim signoff/rectifier.toml transfer halves --corner tt --at temp=27 --at vdd=1.2 --samples 0 -j 2
signoff sim signoff/rectifier.toml transfer halves --corner tt --at temp=27 --at vdd=1.2 --samples 0 -j 2 -D parasitics=rc
```

`raigm signoff rectifier --rc` runs the whole sign-off the same way.

## Results

| figure | C | R+C | R+C less C |
|---|---|---|---|
| `transfer.error_pct` at 2 mV | -4.008 | -4.908 | -0.90 |
| at 3 mV | -2.515 | -3.128 | -0.61 |
| at 5 mV | -1.290 | -1.670 | -0.38 |
| at 10 mV | -0.341 | -0.545 | -0.20 |
| at 20 mV | 0.171 | 0.056 | -0.11 |
| at 50 mV | 0.663 | 0.605 | -0.06 |
| at 100 mV | -0.327 | -0.337 | -0.01 |
| `halves.asymmetry_pct` at 10 mV | 3.148 | 3.574 | +0.43 |

The halves bench of these runs measured the first cycle through 10 uF, where a DC input reads the asymmetry about a point low (Rectifier testbenches, Measurements). The comparison is of the two netlists under the same bench, so it stands. Every figure moves by less than 1 percentage point, so no row of the design review table was opened. The difference falls as the tone grows, so it acts like a fixed current lost near rest rather than a drop in a wire that carries signal current. We have not traced it to a net. The C netlist is optimistic by 0.9 points at 2 mV. A design that brings the 2 mV tone close to its limit must be checked on the R+C netlist at that corner.

The transfer run took 35 s on the C netlist and 1323 s on the R+C netlist, and the halves run 13 s and 378 s, in wall time on a machine shared with other runs.
