"""Return ratio of the rectifier at the break in G1, by Tian's method."""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice

NET = "G1"
DRIVE = "G1_DRIVE"
PROBE = "loop"
# The Miller loop on its own: its break is the end of RZ on NC, with the main break joined by an
# inductor that is a short at DC and an open from the bottom of the sweep up (1e21 H is 6e18 ohm at
# 1 mHz, against some 1e14 ohm of G1's gates and CC), and the driving side held still by 1 F. The
# inductor alone is not enough where the main loop gain is near 1e6 (130 dB at -2 uA): what leaks
# through it closed the main loop again at 1 mHz at tt, 27 C, 1.2 V.
MILLER_NET = "NC"
MILLER_DRIVE = "NC_DRIVE"
MILLER_PROBE = "miller"
OPEN_HENRY = 1e21
# The path through the gate of MN2C: that gate moves to a copy of VBN that the same inductor joins to
# VBN at DC and 1 F holds still at every swept frequency
HOLD_DRAIN = "G2"
HOLD_GATE = "VBN"
HELD = "VBN_HELD"
PARAMS = Path("cells/rectifier/rectifier.params.spice")
NODESET = Path("benches/rectifier/nodeset.spice")

# The six points of the step bench, rest, and the 100 mV peak through R_in
POINTS = (("rest", 0.0), ("+20 nA", 20e-9), ("-20 nA", -20e-9), ("+200 nA", 200e-9), ("-200 nA", -200e-9),
          ("+2 uA", 2e-6), ("-2 uA", -2e-6), ("+4 uA", 4e-6), ("-4 uA", -4e-6))
SMALL_COUPLING = 10e-12
LARGE_COUPLING = 1.0  # a short from 1 mHz up: R_in C is near 7 hours
SWEEP = "dec 20 1m 1g"  # 40 a decade moved no margin of the 36 runs at the corners by more than 0.25 degrees

TRANSISTOR = re.compile(r"[np]fet", re.IGNORECASE)
RESISTOR = re.compile(r"res_", re.IGNORECASE)
RUNS = ("voltage", "current")


class LoopError(Exception):
    pass


# BREAK
def _model(words):
    """Index of an instance's model name: the last word before its first name=value."""
    for index, word in enumerate(words[1:], start=1):
        if "=" in word:
            return index - 1
    return len(words) - 1


def _lines_of(text, cell):
    """The netlist's lines and the indices of the cell's .subckt and .ends lines."""
    lines = text.split("\n")
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"\s*\.subckt\s+{re.escape(cell)}(\s|$)", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise LoopError(f"the netlist defines {cell} {len(starts)} times, not once")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines))
                if re.match(r"\s*\.ends\b", lines[index], re.IGNORECASE)), None)
    if end is None:
        raise LoopError(f"the subcircuit {cell} has no .ends")
    return lines, start, end


def _elements(lines, start, end):
    """Each element line of the cell: its index, its pieces (words and the spaces between) and its model's index."""
    for index in range(start + 1, end):
        pieces = re.split(r"(\s+)", lines[index].strip())
        words = pieces[::2]
        if not words[0] or words[0][0] in "*.":
            continue
        if words[0][0] == "+":
            raise LoopError(f"line {index + 1} continues an element; the break reads one element a line")
        yield index, pieces, words, _model(words)


def channel(words, model):
    """Drain and source of a transistor, which the main break moves."""
    if words[0][0].lower() in "xm" and model == 5 and TRANSISTOR.search(words[model]):
        return (1, 3)
    return ()


def resistor_ends(words, model):
    """Both ends of a resistor, plain or the kit's three-terminal body, which the Miller break moves."""
    if words[0][0].lower() == "r":
        return (1, 2)
    if words[0][0].lower() == "x" and model == 4 and RESISTOR.search(words[model]):
        return (1, 2)
    return ()


def break_net(text, cell="rectifier", net=NET, drive=DRIVE, probe=PROBE, moves=channel, join=None):
    """The cell's netlist with a loop broken between the devices that drive net and everything else on it.

    Every terminal on net that moves (by default the drain or source of a transistor) goes to
    drive, and a probe joins the two sides: a voltage source in series, which injects 1 V, and a
    current source into the driving side, which the bench turns on for its second run. Gates,
    capacitor plates and the net's wire capacitance stay on net. join, if given, are the lines that
    join the two sides in place of the probe. Returns the new text and the names of the moved devices.
    """
    lines, start, end = _lines_of(text, cell)
    nets = set()
    drivers = []
    for index, pieces, words, model in _elements(lines, start, end):
        nets.update(word.lower() for word in words[1:model])
        moved = False
        for terminal in moves(words, model):
            if words[terminal].lower() == net.lower():
                pieces[2 * terminal] = drive
                moved = True
        if moved:
            drivers.append(words[0])
            lines[index] = "".join(pieces)
    if drive.lower() in nets:
        raise LoopError(f"the cell already has a net {drive}")
    if net.lower() not in nets:
        raise LoopError(f"the cell has no net {net}")
    if not drivers:
        what = "transistor of {} has its drain or source" if moves is channel else "device of {} has a moving end"
        raise LoopError(f"no {what.format(cell)} on {net}")

    added = join if join is not None else [f"V{probe} {net} {drive} DC 0 AC 1", f"I{probe} 0 {drive} DC 0 AC 0"]
    return "\n".join(lines[:end] + added + lines[end:]), drivers


