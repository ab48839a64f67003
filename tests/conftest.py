import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from raigm import schematic

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BEHAVIOURAL = CASES / "behavioural.toml"
RECTIFIER = ROOT / "signoff" / "rectifier.toml"

# One line a bench and corner, as "BENCH CORNER [at]: name=value, name=least..greatest"
SUMMARY = re.compile(r"^(\w+) (\w+)[^:]*: (.*)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(\w+)=({NUMBER})(?:\.\.({NUMBER}))?$")


@dataclass
class Simulation:
    status: int
    text: str
    figures: dict
    out: Path

    def span(self, bench, name):
        """Least and greatest value that a bench printed under a name."""
        try:
            return self.figures[bench][name]
        except KeyError:
            raise AssertionError(f"{bench} printed no {name}:\n{self.text}") from None

    def count(self, bench, name):
        """How many values of a name the bench printed, read from the run logs signoff sim leaves."""
        logs = sorted((self.out / "spec" / bench).glob("*/run.log"))
        assert logs, f"signoff sim left no run log of {bench} in {self.out}"
        line = re.compile(rf"^{name}\s*=\s*{NUMBER}\s*$", re.MULTILINE)
        return sum(len(line.findall(log.read_text(errors="replace"))) for log in logs)

    def log(self, bench):
        """What the bench's runs printed, from the logs signoff sim leaves (command.log for a command bench)."""
        logs = sorted((self.out / "spec" / bench).glob("*/*.log"))
        assert logs, f"signoff sim left no log of {bench} in {self.out}"
        return "\n".join(log.read_text(errors="replace") for log in logs)

    def only(self, bench, name):
        least, greatest = self.span(bench, name)
        assert least == greatest, f"{bench} printed {name} from {least} to {greatest}"
        return least


def summary(text):
    figures = {}
    for line in text.split("\n"):
        found = SUMMARY.match(line)
        if not found or found[1] in ("row", "Not"):
            continue
        items = {}
        for item in found[3].split(", "):
            figure = FIGURE.match(item.strip())
            if not figure:
                items = None
                break
            items[figure[1]] = (float(figure[2]), float(figure[3] or figure[2]))
        if items:
            figures[found[1]] = items
    return figures


def signoff_sim(out, benches, config=BEHAVIOURAL, case=None, corner=None, at=(), schematic=False, cwd=ROOT):
    """Run benches through signoff sim into the folder out, from the project at cwd."""
    command = ["signoff", "sim", str(config), *benches.split(), "--out", str(out)]
    if case is not None:
        command += ["-D", f"schematic={Path(case).resolve()}"]
    if corner:
        command += ["--corner", corner]
    for setting in at:
        command += ["--at", setting]
    if schematic:
        command.append("--schematic")
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    text = done.stdout + done.stderr
    return Simulation(done.returncode, text, summary(text), Path(out))


@pytest.fixture
def simulate(tmp_path):
    """signoff_sim with each call in a folder of its own."""
    calls = iter(range(1000))
    return lambda benches, **settings: signoff_sim(tmp_path / f"sim{next(calls)}", benches, **settings)


@pytest.fixture(scope="session")
def rectifier_netlist():
    """The schematic netlist of the real cell, written afresh once a session."""
    return schematic.netlist("rectifier", root=ROOT)


def op_figures(device, instances, sources, temp, folder):
    """Drain current and gm of kit devices from one ngspice .op at tt.

    instances: (name, drain, gate, L, W) with source and bulk at ground unless the sources move them;
    sources: SPICE lines of the voltage sources. Returns {name: (|ID|, |gm|)}."""
    from raigm import kit, spice

    names = [f"@m.x{name}.msky130_fd_pr__{device}" for name, *_ in instances]
    echo = " ".join(f"$&{n}[id] $&{n}[gm]" for n in names)
    deck = "\n".join([f"* operating point of {device}", *kit.section(kit.model_library(), "tt"), f".temp {temp:g}",
                      *sources,
                      *(f"X{name} {drain} {gate} 0 {bulk} sky130_fd_pr__{device} L={length:g} W={width:g} nf=1"
                        for name, drain, gate, bulk, length, width in instances),
                      ".control", "op", f"echo figures {echo}", ".endc", ".end", ""])
    output = spice.run(deck, folder)
    words = [line.split() for line in output.splitlines() if line.startswith("figures ")]
    assert len(words) == 1 and len(words[0]) == 1 + 2 * len(instances), output
    values = [abs(float(word)) for word in words[0][1:]]
    return {name: (values[2 * i], values[2 * i + 1]) for i, (name, *_) in enumerate(instances)}
