import os
import re
import sys
from pathlib import Path

from . import spice

SHEET = "sw_sky130_fd_pr__res_xhigh_po_rs"
TC1_BASE = -1.47e-3
TC1_PER_OHM = -5e-7
TC2 = 2.7e-6
TNOM = 25.0

FIGURE = re.compile(r"^\s*[A-Za-z_]\w*\s*=\s*\S+\s*$")


class RtcError(Exception):
    pass


def sheet_expression(header):
    """The right-hand side of the kit's sheet-resistance card for the res corner of a run header."""
    header = Path(header)
    if not header.is_file():
        raise RtcError(f"run header {header} does not exist")
    files = re.findall(r"(?im)^\.include\s+(\S*parameters_res_\w+\.spice)\s*$", header.read_text())
    if len(files) != 1:
        raise RtcError(f"{header} includes {len(files)} res parameter files, not one")
    path = Path(files[0].strip("\"'"))
    if not path.is_file():
        raise RtcError(f"res parameter file {path} does not exist")
    cards = re.findall(rf"(?im)^\.param\s+{SHEET}\s*=\s*(.+?)\s*$", path.read_text())
    if len(cards) != 1:
        raise RtcError(f"{path} sets {SHEET} {len(cards)} times, not once")
    return cards[0]


def coefficient_card(header, temp):
    """The card that follows the run header and scales the sheet resistance to temp.

    ngspice drops tc1 and tc2 on the kit's xhigh_po body, which is a voltage-dependent expression,
    so the coefficients are applied to the sheet resistance instead. ngspice keeps the last
    definition of a parameter and can't refer back to the one it replaces, so the kit's expression
    is repeated inside the new one. A helper parameter holding the kit's expression once was
    tried and ngspice then kept the kit's value, so the repeat stays. In a Monte Carlo section the
    two copies would draw apart, so tc1 would not follow the drawn sheet resistance; no
    Monte Carlo row runs this bench.
    """
    sheet = f"({sheet_expression(header)})"
    delta = f"({float(temp):g} - {TNOM:g})"
    tc1 = f"({TC1_BASE:g} + {TC1_PER_OHM:g} * {sheet})"
    return f".param {SHEET} = {{{sheet} * (1 + {tc1} * {delta} + {TC2:g} * {delta} * {delta})}}"


def deck_parameters(cards):
    """Names of the parameters that the deck's own .param cards define, in their order."""
    names = []
    for card in cards:
        words = card.split()
        if words and words[0].lower() == ".param":
            for word in " ".join(words[1:]).replace(" =", "=").replace("= ", "=").split():
                name = word.split("=")[0]
                if "=" in word and name not in names:
                    names.append(name)
    return names


def deck_text(deck, header, netlist, temp, given=None):
    """The deck behind the run header, the coefficient card and the netlist.

    given maps parameters of the run (the sign-off's SIGNOFF_<NAME>) to their values. Those that
    the deck defines are set again after its body, as the sign-off does for a deck of its own,
    because ngspice keeps the last definition.
    """
    deck = Path(deck)
    if not deck.is_file():
        raise RtcError(f"deck {deck} does not exist")
    title, *cards = deck.read_text().split("\n")
    if not title.strip() or title.startswith("."):
        raise RtcError(f"{deck} has no title line")

    # Relative includes are made whole, because the run folder is elsewhere
    body = []
    for card in cards:
        words = card.split()
        if len(words) == 2 and words[0].lower() in (".include", ".inc"):
            path = Path(words[1].strip("\"'"))
            if not path.is_absolute():
                card = f".include {(deck.parent / path).resolve()}"
        body.append(card)
    settings = [f".param {name}={given[name]}" for name in deck_parameters(cards) if name in (given or {})]
    if settings:
        ends = [index for index, card in enumerate(body) if card.strip().lower() == ".end"]
        if not ends:
            raise RtcError(f"{deck} has no .end line to set {', '.join(settings)} before")
        body[ends[-1]:ends[-1]] = settings
    return "\n".join([title, f".include {header}", coefficient_card(header, temp),
                      f".include {netlist}", *body]) + "\n"


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise RtcError(f"{name} is not set: run this bench from signoff")
    return value


def run(deck):
    folder = Path(environment("SIGNOFF_DIR"))
    deck = Path(deck)
    cards = deck.read_text().split("\n") if deck.is_file() else []
    given = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in deck_parameters(cards)
             if os.environ.get(f"SIGNOFF_{name.upper()}")}
    text = deck_text(deck, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), environment("SIGNOFF_TEMP"),
                     given)
    try:
        output = spice.run(text, folder, spiceinit=False)
    except spice.SpiceError as error:
        raise RtcError(str(error)) from None
    figures = [line.strip() for line in output.split("\n") if FIGURE.match(line)]
    if not figures:
        raise RtcError(f"{folder}/run.sp printed no figures")
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m raigm.rtc DECK", file=sys.stderr)
        return 2
    try:
        figures = run(argv[0])
    except RtcError as error:
        print(f"rtc: {error}", file=sys.stderr)
        return 1
    print("\n".join(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