def break_miller(text, cell="rectifier"):
    """The Miller loop on its own: the main break joined by an inductor, and the probe at the end of RZ on NC."""
    opened, _ = break_net(text, cell, join=[f"Lopen {NET} {DRIVE} {OPEN_HENRY:g}", f"Copen {DRIVE} VSS 1"])
    return break_net(opened, cell, MILLER_NET, MILLER_DRIVE, MILLER_PROBE, resistor_ends)


def hold_gate(text, cell="rectifier", drain=HOLD_DRAIN, gate=HOLD_GATE, held=HELD):
    """The netlist with the gate on gate of every transistor whose drain or source is on drain moved to a
    copy of gate that is held still at AC. Returns the new text and the names of the moved devices."""
    lines, start, end = _lines_of(text, cell)
    nets = set()
    moved = []
    for index, pieces, words, model in _elements(lines, start, end):
        nets.update(word.lower() for word in words[1:model])
        ends = channel(words, model)
        if ends and drain.lower() in (words[ends[0]].lower(), words[ends[1]].lower()) \
                and words[2].lower() == gate.lower():
            pieces[4] = held
            moved.append(words[0])
            lines[index] = "".join(pieces)
    if held.lower() in nets:
        raise LoopError(f"the cell already has a net {held}")
    if not moved:
        raise LoopError(f"no transistor of {cell} has its gate on {gate} and its channel on {drain}")
    added = [f"Lhold {gate} {held} {OPEN_HENRY:g}", f"Chold {held} VSS 1"]
    return "\n".join(lines[:end] + added + lines[end:]), moved


# M2
# The negative half hands the input over to M2 as the input goes below the trip: the sweep reads
# its current through a 0 V source moved into its source, in the copy of the netlist that the bench
# runs, where it changes no node voltage.
M2_GATE = "G2"
M2_SOURCE = "S2"
AMMETER_NET = "S2_AMM"
AMMETER = "amm"


def with_ammeter(text, cell="rectifier"):
    """The netlist with a 0 V source in the source of M2, every nfet with its gate on G2 and a channel
    end on S2, so that the current of M2 can be read. Returns the new text and the moved devices."""
    lines, start, end = _lines_of(text, cell)
    nets = set()
    moved = []
    for index, pieces, words, model in _elements(lines, start, end):
        nets.update(word.lower() for word in words[1:model])
        ends = channel(words, model)
        if not ends or words[2].lower() != M2_GATE.lower() or "nfet" not in words[model].lower():
            continue
        for terminal in ends:
            if words[terminal].lower() == M2_SOURCE.lower():
                pieces[2 * terminal] = AMMETER_NET
                moved.append(words[0])
                lines[index] = "".join(pieces)
                break
    if AMMETER_NET.lower() in nets:
        raise LoopError(f"the cell already has a net {AMMETER_NET}")
    if not moved:
        raise LoopError(f"no nfet of {cell} has its gate on {M2_GATE} and a channel end on {M2_SOURCE}, "
                        "where the bench reads the current of M2")
    added = [f"V{AMMETER} {AMMETER_NET} {M2_SOURCE} 0"]
    return "\n".join(lines[:end] + added + lines[end:]), moved


# DECKS
def _bench_lines(header, netlist, root, coupling, options, drive="Iin 0 VIN DC 0"):
    root = Path(root).resolve()
    # a reference set for the run (raigm check --at ibias=...) overrides the sizing's
    reference = os.environ.get("SIGNOFF_IBIAS", "")
    return ["rectifier loop gain", f".include {header}", f".include {netlist}", f".include {root / PARAMS}",
            *([f".param ibias={reference}"] if reference else []),
            f".option {options} rshunt=1e15 klu", "Vdd VDD 0 {vdd}", "Vss VSS 0 0", "Ibias IBIAS 0 {ibias}",
            "Vout IOUT 0 {vdd/2}", f"Cvin VIN 0 {coupling:g}", drive, "Xdut VDD VSS VIN IBIAS IOUT rectifier"]


