import itertools
import math
from pathlib import Path

import klayout.db as db

from .. import sizing
from . import magic, netlist
from .draw import STUB, TRACK, TRACK_PITCH, Canvas, snap
from .magic import Generated, LayoutError
from .parts import Capacitor, MosGroup, Resistor, check_stubs, footprint

# Matched pairs of each cell, drawn in one ring with a dummy at each end.
MATCHED = {
    "rectifier": (("M1", "M6"), ("M2", "M5"), ("M3", "M4")),
}

SEGMENT = 10.0         # longest straight resistor segment (um)
RESISTOR_WIDTH = 0.35
ROW_GAP = 400          # between items of a row
CHANNEL_MARGIN = 200   # row top to first track, last track to next row
TRUNK_PITCH = 500
COLUMN_MARGIN = 500    # trunk column to the first row
WELL_MARGIN = 500      # n-well beyond the PMOS rings


def layout(cell, root=Path("."), build=Path("build"), matched=None):
    """Draw build/CELL/CELL.gds from the cell's netlist and sizing file."""
    root = Path(root)
    circuit = netlist.read(root / build / cell / f"{cell}.spice", cell)
    sizes = sizing.read(root / "cells" / cell / "sizing.toml")
    plan = Plan(circuit, sizes, MATCHED.get(cell, ()) if matched is None else matched)

    folder = root / build / cell / "layout"
    paths = magic.generate(plan.generated(), folder / "cells")
    target = root / build / cell / f"{cell}.gds"
    plan.assemble(paths, target)
    return target


def interdigitate(first, second):
    """Drain stripe owners for two devices that share gate and source, or None.

    Stripes alternate drain and source with drains at the even positions, so
    each inner drain stripe serves two fingers of one device."""
    fingers = first + second
    groups = [[finger for finger in (stripe - 1, stripe) if 0 <= finger < fingers]
              for stripe in range(0, fingers + 1, 2)]
    best = None
    for owners in itertools.product((0, 1), repeat=len(groups)):
        counts = [sum(len(group) for group, owner in zip(groups, owners) if owner == side) for side in (0, 1)]
        if counts != [first, second]:
            continue
        centres = [sum(finger for group, owner in zip(groups, owners) if owner == side for finger in group) / counts[side]
                   for side in (0, 1)]
        score = (abs(centres[0] - centres[1]), owners[0] != 0)
        if best is None or score < best[0]:
            best = (score, owners)
    return None if best is None else list(best[1])


