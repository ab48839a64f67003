import re
from dataclasses import dataclass, field
from pathlib import Path

from ..schematic import NetlistError

PREFIX = "sky130_fd_pr__"

# MODEL KINDS
KINDS = {
    "nfet_01v8_lvt": "nmos",
    "pfet_01v8_lvt": "pmos",
    "res_xhigh_po_0p35": "res",
    "cap_mim_m3_1": "cap",
}
PINS = {"nmos": ("d", "g", "s", "b"), "pmos": ("d", "g", "s", "b"), "res": ("p", "m", "b"), "cap": ("top", "bottom")}


@dataclass
class Instance:
    name: str          # device name as in the sizing file (no X)
    model: str         # model without the kit prefix
    pins: dict         # pin role -> net
    params: dict

    @property
    def kind(self):
        return KINDS[self.model]


@dataclass
class Circuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)
    source: Path = None

    def nets(self):
        seen = dict.fromkeys(self.ports)
        for instance in self.instances:
            seen.update(dict.fromkeys(instance.pins.values()))
        return list(seen)


def _lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError("continuation line before any statement")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def _number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"{text!r} is not a number")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    suffix = match.group(2).lower()
    if suffix not in scale:
        raise ValueError(f"{text!r} has an unknown scale suffix")
    return float(match.group(1)) * scale[suffix]


def parse(text, cell, source=None):
    """Read the subcircuit CELL from a SPICE netlist written by xschem."""
    where = source or "netlist"
    try:
        lines = _lines(text)
    except ValueError as error:
        raise NetlistError(f"{where}: {error}") from None
    circuit = None
    for number, line in enumerate(lines):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            if words[1] == cell:
                if circuit is not None:
                    raise NetlistError(f"{where}: subcircuit {cell} is defined twice")
                circuit = Circuit(cell, [word for word in words[2:] if "=" not in word], source=source)
            continue
        if head == ".ends":
            if circuit is not None:
                break
            continue
        if circuit is None or head.startswith("."):
            continue
        if not head.startswith("x"):
            raise NetlistError(f"{where}: {words[0]} is not a kit device (only X instances of {PREFIX}* are drawn)")
        nets = [word for word in words[1:] if "=" not in word]
        params = [word for word in words[1:] if "=" in word]
        if not nets or not nets[-1].startswith(PREFIX):
            raise NetlistError(f"{where}: instance {words[0]} has no {PREFIX}* model")
        model = nets.pop()[len(PREFIX):]
        if model not in KINDS:
            raise NetlistError(f"{where}: instance {words[0]} uses {PREFIX}{model}, which has no generator here")
        roles = PINS[KINDS[model]]
        if len(nets) != len(roles):
            raise NetlistError(f"{where}: instance {words[0]} has {len(nets)} pins, {PREFIX}{model} needs {len(roles)}")
        values = {}
        for word in params:
            key, _, value = word.partition("=")
            try:
                values[key.lower()] = _number(value)
            except ValueError as error:
                raise NetlistError(f"{where}: instance {words[0]}: {error}") from None
        for key in ("m", "mult"):
            if values.get(key, 1) != 1:
                raise NetlistError(f"{where}: instance {words[0]} has {key}={values[key]:g}; only 1 is drawn")
        circuit.instances.append(Instance(words[0][1:].upper(), model, dict(zip(roles, nets)), values))
    if circuit is None:
        raise NetlistError(f"{where}: no subcircuit {cell}")
    if not circuit.ports:
        raise NetlistError(f"{where}: subcircuit {cell} has no ports")
    if not circuit.instances:
        raise NetlistError(f"{where}: subcircuit {cell} has no devices")
    names = [instance.name for instance in circuit.instances]
    if len(set(names)) != len(names):
        raise NetlistError(f"{where}: device names repeat in {cell}")
    return circuit


def read(path, cell):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} does not exist; run 'raigm netlist {cell}' first")
    return parse(path.read_text(), cell, source=path)