def deck(header, netlist, root, coupling, points, gmin=False, net=NET, drive=DRIVE, probe=PROBE, nodeset=None,
         numbers=None, data=None):
    """One deck for a list of (name, idc) bias points: their operating points, then an AC run with each injection.

    A current source beside VIN feeds the DC input, and VIN sees a capacitor of `coupling` farads
    to ground: a source through a coupling capacitor, since the source is a short at every swept
    frequency. Each point's vectors are destroyed after it, so a failed analysis can't leave an
    older point's values to be read as its own. numbers name the points' sections and files (by
    default 0, 1, ...), and data is the folder of the files (by default ngspice's own).

    nodeset, the lines of a guess of every node at the point (one point only), makes both runs try
    Newton from the guess first and fall back to source stepping. Without it the deck holds the
    guess of benches/rectifier/nodeset.spice near rest; the first run finds its operating point by
    source stepping alone (gmin stepping alone with gmin), as the other benches do, and the second
    tries Newton first.
    """
    root = Path(root).resolve()
    numbers = list(range(len(points))) if numbers is None else list(numbers)
    if len(numbers) != len(points):
        raise LoopError(f"{len(points)} points and {len(numbers)} numbers")
    if nodeset is not None and len(points) != 1:
        raise LoopError("a guess of every node serves one point")
    stepping = f"gminsteps={1 if gmin else 0}"
    lines = _bench_lines(header, netlist, root, coupling, stepping if nodeset is not None else f"{stepping} noopiter")
    lines += list(nodeset) if nodeset is not None else [f".include {root / NODESET}"]
    folder = "" if data is None else f"{Path(data).resolve()}/"

    # Both runs keep their operating point (keepopinfo), and the check holds the second to the first
    save = f"v(xdut.{drive.lower()}) v(xdut.{net.lower()}) i(v.xdut.v{probe})"
    control = [".control", "set wr_singlescale", "set wr_vecnames", "option keepopinfo"]
    for number, (_, idc) in zip(numbers, points):
        control.append(f'echo "section point{number}"')
        for run, inject in zip(RUNS, (0, 1)):
            if nodeset is None:
                control.append("option noopiter" if inject == 0 else "option noopiter=0")
            control += [*([f"alter iin dc = {idc:g}"] if inject == 0 else []),
                        f"alter @v.xdut.v{probe}[acmag] = {1 - inject}", f"alter @i.xdut.i{probe}[acmag] = {inject}",
                        f"ac {SWEEP}", f"wrdata {folder}point{number}_{run}.txt {save}"]
            control += ["setplot previous", "let level = v(xdut.x)", "let idle = -i(vout)",
                        f"let carried = i(v.xdut.v{AMMETER})",
                        f'echo "operating point of the {run} run in $curplot: x = $&level, output = $&idle, '
                        f'm2 = $&carried"', "print all", "destroy all"]
    return "\n".join(lines + control + ['echo "section end"', ".endc", ".end", ""])


# THE SWEEP
# ngspice's dc sweep starts every point from scratch under the sign-off's ngbehavior=hsa, and on
# this cell every point then falls back to source stepping. The sweep is therefore a slow ramp of
# the input in one transient, with the loop closed and VIN on 62 nF, where each step starts from the
# last: +20 nA to -20 nA in 8 s, from an operating point at +20 nA found by source stepping alone,
# as the other benches find theirs. Each point of the hand-over checks its share of the rise again
# at its own operating point (SHARE_CHECK), so a ramp too fast to follow fails. Legs out to the
# fixed points beyond +-20 nA give each point a guess of every node; there only the ends of the
# legs matter. A leg other than the sweep's that fails or leaves the supplies leaves its points to
# source stepping from the guess near rest. A ramp that began at rest and rose to +20 nA first ran
# away (X above 2 V) in one of 40 mismatch samples at ss, -40 C, 1.2 V, where M2 carries 7 nA at
# rest and hands over near +6.6 nA; the ramp down from +20 nA did not.
SWEEP_TOP = 20e-9  # A, the sweep runs from +SWEEP_TOP to -SWEEP_TOP
SWEEP_COUPLING = 62e-9  # F at VIN, the least of the port's range
LEGS = {  # file: (seconds, amperes) of the input
    "negative": ((0, 20e-9), (8, -20e-9), (8.2, -200e-9), (8.4, -2e-6), (8.6, -4e-6)),
    "positive": ((0, 0.0), (0.2, 20e-9), (0.4, 200e-9), (0.6, 2e-6), (0.8, 4e-6)),
}
SWEEP_LEG = ("negative", 0, 1)  # the file and the knots between which the input falls from +20 nA to -20 nA
HELD_NODES = ("v(vin)", "v(xdut.x)")
STEP = 10e-3  # s, the longest time step: 0.05 nA of the sweep


def sweep_deck(header, netlist, root):
    """The deck of the sweep: each leg a transient from rest, written to LEG.raw."""
    lines = _bench_lines(header, netlist, root, SWEEP_COUPLING, "gminsteps=0 noopiter", "Iin 0 VIN DC 0 PWL(0 0 1 0)")
    lines.append(f".include {Path(root).resolve() / NODESET}")
    control = [".control", "set filetype=binary"]
    for leg, knots in LEGS.items():
        values = " ".join(f"{time:g} {amps:g}" for time, amps in knots)
        control += [f'echo "section {leg}"', f"alter @iin[pwl] = [ {values} ]",
                    f"tran {STEP:g} {knots[-1][0]:g} 0 {STEP:g}", f"write {leg}.raw", "destroy all"]
    return "\n".join(lines + control + ['echo "section end"', ".endc", ".end", ""])


