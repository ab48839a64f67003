import klayout.db as db

# GDS LAYERS (sky130A)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "boundary": (235, 4),
}
PINS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
TEXTS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# RULES (nm)
GRID = 5
CONTACT = 170          # licon and mcon
LICON_PITCH = 340
MCON_PITCH = 500
VIA1 = 150
VIA2 = 200
VIA3 = 200
STUB = 300             # met2 width of stubs and trunks
STUB_PITCH = 440       # met2 width plus spacing
TRACK = 340            # met3 width of channel tracks
TRACK_PITCH = 640
PATCH = (290, 350)     # met1 under a via1, across and along the metal it lands on


def snap(value):
    return int(round(value / GRID)) * GRID


class Canvas:
    """Shapes of one cell, in nm."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self._index = {}

    def layer(self, name, table=LAYERS):
        key = table[name]
        if key not in self._index:
            self._index[key] = self.layout.layer(*key)
        return self._index[key]

    def box(self, name, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise ValueError(f"empty {name} box {left} {bottom} {right} {top}")
        self.cell.shapes(self.layer(name)).insert(db.Box(left, bottom, right, top))

    def square(self, name, x, y, size):
        x, y = snap(x), snap(y)
        half = size // 2
        self.box(name, x - half, y - half, x + size - half, y + size - half)

    def text(self, name, label, x, y, table=TEXTS):
        self.cell.shapes(self.layer(name, table)).insert(db.Text(label, db.Trans(x, y)))

    def pin(self, name, label, left, bottom, right, top):
        self.cell.shapes(self.layer(name, PINS)).insert(db.Box(left, bottom, right, top))
        self.text(name, label, (left + right) // 2, (bottom + top) // 2, PINS)
        self.text(name, label, (left + right) // 2, (bottom + top) // 2)

    # VIAS
    def via1(self, x, y, vertical=True):
        """via1 with its met1 patch; the stub above supplies the met2."""
        x, y = snap(x), snap(y)
        across, along = PATCH
        width, height = (across, along) if vertical else (along, across)
        self.box("met1", x - width // 2, y - height // 2, x + width // 2, y + height // 2)
        self.square("via1", x, y, VIA1)

    def via2(self, x, y):
        self.square("via2", x, y, VIA2)

    def via3(self, x, y):
        self.square("via3", x, y, VIA3)

    # RING
    def ring(self, left, bottom, right, top, implant):
        """Closed tap ring on the center line given, with li1, met1 and contacts all round."""
        half = CONTACT // 2
        for name, grow in (("tap", half), ("li", half), ("met1", 115), (implant, 210)):
            self.box(name, left - grow, top - grow, right + grow, top + grow)
            self.box(name, left - grow, bottom - grow, right + grow, bottom + grow)
            self.box(name, left - grow, bottom - grow, left + grow, top + grow)
            self.box(name, right - grow, bottom - grow, right + grow, top + grow)

        # Corners get no contacts, because li1 and met1 there enclose them on the inner sides only.
        for name, pitch in (("licon", LICON_PITCH), ("mcon", MCON_PITCH)):
            for x in _spots(left, right, pitch):
                self.square(name, x, bottom, CONTACT)
                self.square(name, x, top, CONTACT)
            for y in _spots(bottom, top, pitch):
                self.square(name, left, y, CONTACT)
                self.square(name, right, y, CONTACT)


def _spots(start, end, pitch):
    spots = []
    position = start + pitch
    while position <= end - pitch:
        spots.append(position)
        position += pitch
    return spots
