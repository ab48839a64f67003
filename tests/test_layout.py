import textwrap

import klayout.db as db
import pytest

from raigm import sizing
from raigm.layout import build, netlist
from raigm.layout import LayoutError
from raigm.schematic import NetlistError

DECK = textwrap.dedent("""\
    ** sch_path: demo.sch
    .subckt demo VDD VSS IN OUT
    *.PININFO VDD:B VSS:B IN:I OUT:O
    XMA IN IN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=2 m=1
    XMB OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=2 m=1
    XMP OUT OUT VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2
    + nf=1 m=1
    XR1 OUT MID VSS sky130_fd_pr__res_xhigh_po_0p35 L=12 mult=1 m=1
    XC1 MID VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
    .ends
    """)

SIZES = textwrap.dedent("""\
    [bias]
    ibias_na = 10.0
    [device.MA]
    w = 4.0
    l = 2.0
    nf = 2
    [device.MB]
    w = 4.0
    l = 2.0
    nf = 2
    [device.MP]
    w = 2.0
    l = 1.0
    [device.R1]
    w = 0.35
    l = 12.0
    [device.C1]
    w = 5.0
    l = 5.0
    """)


def project(tmp_path, deck=DECK, sizes=SIZES):
    (tmp_path / "cells" / "demo").mkdir(parents=True)
    (tmp_path / "cells" / "demo" / "sizing.toml").write_text(sizes)
    (tmp_path / "build" / "demo").mkdir(parents=True)
    (tmp_path / "build" / "demo" / "demo.spice").write_text(deck)
    return tmp_path


# NETLIST
def test_parse_reads_ports_pins_and_continuations():
    circuit = netlist.parse(DECK, "demo")
    assert circuit.ports == ["VDD", "VSS", "IN", "OUT"]
    devices = {instance.name: instance for instance in circuit.instances}
    assert devices["MB"].pins == {"d": "OUT", "g": "IN", "s": "VSS", "b": "VSS"}
    assert devices["MP"].params["nf"] == 1
    assert devices["C1"].pins == {"top": "MID", "bottom": "VSS"}
    assert devices["R1"].kind == "res"


def test_missing_netlist_names_the_netlist_command(tmp_path):
    with pytest.raises(NetlistError, match="raigm netlist demo"):
        netlist.read(tmp_path / "demo.spice", "demo")


@pytest.mark.parametrize("line, message", [
    ("XMA IN IN VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=2", "has 3 pins"),
    ("XMA IN IN VSS VSS L=2 W=4 nf=2", "no sky130_fd_pr__"),
    ("XMA IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4", "no generator"),
    ("XMA IN IN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2u W=four", "not a number"),
    ("R1 IN OUT 1k", "not a kit device"),
    ("XMA IN IN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=2 m=2", "m=2; only 1 is drawn"),
])
def test_garbled_instance_fails_clearly(line, message):
    deck = DECK.replace("XMA IN IN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=2 m=1", line)
    with pytest.raises(NetlistError, match=message):
        netlist.parse(deck, "demo")


def test_missing_subcircuit_fails():
    with pytest.raises(NetlistError, match="no subcircuit other"):
        netlist.parse(DECK, "other")


# PLAN
def test_device_missing_from_sizing_file_fails(tmp_path):
    sizes = SIZES.replace("[device.MP]\nw = 2.0\nl = 1.0\n", "")
    root = project(tmp_path, sizes=sizes)
    with pytest.raises(sizing.SizingError, match="no device MP"):
        build.layout("demo", root=root, matched=())


def test_stale_netlist_fails(tmp_path):
    root = project(tmp_path, sizes=SIZES.replace("w = 2.0\nl = 1.0", "w = 3.0\nl = 1.0"))
    with pytest.raises(sizing.SizingError, match="run 'raigm netlist demo' again"):
        build.layout("demo", root=root, matched=())


def test_unknown_matched_device_fails(tmp_path):
    with pytest.raises(LayoutError, match="MZ"):
        build.layout("demo", root=project(tmp_path), matched=(("MA", "MZ"),))


def test_interdigitation_is_common_centroid():
    assert build.interdigitate(1, 1) == [0, 1]
    assert build.interdigitate(2, 2) == [0, 1, 0]
    owners = build.interdigitate(1, 3)
    assert owners is not None and sorted(owners) == [0, 1, 1]


def test_resistor_segments_stay_on_grid():
    assert build.resistor_segments(180.0) == 18
    assert build.resistor_segments(3.4) == 2
    assert all(round(length * 1000) % build.resistor_segments(length) == 0 for length in (12.0, 100.0, 25.5))


# DRAWING
def test_layout_draws_labelled_cell(tmp_path):
    root = project(tmp_path)
    path = build.layout("demo", root=root, matched=(("MA", "MB"),))
    assert path == root / "build" / "demo" / "demo.gds"

    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    assert top.name == "demo"
    texts = {}
    for (layer, purpose) in ((70, 16), (70, 5)):
        index = layout.find_layer(layer, purpose)
        texts[purpose] = {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
    assert texts[16] == {"VDD", "VSS", "IN", "OUT"}
    assert "MID" in texts[5]

    # R1 (12 um) is drawn as two segments, and their joint is named in the top cell, on met1
    index = layout.find_layer(68, 5)
    joints = [shape.text_string for shape in top.shapes(index).each() if shape.is_text()]
    assert joints == ["R1_1"]
    assert all(not cell.shapes(index).size() for cell in layout.each_cell() if cell.cell_index() != top.cell_index())
    metal = db.Region(top.begin_shapes_rec(layout.find_layer(68, 20)))
    joint = next(shape.text for shape in top.shapes(index).each())
    assert not (metal & db.Region(db.Box(joint.x - 1, joint.y - 1, joint.x + 1, joint.y + 1))).is_empty()
    cells = {cell.name for cell in layout.each_cell()}
    assert {"demo_MA_MB", "demo_MA_MB_dummy", "demo_MP", "demo_R1", "demo_C1"} <= cells
    assert "demo_scratch" not in cells


def test_layout_is_repeatable(tmp_path):
    root = project(tmp_path)
    first = build.layout("demo", root=root, matched=(("MA", "MB"),)).read_bytes()
    second = build.layout("demo", root=root, matched=(("MA", "MB"),)).read_bytes()
    assert first == second


# MATCHED PAIRS OF THE SIZING FILE
def test_layout_takes_the_pairs_of_the_sizing_file(tmp_path):
    root = project(tmp_path, sizes=SIZES + '[matched]\npairs = [["MA", "MB"]]\n')
    assert sizing.read(root / "cells" / "demo" / "sizing.toml").matched == [("MA", "MB")]
    layout = db.Layout()
    layout.read(str(build.layout("demo", root=root)))
    assert "demo_MA_MB_dummy" in {cell.name for cell in layout.each_cell()}


@pytest.mark.parametrize("table, message", [
    ('pairs = [["MA", "MZ"]]', "no device MZ"),
    ('pairs = [["MA"]]', "is not two device names"),
    ('pairs = [["MA", "MB"], ["MB", "MP"]]', "MB is in more than one matched pair"),
    ("pairs = 3", "needs pairs"),
])
def test_garbled_pairs_fail(table, message, tmp_path):
    path = project(tmp_path, sizes=SIZES + f"[matched]\n{table}\n") / "cells" / "demo" / "sizing.toml"
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read(path)
