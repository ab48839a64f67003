import argparse
import functools
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

OPTIONS = "reltol=1e-4 abstol=1e-14"
BUILD = Path("build/benches")
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"

NAME = r"[A-Za-z_]\w*"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*({NAME})\s*=(.*)$")
MEASURE_TAIL = re.compile(rf"(?:\s+\w+=\s*{NUMBER})*\s*")
TROUBLE = re.compile(
    r"^\s*(error\b|fatal\b)|\bfailed!|timestep too small|simulation\(s\) aborted|no simulations run|"
    r"empty netlist|could not find|unable to open|no such (vector|variable|command)|unknown subckt|"
    r"undefined parameter|too (few|many) parameters|transient op started|not available or has zero length",
    re.IGNORECASE)


class BenchError(Exception):
    pass


@dataclass
class Run:
    folder: Path
    figures: dict = field(default_factory=dict)
    cpu_seconds: float = 0.0

    def only(self, name):
        """The single value printed under a name."""
        values = self.figures.get(name.lower(), [])
        if len(values) != 1:
            raise BenchError(f"{self.folder}: {name} was printed {len(values)} times, not once")
        return values[0]


def header(corner="tt", temp=27, vdd=1.2, params=None, options=OPTIONS, seed=1, pdk=kit.KIT):
    if corner not in kit.CORNERS:
        raise BenchError(f"unknown corner {corner!r}: one of {', '.join(kit.CORNERS)}")
    try:
        library = kit.model_library(pdk)
    except kit.KitError as error:
        raise BenchError(str(error)) from None
    if not library.is_file():
        raise BenchError(f"model library {library} does not exist")
    lines = list(section(library, corner)) + [f".option seed={int(seed)} {options}".rstrip(), f".temp {temp:g}"]
    return "\n".join(lines + parameter_lines(dict(vdd=vdd, **(params or {})))) + "\n"


@functools.lru_cache(maxsize=None)
def section(library, name):
    """The cards of one section of a model library, with whole paths, read once a process.

    The cards are written out because a .lib card on sky130.lib.spice costs about 3.5 s of loading
    a run, against 0.2 s for the same cards.
    """
    return tuple(_section_cards(library, name))


def _section_cards(library, name):
    found = re.search(rf"(?ms)^\.lib\s+{re.escape(name)}\s*$(.*?)^\.endl\b", library.read_text())
    if not found:
        raise BenchError(f"{library} has no section {name}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if not words or not words[0].startswith("."):
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 3:
            yield from section((library.parent / words[1]).resolve(), words[2])
        elif keyword in (".include", ".inc") and len(words) == 2:
            yield f".include {(library.parent / words[1]).resolve()}"
        else:
            yield line.strip()


def parameter_lines(params):
    lines = []
    for name, value in params.items():
        if not re.fullmatch(NAME, name):
            raise BenchError(f"{name!r} is not a parameter name")
        lines.append(f".param {name}={value:g}" if isinstance(value, (int, float)) else f".param {name}={value}")
    return lines


def body(deck):
    """The deck's title and its cards, with includes made absolute and model libraries dropped."""
    deck = Path(deck)
    if not deck.is_file():
        raise BenchError(f"deck {deck} does not exist")
    title, *lines = deck.read_text().split("\n")
    cards = []
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".end":
            break
        if keyword == ".lib":
            continue
        if keyword in (".include", ".inc") and len(words) == 2:
            path = Path(words[1].strip("\"'"))
            if not path.is_absolute():
                path = (deck.parent / path).resolve()
            if not path.is_file():
                raise BenchError(f"{deck}: included file {path} does not exist")
            line = f".include {path}"
        cards.append(line)
    return title, "\n".join(cards)


def assemble(deck, netlist, corner="tt", temp=27, vdd=1.2, params=None, options=OPTIONS, seed=1, pdk=kit.KIT):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"cell netlist {netlist} does not exist")
    title, cards = body(deck)
    top = header(corner, temp, vdd, params, options, seed, pdk)

    # The header's parameters are repeated after the cards, so they win over the deck's defaults
    last = "\n".join(parameter_lines(dict(vdd=vdd, **(params or {}))))
    return f"{title}\n{top}.include {netlist.resolve()}\n{cards}\n{last}\n.end\n"


def troubles(text):
    return [line.strip() for line in text.split("\n") if TROUBLE.search(line) and not FIGURE.match(line)]


def figures(text):
    """Every value printed as 'name = number', by name in lower case."""
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if not match:
            continue
        value = re.match(rf"\s*({NUMBER})(.*)$", match[2])
        if not value or not MEASURE_TAIL.fullmatch(value[2]):
            raise BenchError(f"figure line does not parse: {line.strip()!r}")
        found.setdefault(match[1].lower(), []).append(float(value[1]))
    return found


def run(deck, netlist, corner="tt", temp=27, vdd=1.2, params=None, options=OPTIONS, seed=1, pdk=kit.KIT, root=BUILD):
    """Run one deck on one cell netlist in a run folder of its own, and return its figures."""
    text = assemble(deck, netlist, corner, temp, vdd, params, options, seed, pdk)
    root = Path(root)
    root.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{Path(deck).stem}-{corner}-{temp:g}C-{vdd:g}V-", dir=root))
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(text)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))
    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as err:
        try:
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=err,
                                       stdin=subprocess.DEVNULL, env=environment)
        except FileNotFoundError:
            raise BenchError("ngspice is not on the PATH") from None
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)

    output = (folder / "run.log").read_text(errors="replace")
    messages = (folder / "run.err").read_text(errors="replace")
    if process.returncode != 0:
        raise BenchError(f"ngspice exited with {process.returncode} on {folder}/run.sp: {messages.strip()[-300:]}")
    if found := troubles(output + "\n" + messages):
        raise BenchError(f"ngspice reported trouble on {folder}/run.sp: {'; '.join(found[:3])}")
    result = Run(folder, figures(output), usage.ru_utime + usage.ru_stime)
    if not result.figures:
        raise BenchError(f"{folder}/run.sp printed no figures")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m raigm.bench", description="run a bench deck outside signoff")
    parser.add_argument("deck")
    parser.add_argument("--netlist", default="build/rectifier/rectifier.spice")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE")
    args = parser.parse_args(argv)

    params = {}
    for item in args.param:
        name, _, value = item.partition("=")
        params[name] = value
    try:
        result = run(args.deck, args.netlist, args.corner, args.temp, args.vdd, params)
    except BenchError as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    for name, values in result.figures.items():
        print(f"{name} = {' '.join(f'{value:.6g}' for value in values)}")
    print(f"cpu_seconds = {result.cpu_seconds:.2f}  ({result.folder})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
