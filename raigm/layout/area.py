from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import sizing
from . import LayoutError, netlist
from .build import BACK_GAP, COLUMN_MARGIN, Plan, _bands, _channel, _column, _row_width
from .parts import Footprint

# CELL RULE (nm)
# Fitted to the generated cells of the rectifier, all of which it gives to the nanometre; the
# MIM cap was fitted at its one size there (31 by 31 um).
MOS_RULE = {              # stripe width, both ends, height beyond W/nf
    "nmos": (290, 250, 640),
    "pmos": (290, 360, 815),
}
RES_RULE = (830, 1070, 5710)   # width a segment, both ends, height beyond the segment length
CAP_RULE = (1860, 400)         # plate beyond W and beyond L


def mos_cell(kind, width, length, fingers):
    """Footprint of a generated MOSFET: width and height in nm from W, L in um."""
    stripe, ends, over = MOS_RULE[kind]
    finger = round(width / fingers * 1000)
    channel = round(length * 1000)
    return fingers * channel + (fingers + 1) * stripe + ends, finger + over


def res_cell(length, segments):
    each, ends, over = RES_RULE
    return segments * each + ends, round(length / segments * 1000) + over


def cap_cell(width, length):
    over_w, over_l = CAP_RULE
    return round(width * 1000) + over_w, round(length * 1000) + over_l


def _mos_part(name, kind, width, length, fingers):
    """A footprint with stripe and gate boxes where the generator puts them, so that the
    placement sees the same strapping and stripe count as on a drawn cell."""
    cell_width, height = mos_cell(kind, width, length, fingers)
    stripe, ends, _ = MOS_RULE[kind]
    channel = round(length * 1000)
    left = ends // 2
    stripes = [db.Box(left + index * (channel + stripe), 0, left + index * (channel + stripe) + stripe, height // 2)
               for index in range(fingers + 1)]
    gates = [db.Box(box.right, height - 290, box.right + channel, height) for box in stripes[:-1]]
    return Footprint(name, None, db.Box(0, 0, cell_width, height), stripes=stripes, gates=gates)


def footprints(plan):
    """Footprints of every cell the plan would generate, from the cell rule."""
    parts = {}
    for generated in plan.cells:
        kind = netlist.KINDS[generated.device]
        params = generated.params
        if kind in ("nmos", "pmos"):
            parts[generated.cell] = _mos_part(generated.cell, kind, params["w"] * params["nf"], params["l"], params["nf"])
        elif kind == "res":
            width, height = res_cell(params["l"] * params["nx"], params["nx"])
            parts[generated.cell] = Footprint(generated.cell, None, db.Box(0, 0, width, height))
        else:
            width, height = cap_cell(params["w"], params["l"])
            box = db.Box(0, 0, width, height)
            parts[generated.cell] = Footprint(generated.cell, None, box, plate=box)
    return parts


@dataclass
class Area:
    """Predicted drawn area and where it goes, in um2."""
    total: float
    cells: float         # generated device cells, dummies included
    rings: float         # tap rings, gaps and straps around the cells of each item
    rows: float          # row ends short of the widest row, and the gaps between items
    channels: float      # routing channels and the gaps between bands
    column: float        # trunk column at the left edge
    width: float         # um
    height: float        # um


def _band_nets(rows):
    bands = _bands(len(rows))
    nets = []
    for band in bands:
        found = set()
        for number in band:
            if number is not None:
                for item in rows[number][1]:
                    found |= item.nets()
        nets.append(found)
    return bands, nets


def _shape(rows):
    """Width, height, channel height and column width of a placement, in nm.

    A channel is given one track for each net of its two rows; the router shares levels between
    nets whose tracks do not overlap, which this model leaves out."""
    bands, nets = _band_nets(rows)
    heights = [max(item.height for item in row) for _, row in rows]
    height, channels = 0, 0
    for (lower, upper), found in zip(bands, nets):
        channel = _channel(len(found)) + BACK_GAP
        channels += channel
        height += heights[lower] + channel + (heights[upper] if upper is not None else 0)
    counts = {}
    for found in nets:
        for net in found:
            counts[net] = counts.get(net, 0) + 1
    column = _column([net for net, count in counts.items() if count > 1]) + COLUMN_MARGIN
    return column + max(_row_width(row) for _, row in rows), height, channels, column


def predict(circuit, sizes, matched=None):
    """Drawn area with each device cell from the cell rule and the rows, rings, channels and trunk
    column from the layout's own placement, with no cell generated."""
    plan = Plan(circuit, sizes, sizes.matched if matched is None else matched)
    parts = footprints(plan)
    fixed, singles = plan._items(parts)

    def measure(rows):
        width, height, _, _ = _shape(rows)
        return width * height

    _, rows = plan.best_rows(fixed, singles, measure)
    width, height, channels, column = _shape(rows)
    cells = sum(part.width * part.height * _uses(plan, name) for name, part in parts.items())
    items = sum(item.width * item.height for _, row in rows for item in row)
    widest = width - column
    rows_area = sum(widest * max(item.height for item in row) for _, row in rows)
    um2 = 1e-6
    return Area(total=width * height * um2, cells=cells * um2, rings=(items - cells) * um2,
                rows=(rows_area - items) * um2, channels=channels * widest * um2,
                column=column * height * um2, width=width / 1000, height=height / 1000)


def _uses(plan, name):
    """Times a generated cell is placed: a pair's dummy twice, every other cell once."""
    return 2 if any(dummy == name for *_, dummy in plan.pairs) else 1


def predict_cell(cell, root=Path("."), build=Path("build")):
    root = Path(root)
    circuit = netlist.read(root / build / cell / f"{cell}.spice", cell)
    sizes = sizing.read(root / "cells" / cell / "sizing.toml")
    return predict(circuit, sizes)


def drawn_area(path):
    """Bounding-box area of a GDS's top cell in um2."""
    if not Path(path).is_file():
        raise LayoutError(f"layout {path} does not exist")
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells")
    box = tops[0].dbbox()
    return box.width() * box.height()


def report(cell, root=Path("."), build=Path("build")):
    area = predict_cell(cell, root, build)
    drawn = drawn_area(Path(root) / build / cell / f"{cell}.gds")
    lines = [f"drawn {drawn:.1f} um2, model {area.total:.1f} um2 ({(area.total / drawn - 1) * 100:+.1f}%), "
             f"model {area.width:.2f} x {area.height:.2f} um",
             f"cells {area.cells:.0f}, rings {area.rings:.0f}, rows {area.rows:.0f}, "
             f"channels {area.channels:.0f}, column {area.column:.0f} um2"]
    return "\n".join(lines)
