import itertools
import math
from pathlib import Path

import klayout.db as db

from .. import sizing
from . import magic, netlist
from .draw import STUB, STUB_PITCH, TEXTS, TRACK, TRACK_PITCH, Canvas
from . import LayoutError
from .magic import Generated
from .parts import Capacitor, MosGroup, Resistor, Stub, check_stubs, footprint

SEGMENT = 10.0         # longest straight resistor segment (um)
RESISTOR_WIDTH = 0.35
ROW_GAP = 400          # between items of a row
CHANNEL_MARGIN = 200   # row top to first track, last track to next row
TRUNK_PITCH = 500
COLUMN_MARGIN = 500    # trunk column to the first row
WELL_MARGIN = 500      # n-well beyond the PMOS rings
TRACK_LENGTH = 1200    # shortest track, room for a pin or label
TRACK_SPACE = 300      # met3 spacing of two tracks on one level
BACK_GAP = 1000        # between rows that stand back to back, enough for an n-well edge


def layout(cell, root=Path("."), build=Path("build"), matched=None):
    """Draw build/CELL/CELL.gds from the cell's netlist and sizing file.

    Matched pairs, each drawn in one ring with a dummy at each end, are the sizing file's unless given."""
    root = Path(root)
    circuit = netlist.read(root / build / cell / f"{cell}.spice", cell)
    sizes = sizing.read(root / "cells" / cell / "sizing.toml")
    plan = Plan(circuit, sizes, sizes.matched if matched is None else matched)

    folder = root / build / cell / "layout"
    paths = magic.generate(plan.cells, folder / "cells")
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
        centers = [sum(finger for group, owner in zip(groups, owners) if owner == side for finger in group) / counts[side]
                   for side in (0, 1)]
        score = (abs(centers[0] - centers[1]), owners[0] != 0)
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
        self.pairs = []          # (first, second, merged cell or None, drain owners, dummy cell)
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
                fixed["passive"].append(Resistor(parts[cell], instance.pins["p"], instance.pins["m"], self.substrate, instance.name))
            else:
                fixed["passive"].append(Capacitor(parts[cell], instance.pins["top"], instance.pins["bottom"]))
        singles = {kind: [self._single_member(instance, parts[self._name(instance.name)]) for instance in instances]
                   for kind, instances in self.singles.items()}
        return fixed, singles

    def best_rows(self, fixed, singles, measure):
        """(area, rows) of least area over row-width limits in 1 um steps."""
        narrowest = max(max((item.width for item in items), default=0) for items in fixed.values())
        for kind in singles:
            for member in singles[kind]:
                narrowest = max(narrowest, _chunk(kind, "", [member]).width)
        widest = sum(_row_width(items) for items in fixed.values()) + sum(
            _chunk(kind, "", members).width for kind, members in singles.items() if members)
        best = None
        for limit in range(narrowest, widest + 1000, 1000):
            rows = self._rows(fixed, singles, limit)
            area = measure(rows)
            if best is None or area < best[0]:
                best = (area, rows)
        return best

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

    def _stubs(self, item):
        """Stubs of an item drawn at the origin, from a scratch cell."""
        key = (type(item).__name__, item.label)
        if key not in self._cache:
            self._scratch.clear()
            self._cache[key] = item.draw(Canvas(self._scratch.layout(), self._scratch), 0, 0)
        return self._cache[key]

    def _channels(self, rows):
        """Track levels of the channel in each band, from the stubs' x alone."""
        placed = []
        for _, row in rows:
            entries, x = [], 0
            for item in row:
                entries.append((x, self._stubs(item)))
                x += item.width + ROW_GAP
            placed.append(entries)
        bands = _bands(len(rows))
        sides = [[[Stub(stub.net, x + stub.x, 0) for x, stubs in placed[number] for stub in stubs] if number is not None else []
                  for number in band] for band in bands]
        seen = {}
        for below, above in sides:
            for net in {stub.net for stub in below + above}:
                seen[net] = seen.get(net, 0) + 1
        shared = {net for net, count in seen.items() if count > 1}
        return bands, [_levels(below, above, shared) for below, above in sides]

    def _measure(self, rows):
        bands, levels = self._channels(rows)
        heights = [max(item.height for item in row) for _, row in rows]
        height = 0
        for (lower, upper), level in zip(bands, levels):
            height += heights[lower] + _channel(max(level.values()) + 1) + BACK_GAP
            height += heights[upper] if upper is not None else 0
        counts = {}
        for level in levels:
            for net, _ in level:
                counts[net] = counts.get(net, 0) + 1
        trunks = [net for net, count in counts.items() if count > 1]
        width = _column(trunks) + COLUMN_MARGIN + max(_row_width(row) for _, row in rows)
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
        self._scratch, self._cache = layout.create_cell(f"{self.circuit.name}_scratch"), {}
        rows = self.best_rows(fixed, singles, self._measure)[1]
        layout.delete_cell(self._scratch.cell_index())

        canvas = Canvas(layout, top)
        self._draw(canvas, rows)
        _lift_texts(layout, top)
        target.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        layout.write(str(target), options)
        return target

    def _draw(self, canvas, rows):
        layout = canvas.layout
        drawn = []
        for number, (kind, row) in enumerate(rows):
            entries, x = [], 0
            for index, item in enumerate(row):
                cell = layout.create_cell(f"{self.circuit.name}_row{number}_{index}")
                entries.append((cell, item, x, item.draw(Canvas(layout, cell), 0, 0)))
                x += item.width + ROW_GAP
            check_stubs([Stub(stub.net, x + stub.x, stub.y) for _, _, x, stubs in entries for stub in stubs],
                        f"row of {', '.join(item.label for item in row)}")
            drawn.append((kind, entries, max(item.height for item in row), x - ROW_GAP))

        # BANDS
        # Rows start at x = 0 here and move right of the trunk column when drawn.
        bands, channels = self._channels(rows)
        instances, feet, tracks, wells = [], [], [], []
        y = 0
        for (lower, upper), levels in zip(bands, channels):
            kind, entries, height, width = drawn[lower]
            below, above = _place(entries, y, False, instances), []
            if kind == "pmos":
                wells.append(db.Box(0, y, width, y + height))
            bottom = y + height + CHANNEL_MARGIN
            top = bottom + (max(levels.values()) + 1) * TRACK_PITCH
            y = top + CHANNEL_MARGIN
            if upper is not None:
                kind, entries, height, width = drawn[upper]
                above = _place(entries, y, True, instances)
                if kind == "pmos":
                    wells.append(db.Box(0, y, width, y + height))
                y += height
            y += BACK_GAP

            split = {net for net, side in levels if side != "both"}
            where = {node: bottom + TRACK_PITCH // 2 + index * TRACK_PITCH for node, index in levels.items()}
            xs = {node: [] for node in levels}
            for stub in below + above:
                node = (stub.net, ("upper" if stub.down else "lower") if stub.net in split else "both")
                feet.append((stub, where[node]))
                xs[node].append(stub.x)
            tracks += [(node[0], where[node], xs[node]) for node in levels]

        # TRUNKS
        counts = {}
        for net, _, _ in tracks:
            counts[net] = counts.get(net, 0) + 1
        trunks = [net for net in list(self.circuit.ports) + sorted(counts) if counts.get(net, 0) > 1]
        trunks = list(dict.fromkeys(trunks))
        trunk_x = {net: 500 + index * TRUNK_PITCH for index, net in enumerate(trunks)}
        left = _column(trunks) + COLUMN_MARGIN
        for net, x in trunk_x.items():
            levels = [track for name, track, _ in tracks if name == net]
            canvas.box("met2", x - STUB // 2, min(levels) - 200, x + STUB // 2, max(levels) + 200)

        # DEVICES AND STUBS
        for cell, trans in instances:
            canvas.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(left, 0)) * trans))
        for stub, track in feet:
            foot = 160 if stub.start == "via1" else 185
            x = stub.x + left
            if stub.down:
                canvas.box("met2", x - STUB // 2, track - 200, x + STUB // 2, stub.y + foot)
            else:
                canvas.box("met2", x - STUB // 2, stub.y - foot, x + STUB // 2, track + 200)
            canvas.via2(x, track)

        # TRACKS
        ends = {}
        for net, track, xs in tracks:
            xs = [x + left for x in xs]
            if net in trunk_x:
                xs.append(trunk_x[net])
                canvas.via2(trunk_x[net], track)
            low, high = min(xs) - 200, max(xs) + 200
            high = max(high, low + TRACK_LENGTH)
            canvas.box("met3", low, track - TRACK // 2, high, track + TRACK // 2)
            ends.setdefault(net, (track, low))

        # N-WELL
        if wells:
            well = wells[0]
            for box in wells[1:]:
                well += box
            canvas.box("nwell", well.left + left - WELL_MARGIN, well.bottom - WELL_MARGIN,
                       well.right + left + WELL_MARGIN, well.top + WELL_MARGIN)

        # LABELS
        for net in self.circuit.nets():
            if net not in ends:
                raise LayoutError(f"net {net} reaches no device")
            track, low = ends[net]
            if net in self.circuit.ports:
                canvas.pin("met3", net, low, track - TRACK // 2, low + 600, track + TRACK // 2)
            else:
                canvas.text("met3", net, low + 300, track)


def _lift_texts(layout, top):
    """Move the met1 labels drawn inside row cells up to the top cell, where extraction reads them."""
    index = layout.find_layer(*TEXTS["met1"])
    if index is None:
        return
    lifted = []
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        if shapes.shape().is_text() and shapes.cell_index() != top.cell_index():
            lifted.append(shapes.shape().text.transformed(shapes.itrans()))
        shapes.next()
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            cell.shapes(index).clear()
    for text in lifted:
        top.shapes(index).insert(text)


def _bands(count):
    """Rows in pairs around one channel: the lower faces up, the upper is mirrored to face down."""
    return [(index, index + 1 if index + 1 < count else None) for index in range(0, count, 2)]


def _place(entries, y, down, instances):
    stubs = []
    for cell, item, x, local in entries:
        if down:
            instances.append((cell, db.Trans(db.Trans.M0, db.Vector(x, y + item.height))))
            stubs += [Stub(stub.net, x + stub.x, y + item.height - stub.y, stub.start, True) for stub in local]
        else:
            instances.append((cell, db.Trans(db.Vector(x, y))))
            stubs += [Stub(stub.net, x + stub.x, y + stub.y, stub.start) for stub in local]
    return stubs


def _levels(below, above, shared):
    """Track level of each channel node (net, side), side being both, lower or upper.

    A stub from above that passes within the met2 pitch of a stub from below
    must end on a higher level. A net caught in a cycle of such constraints
    gets a node for each side, and its trunk joins the two. Nodes whose
    tracks do not overlap share a level; a node with a trunk reaches the
    left edge."""
    split = set()
    while True:
        def node(net, side):
            return (net, side) if net in split else (net, "both")

        nodes = {node(stub.net, "lower") for stub in below} | {node(stub.net, "upper") for stub in above}
        under = {one: set() for one in nodes}          # node -> nodes that must lie below it
        for high in above:
            for low in below:
                if abs(high.x - low.x) < STUB_PITCH and not (high.net == low.net and high.x == low.x):
                    under[node(high.net, "upper")].add(node(low.net, "lower"))
        cycle = _cycle(under)
        if cycle is None:
            break
        split.add(max(cycle, key=lambda one: (len(under[one]), one[0]))[0])

    spans = {}
    for one in nodes:
        xs = [stub.x for stub in below if node(stub.net, "lower") == one]
        xs += [stub.x for stub in above if node(stub.net, "upper") == one]
        left = -10 ** 9 if one[0] in shared or one[0] in split else min(xs) - 200
        spans[one] = (left, max(max(xs) + 200, left + TRACK_LENGTH))

    levels, level = {}, 0
    while len(levels) < len(nodes):
        ready = sorted((one for one in nodes if one not in levels and all(levels.get(other, level) < level for other in under[one])),
                       key=lambda one: (spans[one][0], one[0]))
        edge = None
        for one in ready:
            if edge is None or spans[one][0] >= edge + TRACK_SPACE:
                levels[one] = level
                edge = spans[one][1]
        level += 1
    return levels


def _cycle(under):
    state = {}

    def visit(one, path):
        state[one] = "open"
        path.append(one)
        for other in sorted(under[one]):
            if state.get(other) == "open":
                return path[path.index(other):]
            if other not in state:
                found = visit(other, path)
                if found:
                    return found
        state[one] = "closed"
        path.pop()
        return None

    for one in sorted(under):
        if one not in state:
            found = visit(one, [])
            if found:
                return found
    return None


def _chunk(kind, rail, members):
    return MosGroup(kind, rail, members, "+".join(part.name for part, _, _ in members))


def _row_width(row):
    return sum(item.width for item in row) + ROW_GAP * (len(row) - 1) if row else 0


def _channel(count):
    return 2 * CHANNEL_MARGIN + count * TRACK_PITCH


def _column(trunks):
    return 500 + len(trunks) * TRUNK_PITCH
