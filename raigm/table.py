"""gm/ID lookup tables of the kit's lvt devices, and lookups in them."""

import json
import math
import os
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, spice

# Sign +1 for the NMOS, -1 for the PMOS, whose terminal voltages are swept negative; least length (um)
DEVICES = {"nfet_01v8_lvt": (+1, 0.15), "pfet_01v8_lvt": (-1, 0.35)}
LONGEST = 20.0  # the lvt models end at 20 um (design review row 17)
WIDTH = 5.0  # reference width, um
TEMPS = (-40.0, 27.0, 85.0)
VSB = (0.0, 0.1, 0.2, 0.3, 0.4)
TOP = 1.2  # VGS and VDS run from 0 to TOP
STEP = 0.01
DEFAULT_LENGTHS = {
    "nfet_01v8_lvt": (0.5, 0.7, 1, 1.4, 2, 2.8, 4, 5.6, 8, 11, 16, 20),
    "pfet_01v8_lvt": (0.35, 0.5, 0.7, 1, 1.4, 2, 2.8, 4, 5.6, 8, 11, 16, 20),
}
QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "vth", "vdsat")
FOLDER = Path("build") / "tables"


class TableError(Exception):
    pass


def check_device(device):
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}: the tables hold {', '.join(DEVICES)}")
    return DEVICES[device]


def check_corner(corner):
    if corner not in kit.CORNERS:
        raise TableError(f"unknown corner {corner!r}: the kit's corners are {', '.join(kit.CORNERS)}")


def check_lengths(device, lengths):
    _, least = check_device(device)
    lengths = sorted({round(float(length), 6) for length in lengths})
    if not lengths:
        raise TableError("no length given")
    for length in lengths:
        if not math.isfinite(length) or length < least:
            raise TableError(f"L = {length:g} um is shorter than the {least:g} um that {device} allows "
                             f"(lengths from {least:g} to {LONGEST:g} um)")
        if length > LONGEST:
            raise TableError(f"L = {length:g} um is past the kit's {device} models, which end at {LONGEST:g} um; "
                             "draw a longer device as devices in series")
    return lengths


def parse_lengths(text):
    try:
        return [float(word) for word in text.split(",") if word.strip()]
    except ValueError:
        raise TableError(f"lengths {text!r} are not a comma-separated list of numbers in um") from None


def grid(step=STEP, top=TOP):
    count = int(round(top / step))
    if count < 2 or abs(count * step - top) > 1e-9:
        raise TableError(f"a step of {step:g} V does not divide 0 to {top:g} V")
    return np.round(np.arange(count + 1) * step, 9)


def instance(index, device):
    return f"@m.xm{index}.msky130_fd_pr__{device}"