def read_raw(path):
    """Vectors of a real binary raw file by their names as ngspice wrote them, such as v(xdut.g2) and
    i(vdd), beginning with a time that rises and holding finite numbers alone."""
    try:
        vectors = spice.read_raw(path, plain_names=False)
    except spice.SpiceError as error:
        raise LoopError(str(error)) from None
    if not vectors or next(iter(vectors)) != "time":
        raise LoopError(f"{path} names {list(vectors)[:3]} first, and must begin with time")
    if not all(np.all(np.isfinite(values)) for values in vectors.values()):
        raise LoopError(f"{path} holds a value that is not a finite number")
    time = vectors["time"]
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise LoopError(f"{path}: time does not rise from row to row")
    return vectors


class NoGuess(LoopError):
    pass


@dataclass
class Ramp:
    """The legs of the sweep: for each, its knots (s, A) and its vectors."""
    legs: dict

    def sweep(self):
        """Input and current of M2 over the sweep from +20 nA to -20 nA."""
        leg, first, last = SWEEP_LEG
        knots, vectors = self.legs[leg]
        (start, _), (stop, _) = knots[first], knots[last]
        time = vectors["time"]
        chosen = (time >= start) & (time <= stop)
        inputs = np.interp(time[chosen], *zip(*knots))
        return inputs, vectors[f"i(v.xdut.v{AMMETER})"][chosen]

    def state(self, idc):
        """Every node voltage of the sweep where its input is idc (the sweep itself first, then the legs)."""
        leg, first, _ = SWEEP_LEG
        order = [(leg, first)] + [(name, index) for name, knots in LEGS.items()
                                  for index in range(len(knots) - 1) if (name, index) != (leg, first)]
        for name, index in order:
            if name not in self.legs:
                continue
            knots, vectors = self.legs[name]
            (t0, i0), (t1, i1) = knots[index], knots[index + 1]
            if i0 != i1 and min(i0, i1) <= idc <= max(i0, i1):
                when = t0 + (idc - i0) / (i1 - i0) * (t1 - t0)
                return {node[2:-1]: float(np.interp(when, vectors["time"], values)) for node, values in vectors.items()
                        if node.startswith("v(") and "#" not in node}
        raise NoGuess(f"the sweep does not reach {idc * 1e9:.4g} nA")


def run_sweep(folder, header, netlist, root, vdd):
    """Run the sweep in folder and return its Ramp, with the legs that ran to their end inside the
    supplies; a sweep whose own leg fails says so."""
    folder = Path(folder)
    try:
        output, failed = spice.run(sweep_deck(header, netlist, root), folder, spiceinit=False, check=False), None
    except spice.SpiceError as error:
        # ngspice exits with 1 when any transient aborts; the leg that did is found by its lines below
        log = folder / "run.log"
        output, failed = (log.read_text(errors="replace") if log.is_file() else ""), error
    try:
        parts = sections(output)
    except LoopError:
        raise LoopError("the sweep of the input stopped before its end") from None
    legs = {}
    for leg, knots in LEGS.items():
        try:
            if leg not in parts:
                raise LoopError(f"the sweep printed no section {leg}")
            if _trouble(parts[leg]):
                raise LoopError(f"its transient did not converge: {_trouble(parts[leg])}",
                                f"its transient stopped early (see {folder / 'run.log'})")
            vectors = read_raw(folder / f"{leg}.raw")
            if vectors["time"][-1] < knots[-1][0] * (1 - 1e-6):
                raise LoopError(f"its transient stopped at {vectors['time'][-1]:.4g} s")
            # The input and X, which the loop holds, show a ramp that runs away; the points check every node
            for name, values in vectors.items():
                if name in HELD_NODES and not -NODE_MARGIN <= values.min() <= values.max() <= vdd + NODE_MARGIN:
                    raise LoopError(f"node {name[2:-1]} leaves the supplies, from {values.min():.4g} V to "
                                    f"{values.max():.4g} V")
            legs[leg] = (knots, vectors)
        except LoopError as error:
            if leg == SWEEP_LEG[0]:
                raise LoopError(f"the sweep of the input failed: {error.args[0]}") from None
            # The sign-off voids a run that prints ngspice's words for a failure, so the note leaves them in the log
            print(f"loop: the leg of the sweep to {knots[-1][1] * 1e9:+.4g} nA gives no guess: {error.args[-1]}; "
                  "its points start from the guess near rest", file=sys.stderr)
    if failed is not None and len(legs) == len(LEGS):
        raise LoopError(f"the sweep of the input failed: {failed}")
    return Ramp(legs)


# THE HAND-OVER
SHARES = (0.01, 0.02, 0.03, 0.05, 0.1, 0.25, 0.5, 0.99)  # of M2's rise, the points across the hand-over
REST_SIDE = 0.0025  # the share of the point on the side of rest
FAR_SIDE = 0.25  # of the input from the 1% to the 99% point, the step beyond the 99% point
LEAST_RISE = 0.05  # of the input at the end of the sweep, 1 nA: less is no hand-over
SHARE_CHECK = (0.25, 0.002)  # the share at a point's own operating point against the sweep's, of the share and absolute


