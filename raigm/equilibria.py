"""Equilibria of a cell from a DC sweep of one node with the loop broken there."""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

SWEEP = "sweep_x.txt"


class SweepError(Exception):
    pass


@dataclass
class Equilibrium:
    volts: float
    conductance: float

    @property
    def stable(self):
        # The cell draws more current as the node rises, so a disturbance decays
        return self.conductance > 0


def read(path):
    """Forced voltage and current into the cell, from a wrdata file with one scale and names."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"no sweep at {path}")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1)
             if line.strip()]
    if not lines or len(lines[0][1]) < 2 or lines[0][1][0] != "v-sweep":
        raise SweepError(f"{path} does not begin with a 'v-sweep' header")
    width = len(lines[0][1])
    volts, amps = [], []
    for number, words in lines[1:]:
        if len(words) != width:
            raise SweepError(f"{path}, line {number}: {len(words)} columns under a header of {width}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SweepError(f"{path}, line {number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path}, line {number}: not a finite number")
        volts.append(values[0])
        amps.append(values[1])
    if len(volts) < 3:
        raise SweepError(f"{path} holds {len(volts)} points, and a sweep needs at least 3")
    if any(later <= earlier for earlier, later in zip(volts, volts[1:])):
        raise SweepError(f"{path}: the forced voltage does not rise from point to point")
    return volts, amps


def equilibria(volts, amps):
    """Every point where the current into the cell crosses or touches zero, with its slope."""
    found = []
    last = len(volts) - 1
    index = 0
    while index <= last:
        if amps[index] == 0:
            # A run of exact zeros is one equilibrium, placed at its middle
            end = index
            while end < last and amps[end + 1] == 0:
                end += 1
            low, high = max(index - 1, 0), min(end + 1, last)
            slope = (amps[high] - amps[low]) / (volts[high] - volts[low])
            found.append(Equilibrium((volts[index] + volts[end]) / 2, slope))
            index = end + 1
            continue
        if index < last and amps[index + 1] != 0 and (amps[index] < 0) != (amps[index + 1] < 0):
            slope = (amps[index + 1] - amps[index]) / (volts[index + 1] - volts[index])
            found.append(Equilibrium(volts[index] - amps[index] / slope, slope))
        index += 1
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / SWEEP
    else:
        print("usage: python3 -m raigm.equilibria [SWEEP], or run as a bench post with SIGNOFF_DIR set", file=sys.stderr)
        return 2
    try:
        volts, amps = read(path)
    except SweepError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    found = equilibria(volts, amps)
    if not found:
        print(f"Error: the current into the cell keeps one sign from {volts[0]} to {volts[-1]} V, "
              "so the sweep missed the rest point", file=sys.stderr)
        return 1
    for point in found:
        print(f"equilibrium at {point.volts:.6f} V, {point.conductance:.3e} S, {'stable' if point.stable else 'unstable'}")
    print(f"equilibria = {len(found)}")
    print(f"states = {sum(point.stable for point in found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
