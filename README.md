# raigm

raigm sizes, draws and signs off low-supply current-mode blocks on SKY130 (sky130A under `$PDK_ROOT`). The first block is the current-mode full-wave rectifier of "A current mode feed-forward gain control system for a 0.8 V CMOS hearing aid", section 3.1.

```
pip install -e ".[test]" && make rectifier    # netlist and layout of the rectifier
make check                                     # tables, unit tests, then signoff run signoff/rectifier.toml
```

`make tables` sweeps the lvt devices into gm/ID lookup tables at tt, ss and ff (`build/tables/CORNER/DEVICE.npz`) and fits their Pelgrom coefficients at tt (`build/tables/tt/pelgrom.json`). The tests read both, so `make check` builds them first. One table by hand:

```
raigm table --device nfet_01v8_lvt --L 0.5,1,2,4 --corner tt
raigm pelgrom --corner tt --samples 40 -j 4
```

The design note "gm/ID tables and mismatch" in doc/ describes the tables, the lookup and the fit.

## Tools

The project needs ngspice, OpenVAF, xschem, Magic, Netgen, KLayout and the machine's sign-off command `signoff`, with sky130A under `$PDK_ROOT`. Sign-off is `signoff run signoff/rectifier.toml`, and `raigm signoff rectifier` makes what is stale and then runs that same command, ending with its last line and exit status (`--rc` extracts wire resistance as well as capacitance). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints.

Benches are run through the sign-off while designing, for example `signoff sim signoff/rectifier.toml halves --schematic --corner ss --at temp=-40 --at vdd=1.08`.

## Corners and mismatch: raigm check

```
raigm check rectifier --corners tt,ss,ff --mc 40 -j 3            # on the schematic
raigm check rectifier --netlist --corners sf,fs --mc 0 -j 3      # on the extracted netlist
```

`raigm check` runs the benches of every row through `signoff sim`, one bench at a time, each in its own folder under `build/rectifier/check/` (`--out` moves it), and writes `report.md` there. The report gives each row's worst figure and where it occurred, the mean and sigma of every mismatch point, the least loop margins of the rest point and of either half at each run, and the headroom of every device that must stay saturated. It runs `signoff/rectifier_check.toml`, which adds the headroom bench and the crossing corners (sf, fs, ss-reslow and ff-reshigh) to the sign-off's configuration. `--at` passes a setting to every run, for example `--at ibias=52n`. A run that stops, prints an ngspice error or prints no figure fails its rows, and the command then exits with status 1. A row that is merely missed does not, because the sign-off judges the rows.

## Layout

`make layout` draws `build/rectifier/rectifier.gds` from the netlist and the sizing record, and `raigm layout rectifier` prints its bounding-box area next to the drawn-area model's. Each matched pair that the sizing record lists under `[matched]` sits in one closed tap ring. `make rules` runs the guard-ring rule on the built layout, and `make check` runs it before the sign-off:

```
python3 rules/guard_ring.py build/rectifier/rectifier.gds cells/rectifier/sizing.toml
```

It prints one line for each pair and exits with status 1 if a ring is missing, open, of the wrong implant, outside the n-well (PMOS), not covered and contacted on li1 and met1, or not on its rail (VSS for NMOS pairs, VDD for PMOS pairs). A missing or unreadable layout or record, or a pair that is not drawn, gives status 2. `make picture` redraws `doc/rectifier/layout.png` from the built layout with the kit's layer colours. The design note "Layout of the rectifier" in doc/ describes the placement, the model and the layout faults.

## Views

The symbol `cells/rectifier/rectifier.sym` is a plain box with the schematic's pins in the sign-off's port order (VDD VSS VIN IBIAS IOUT). Note that xschem takes the port order of the subcircuit from the symbol, so the symbol and `signoff/rectifier.toml` must change together. The testbench `cells/rectifier/rectifier_tb.sch` places the symbol with VDD at 1.2 V, the reference drawn out of IBIAS, IOUT held at 0.6 V and VIN fed from a sine source through 10 uF, and prints the rest output current of an operating point at tt (`iout_na`, about 65 nA). `raigm netlist rectifier --testbench` writes `build/rectifier/rectifier_tb.spice` with the sizes of the sizing file, as the cell's own netlist is written. raigm points the kit's `XSCHEM_USER_LIBRARY_PATH` at `cells/`, because xschem looks for symbols in its library path and not beside the schematic. `tests/test_symbol.py` compares the symbol's pins with the schematic's, checks the netlisted testbench against the cell's port list, runs it in ngspice with a sanity bound of 5 to 200 nA on the rest output, and makes sure that a missing or garbled symbol stops the netlist.

The behavioural view `models/rectifier.va` is a Verilog-A model of the rectifier with R_in to a held node X, the rectified output with its trip offset and two half gains, the quiescent supply current and the reference diode at IBIAS, fitted to the extracted cell at tt, 27 C, 1.2 V. `make models` compiles it with OpenVAF for a generic CPU into `build/models/rectifier.osdi`, and `models/rectifier.spice` wraps it in a subcircuit `rectifier` with the inner node `x`, so that the benches run on it unchanged through `signoff sim signoff/rectifier_model.toml BENCH --schematic`. `tests/test_model.py` runs the transfer, halves and quiescent benches on the view and on the extracted cell at that point and holds every row within 10%, the mean rectified current and the supply current as ratios and the asymmetry within 10 points. The view is for hand-over to the blocks that the rectifier feeds, and no row is signed off on it.

`make lef` writes the abstract `build/lef/rectifier.lef` from the built layout with Magic (`lef write -hide`, so every shape but the five port pins on met3 is an obstruction), and `lef/rectifier.lef` is its committed copy. The sign-off's lef check judges the committed copy, and its rebuilt check holds it equal to the one just built.

`raigm datasheet rectifier --run build/signoff/rectifier --name TEXT` writes `doc/rectifier/datasheet.md` and its plots from a sign-off run: the ports, every row with its limit, worst figure, place and run, the transfer and its error over the corners, and the histogram of the asymmetry over mismatch. The committed datasheet names the run it came from, and `make check` writes the datasheet of its own run under `build/rectifier/datasheet/`.

## Layout of the repository

| folder | contents |
|---|---|
| `raigm/` | the Python package |
| `cells/rectifier/` | xschem schematic, symbol and testbench, sizing file and the parameters the benches read |
| `benches/rectifier/` | ngspice testbenches of the sign-off |
| `models/` | the behavioural Verilog-A view and its SPICE wrapper |
| `lef/` | the committed LEF abstract, written by `make lef` |
| `signoff/` | sign-off configuration, the copied limits, the pending list and the configurations of `raigm check` and of the behavioural view |
| `doc/` | design notes and `design_review.rst` |
| `rules/` | the project's own layout rule (guard rings), a KLayout Python script |
| `tests/` | pytest suites, with `tests/cases/` for our own inputs and `tests/faults/` for the planted faults |
| `build/` | everything generated, ignored by git |