@dataclass
class HandOver:
    least: float  # A, M2's least current in the sweep
    top: float  # A, M2's current at the end of the sweep
    inputs: dict  # A of input, by share of the rise

    @property
    def rise(self):
        return self.top - self.least

    def share(self, current):
        return (current - self.least) / self.rise

    def points(self):
        """(name, input, share) of the points the bench adds: the rest side, the shares, and beyond;
        the point beyond has no share to check."""
        chosen = [(REST_SIDE, self.inputs[REST_SIDE])] + [(share, self.inputs[share]) for share in SHARES]
        found = [(f"{share * 100:g}% of the hand-over, {idc * 1e9:+.3g} nA", idc, share) for share, idc in chosen]
        low, high = self.inputs[SHARES[0]], self.inputs[SHARES[-1]]
        beyond = high + FAR_SIDE * (high - low)
        return found + [(f"beyond the hand-over, {beyond * 1e9:+.3g} nA", beyond, None)]


def handover(inputs, currents, end=-SWEEP_TOP):
    """The inputs at which M2's current has made each share of its rise, from its least value in the
    sweep to its value at the end (-20 nA), in either order of the sweep's rows."""
    inputs, currents = np.asarray(inputs, dtype=float), np.asarray(currents, dtype=float)
    if inputs.ndim != 1 or inputs.shape != currents.shape or len(inputs) < 3:
        raise LoopError(f"the sweep holds {inputs.shape} inputs and {currents.shape} currents of M2, "
                        "and needs at least 3 of each")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(currents))):
        raise LoopError("the sweep holds a value that is not a finite number")
    order = np.argsort(-inputs)
    inputs, currents = inputs[order], currents[order]
    if np.any(np.diff(inputs) >= 0):
        raise LoopError("the sweep holds one input twice")
    if abs(inputs[-1] - end) > 1e-3 * abs(end):
        raise LoopError(f"the sweep ends at {inputs[-1] * 1e9:.4g} nA, not at {end * 1e9:.4g} nA")
    least, top = float(currents.min()), float(currents[-1])
    if not top - least >= LEAST_RISE * abs(end):
        raise LoopError(f"M2's current rises by {(top - least) * 1e9:.4g} nA from its least in the sweep to "
                        f"{end * 1e9:.4g} nA, under {LEAST_RISE:g} of the input: the sweep finds no hand-over")
    start = int(np.argmin(currents))
    found = {}
    for share in (REST_SIDE, *SHARES):
        level = least + share * (top - least)
        index = next(k for k in range(start, len(currents) - 1) if currents[k] < level <= currents[k + 1])
        fraction = (level - currents[index]) / (currents[index + 1] - currents[index])
        found[share] = float(inputs[index] + fraction * (inputs[index + 1] - inputs[index]))
    return HandOver(least, top, found)


