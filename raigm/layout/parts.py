from dataclasses import dataclass, field

import klayout.db as db

from .draw import LAYERS, STUB_PITCH, snap
from . import LayoutError

GAP = 400              # between device cells inside a ring
RING_EDGE = 595        # ring center line to cell bbox is RING_EDGE - 210
RING_LINE = 210        # outer implant edge to ring center line
STRAP = 600            # room beside a device whose gates are strapped
TAB = 2400             # MIM top plate tab above the bottom plate
MIM_CLEAR = 1000       # keep-out below and beside the bottom plate, added to the row and channel margins


@dataclass
class Stub:
    net: str
    x: int
    y: int
    start: str = "via1"    # the via under the stub's foot: via1 from met1, or via2 from met3
    down: bool = False     # runs down to a channel below its row

    def __post_init__(self):
        self.x, self.y = snap(self.x), snap(self.y)


def merged_boxes(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))


@dataclass
class Footprint:
    """One generated cell and the metal where its terminals are reached."""
    name: str
    cell: object
    box: object
    stripes: list = field(default_factory=list)    # MOS source and drain met1, left to right
    gates: list = field(default_factory=list)      # MOS gate contact met1, left to right
    pads: list = field(default_factory=list)       # resistor (bottom, top) end met1 of each segment
    ring: object = None                            # resistor guard ring li1, outer box
    plate: object = None                           # MIM bottom plate met3
    top: object = None                             # MIM top plate met4
    strip: object = None                           # MIM met4 strip over the bottom plate

    @property
    def width(self):
        return self.box.width()

    @property
    def height(self):
        return self.box.height()


def footprint(layout, cell, kind):
    part = Footprint(cell.name, cell, cell.bbox())
    metal = merged_boxes(layout, cell, "met1")
    if kind in ("nmos", "pmos"):
        diff = db.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS["diff"]))).merged()
        for box in metal:
            if not (db.Region(box) & diff).is_empty():
                part.stripes.append(box)
            else:
                part.gates.append(box)
        top = max(box.top for box in part.stripes)
        if any(gate.bottom < top for gate in part.gates):
            raise LayoutError(f"{cell.name}: gate contacts are expected above the diffusion")
        if len(part.stripes) != len(part.gates) + 1:
            raise LayoutError(f"{cell.name}: {len(part.stripes)} source/drain stripes for {len(part.gates)} gates")
    elif kind == "res":
        columns = {}
        for box in metal:
            columns.setdefault(box.center().x, []).append(box)
        for x in sorted(columns):
            ends = sorted(columns[x], key=lambda box: box.bottom)
            if len(ends) != 2:
                raise LayoutError(f"{cell.name}: resistor segment at x={x} has {len(ends)} end contacts")
            part.pads.append(tuple(ends))
        li = merged_boxes(layout, cell, "li")
        part.ring = max(li, key=lambda box: box.area())
    elif kind == "cap":
        part.plate = max(merged_boxes(layout, cell, "met3"), key=lambda box: box.area())
        plates = sorted(merged_boxes(layout, cell, "met4"), key=lambda box: box.area())
        if len(plates) != 2:
            raise LayoutError(f"{cell.name}: expected a top plate and a bottom-plate strip on met4")
        part.strip, part.top = plates
    return part


# ROW ITEMS
class MosGroup:
    """Devices in a line inside one closed tap ring."""

    def __init__(self, kind, rail, members, label):
        self.kind = kind
        self.rail = rail
        self.members = members      # (footprint, stripe nets or None for a dummy, gate nets)
        self.label = label

    @property
    def width(self):
        return 2 * RING_EDGE + sum(_width(member) for member in self.members) + GAP * (len(self.members) - 1)

    @property
    def height(self):
        return 2 * RING_EDGE + max(part.height for part, _, _ in self.members)

    def nets(self):
        found = {self.rail}
        for _, stripes, gates in self.members:
            if stripes:
                found.update(stripes)
                found.update(gates)
        return found

    def draw(self, canvas, x, y):
        stubs = []
        left, bottom = x + RING_LINE, y + RING_LINE
        right, top = x + self.width - RING_LINE, y + self.height - RING_LINE
        canvas.ring(left, bottom, right, top, "psdm" if self.kind == "nmos" else "nsdm")
        canvas.via1(left, top)
        stubs.append(Stub(self.rail, left, top))

        cursor = x + RING_EDGE
        for part, stripes, gates in self.members:
            dx, dy = cursor - part.box.left, y + RING_EDGE - part.box.bottom
            canvas.cell.insert(db.CellInstArray(part.cell.cell_index(), db.Trans(dx, dy)))
            cursor += _width((part, stripes, gates)) + GAP
            if stripes is None:
                self._tie(canvas, part, dx, dy, top)
                continue
            for stripe, net in zip(part.stripes, stripes):
                sx = stripe.center().x + dx
                sy = stripe.top + dy - 175 if stripe.height() >= 350 else stripe.center().y + dy
                canvas.via1(sx, sy)
                stubs.append(Stub(net, sx, sy))

            if _strapped(part):
                pads = [gate.moved(dx, dy) for gate in part.gates]
                gx = snap(max(stripe.center().x for stripe in part.stripes) + dx + STUB_PITCH + 60)
                canvas.box("met1", pads[0].left, pads[0].bottom, gx + 175, pads[0].top)
                canvas.box("met1", gx - 175, pads[0].bottom, gx + 175, pads[0].bottom + 290)
                canvas.square("via1", gx, pads[0].bottom + 130, 150)
                stubs.append(Stub(gates[0], gx, pads[0].bottom + 130))
                continue

            # The patch grows upwards only, to keep 0.14 um from the stripes below.
            for gate, net in zip(part.gates, gates):
                gx, gy = gate.center().x + dx, gate.bottom + dy + 130
                canvas.box("met1", gx - 175, gate.bottom + dy, gx + 175, gate.bottom + dy + 290)
                canvas.square("via1", gx, gy, 150)
                stubs.append(Stub(net, gx, gy))
        return stubs

    def _tie(self, canvas, part, dx, dy, ring_top):
        """Short a dummy's gate, source and drain together and to the ring above it."""
        left = min(box.left for box in part.stripes) + dx
        right = max(box.right for box in part.stripes) + dx
        low = max(box.top for box in part.stripes) + dy - 200
        high = max(box.top for box in part.gates) + dy
        canvas.box("met1", left, low, right, high)
        middle = snap((left + right) / 2)
        canvas.box("met1", middle - 150, low, middle + 150, ring_top)


