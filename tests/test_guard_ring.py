import importlib.util
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "guard_ring"
RULE = ROOT / "rules" / "guard_ring.py"

spec = importlib.util.spec_from_file_location("guard_ring", RULE)
guard_ring = importlib.util.module_from_spec(spec)
spec.loader.exec_module(guard_ring)


def shapes(entry):
    """A box [left, bottom, right, top], or a closed frame of the given width on its center line."""
    if isinstance(entry, list):
        return [db.Box(*entry)]
    left, bottom, right, top = entry["frame"]
    half = entry["width"] // 2
    return [db.Box(left - half, bottom - half, right + half, bottom + half),
            db.Box(left - half, top - half, right + half, top + half),
            db.Box(left - half, bottom - half, left + half, top + half),
            db.Box(right - half, bottom - half, right + half, top + half)]


def draw(case, folder):
    """The case's GDS and a sizing record naming its pairs."""
    data = tomllib.loads((CASES / f"{case}.toml").read_text())
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {name: layout.create_cell(name) for name in data["cells"]}
    for name, content in data["cells"].items():
        cell = cells[name]
        for key, entries in content.items():
            if key == "instances":
                for child, x, y in entries:
                    cell.insert(db.CellInstArray(cells[child].cell_index(), db.Trans(x, y)))
            elif key == "labels":
                for layer, text, x, y in entries:
                    number = guard_ring.LAYERS[layer][0]
                    cell.shapes(layout.layer(number, 5)).insert(db.Text(text, db.Trans(x, y)))
            else:
                index = layout.layer(*guard_ring.LAYERS[key])
                for entry in entries:
                    for box in shapes(entry):
                        cell.shapes(index).insert(box)
    gds = folder / f"{case}.gds"
    layout.write(str(gds))
    record = folder / "sizing.toml"
    pairs = ", ".join(f'["{first}", "{second}"]' for first, second in data["pairs"])
    record.write_text(f"[matched]\npairs = [{pairs}]\n")
    return gds, record


def faults(case, tmp_path):
    gds, record = draw(case, tmp_path)
    return guard_ring.check(gds, record)[1]


# RINGS
@pytest.mark.parametrize("case", ["closed", "pmos_closed", "nested", "nested_swapped"])
def test_good_ring_passes(case, tmp_path):
    assert faults(case, tmp_path) == []


@pytest.mark.parametrize("case, message", [
    ("gap", "MA/MB: no closed tap ring encloses the pair"),
    ("wrong_implant", "MA/MB: the ring is not P+ (psdm) all round"),
    ("one_device", "MA/MB: the closed tap ring around the pair leaves out MB"),
    ("untied", "MA/MB: the ring is on no labelled net, not on VSS"),
    ("shorted", "MA/MB: the ring is on OUT, VSS, not on VSS"),
    ("no_contact", "MA/MB: the ring has no licon contact"),
    ("pmos_outside_well", "MA/MB: the ring is not inside the n-well"),
])
def test_bad_ring_fails(case, message, tmp_path):
    assert message in faults(case, tmp_path)


def test_untied_ring_is_only_untied(tmp_path):
    assert faults("untied", tmp_path) == ["MA/MB: the ring is on no labelled net, not on VSS"]


def test_innermost_ring_is_reported(tmp_path):
    found = faults("nested_both_wrong", tmp_path)
    assert "MA/MB: met1 does not cover the ring" in found
    assert "MA/MB: the ring is not P+ (psdm) all round" in found


# INPUTS
def run(*args):
    return subprocess.run([sys.executable, str(RULE), *map(str, args)], capture_output=True, text=True)


def test_command_passes_and_fails_by_exit_status(tmp_path):
    good = run(*draw("closed", tmp_path))
    assert good.returncode == 0 and "pass MA/MB" in good.stdout
    bad = run(*draw("gap", tmp_path))
    assert bad.returncode == 1 and "FAIL MA/MB: no closed tap ring" in bad.stdout


def test_missing_layout_fails(tmp_path):
    _, record = draw("closed", tmp_path)
    result = run(tmp_path / "none.gds", record)
    assert result.returncode == 2 and "does not exist" in result.stderr


def test_garbled_layout_fails(tmp_path):
    _, record = draw("closed", tmp_path)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    assert run(garbled, record).returncode == 2


@pytest.mark.parametrize("text, message", [
    ("[matched]\npairs = [[\"MA\", \"MZ\"]]\n", "device MZ is not drawn"),
    ("[matched]\npairs = [[\"MA\"]]\n", "is not two device names"),
    ("[bias]\nibias_na = 40.0\n", "no \\[matched\\] pairs"),
    ("[matched\npairs = 1\n", "sizing.toml"),
])
def test_bad_record_fails(text, message, tmp_path):
    gds, record = draw("closed", tmp_path)
    record.write_text(text)
    with pytest.raises(guard_ring.RuleError, match=message):
        guard_ring.check(gds, record)
    assert run(gds, record).returncode == 2


def test_missing_record_fails(tmp_path):
    gds, _ = draw("closed", tmp_path)
    assert run(gds, tmp_path / "none.toml").returncode == 2


def test_unknown_top_fails(tmp_path):
    gds, record = draw("closed", tmp_path)
    with pytest.raises(guard_ring.RuleError, match="no cell other"):
        guard_ring.check(gds, record, top="other")


# THE CELL
def test_rectifier_rings_pass():
    gds = ROOT / "build" / "rectifier" / "rectifier.gds"
    lines, found = guard_ring.check(gds, ROOT / "cells" / "rectifier" / "sizing.toml")
    assert found == []
    assert lines == ["pass M1/M6", "pass M2/M5", "pass M3/M4"]
