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


PASSIVES = ("low", "high")
PASSIVE_FILES = [
    (re.compile(r"(parameters_res_)(low|high|nom)(\.spice)"), "res parameter file"),
    (re.compile(r"(parameters_cap_)(low|high|nom)(\.spice)"), "cap parameter file"),
    (re.compile(r"(rescap/res_)(low|high|typical)(__cap_)(low|high|typical)(\.spice)"), "res and cap model file"),
    (re.compile(r"(rescap/res_)(low|high|typical)(__cap_)(low|high|typical)(__lin\.spice)"), "linear res and cap model file"),
]


def crossed_passives(settings):
    """low or high where the row sets res_low = 1 or res_high = 1, or None where it sets neither.

    The sign-off writes a row's parameters as .param cards, so they are numbers, not words.
    """
    chosen = []
    for name in PASSIVES:
        value = settings.get(f"SIGNOFF_RES_{name.upper()}", "")
        if not value:
            continue
        try:
            number = float(value)
        except ValueError:
            number = None
        if number not in (0.0, 1.0):
            raise RtcError(f"res_{name} must be 0 or 1, not {value!r}")
        if number == 1.0:
            chosen.append(name)
    if len(chosen) > 1:
        raise RtcError("res_low and res_high are both set")
    return chosen[0] if chosen else None


def passives_header(header, passives, folder):
    """A copy of the run header in folder whose res and cap corner is passives, low or high.

    The crossing rows hold the transistors of one corner with the passives of another (ss with
    res and cap low, ff with both high). The header's four includes that set res and cap are
    pointed at the files of that corner, and each must be found once.
    """
    if passives not in PASSIVES:
        raise RtcError(f"passives must be low or high, not {passives!r}")
    header = Path(header)
    if not header.is_file():
        raise RtcError(f"run header {header} does not exist")
    lines = header.read_text().split("\n")
    for pattern, what in PASSIVE_FILES:
        found = [index for index, line in enumerate(lines)
                 if line.lower().startswith(".include") and pattern.search(line)]
        if len(found) != 1:
            raise RtcError(f"{header} includes {len(found)} {what}s, not one")
        index = found[0]
        if pattern.groups == 3:
            lines[index] = pattern.sub(lambda m: f"{m[1]}{passives}{m[3]}", lines[index])
        else:
            lines[index] = pattern.sub(lambda m: f"{m[1]}{passives}{m[3]}{passives}{m[5]}", lines[index])
        path = Path(lines[index].split(None, 1)[1].strip().strip("\"'"))
        if not path.is_file():
            raise RtcError(f"{what} {path} does not exist")
    crossed = Path(folder) / "header_passives.spice"
    crossed.write_text("\n".join(lines))
    return crossed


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
    header = environment("SIGNOFF_HEADER")
    passives = crossed_passives(os.environ)
    if passives:
        header = passives_header(header, passives, folder)
    text = deck_text(deck, header, environment("SIGNOFF_NETLIST"), environment("SIGNOFF_TEMP"), given)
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