def resistor_segments(length):
    """Segment count for a straight resistor, preferring segments on the 5 nm grid.

    One segment would put both stubs at one x, so there are at least two."""
    total = round(length * 1000)
    least = max(2, math.ceil(length / SEGMENT - 1e-9))
    for count in range(least, least + 8):
        if total % count == 0 and (total // count) % 5 == 0:
            return count
    return least


class Plan:
    def __init__(self, circuit, sizes, matched):
        self.circuit = circuit
        self.sizes = sizes
        self.devices = {instance.name: instance for instance in circuit.instances}
        self._check_sizes()
        self.substrate, self.well = self._rails()
        self.cells = []          # Generated
        self.pairs = []          # (first, second, merged cell or None, dummy cell)
        self.singles = {"nmos": [], "pmos": []}
        self.passives = []       # ("res" | "cap", instance, cell)
        paired = set()
        for first, second in matched:
            for name in (first, second):
                if name not in self.devices:
                    raise LayoutError(f"matched device {name} is not in {circuit.source}")
            self._pair(self.devices[first], self.devices[second])
            paired.update((first, second))
        for instance in circuit.instances:
            if instance.name in paired:
                continue
            if instance.kind in ("nmos", "pmos"):
                self.singles[instance.kind].append(instance)
                self._mos(instance.name, instance, self.size(instance).nf)
            elif instance.kind == "res":
                size = self.size(instance)
                if abs(size.w - RESISTOR_WIDTH) > 1e-6:
                    raise LayoutError(f"{instance.name}: {instance.model} is drawn {RESISTOR_WIDTH} um wide, not {size.w:g}")
                count = resistor_segments(size.l)
                self._add(Generated(self._name(instance.name), instance.model,
                                    {"w": size.w, "l": round(size.l / count, 4), "nx": count, "guard": 1}))
                self.passives.append(("res", instance, self._name(instance.name)))
            else:
                size = self.size(instance)
                self._add(Generated(self._name(instance.name), instance.model, {"w": size.w, "l": size.l}))
                self.passives.append(("cap", instance, self._name(instance.name)))

    # CHECKS
    def size(self, instance):
        return self.sizes.device(instance.name)

    def _check_sizes(self):
        for instance in self.circuit.instances:
            size = self.size(instance)
            drawn = {"w": size.w, "l": size.l}
            if instance.kind in ("nmos", "pmos"):
                drawn["nf"] = size.nf
            for key, value in drawn.items():
                listed = instance.params.get(key)
                if listed is not None and abs(listed - value) > 1e-6 * max(1.0, abs(value)):
                    raise sizing.SizingError(
                        f"{instance.name}: {key}={listed:g} in {self.circuit.source} but {value:g} in {self.sizes.source}; "
                        f"run 'raigm netlist {self.circuit.name}' again")

    def _rails(self):
        bulks = {}
        for instance in self.circuit.instances:
            if "b" in instance.pins:
                side = "pmos" if instance.kind == "pmos" else "nmos"
                bulks.setdefault(side, set()).add(instance.pins["b"])
        for side, nets in bulks.items():
            if len(nets) > 1:
                raise LayoutError(f"{side} bodies are on {', '.join(sorted(nets))}; one {side} body net is drawn")
        substrate = next(iter(bulks.get("nmos", {None})))
        well = next(iter(bulks.get("pmos", {None})))
        if substrate is None:
            raise LayoutError("no device names the substrate net")
        return substrate, well

    # CELLS
    def _name(self, *parts):
        return "_".join((self.circuit.name,) + parts)

    def _add(self, generated):
        self.cells.append(generated)
        return generated.cell

    def _mos(self, cell, instance, fingers, width=None):
        size = self.size(instance)
        width = width or size.w / size.nf
        params = {"w": round(width, 4), "l": size.l, "nf": fingers, "guard": 0, "topc": 1, "botc": 0}
        return self._add(Generated(self._name(cell), instance.model, params))

    def _pair(self, first, second):
        one, two = self.size(first), self.size(second)
        if first.kind not in ("nmos", "pmos") or first.kind != second.kind:
            raise LayoutError(f"matched pair {first.name}/{second.name} is not two MOSFETs of one type")
        finger = one.w / one.nf
        same = (abs(finger - two.w / two.nf) < 1e-6 and abs(one.l - two.l) < 1e-6
                and first.pins["g"] == second.pins["g"] and first.pins["s"] == second.pins["s"])
        owners = interdigitate(one.nf, two.nf) if same else None
        merged = None
        if owners is not None:
            merged = self._mos(f"{first.name}_{second.name}", first, one.nf + two.nf, finger)
        else:
            self._mos(first.name, first, one.nf)
            self._mos(second.name, second, two.nf)
        dummy = self._mos(f"{first.name}_{second.name}_dummy", first, 1, finger)
        self.pairs.append((first, second, merged, owners, dummy))

    def generated(self):
        return self.cells

    # ROW ITEMS
    def _single_member(self, instance, part):
        stripes = [instance.pins["s"] if index % 2 == 0 else instance.pins["d"] for index in range(len(part.stripes))]
        return (part, stripes, [instance.pins["g"]] * len(part.gates))

    def _items(self, parts):
        fixed = {"nmos": [], "pmos": [], "passive": []}
        for first, second, merged, owners, dummy in self.pairs:
            rail = self.substrate if first.kind == "nmos" else self.well
            if merged:
                part = parts[merged]
                stripes = []
                for index in range(len(part.stripes)):
                    if index % 2:
                        stripes.append(first.pins["s"])
                    else:
                        stripes.append((first, second)[owners[index // 2]].pins["d"])
                members = [(part, stripes, [first.pins["g"]] * len(part.gates))]
            else:
                members = [self._single_member(first, parts[self._name(first.name)]),
                           self._single_member(second, parts[self._name(second.name)])]
            members = [(parts[dummy], None, None)] + members + [(parts[dummy], None, None)]
            fixed[first.kind].append(MosGroup(first.kind, rail, members, f"{first.name}/{second.name}"))
        for kind, instance, cell in self.passives:
            if kind == "res":
                fixed["passive"].append(Resistor(parts[cell], instance.pins["p"], instance.pins["m"], self.substrate))
            else:
                fixed["passive"].append(Capacitor(parts[cell], instance.pins["top"], instance.pins["bottom"]))
        singles = {kind: [self._single_member(instance, parts[self._name(instance.name)]) for instance in instances]
                   for kind, instances in self.singles.items()}
        return fixed, singles

    def _rows(self, fixed, singles, limit):
        rows = []
        for kind in ("passive", "nmos", "pmos"):
            mine = []
            for item in fixed[kind]:
                for row in mine:
                    if _row_width(row + [item]) <= limit:
                        row.append(item)
                        break
                else:
                    mine.append([item])
            rail = self.substrate if kind == "nmos" else self.well
            index, current = 0, []
            for member in singles.get(kind, []):
                while True:
                    if index == len(mine):
                        mine.append([])
                    row = mine[index]
                    trial = _chunk(kind, rail, current + [member])
                    if _row_width(row + [trial]) <= limit or not (row or current):
                        current.append(member)
                        break
                    if current:
                        row.append(_chunk(kind, rail, current))
                        current = []
                    index += 1
            if current:
                mine[index].append(_chunk(kind, rail, current))
            rows += [(kind, row) for row in mine]
        return rows

    def _measure(self, rows):
        nets = [set().union(*(item.nets() for item in row)) for _, row in rows]
        trunks = _trunk_nets(nets, self.circuit.ports)
        width = _column(trunks) + COLUMN_MARGIN + max(_row_width(row) for _, row in rows)
        height = sum(max(item.height for item in row) + _channel(len(found)) for (_, row), found in zip(rows, nets))
        return width * height

    # ASSEMBLY
    def assemble(self, paths, target):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(self.circuit.name)
        parts = {}
        for generated in self.cells:
            source = db.Layout()
            source.read(str(paths[generated.cell]))
            cell = layout.create_cell(generated.cell)
            cell.copy_tree(source.top_cell())
            kind = netlist.KINDS[generated.device]
            parts[generated.cell] = footprint(layout, cell, kind)

        fixed, singles = self._items(parts)
        narrowest = max(max((item.width for item in items), default=0) for items in fixed.values())
        for kind in singles:
            for member in singles[kind]:
                narrowest = max(narrowest, _chunk(kind, "", [member]).width)
        widest = sum(_row_width(items) for items in fixed.values()) + sum(
            _chunk(kind, "", members).width for kind, members in singles.items() if members)
        best = None
        for limit in range(narrowest, widest + 1000, 1000):
            rows = self._rows(fixed, singles, limit)
            area = self._measure(rows)
            if best is None or area < best[0]:
                best = (area, rows)
        rows = best[1]

        canvas = Canvas(layout, top)
        self._draw(canvas, rows)
        target.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        layout.write(str(target), options)
        return target

    def _draw(self, canvas, rows):
        nets = [set().union(*(item.nets() for item in row)) for _, row in rows]
        trunks = _trunk_nets(nets, self.circuit.ports)
        trunk_x = {net: 500 + index * TRUNK_PITCH for index, net in enumerate(trunks)}
        left = _column(trunks) + COLUMN_MARGIN
        tracks = {}             # net -> [(y, xmin, xmax)]
        well = None
        y = 0
        for (kind, row), found in zip(rows, nets):
            x = left
            stubs = []
            for item in row:
                stubs += item.draw(canvas, x, y)
                x += item.width + ROW_GAP
            check_stubs(stubs, f"row of {', '.join(item.label for item in row)}")
            height = max(item.height for item in row)
            if kind == "pmos":
                box = db.Box(left, y, x - ROW_GAP, y + height)
                well = box if well is None else well + box

            # CHANNEL
            order = sorted(found, key=lambda net: (net not in (self.substrate, self.well), net))
            base = y + height + CHANNEL_MARGIN + TRACK_PITCH // 2
            level = {net: base + index * TRACK_PITCH for index, net in enumerate(order)}
            for stub in stubs:
                foot = 160 if stub.start == "via1" else 185
                ty = level[stub.net]
                canvas.box("met2", stub.x - STUB // 2, stub.y - foot, stub.x + STUB // 2, ty + 200)
                canvas.via2(stub.x, ty)
            for net in order:
                xs = [stub.x for stub in stubs if stub.net == net]
                if net in trunk_x:
                    xs.append(trunk_x[net])
                    canvas.via2(trunk_x[net], level[net])
                low, high = min(xs) - 200, max(xs) + 200
                if high - low < 1200:
                    high = low + 1200
                canvas.box("met3", low, level[net] - TRACK // 2, high, level[net] + TRACK // 2)
                tracks.setdefault(net, []).append((level[net], low, high))
            y = base + (len(order) - 1) * TRACK_PITCH + TRACK_PITCH // 2 + CHANNEL_MARGIN

        # TRUNKS
        for net, x in trunk_x.items():
            levels = [level for level, _, _ in tracks[net]]
            canvas.box("met2", x - STUB // 2, min(levels) - 200, x + STUB // 2, max(levels) + 200)

        # N-WELL
        if well is not None:
            canvas.box("nwell", well.left - WELL_MARGIN, well.bottom - WELL_MARGIN,
                       well.right + WELL_MARGIN, well.top + WELL_MARGIN)

        # LABELS
        for net in self.circuit.nets():
            if net not in tracks:
                raise LayoutError(f"net {net} reaches no device")
            level, low, high = tracks[net][0]
            if net in self.circuit.ports:
                canvas.pin("met3", net, low, level - TRACK // 2, low + 600, level + TRACK // 2)
            else:
                canvas.text("met3", net, low + 300, level)


def _chunk(kind, rail, members):
    return MosGroup(kind, rail, members, "+".join(part.name for part, _, _ in members))


def _row_width(row):
    return sum(item.width for item in row) + ROW_GAP * (len(row) - 1) if row else 0


def _channel(count):
    return 2 * CHANNEL_MARGIN + count * TRACK_PITCH


def _column(trunks):
    return 500 + len(trunks) * TRUNK_PITCH


def _trunk_nets(nets, ports):
    counts = {}
    for found in nets:
        for net in found:
            counts[net] = counts.get(net, 0) + 1
    order = list(ports) + sorted(net for net in counts if net not in ports)
    return [net for net in order if counts.get(net, 0) > 1]