def deck(device, lengths, corner, library, step=STEP, temps=TEMPS, vsbs=VSB):
    """One deck for a corner, with one device per length, so that the models load once.

    Every temperature and VSB is stepped inside the run, and each step writes one binary raw file.
    """
    sign, _ = check_device(device)
    lines = [f"* gm/ID table of {device} at {corner}, written by raigm.table",
             *kit.section(library, corner),
             "Vg g 0 0", "Vd d 0 0", "Vb b 0 0"]
    for index, length in enumerate(lengths, start=1):
        lines.append(f"XM{index} d g 0 b sky130_fd_pr__{device} L={length:g} W={WIDTH:g} nf=1")
    saved = [f"{instance(index, device)}[{name}]" for index in range(1, len(lengths) + 1) for name in QUANTITIES]
    lines += [".control", "set filetype=binary"]
    lines += [f"save {name}" for name in saved]
    total = len(temps) * len(vsbs)
    done = 0
    top = sign * TOP
    for t, temp in enumerate(temps):
        lines.append(f"option temp={temp:g}")
        for v, vsb in enumerate(vsbs):
            done += 1
            lines += [f"alter vb dc={-sign * vsb:g}",
                      f"dc vg 0 {top:g} {sign * step:g} vd 0 {top:g} {sign * step:g}",
                      f"write t{t}_v{v}.raw",
                      "destroy all",
                      f"echo progress {done} {total} temp {temp:g} vsb {vsb:g}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_runs(folder, device, lengths, step, temps, vsbs):
    """Arrays [temp, vsb, length, vds, vgs] of every quantity, as magnitudes."""
    sign, _ = check_device(device)
    axis = grid(step)
    size = len(axis)
    data = {name: np.empty((len(temps), len(vsbs), len(lengths), size, size)) for name in QUANTITIES}
    for t in range(len(temps)):
        for v in range(len(vsbs)):
            path = Path(folder) / f"t{t}_v{v}.raw"
            vectors = spice.read_raw(path)
            # The first source of a nested sweep is the inner one, and its value is the scale
            sweep = vectors.get("v-sweep")
            if sweep is None or len(sweep) != size * size:
                raise TableError(f"{path} holds no sweep over {size} x {size} points")
            if np.abs(sign * sweep.reshape(size, size) - axis[None, :]).max() > 1e-6:
                raise TableError(f"{path} does not hold the expected VGS grid")
            for index in range(len(lengths)):
                for name in QUANTITIES:
                    key = f"{instance(index + 1, device)}[{name}]"
                    if key not in vectors:
                        raise TableError(f"{path} holds no {key}")
                    data[name][t, v, index] = np.abs(vectors[key].reshape(size, size))
            path.unlink()
    return data


def request(device, corner, lengths, kit_name):
    """The kit's model library and the checked lengths of a sweep, or an error naming what is wrong."""
    check_device(device)
    check_corner(corner)
    return kit.model_library(kit_name), check_lengths(device, DEFAULT_LENGTHS[device] if lengths is None else lengths)


def build(device, corner, lengths=None, folder=FOLDER, step=STEP, kit_name=kit.KIT, progress=None):
    """Sweep a device at one corner in one ngspice process and write folder/CORNER/DEVICE.npz.

    Nothing is written unless the whole sweep succeeds.
    """
    library, lengths = request(device, corner, lengths, kit_name)
    axis = grid(step)
    target = Path(folder) / corner / f"{device}.npz"
    target.parent.mkdir(parents=True, exist_ok=True)
    run_folder = Path(tempfile.mkdtemp(prefix=f"run_{device}_", dir=target.parent))

    def on_line(line):
        words = line.split()
        if progress and len(words) == 7 and words[0] == "progress":
            progress(f"table {corner} {device}: temp {words[4]} C, VSB {words[6]} V ({words[1]} of {words[2]})")

    text = deck(device, lengths, corner, library, step)
    try:
        spice.run(text, run_folder, on_line)
        data = read_runs(run_folder, device, lengths, step, TEMPS, VSB)
    except spice.SpiceError as error:
        raise TableError(str(error)) from None
    record = {"kit": kit_name, "library": str(library), "section": corner, "device": device,
              "width_um": WIDTH, "lengths_um": lengths, "vgs": [0, TOP, step], "vds": [0, TOP, step],
              "vsb": list(VSB), "temps": list(TEMPS), "quantities": list(QUANTITIES),
              "made_by": "raigm.table: one ngspice process, one model load, one device per length",
              "sign": DEVICES[device][0]}
    partial = target.with_suffix(".partial.npz")
    np.savez(partial, record=json.dumps(record), lengths=np.array(lengths), vgs=axis, vds=axis,
             vsb=np.array(VSB), temps=np.array(TEMPS),
             **{name: data[name].astype(np.float32) for name in QUANTITIES})
    os.replace(partial, target)
    for path in run_folder.iterdir():
        path.unlink()
    run_folder.rmdir()
    return target


@dataclass
class Point:
    """Figures of one device at one gm/ID, for W in um: ID/W in A/um, Cgg/W in F/um, fT in Hz."""
    length: float
    gm_id: float
    id_w: float
    gm_gds: float
    vgs: float
    ft: float
    cgg_w: float


class Table:
    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"no table at {path}: build it with raigm table")
        try:
            with np.load(path, allow_pickle=False) as stored:
                content = {name: stored[name] for name in stored.files}
        except Exception as error:  # numpy raises many kinds on a damaged file
            raise TableError(f"{path} is not a readable table ({error.__class__.__name__})") from None
        missing = [name for name in ("record", "lengths", "vgs", "vds", "vsb", "temps", *QUANTITIES)
                   if name not in content]
        if missing:
            raise TableError(f"{path} lacks {', '.join(missing)}")
        try:
            self.record = json.loads(str(content["record"]))
        except ValueError:
            raise TableError(f"{path} holds a garbled record") from None
        self.path = path
        self.device = self.record.get("device")
        self.width = float(self.record.get("width_um", 0))
        self.lengths = content["lengths"].astype(float)
        self.vgs, self.vds = content["vgs"].astype(float), content["vds"].astype(float)
        self.vsb, self.temps = content["vsb"].astype(float), content["temps"].astype(float)
        shape = (len(self.temps), len(self.vsb), len(self.lengths), len(self.vds), len(self.vgs))
        self.data = {}
        for name in QUANTITIES:
            array = content[name]
            if array.shape != shape:
                raise TableError(f"{path}: {name} has shape {array.shape}, not {shape}")
            if not np.all(np.isfinite(array)):
                raise TableError(f"{path}: {name} holds values that are not finite")
            self.data[name] = array  # float32 as stored; lookups sum in float64
        if self.device not in DEVICES or self.width <= 0 or len(self.lengths) == 0:
            raise TableError(f"{path} holds a garbled record")
        for axis in (self.vgs, self.vds, self.vsb, self.lengths):
            if len(axis) > 1 and not np.all(np.diff(axis) > 0):
                raise TableError(f"{path} holds an axis that does not rise")

    def nearest_length(self, length):
        least, greatest = self.lengths[0], self.lengths[-1]
        available = ", ".join(f"{value:g}" for value in self.lengths)
        if not least - 1e-9 <= length <= greatest + 1e-9:
            raise TableError(f"L = {length:g} um is outside the table {self.path} (lengths {available} um)")
        return int(np.argmin(np.abs(self.lengths - length)))

    def _temp(self, temp):
        matches = np.flatnonzero(np.abs(self.temps - temp) < 1e-6)
        if len(matches) != 1:
            raise TableError(f"{temp:g} C is not in the table {self.path} "
                             f"(temperatures {', '.join(f'{t:g}' for t in self.temps)} C)")
        return int(matches[0])

    @staticmethod
    def _weights(axis, value, name):
        if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
            raise TableError(f"{name} = {value:g} V is outside the table ({axis[0]:g} to {axis[-1]:g} V)")
        if len(axis) == 1:
            return [(0, 1.0)]
        upper = int(np.clip(np.searchsorted(axis, value), 1, len(axis) - 1))
        lower = upper - 1
        share = (value - axis[lower]) / (axis[upper] - axis[lower])
        return [(lower, 1 - share), (upper, share)]

    def curve(self, length, vds, vsb, temp=27.0):
        """Every quantity against VGS at the nearest length, interpolated in VDS and VSB."""
        t = self._temp(temp)
        index = self.nearest_length(length)
        out = {name: np.zeros(len(self.vgs)) for name in QUANTITIES}
        for v, wv in self._weights(self.vsb, vsb, "VSB"):
            for d, wd in self._weights(self.vds, vds, "VDS"):
                for name in QUANTITIES:
                    out[name] += wv * wd * self.data[name][t, v, index, d]
        return index, out

    def lookup(self, gm_id, length, vds, vsb=0.0, temp=27.0):
        """ID/W, gm/gds, VGS, fT and Cgg/W at a gm/ID (1/V), at the nearest length and a fixed VDS and VSB."""
        index, q = self.curve(length, vds, vsb, temp)
        ids, gm = q["id"], q["gm"]
        with np.errstate(divide="ignore", invalid="ignore"):
            ratio = np.where(ids > 0, gm / ids, np.nan)
        valid = np.flatnonzero(np.isfinite(ratio) & (ids > 0))
        if len(valid) < 2:
            raise TableError(f"no current flows at VDS = {vds:g} V in {self.path}")
        # Above the VGS of greatest gm/ID the curve falls with VGS; below it leakage bends it back
        peak = valid[np.argmax(ratio[valid])]
        branch = np.arange(peak, len(self.vgs))
        branch = branch[np.isfinite(ratio[branch])]
        falling = ratio[branch]
        keep = np.concatenate([[True], np.diff(falling) < 0])
        stop = np.argmin(keep) if not keep.all() else len(keep)
        branch, falling = branch[:stop], falling[:stop]
        if not falling[-1] <= gm_id <= falling[0]:
            raise TableError(f"gm/ID = {gm_id:g} /V is out of reach at L = {self.lengths[index]:g} um, "
                             f"VDS = {vds:g} V, VSB = {vsb:g} V, {temp:g} C "
                             f"(from {falling[-1]:.3g} to {falling[0]:.3g} /V)")
        x = falling[::-1]

        def at(values, log=False):
            y = values[branch][::-1]
            if log:
                return float(np.exp(np.interp(gm_id, x, np.log(y))))
            return float(np.interp(gm_id, x, y))

        id_w = at(ids, log=True) / self.width
        gds = at(q["gds"], log=True)
        cgg = at(q["cgg"])
        gm_at = gm_id * id_w * self.width
        return Point(length=float(self.lengths[index]), gm_id=gm_id, id_w=id_w, gm_gds=gm_at / gds,
                     vgs=at(self.vgs), ft=gm_at / (2 * math.pi * cgg), cgg_w=cgg / self.width)

    def at_current(self, id_w, length, vds, vsb=0.0, temp=27.0):
        """The same figures at a current density ID/W (A/um), for a device of known W and current.

        VGS is found on the rising part of the swept current, interpolated in log ID; gm and gds are
        interpolated in log and Cgg linearly in VGS there.
        """
        index, q = self.curve(length, vds, vsb, temp)
        density = q["id"] / self.width
        if not (math.isfinite(id_w) and id_w > 0):
            raise TableError(f"ID/W = {id_w!r} A/um is not a positive current density")
        # The rising part ends the sweep; below it leakage can make the current fall with VGS
        falls = np.flatnonzero(~(np.diff(density) > 0))
        start = int(falls[-1]) + 1 if len(falls) else 0
        rising = density[start:]
        if len(rising) < 2 or not rising[0] <= id_w <= rising[-1]:
            low = rising[0] if len(rising) else float("nan")
            raise TableError(f"ID/W = {id_w:.4g} A/um is out of reach at L = {self.lengths[index]:g} um, "
                             f"VDS = {vds:g} V, VSB = {vsb:g} V, {temp:g} C "
                             f"(from {low:.3g} to {density[-1]:.3g} A/um)")
        vgs = float(np.interp(math.log(id_w), np.log(np.maximum(rising, 1e-30)), self.vgs[start:]))
        gm = float(np.exp(np.interp(vgs, self.vgs, np.log(np.maximum(q["gm"], 1e-30)))))
        gds = float(np.exp(np.interp(vgs, self.vgs, np.log(np.maximum(q["gds"], 1e-30)))))
        cgg = float(np.interp(vgs, self.vgs, q["cgg"]))
        current = id_w * self.width
        return Point(length=float(self.lengths[index]), gm_id=gm / current, id_w=id_w, gm_gds=gm / gds,
                     vgs=vgs, ft=gm / (2 * math.pi * cgg), cgg_w=cgg / self.width)


