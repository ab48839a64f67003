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


# DECKS
def deck(header, netlist, root, coupling, points, gmin=False, net=NET, drive=DRIVE, probe=PROBE):
    """One deck for a list of (name, idc) bias points: their operating points, then an AC run with each injection.

    A current source beside VIN feeds the DC input, and VIN sees a capacitor of `coupling` farads
    to ground: a source through a coupling capacitor, since the source is a short at every swept
    frequency. Each point's vectors are destroyed after it, so a failed analysis can't leave an
    older point's values to be read as its own.
    """
    root = Path(root).resolve()
    lines = ["rectifier loop gain", f".include {header}", f".include {netlist}", f".include {root / PARAMS}",
             f".option gminsteps={1 if gmin else 0} noopiter rshunt=1e15 klu",
             "Vdd VDD 0 {vdd}", "Vss VSS 0 0", "Ibias IBIAS 0 {ibias}", "Vout IOUT 0 {vdd/2}",
             f"Cvin VIN 0 {coupling:g}", "Iin 0 VIN DC 0",
             "Xdut VDD VSS VIN IBIAS IOUT rectifier", f".include {root / NODESET}"]

    # The first AC run of a point finds its operating point by source stepping alone, as the other
    # benches do. The second tries Newton from the guess first, which converges where the positive
    # half is on and falls back to source stepping where not. Both keep their operating point
    # (keepopinfo), and the check holds the second to the first.
    save = f"v(xdut.{drive.lower()}) v(xdut.{net.lower()}) i(v.xdut.v{probe})"
    control = [".control", "set wr_singlescale", "set wr_vecnames", "option keepopinfo"]
    for number, (_, idc) in enumerate(points):
        control.append(f'echo "section point{number}"')
        for run, inject in zip(RUNS, (0, 1)):
            control += ["option noopiter" if inject == 0 else "option noopiter=0",
                        *([f"alter iin dc = {idc:g}"] if inject == 0 else []),
                        f"alter @v.xdut.v{probe}[acmag] = {1 - inject}", f"alter @i.xdut.i{probe}[acmag] = {inject}",
                        f"ac {SWEEP}", f"wrdata point{number}_{run}.txt {save}"]
            control += ["setplot previous", "let level = v(xdut.x)", "let idle = -i(vout)",
                        f'echo "operating point of the {run} run in $curplot: x = $&level, output = $&idle"',
                        "print all", "destroy all"]
    return "\n".join(lines + control + ['echo "section end"', ".endc", ".end", ""])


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


OPERATING = re.compile(r"^operating point of the (\w+) run in op\d+: x = (\S+), output = (\S+)\s*$", re.MULTILINE)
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
    """Check the point's X and output from the deck's echoes; a NotRegulating says what is off, and a
    FalsePoint that the two runs of the point did not start from the same operating point."""
    found = OPERATING.findall(text)
    if [run for run, _, _ in found] != list(RUNS):
        raise LoopError(f"the deck printed the operating points of {[run for run, _, _ in found]}, not of {list(RUNS)}")
    try:
        (level, idle), (other_level, other_idle) = ((float(x), float(out)) for _, x, out in found)
    except ValueError:
        raise LoopError(f"unreadable operating point in {found}") from None
    if not 0 < level < vdd:
        raise NotRegulating(f"X sits at {level:.4g} V, outside the supplies")
    if not 1e-9 <= idle <= 1e-6 + 2 * abs(idc):
        raise NotRegulating(f"the output sits at {idle:.4g} A")
    if abs(other_level - level) > SAME_X or abs(other_idle - idle) > SAME_OUTPUT * idle:
        raise FalsePoint(f"the current run started from X at {other_level:.6g} V and the output at {other_idle:.4g} A, "
                         f"the voltage run from {level:.6g} V and {idle:.4g} A")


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
    text = parts.get(f"point{number}")
    if text is None:
        raise LoopError(f"the deck has no section for point {number}")
    if _trouble(text):
        raise spice.SpiceError(_trouble(text))
    _operating_point(text, vdd, idc)
    # A loop that does not regulate says so before a railed node calls its point false
    found = margins(*return_ratio(*(read_run(folder / f"point{number}_{run}.txt") for run in RUNS)))
    _inner_nodes(text, vdd)
    return found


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


def measure(folder, header, netlist, root, vdd, coupling, points=POINTS, view="main"):
    """Margins at every bias point, or the LoopError that stopped a point, by name.

    Every point runs in one ngspice process. A point whose operating point fails or is false is run
    again alone, once, with gmin stepping.
    """
    folder = Path(folder)
    _, _, net, drive, probe = VIEWS[view]
    copy = folder / "broken.spice"
    copy.write_text(broken_copy(Path(netlist).read_text(), view))

    def run(where, chosen, gmin):
        output = spice.run(deck(header, copy, root, coupling, chosen, gmin, net, drive, probe), where,
                           spiceinit=False, check=False)
        return sections(output)

    found = {}
    parts = run(folder / "points", points, False)
    for number, (name, idc) in enumerate(points):
        try:
            found[name] = _point(parts, folder / "points", number, vdd, idc)
        except (NotRegulating, FalsePoint, spice.SpiceError):
            retry = folder / f"retry{number}"
            try:
                found[name] = _point(run(retry, [(name, idc)], True), retry, 0, vdd, idc)
            except (LoopError, spice.SpiceError) as error:
                found[name] = error
        except LoopError as error:
            found[name] = error
    return found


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
        found = measure(environment("SIGNOFF_DIR"), environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                        Path.cwd(), float(environment("SIGNOFF_VDD")), coupling, view=view)
    except (LoopError, spice.SpiceError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    words, prefix = VIEWS[view][:2]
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
