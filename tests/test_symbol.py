import re
import shutil
import tomllib

import pytest

from conftest import RECTIFIER, ROOT
from raigm import schematic, spice
from raigm.schematic import NetlistError

CELL = ROOT / "cells" / "rectifier"
SYMBOL = (CELL / "rectifier.sym").read_text()
DIRECTIONS = {"ipin": "in", "opin": "out", "iopin": "inout"}
REST_NA = (5, 200)  # sanity bound of the testbench's rest output


# PINS
def symbol_pins(path):
    """Name and direction of the pin boxes of an xschem symbol, in the symbol's order."""
    pins = []
    for line in path.read_text().splitlines():
        if not line.startswith("B 5 "):
            continue
        attributes = dict(re.findall(r"(\w+)=([^\s}]+)", line.partition("{")[2]))
        if "name" not in attributes or "dir" not in attributes:
            raise AssertionError(f"{path}: pin box without a name or dir: {line}")
        pins.append((attributes["name"], attributes["dir"]))
    if not pins:
        raise AssertionError(f"{path}: no pin boxes")
    return pins


def schematic_pins(path):
    """Label and direction of the ipin, opin and iopin instances of an xschem schematic."""
    pins = []
    for kind, label in re.findall(r"(?m)^C \{devices/(i?o?pin)\.sym\}.*?\blab=([^\s}]+)", path.read_text()):
        pins.append((label, DIRECTIONS[kind]))
    if not pins:
        raise AssertionError(f"{path}: no pins")
    return pins


def pin_faults(symbol, schematic):
    """What differs between the pins of a symbol and of its schematic, by name and direction."""
    drawn, placed = dict(symbol), dict(schematic)
    faults = [f"{name}: only in the symbol" for name in drawn if name not in placed]
    faults += [f"{name}: only in the schematic" for name in placed if name not in drawn]
    faults += [f"{name}: {drawn[name]} in the symbol, {placed[name]} in the schematic"
               for name in drawn if name in placed and drawn[name] != placed[name]]
    if len(drawn) != len(symbol):
        faults.append("the symbol draws a pin twice")
    return faults


def subcircuit_ports(text, cell):
    found = re.findall(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", text)
    assert len(found) == 1, f"{len(found)} subcircuits {cell} in the netlist"
    return found[0].split()


def signoff_ports():
    cells = tomllib.loads(RECTIFIER.read_text())["cell"]
    return next(cell["ports"].split() for cell in cells if cell["name"] == "rectifier")


def test_symbol_pins_match_the_schematic():
    assert pin_faults(symbol_pins(CELL / "rectifier.sym"), schematic_pins(CELL / "rectifier.sch")) == []


def test_symbol_pin_order_is_the_signoff_port_order(rectifier_netlist):
    # xschem orders the subcircuit's ports by the symbol's pins, so the sign-off's list is the reference
    order = [name for name, _ in symbol_pins(CELL / "rectifier.sym")]
    assert order == signoff_ports() == ["VDD", "VSS", "VIN", "IBIAS", "IOUT"]
    assert subcircuit_ports(rectifier_netlist.read_text(), "rectifier") == order


@pytest.mark.parametrize("old, new, fault", [
    ("name=IOUT ", "name=OUT ", "IOUT: only in the schematic"),
    ("name=VIN dir=in", "name=VIN dir=inout", "VIN: inout in the symbol, in in the schematic"),
    ("name=IBIAS ", "name=VIN ", "the symbol draws a pin twice"),
])
def test_changed_symbol_pin_is_caught(tmp_path, old, new, fault):
    assert old in SYMBOL
    (tmp_path / "rectifier.sym").write_text(SYMBOL.replace(old, new))
    assert fault in pin_faults(symbol_pins(tmp_path / "rectifier.sym"), schematic_pins(CELL / "rectifier.sch"))


def test_pin_box_without_direction_fails(tmp_path):
    (tmp_path / "rectifier.sym").write_text(SYMBOL.replace(" dir=in}", "}"))
    with pytest.raises(AssertionError, match="without a name or dir"):
        symbol_pins(tmp_path / "rectifier.sym")


# TESTBENCH
@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    return schematic.testbench("rectifier", root=ROOT, build=tmp_path_factory.mktemp("build"))


def test_testbench_places_the_cell_through_its_symbol(testbench, rectifier_netlist):
    text = testbench.read_text()
    assert re.findall(r"(?im)^xdut\s+(.*)\s+rectifier\s*$", text) == ["VDD VSS VIN IBIAS IOUT"]
    assert subcircuit_ports(text, "rectifier") == subcircuit_ports(rectifier_netlist.read_text(), "rectifier")


def rest_current(output):
    """The rest output current that the testbench printed (nA), within the sanity bound."""
    found = re.findall(r"(?m)^iout_na\s*=\s*(\S+)\s*$", output)
    assert len(found) == 1, f"the testbench printed {len(found)} values of iout_na:\n{output[-2000:]}"
    try:
        value = float(found[0])
    except ValueError:
        raise AssertionError(f"iout_na = {found[0]} is not a number") from None
    assert REST_NA[0] <= value <= REST_NA[1], f"rest output {value} nA outside {REST_NA[0]} to {REST_NA[1]} nA"
    return value


def test_testbench_runs_with_a_rest_output_in_range(testbench, tmp_path):
    output = spice.run(testbench.read_text(), tmp_path)
    print(f"rest output {rest_current(output)} nA")


@pytest.mark.parametrize("output, message", [
    ("iout_na = 4.99\n", "outside"),
    ("iout_na = 200.1\n", "outside"),
    ("iout_na = -65\n", "outside"),
    ("rest = 65\n", "printed 0 values"),
    ("iout_na = 65\niout_na = 66\n", "printed 2 values"),
    ("iout_na = 6x5\n", "not a number"),
])
def test_rest_current_out_of_bound_or_garbled_fails(output, message):
    with pytest.raises(AssertionError, match=message):
        rest_current(output)


def test_rest_current_at_the_bounds_passes():
    assert rest_current("iout_na = 5\n") == 5
    assert rest_current("iout_na = 2e2\n") == 200


# BROKEN SYMBOLS
def project(tmp_path, symbol):
    """A copy of the rectifier's cell folder whose symbol holds the given text, or none."""
    folder = tmp_path / "cells" / "rectifier"
    folder.mkdir(parents=True)
    for name in ("rectifier.sch", "rectifier_tb.sch", "sizing.toml", "rectifier.params.spice"):
        shutil.copy(CELL / name, folder)
    if symbol is not None:
        (folder / "rectifier.sym").write_text(symbol)
    return tmp_path


@pytest.mark.parametrize("symbol, message", [
    (None, "found no symbol rectifier for xdut"),
    (SYMBOL[:60], "does not place rectifier"),
    ("not a symbol {{\n", "does not place rectifier"),
    ("", "does not place rectifier"),
    ("\n".join(line for line in SYMBOL.splitlines() if "name=IBIAS" not in line), "xschem failed"),
])
def test_testbench_with_a_missing_or_garbled_symbol_fails(tmp_path, symbol, message):
    root = project(tmp_path, symbol)
    with pytest.raises(NetlistError, match=message):
        schematic.testbench("rectifier", root=root)


def test_testbench_of_a_cell_without_one_fails(tmp_path):
    root = project(tmp_path, SYMBOL)
    (root / "cells" / "rectifier" / "rectifier_tb.sch").unlink()
    with pytest.raises(NetlistError, match="xschem failed"):
        schematic.testbench("rectifier", root=root)
