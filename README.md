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

The project needs ngspice, xschem, Magic, Netgen, KLayout and the machine's sign-off command `signoff`, with sky130A under `$PDK_ROOT`. Sign-off is `signoff run signoff/rectifier.toml`, and `raigm signoff rectifier` makes what is stale and then runs that same command, ending with its last line and exit status (`--rc` extracts wire resistance as well as capacitance). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints.

Benches are run through the sign-off while designing, for example `signoff sim signoff/rectifier.toml halves --schematic --corner ss --at temp=-40 --at vdd=1.08`.

## Layout of the repository

| folder | contents |
|---|---|
| `raigm/` | the Python package |
| `cells/rectifier/` | xschem schematic, sizing file and the parameters the benches read |
| `benches/rectifier/` | ngspice testbenches of the sign-off |
| `signoff/` | sign-off configuration, the copied limits and the pending list |
| `doc/` | design notes and `design_review.rst` |
| `tests/` | pytest suites, with `tests/cases/` for our own inputs |
| `build/` | everything generated, ignored by git |