# RUNS
def read_run(path):
    """Frequency and the complex driving-side voltage, load-side voltage and probe current of a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"no AC run at {path}")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    # wrdata names each complex vector twice, once over its real and once over its imaginary column
    if not rows or len(rows[0]) != 7 or not rows[0][0].lower().startswith("freq"):
        raise LoopError(f"{path} does not begin with a header of frequency and three complex vectors")
    values = []
    for number, words in enumerate(rows[1:], start=2):
        if len(words) != 7:
            raise LoopError(f"{path}, line {number}: {len(words)} columns, not 7")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise LoopError(f"{path}, line {number}: not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise LoopError(f"{path}, line {number}: not a finite number")
        values.append(row)
    if len(values) < 3:
        raise LoopError(f"{path} holds {len(values)} frequencies, and a sweep needs at least 3")
    table = np.array(values)
    freq = table[:, 0]
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise LoopError(f"{path}: the frequency does not rise from point to point")
    drive, load, current = (table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k in range(3))
    return freq, drive, load, current


def return_ratio(voltage_run, current_run):
    """Tian's return ratio from a run with the series voltage injected and one with the shunt current.

    The probe's voltage source puts the load side 1 V above the driving side, and its current
    source puts 1 A into the driving side. T is positive at DC for a negative feedback loop.
    """
    freq, drive, load, _ = voltage_run
    freq_i, _, _, current = current_run
    if len(freq) != len(freq_i) or np.any(np.abs(freq - freq_i) > 1e-9 * freq):
        raise LoopError("the voltage and current runs are not at the same frequencies")
    if np.any(load == 0) or np.any(current == 0):
        raise LoopError("the probe saw no signal at some frequency")
    voltage_ratio = -drive / load
    # The probe current runs from the load side into the driving side, so the load takes -current
    current_ratio = -1 / current - 1
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise LoopError("the two return ratios cancel at some frequency")
    return freq, (voltage_ratio * current_ratio - 1) / denominator


# MARGINS
@dataclass
class Margins:
    gain_db: float  # at the lowest frequency of the sweep
    unity_hz: float  # the crossing with the least phase margin
    phase_margin_deg: float
    gain_margin_db: float
    gain_hz: float  # where the phase crosses -180 degrees, or the top of the sweep
    bound: bool = False  # the phase never reached -180 degrees, so the gain margin is a lower bound
    unstable_pairs: int = 0  # closed-loop pole pairs in the right half plane, by the Nyquist count


class NotRegulating(LoopError):
    pass


class NoCrossing(LoopError):
    pass


def _cross(freq, values, target):
    """Log frequencies where values passes target between samples, with the sample index below each."""
    found = []
    for index in range(len(values) - 1):
        low, high = values[index] - target, values[index + 1] - target
        if low == 0 or (low < 0) != (high < 0) and high != 0:
            share = 0.0 if low == 0 else low / (low - high)
            found.append((index, share))
    return [(index, share, math.exp(math.log(freq[index]) + share * math.log(freq[index + 1] / freq[index])))
            for index, share in found]


def margins(freq, ratio):
    """Low-frequency gain, phase margin and gain margin of a return ratio over a sweep."""
    freq = np.asarray(freq, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    magnitude = np.abs(ratio)
    if magnitude[0] < 1:
        raise NotRegulating(f"the loop gain is {20 * math.log10(magnitude[0]):.1f} dB at {freq[0]:g} Hz")
    if ratio[0].real <= 0:
        raise NotRegulating(f"the loop feeds back positively at {freq[0]:g} Hz "
                            f"(phase {math.degrees(np.angle(ratio[0])):.0f} degrees)")
    decibels = 20 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(ratio)))

    # Every unity crossing, the worst one counts
    unity = _cross(freq, decibels, 0.0)
    if not unity:
        raise NoCrossing(f"the loop gain stays above 0 dB up to {freq[-1]:g} Hz")
    margin, unity_hz = min((180 + phase[index] + share * (phase[index + 1] - phase[index]), hz)
                           for index, share, hz in unity)

    # Every crossing of -180 degrees and its odd multiples, the worst one counts. A crossing above
    # 0 dB with the phase falling encircles -1 once clockwise with its mirror image, which is one
    # pair of closed-loop poles in the right half plane, and one with the phase rising undoes one.
    turns = (phase + 180) / 360
    crossings = []
    pairs = 0
    for index in range(len(turns) - 1):
        low, high = math.floor(turns[index]), math.floor(turns[index + 1])
        if low != high:
            target = 360 * max(low, high) - 180
            share = (target - phase[index]) / (phase[index + 1] - phase[index])
            hz = math.exp(math.log(freq[index]) + share * math.log(freq[index + 1] / freq[index]))
            level = decibels[index] + share * (decibels[index + 1] - decibels[index])
            crossings.append((-level, hz))
            if level > 0:
                pairs += 1 if high < low else -1
    if crossings:
        gain_margin, gain_hz = min(crossings)
        bound = False
    else:
        gain_margin, gain_hz, bound = -float(decibels[-1]), float(freq[-1]), True
    return Margins(float(decibels[0]), float(unity_hz), float(margin), float(gain_margin), float(gain_hz), bound,
                   pairs)


def least(found):
    """The least phase margin and the least gain margin over points, each with its point's name.

    found maps a point's name to its Margins, or to the LoopError that stopped it. Any error fails
    the lot, so that a point that does not regulate can never drop out of the least.
    """
    if not found:
        raise LoopError("no bias point was measured")
    failed = [f"{name}: {error}" for name, error in found.items() if isinstance(error, Exception)]
    if failed:
        raise LoopError("; ".join(failed))
    phase = gain = None
    for name, margins in found.items():
        if phase is None or margins.phase_margin_deg < phase[0]:
            phase = (margins.phase_margin_deg, name)
        if gain is None or margins.gain_margin_db < gain[0]:
            gain = (margins.gain_margin_db, name)
    return phase, gain


# BENCH
# What the bench measures: the loop at the break in G1 (main), the Miller loop on its own with the
# main loop open at AC (miller), or the loop at G1 with the gate of MN2C held still (held). Each
# view has its own figure names and words.
VIEWS = {
    "main": ("loop", "", NET, DRIVE, PROBE),
    "miller": ("Miller loop", "miller_", MILLER_NET, MILLER_DRIVE, MILLER_PROBE),
    "held": ("loop with the gate of MN2C held", "held_", NET, DRIVE, PROBE),
}


def describe(name, result, words="loop"):
    if isinstance(result, NotRegulating):
        return f"{words} at {name}: not regulating, {result}"
    if isinstance(result, NoCrossing):
        return f"{words} at {name}: no unity-gain crossing, {result}"
    if isinstance(result, Exception):
        return f"{words} at {name}: failed, {result}"
    gain = f"gain margin {result.gain_margin_db:.2f} dB " + (
        f"or more (phase above -180 degrees up to {result.gain_hz:.4g} Hz)" if result.bound else
        f"at {result.gain_hz:.4g} Hz")
    closed = ("closed loop stable by the Nyquist count" if result.unstable_pairs == 0 else
              f"{result.unstable_pairs} closed-loop pole pairs in the right half plane by the Nyquist count")
    return (f"{words} at {name}: gain {result.gain_db:.2f} dB, unity {result.unity_hz:.4g} Hz, "
            f"phase margin {result.phase_margin_deg:.2f} degrees, {gain}, {closed}")


def describe_handover(hand):
    spread = ", ".join(f"{share * 100:g}% at {hand.inputs[share] * 1e9:+.4g} nA" for share in (SHARES[0], 0.5, SHARES[-1]))
    return (f"hand-over of M2: its current rises by {hand.rise * 1e9:.4g} nA from {hand.least * 1e9:.3g} nA, "
            f"its least in the sweep, to {hand.top * 1e9:.4g} nA at {-SWEEP_TOP * 1e9:.4g} nA; {spread}")


OPERATING = re.compile(r"^operating point of the (\w+) run in op\d+: x = (\S+), output = (\S+), m2 = (\S+)\s*$",
                       re.MULTILINE)
SAME_X = 1e-3  # V, between the operating points of a point's two runs
SAME_OUTPUT = 0.01  # of the output
# Every node of the operating point, from print all; names with # are device and branch values
NODE = re.compile(r"^([^\s#=]+) = (\S+)\s*$", re.MULTILINE)
NODE_MARGIN = 0.15  # V beyond either supply
SECTION = re.compile(r"^section (\w+)\s*$", re.MULTILINE)


def sections(output):
    """The output of a deck cut at its section marks, by name."""
    marks = list(SECTION.finditer(output))
    if not marks or marks[-1].group(1) != "end":
        raise LoopError("the deck stopped before its end")
    return {mark.group(1): output[mark.end():after.start()] for mark, after in zip(marks, marks[1:])}


class FalsePoint(LoopError):
    pass


def _operating_point(text, vdd, idc):
    """Check the point's X and output from the deck's echoes and return M2's current at the voltage
    run's operating point; a NotRegulating says what is off, and a FalsePoint that the two runs of
    the point did not start from the same operating point."""
    found = OPERATING.findall(text)
    if [run for run, *_ in found] != list(RUNS):
        raise LoopError(f"the deck printed the operating points of {[run for run, *_ in found]}, not of {list(RUNS)}")
    try:
        (level, idle, carried), (other_level, other_idle, _) = (tuple(map(float, values)) for _, *values in found)
    except ValueError:
        raise LoopError(f"unreadable operating point in {found}") from None
    if not 0 < level < vdd:
        raise NotRegulating(f"X sits at {level:.4g} V, outside the supplies")
    if not 1e-9 <= idle <= 1e-6 + 2 * abs(idc):
        raise NotRegulating(f"the output sits at {idle:.4g} A")
    if abs(other_level - level) > SAME_X or abs(other_idle - idle) > SAME_OUTPUT * idle:
        raise FalsePoint(f"the current run started from X at {other_level:.6g} V and the output at {other_idle:.4g} A, "
                         f"the voltage run from {level:.6g} V and {idle:.4g} A")
    if not math.isfinite(carried):
        raise LoopError(f"M2 carries {carried} at the operating point")
    return carried


def _inner_nodes(text, vdd):
    """A FalsePoint where any node of the operating points sits outside the supplies.

    Source stepping took points with X and the output right and the joints of RS2, RZ and S2 near
    1e8 V, where the kit's resistor model turns over, and the sweep from there read nonsense."""
    nodes = NODE.findall(text)
    if not nodes:
        raise LoopError("the deck printed no node voltages of the operating point")
    for name, value in nodes:
        try:
            volts = float(value)
        except ValueError:
            raise LoopError(f"unreadable node voltage {name} = {value}") from None
        if not -NODE_MARGIN <= volts <= vdd + NODE_MARGIN:
            raise FalsePoint(f"node {name} sits at {volts:.4g} V, outside the supplies")


