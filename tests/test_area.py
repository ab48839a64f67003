from pathlib import Path

import klayout.db as db
import pytest

from raigm import sizing
from raigm.layout import LayoutError, area, build, netlist
from raigm.layout.parts import footprint
from raigm.schematic import NetlistError
from test_layout import project

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "rectifier"


# CELL RULE
def test_mos_rule_by_hand():
    # M1 and M6 drawn as one device of two 4 um fingers: 2 x 4 um of gate, 3 stripes of 0.29 um
    # and 0.25 um of ends; the finger and 0.64 um above and below
    assert area.mos_cell("nmos", 8.0, 4.0, 2) == (9120, 4640)
    # MPB: 8 um of gate, 2 stripes and 0.36 um of ends; 2 um finger and 0.815 um above and below
    assert area.mos_cell("pmos", 2.0, 8.0, 1) == (8940, 2815)


def test_resistor_and_cap_rule_by_hand():
    # RX: 18 segments of 10 um
    assert area.res_cell(180.0, 18) == (18 * 830 + 1070, 10000 + 5710)
    assert area.cap_cell(31.0, 31.0) == (32860, 31400)


def test_rule_gives_every_generated_cell_of_the_rectifier():
    circuit = netlist.read(BUILT / "rectifier.spice", "rectifier")
    sizes = sizing.read(ROOT / "cells" / "rectifier" / "sizing.toml")
    plan = build.Plan(circuit, sizes, sizes.matched)
    predicted = area.footprints(plan)
    for generated in plan.cells:
        layout = db.Layout()
        layout.read(str(BUILT / "layout" / "cells" / f"{generated.cell}.gds"))
        drawn = footprint(layout, layout.top_cell(), netlist.KINDS[generated.device])
        part = predicted[generated.cell]
        assert (part.width, part.height) == (drawn.width, drawn.height), generated.cell
        assert len(part.stripes) == len(drawn.stripes), generated.cell


# PLACEMENT
def test_model_of_the_rectifier_against_the_drawn_layout():
    predicted = area.predict_cell("rectifier", root=ROOT)
    drawn = area.drawn_area(BUILT / "rectifier.gds")
    # The model gives each channel a track for every net, and the router shares a few levels
    assert 0.98 < predicted.total / drawn < 1.08
    parts = predicted.cells + predicted.rings + predicted.rows + predicted.channels + predicted.column
    assert parts == pytest.approx(predicted.total, rel=1e-9)
    assert predicted.width * predicted.height == pytest.approx(predicted.total, rel=1e-9)


def test_model_grows_with_a_device(tmp_path):
    root = project(tmp_path)
    small = area.predict_cell("demo", root=root)
    sizes = (root / "cells" / "demo" / "sizing.toml").read_text()
    deck = (root / "build" / "demo" / "demo.spice").read_text()
    (root / "cells" / "demo" / "sizing.toml").write_text(sizes.replace("w = 2.0\nl = 1.0", "w = 2.0\nl = 40.0"))
    (root / "build" / "demo" / "demo.spice").write_text(deck.replace("L=1 W=2", "L=40 W=2"))
    large = area.predict_cell("demo", root=root)
    assert large.cells > small.cells and large.total > small.total


@pytest.mark.parametrize("order", [1, -1])
def test_least_area_placement_is_picked_in_both_orders(order, tmp_path):
    root = project(tmp_path)
    circuit = netlist.read(root / "build" / "demo" / "demo.spice", "demo")
    sizes = sizing.read(root / "cells" / "demo" / "sizing.toml")
    plan = build.Plan(circuit, sizes, sizes.matched)
    fixed, singles = plan._items(area.footprints(plan))
    tried = []

    def measure(rows):
        tried.append(len(tried))
        return 100 + order * len(tried)

    least, _ = plan.best_rows(fixed, singles, measure)
    assert len(tried) > 1
    assert least == min(100 + order * (index + 1) for index in range(len(tried)))


# INPUTS
def test_missing_netlist_fails(tmp_path):
    root = project(tmp_path)
    (root / "build" / "demo" / "demo.spice").unlink()
    with pytest.raises(NetlistError):
        area.predict_cell("demo", root=root)


def test_garbled_sizing_fails(tmp_path):
    root = project(tmp_path)
    (root / "cells" / "demo" / "sizing.toml").write_text("[device.MA\nw = 1\n")
    with pytest.raises(sizing.SizingError):
        area.predict_cell("demo", root=root)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(LayoutError, match="does not exist"):
        area.drawn_area(tmp_path / "none.gds")