def _strapped(part):
    """Gates too close to the stripes for a stub each are joined on met1 and reached beside the device."""
    return any(abs(gate.center().x - stripe.center().x) < STUB_PITCH for gate in part.gates for stripe in part.stripes)


def _width(member):
    part, stripes, _ = member
    return part.width + (STRAP if stripes is not None and _strapped(part) else 0)


def joint_net(resistor, joint):
    """Net between segment joint and joint + 1 of a resistor drawn in segments."""
    return f"{resistor}_{joint}"


class Resistor:
    """Straight segments of one generated resistor, joined in series on met1 at alternate ends."""

    def __init__(self, part, first, second, substrate, name=None):
        self.part = part
        self.first, self.second, self.substrate = first, second, substrate
        self.label = part.name
        self.name = name or part.name

    width = property(lambda self: self.part.width)
    height = property(lambda self: self.part.height)

    def nets(self):
        return {self.first, self.second, self.substrate}

    def draw(self, canvas, x, y):
        part = self.part
        dx, dy = x - part.box.left, y - part.box.bottom
        canvas.cell.insert(db.CellInstArray(part.cell.cell_index(), db.Trans(dx, dy)))
        pads = [(bottom.moved(dx, dy), top.moved(dx, dy)) for bottom, top in part.pads]
        for index in range(len(pads) - 1):
            end = 1 if index % 2 == 0 else 0
            one, two = pads[index][end], pads[index + 1][end]
            if end:
                low, high = one.top - 300, one.top
            else:
                low, high = one.bottom, one.bottom + 300
            canvas.box("met1", one.left, low, two.right, high)

            # Named joints let a bench probe a segment of the extracted resistor
            canvas.text("met1", joint_net(self.name, index + 1), (one.left + two.right) // 2, (low + high) // 2)
        start = pads[0][0]
        finish = pads[-1][1 if len(pads) % 2 else 0]
        stubs = [Stub(self.first, start.center().x, start.center().y),
                 Stub(self.second, finish.center().x, finish.center().y)]
        for stub in stubs:
            canvas.via1(stub.x, stub.y)

        # GUARD RING TIE
        ring = part.ring.moved(dx, dy)
        cx, cy = ring.left + 85, ring.top - 85
        canvas.square("mcon", cx, cy, 170)
        canvas.via1(cx, cy)
        stubs.append(Stub(self.substrate, cx, cy))
        return stubs


class Capacitor:
    """MIM cap with a met3 tab on the bottom plate and a met4-to-met3 tab on the top plate."""

    def __init__(self, part, top, bottom):
        self.part = part
        self.top_net, self.bottom_net = top, bottom
        self.label = part.name

    # Other met3 keeps 1.2 um from the bottom plate (capm.2b) and 1.34 um from capm (capm.11).
    width = property(lambda self: self.part.plate.width() + 2 * MIM_CLEAR + 1100)
    height = property(lambda self: self.part.plate.height() + MIM_CLEAR + TAB)

    def nets(self):
        return {self.top_net, self.bottom_net}

    def draw(self, canvas, x, y):
        part = self.part
        dx, dy = x + MIM_CLEAR - part.plate.left, y + MIM_CLEAR - part.plate.bottom
        canvas.cell.insert(db.CellInstArray(part.cell.cell_index(), db.Trans(dx, dy)))
        plate, top = part.plate.moved(dx, dy), part.top.moved(dx, dy)

        # BOTTOM PLATE
        bx = plate.right + 600
        canvas.box("met3", plate.right - 200, plate.top - 1000, plate.right + 1100, plate.top)
        canvas.via2(bx, plate.top - 500)

        # TOP PLATE
        tx = snap(top.left + 600)
        canvas.box("met4", tx - 400, top.top - 400, tx + 400, plate.top + TAB)
        canvas.box("met3", tx - 400, plate.top + 1400, tx + 400, plate.top + TAB)
        canvas.via3(tx, plate.top + 2050)
        canvas.via2(tx, plate.top + 1700)
        return [Stub(self.bottom_net, bx, plate.top - 500, "via2"), Stub(self.top_net, tx, plate.top + 1700, "via2")]


def check_stubs(stubs, where):
    xs = sorted(stub.x for stub in stubs)
    for one, two in zip(xs, xs[1:]):
        if two - one < STUB_PITCH:
            raise LayoutError(f"{where}: stubs at x={one / 1000:.3f} and {two / 1000:.3f} um are closer than the met2 pitch")