def _point(parts, folder, number, vdd, idc):
    """The margins of a point and M2's current at its operating point."""
    text = parts.get(f"point{number}")
    if text is None:
        raise LoopError(f"the deck has no section for point {number}")
    if _trouble(text):
        raise spice.SpiceError(_trouble(text))
    carried = _operating_point(text, vdd, idc)
    # A loop that does not regulate says so before a railed node calls its point false
    found = margins(*return_ratio(*(read_run(folder / f"point{number}_{run}.txt") for run in RUNS)))
    _inner_nodes(text, vdd)
    return found, carried


def check_share(hand, share, carried):
    """A LoopError unless M2's current at a point's own operating point makes the share of its rise
    at which the sweep put the point, within SHARE_CHECK."""
    relative, absolute = SHARE_CHECK
    held = hand.share(carried)
    if not abs(held - share) <= max(relative * share, absolute):
        raise LoopError(f"the sweep put this point at {share:.4%} of the hand-over, and M2 carries {held:.4%} of "
                        "its rise at the point's own operating point: the sweep was not slow enough")


def _trouble(text):
    """The lines of text that tell of an ngspice error, joined, or an empty string."""
    return "; ".join(line.strip() for line in text.split("\n") if spice.TROUBLE.search(line))[:300]


def broken_copy(text, view):
    """The netlist of the cell opened for a view."""
    if view == "miller":
        return break_miller(text)[0]
    if view == "held":
        text = hold_gate(text)[0]
    elif view != "main":
        raise LoopError(f"unknown view {view}")
    return break_net(text)[0]


# The nets that a view's break adds, each with the net whose level it takes at DC
SPLITS = {"main": {DRIVE: NET}, "miller": {DRIVE: NET, MILLER_DRIVE: MILLER_NET}, "held": {DRIVE: NET, HELD: HOLD_GATE}}
FIXED_NETS = ("vdd", "vss", "iout")  # held by sources