_LOADED = {}


def load(device, corner, folder=FOLDER):
    """The table of a device and corner, read once a process while its file stays the same."""
    check_device(device)
    check_corner(corner)
    path = Path(folder) / corner / f"{device}.npz"
    if not path.is_file():
        built = sorted(str(p.relative_to(folder)) for p in Path(folder).glob("*/*.npz")) if Path(folder).is_dir() else []
        raise TableError(f"no table at {path} (built: {', '.join(built) or 'none'}); "
                         f"make it with raigm table --device {device} --corner {corner}")
    stamp = path.stat()
    key = (str(path.resolve()), stamp.st_mtime_ns, stamp.st_size)
    if key not in _LOADED:
        table = Table(path)
        if table.device != device:
            raise TableError(f"{path} holds {table.device}, not {device}")
        _LOADED[key] = table
    return _LOADED[key]


def progress_line(text):
    print(f"raigm: {text}", file=sys.stderr, flush=True)


def timed(work):
    """Wall and CPU seconds of the child processes that work starts, with its result."""
    import resource
    import time

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic()
    result = work()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.monotonic() - wall, (after.ru_utime + after.ru_stime) - (cpu.ru_utime + cpu.ru_stime), result


def compare(device, corner, lengths=None, folder=FOLDER, step=STEP, kit_name=kit.KIT, progress=None):
    """Time the one-load sweep of a corner against one deck for each (L, VSB) point, in one run.

    Both write the same quantities; the greatest difference of ID between them is returned with the times.
    """
    library, lengths = request(device, corner, lengths, kit_name)
    work = Path(folder) / corner / f"compare_{device}"

    def one_load():
        spice.run(deck(device, lengths, corner, library, step), work / "one")
        return read_runs(work / "one", device, lengths, step, TEMPS, VSB)

    def per_point():
        size = len(grid(step))
        data = {name: np.empty((len(TEMPS), len(VSB), len(lengths), size, size)) for name in QUANTITIES}
        total = len(lengths) * len(VSB)
        for i, length in enumerate(lengths):
            for v, vsb in enumerate(VSB):
                run = work / f"L{length:g}_vsb{vsb:g}"
                spice.run(deck(device, [length], corner, library, step, vsbs=(vsb,)), run)
                part = read_runs(run, device, [length], step, TEMPS, (vsb,))
                for name in QUANTITIES:
                    data[name][:, v, i] = part[name][:, 0, 0]
                if progress:
                    progress(f"compare {corner} {device}: deck {i * len(VSB) + v + 1} of {total}")
        return data

    try:
        one_wall, one_cpu, one = timed(one_load)
        point_wall, point_cpu, point = timed(per_point)
    except spice.SpiceError as error:
        raise TableError(str(error)) from None
    scale = np.maximum(np.abs(one["id"]), 1e-15)
    difference = float(np.max(np.abs(one["id"] - point["id"]) / scale))
    return {"device": device, "corner": corner, "lengths": lengths, "decks": len(lengths) * len(VSB),
            "one_load_wall_s": one_wall, "one_load_cpu_s": one_cpu,
            "per_point_wall_s": point_wall, "per_point_cpu_s": point_cpu,
            "ratio_wall": point_wall / one_wall, "ratio_cpu": point_cpu / one_cpu,
            "id_difference": difference}
