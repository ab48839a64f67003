import tomllib
from dataclasses import dataclass, field
from pathlib import Path


class SizingError(Exception):
    pass


@dataclass
class Device:
    name: str
    w: float
    l: float
    nf: int = 1


@dataclass
class Sizing:
    cell: str
    devices: dict = field(default_factory=dict)
    bias: dict = field(default_factory=dict)
    matched: list = field(default_factory=list)
    source: Path = None

    def device(self, name):
        try:
            return self.devices[name]
        except KeyError:
            raise SizingError(f"{self.source}: no device {name}") from None


def read(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"sizing file {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None
    if not isinstance(data.get("device"), dict) or not data["device"]:
        raise SizingError(f"{path}: no [device.NAME] tables")
    sizing = Sizing(path.parent.name, bias=dict(data.get("bias", {})), source=path)
    for name, entry in data["device"].items():
        try:
            w, l, nf = float(entry["w"]), float(entry["l"]), int(entry.get("nf", 1))
        except (KeyError, TypeError, ValueError):
            raise SizingError(f"{path}: device {name} needs numbers w and l (um) and a whole nf") from None
        if w <= 0 or l <= 0 or nf < 1:
            raise SizingError(f"{path}: device {name} has w={w}, l={l}, nf={nf}")
        sizing.devices[name] = Device(name, w, l, nf)
    if "ibias_na" not in sizing.bias:
        raise SizingError(f"{path}: [bias] needs ibias_na")
    sizing.matched = _pairs(data.get("matched", {}), sizing, path)
    return sizing


def _pairs(table, sizing, path):
    pairs = table.get("pairs", []) if isinstance(table, dict) else None
    if not isinstance(pairs, list):
        raise SizingError(f"{path}: [matched] needs pairs = [[NAME, NAME], ...]")
    found, seen = [], set()
    for pair in pairs:
        if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(name, str) for name in pair)):
            raise SizingError(f"{path}: matched pair {pair!r} is not two device names")
        for name in pair:
            sizing.device(name)
            if name in seen:
                raise SizingError(f"{path}: {name} is in more than one matched pair")
            seen.add(name)
        found.append(tuple(pair))
    return found


def tcl_text(sizing):
    lines = [f"# Written by raigm from {sizing.source.name}; do not edit."]
    for device in sizing.devices.values():
        name = device.name
        lines += [f"set ::raigm({name},w) {device.w:g}", f"set ::raigm({name},l) {device.l:g}", f"set ::raigm({name},nf) {device.nf}"]
    return "\n".join(lines) + "\n"


def params_text(sizing):
    lines = [f"* Written by raigm from cells/{sizing.cell}/{sizing.source.name}; do not edit.",
             f".param ibias={sizing.bias['ibias_na']:g}n"]
    return "\n".join(lines) + "\n"