def nodeset_of(state, view):
    """.nodeset lines for every node of a state of the sweep, and for the nets that the view's break adds."""
    levels = {name: volts for name, volts in state.items() if name not in FIXED_NETS}
    for added, joined in SPLITS[view].items():
        source = f"xdut.{joined.lower()}"
        if source not in levels:
            raise LoopError(f"the sweep holds no level of {joined}")
        levels[f"xdut.{added.lower()}"] = levels[source]
    return [f".nodeset v({name})={volts:.10g}" for name, volts in levels.items()]


def measure(folder, header, netlist, root, vdd, coupling, points=POINTS, view="main"):
    """The hand-over of the cell and the margins at every bias point, or the LoopError that stopped a
    point, by name.

    The sweep finds the hand-over and adds its points to the fixed ones. Each point runs in an
    ngspice process of its own, with a guess of every node from the sweep, from which Newton
    converges in a few steps. A point whose operating point fails or is false is run again alone,
    once, with gmin stepping.
    """
    folder = Path(folder)
    _, _, net, drive, probe = VIEWS[view]
    original = Path(netlist).read_text()
    broken_copy(original, view)  # a netlist without the view's break says so first
    text = with_ammeter(original)[0]
    closed = folder / "closed.spice"
    closed.write_text(text)
    copy = folder / "broken.spice"
    copy.write_text(broken_copy(text, view))
    ramp = run_sweep(folder / "sweep", header, closed, root, vdd)
    hand = handover(*ramp.sweep())
    chosen = [(name, idc, None) for name, idc in points] + hand.points()
    data = folder / "points"
    data.mkdir(parents=True, exist_ok=True)

    def run(where, point, number, nodeset, gmin):
        output = spice.run(deck(header, copy, root, coupling, [point], gmin, net, drive, probe, nodeset, [number], data),
                           where, spiceinit=False, check=False)
        return _point(sections(output), data, number, vdd, point[1])

    found = {}
    for number, (name, idc, share) in enumerate(chosen):
        try:
            try:
                try:
                    guess = nodeset_of(ramp.state(idc), view)
                except NoGuess:
                    guess = None
                found[name], carried = run(folder / f"point{number}", (name, idc), number, guess, False)
            except (NotRegulating, FalsePoint, spice.SpiceError):
                found[name], carried = run(folder / f"retry{number}", (name, idc), number, None, True)
            if share is not None:
                check_share(hand, share, carried)
        except (LoopError, spice.SpiceError) as error:
            found[name] = error
    return found, hand


def _flag(name):
    """A 0/1 parameter of the bench from the sign-off's environment; anything else is refused."""
    value = os.environ.get(f"SIGNOFF_{name}", "0") or "0"
    number = float(value)
    if number not in (0.0, 1.0):
        raise LoopError(f"{name.lower()} = {value}, and the bench takes 0 or 1")
    return number == 1.0


def _coupling(small):
    """The capacitance at VIN: 10 pF with small = 1, the `coupling` parameter of the sign-off's
    environment in farads where it is given, and otherwise 1 F."""
    value = os.environ.get("SIGNOFF_COUPLING", "")
    if not value:
        return SMALL_COUPLING if small else LARGE_COUPLING
    if small:
        raise LoopError("small and coupling are two loads at VIN; ask for one")
    try:
        farads = float(value)
    except ValueError:
        raise LoopError(f"coupling = {value}, and the bench takes a capacitance in farads") from None
    if not 0 < farads < math.inf:
        raise LoopError(f"coupling = {value}, and the bench takes a positive capacitance")
    return farads


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise LoopError(f"{name} is not set: run this bench from signoff")
    return value


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m raigm.loop, as a sign-off command bench (SIGNOFF_SMALL=1 for VIN on 10 pF, "
              "SIGNOFF_COUPLING=C for VIN on C farads, SIGNOFF_MILLER=1 for the Miller loop alone, "
              "SIGNOFF_HOLD=1 with the gate of MN2C held)",
              file=sys.stderr)
        return 2
    try:
        small, miller, hold = (_flag(name) for name in ("SMALL", "MILLER", "HOLD"))
        if miller and hold:
            raise LoopError("miller and hold are two views; ask for one")
        view = "miller" if miller else "held" if hold else "main"
        coupling = _coupling(small)
        found, hand = measure(environment("SIGNOFF_DIR"), environment("SIGNOFF_HEADER"),
                              environment("SIGNOFF_NETLIST"), Path.cwd(), float(environment("SIGNOFF_VDD")), coupling,
                              view=view)
    except (LoopError, spice.SpiceError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    words, prefix = VIEWS[view][:2]
    print(describe_handover(hand))
    for name, result in found.items():
        print(describe(name, result, words))
    suffix = "_small" if small else ""
    try:
        (phase, phase_at), (gain, gain_at) = least(found)
    except LoopError as error:
        print(f"loop: no least margin is printed, because of {error}", file=sys.stderr)
        return 1
    print(f"least phase margin at {phase_at}, least gain margin at {gain_at}")
    print(f"{prefix}phase_margin{suffix}_deg = {phase:.4f}")
    print(f"{prefix}gain_margin{suffix}_db = {gain:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
