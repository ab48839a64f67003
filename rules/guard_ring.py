#!/usr/bin/env python3
import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as db

# GDS LAYERS (sky130A)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
}
LABELS = {
    "li": [(67, 5), (67, 16)], "met1": [(68, 5), (68, 16)], "met2": [(69, 5), (69, 16)],
    "met3": [(70, 5), (70, 16)], "met4": [(71, 5), (71, 16)],
}
# conductor below, cut, conductor above
STACK = [("tap", "licon", "li"), ("li", "mcon", "met1"), ("met1", "via1", "met2"),
         ("met2", "via2", "met3"), ("met3", "via3", "met4")]

RAILS = {"nmos": "VSS", "pmos": "VDD"}
RING_IMPLANT = {"nmos": "psdm", "pmos": "nsdm"}
RING_TYPE = {"nmos": "P+", "pmos": "N+"}


class RuleError(Exception):
    pass


def read_pairs(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"sizing record {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: {error}") from None
    pairs = data.get("matched", {}).get("pairs") if isinstance(data.get("matched"), dict) else None
    if not isinstance(pairs, list) or not pairs:
        raise RuleError(f"{path}: no [matched] pairs")
    for pair in pairs:
        if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(name, str) and name for name in pair)):
            raise RuleError(f"{path}: matched pair {pair!r} is not two device names")
    return [tuple(pair) for pair in pairs]


class Layout:
    """Flat regions of one top cell, in database units."""

    def __init__(self, path, top=None):
        path = Path(path)
        if not path.is_file():
            raise RuleError(f"layout {path} does not exist")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise RuleError(f"{path}: {error}") from None
        if top is None:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                raise RuleError(f"{path} has {len(tops)} top cells; name one with --top")
            self.top = tops[0]
        else:
            self.top = self.layout.cell(top)
            if self.top is None:
                raise RuleError(f"{path} has no cell {top}")
        self._regions = {}

    def region(self, name):
        if name not in self._regions:
            index = self.layout.find_layer(*LAYERS[name])
            region = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self._regions[name] = region.merged()
        return self._regions[name]

    def texts(self, name):
        found = db.Texts()
        for key in LABELS[name]:
            index = self.layout.find_layer(*key)
            if index is not None:
                found += db.Texts(self.top.begin_shapes_rec(index))
        return found

    def device(self, name):
        """Diffusion of the device's own cells, placed in the top cell.

        The generator names a device's cell TOP_NAME, or TOP_FIRST_SECOND for a pair drawn as one
        device, and its dummies TOP_FIRST_SECOND_dummy."""
        prefix = self.top.name + "_"
        cells = {cell.cell_index() for cell in self.layout.each_cell()
                 if cell.name.startswith(prefix) and name in cell.name[len(prefix):].split("_")
                 and not cell.name.endswith("_dummy")}
        region = db.Region()
        index = self.layout.find_layer(*LAYERS["diff"])
        if cells and index is not None:
            shapes = self.top.begin_shapes_rec(index)
            while not shapes.at_end():
                if shapes.cell_index() in cells:
                    region.insert(shapes.shape().polygon.transformed(shapes.trans()))
                shapes.next()
        if region.is_empty():
            raise RuleError(f"device {name} is not drawn in {self.top.name}")
        return region.merged()

    def kind(self, name, diff):
        implants = [kind for kind, implant in (("nmos", "nsdm"), ("pmos", "psdm"))
                    if (diff - self.region(implant)).is_empty()]
        if len(implants) != 1:
            raise RuleError(f"device {name} is neither all N+ nor all P+ diffusion")
        return implants[0]

    def net_names(self, seed):
        """Labels on the conductors joined to the seed tap shape."""
        joined = {"tap": self.region("tap").interacting(seed)}
        for name in ("li", "met1", "met2", "met3", "met4"):
            joined[name] = db.Region()
        while True:
            before = sum(region.count() for region in joined.values())
            for low, cut, high in STACK:
                cuts = self.region(cut) & joined[low]
                joined[high] = self.region(high).interacting(cuts) + joined[high]
                cuts = self.region(cut) & joined[high]
                joined[low] = self.region(low).interacting(cuts) + joined[low]
            for name in joined:
                joined[name] = joined[name].merged()
            if sum(region.count() for region in joined.values()) == before:
                break
        names = set()
        for name in LABELS:
            names.update(text.string for text in self.texts(name).interacting(joined[name]).each())
        return names


def rings(tap):
    """Closed tap rings: each tap polygon with a hole, with the region inside that hole."""
    found = []
    for polygon in tap.each():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            found.append((db.Region(polygon), inside))
    return sorted(found, key=lambda ring: ring[1].area())


def ring_faults(layout, kind, ring):
    faults = []
    implant = RING_IMPLANT[kind]
    if not (ring - layout.region(implant)).is_empty():
        faults.append(f"the ring is not {RING_TYPE[kind]} ({implant}) all round")
    if kind == "pmos" and not (ring - layout.region("nwell")).is_empty():
        faults.append("the ring is not inside the n-well")
    for metal, cut in (("li", "licon"), ("met1", "mcon")):
        if not (ring - layout.region(metal)).is_empty():
            faults.append(f"{metal} does not cover the ring")
        if (layout.region(cut) & ring).is_empty():
            faults.append(f"the ring has no {cut} contact")
    names = layout.net_names(ring)
    if names != {RAILS[kind]}:
        found = ", ".join(sorted(names)) if names else "no labelled net"
        faults.append(f"the ring is on {found}, not on {RAILS[kind]}")
    return faults


def check_pair(layout, first, second):
    """Faults of one pair; an empty list passes."""
    label = f"{first}/{second}"
    diffs = [layout.device(name) for name in (first, second)]
    kinds = {layout.kind(name, diff) for name, diff in zip((first, second), diffs)}
    if len(kinds) != 1:
        return [f"{label}: one NMOS and one PMOS device"]
    kind = kinds.pop()

    enclosing, partial = [], []
    for ring, inside in rings(layout.region("tap")):
        holds = [(diff - inside).is_empty() for diff in diffs]
        if all(holds):
            enclosing.append(ring)
        elif any(holds):
            partial.append((first, second)[holds.index(False)])
    if not enclosing:
        if partial:
            return [f"{label}: the closed tap ring around the pair leaves out {partial[0]}"]
        return [f"{label}: no closed tap ring encloses the pair"]

    best = None
    for ring in enclosing:
        faults = ring_faults(layout, kind, ring)
        if not faults:
            return []
        best = best or faults
    return [f"{label}: {fault}" for fault in best]


def check(gds, record, top=None):
    """Lines to print and the faults found."""
    pairs = read_pairs(record)
    layout = Layout(gds, top)
    lines, faults = [], []
    for first, second in pairs:
        found = check_pair(layout, first, second)
        faults += found
        lines += [f"FAIL {fault}" for fault in found] or [f"pass {first}/{second}"]
    return lines, faults


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Every matched pair of the sizing record must sit in one closed tap ring of the right type, "
                    "covered and contacted on li1 and met1, and tied to its rail.")
    parser.add_argument("gds")
    parser.add_argument("record", help="the sizing record that lists the matched pairs")
    parser.add_argument("--top", help="top cell (default: the layout's only top cell)")
    args = parser.parse_args(argv)
    try:
        lines, faults = check(args.gds, args.record, args.top)
    except RuleError as error:
        print(f"guard_ring: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    print(f"guard_ring: {len(faults)} fault(s) in {args.gds}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
