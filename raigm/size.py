"""Device figures for the least-area sizing: operating points from the gm/ID tables, the current
error of a mirror whose drains sit apart, and the mismatch of a mirror from the Pelgrom fit.

Every figure comes from the project's own lookup (raigm.table), so a fault in the lookup shows in
whatever reads these figures.
"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import table


class SizeError(Exception):
    pass


@dataclass
class Operating:
    """One device at one bias: W and L in um, currents in A, voltages in V, Cgg in F."""
    device: str
    corner: str
    temp: float
    w: float
    l: float
    current: float
    vds: float
    vsb: float
    vgs: float
    gm: float
    gds: float
    cgg: float

    @property
    def gm_id(self):
        return self.gm / self.current

    @property
    def gain(self):
        """Intrinsic gain gm/gds."""
        return self.gm / self.gds


def check_size(w, l, current):
    for name, value in (("W", w), ("L", l), ("ID", current)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise SizeError(f"{name} = {value!r} is not a positive number")


def check_fingers(found, w, nf):
    """A device's fingers must be of the table's width: the kit's models are binned by finger width,
    and a narrower finger carries another current at the same VGS (-6% for a 4 um NMOS finger, +15%
    for a 2 um PMOS finger at L = 8 um, against 5 um fingers)."""
    if not (isinstance(nf, int) and nf >= 1):
        raise SizeError(f"nf = {nf!r} is not a whole number of fingers")
    if abs(w / nf - found.width) > 1e-6:
        raise SizeError(f"W = {w:g} um in {nf} fingers gives {w / nf:g} um fingers; the tables hold "
                        f"{found.width:g} um fingers, so W must be {found.width:g} um times nf")


def operating_point(device, corner, temp, w, l, current, vds, vsb=0.0, nf=None, folder=table.FOLDER):
    """A device of W x L in nf fingers (default: fingers of the table's width) carrying a current at a
    drain-source and source-bulk voltage (magnitudes)."""
    check_size(w, l, current)
    found = table.load(device, corner, folder)
    check_fingers(found, w, nf if nf is not None else max(1, round(w / found.width)))
    if abs(found.lengths[found.nearest_length(l)] - l) > 1e-6:
        raise SizeError(f"L = {l:g} um is not a length of the table "
                        f"({', '.join(f'{x:g}' for x in found.lengths)} um)")
    point = found.at_current(current / w, l, vds, vsb, temp)
    gm = point.gm_id * current
    return Operating(device, corner, temp, w, l, current, vds, vsb, point.vgs, gm, gm / point.gm_gds,
                     point.cgg_w * w)


def width_for(device, corner, temp, l, gm_id, current, vds, vsb=0.0, folder=table.FOLDER):
    """W (um) that puts a current at a gm/ID (1/V) at length L, before it is rounded to whole fingers
    of the tables' width (check_fingers)."""
    check_size(1.0, l, current)
    point = table.load(device, corner, folder).lookup(gm_id, l, vds, vsb, temp)
    if abs(point.length - l) > 1e-6:
        raise SizeError(f"L = {l:g} um is not a length of the table")
    return current / point.id_w


def drain_error(device, corner, temp, w, l, current, vds_ref, vds_copy, vsb=0.0, nf=None, folder=table.FOLDER):
    """Relative error I_copy / I_ref - 1 of an equal copy whose drain sits at vds_copy, where the
    reference carries the current at vds_ref and both share the gate voltage. Positive when the copy
    carries more."""
    check_size(w, l, current)
    found = table.load(device, corner, folder)
    check_fingers(found, w, nf if nf is not None else max(1, round(w / found.width)))
    vgs = found.at_current(current / w, l, vds_ref, vsb, temp).vgs
    _, curve = found.curve(l, vds_copy, vsb, temp)
    copy = float(np.exp(np.interp(vgs, found.vgs, np.log(np.maximum(curve["id"], 1e-30))))) / found.width * w
    return copy / current - 1


def load_pelgrom(path):
    """Single-device coefficients {device: {temp: (A_VT in V um, A_beta relative um)}} of a fit record."""
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"no Pelgrom fit at {path}: make it with raigm pelgrom")
    try:
        record = json.loads(path.read_text())
        out = {}
        for device, temps in record["coefficients"].items():
            out[device] = {float(temp): (1e-3 * float(f["a_vt_mv_um"]), 1e-2 * float(f["a_beta_pct_um"]))
                           for temp, f in temps.items()}
    except (ValueError, KeyError, TypeError, AttributeError):
        raise SizeError(f"{path} is not a Pelgrom fit record") from None
    for device, temps in out.items():
        for temp, (a_vt, a_beta) in temps.items():
            if not (math.isfinite(a_vt) and math.isfinite(a_beta) and a_vt > 0 and a_beta >= 0):
                raise SizeError(f"{path}: {device} at {temp:g} C has A_VT = {a_vt!r}, A_beta = {a_beta!r}")
    return out


def mirror_sigma(coefficients, device, temp, w, l, gm_id):
    """Relative sigma of the current ratio of two equal devices of W x L sharing a gate at a gm/ID:
    sqrt(2) sqrt((gm/ID A_VT)^2 + A_beta^2) / sqrt(W L), with single-device coefficients."""
    check_size(w, l, 1.0)
    try:
        a_vt, a_beta = coefficients[device][float(temp)]
    except KeyError:
        raise SizeError(f"the Pelgrom fit holds no {device} at {temp:g} C") from None
    return math.sqrt(2) * math.hypot(gm_id * a_vt, a_beta) / math.sqrt(w * l)



@dataclass
class Mirror:
    """A mirror pair for the mismatch terms: device, W and L of each side (um), gm/ID (1/V) and the
    gm R of an equal source degeneration of both sides (0 for none)."""
    device: str
    w: float
    l: float
    gm_id: float
    degeneration: float = 0.0


def asymmetry_sigma(coefficients, temp, positive, negative, trip, mean_input):
    """Sigma of the half-cycle asymmetry from mismatch, as fractions, with each term.

    The positive half goes through the mirror M1 to M6 and the negative half through M2 to M5 and
    M4 from M3, so their errors add as eps16 - eps25 + eps34. The trip offset delta costs the
    negative half 2 delta, so it adds 2 delta / mean|I_in|, where delta spreads with the mirrors that
    set it, each given as (current in A, Mirror). positive: one Mirror; negative: the M2 to M5 and
    the M3 to M4 Mirror; mean_input: mean |I_in| over a half cycle (A)."""
    number(mean_input, "mean input", "asymmetry", 0)
    if len(negative) != 2:
        raise SizeError("the negative half needs the M2 to M5 and the M3 to M4 mirror")

    def one(mirror):
        if mirror.degeneration < 0:
            raise SizeError(f"degeneration gm R = {mirror.degeneration:g} is negative")
        return mirror_sigma(coefficients, mirror.device, temp, mirror.w, mirror.l, mirror.gm_id) / (
            1 + mirror.degeneration)

    terms = {"positive": one(positive), "negative_copy": one(negative[0]), "negative_mirror": one(negative[1])}
    delta = math.sqrt(sum((number(current, "trip current", "asymmetry", 0) * one(mirror)) ** 2
                          for current, mirror in trip))
    terms["trip"] = 2 * delta / mean_input
    terms["total"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    terms["trip_delta_a"] = delta
    return terms


# SIZING SPECIFICATION

SPEC_KEYS = {"cell", "kit", "bias", "corners", "target"}
TARGET_KEYS = {"name", "about", "min", "max", "unit", "row", "spread"}
SIGNOFF_FILES = (Path("signoff") / "rectifier.limits.toml", Path("signoff") / "rectifier.toml")


@dataclass
class Target:
    name: str
    row: str
    unit: str
    bound: str  # "min" or "max"
    value: float
    about: str = ""
    spread: float = 1.0


@dataclass
class Spec:
    cell: str
    kit: str
    ibias: float  # A
    r_in: float  # ohm
    low_side: dict
    top_side: dict
    mismatch_temp: float
    targets: dict


def number(value, what, path, least=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizeError(f"{path}: {what} = {value!r} is not a number")
    if least is not None and value <= least:
        raise SizeError(f"{path}: {what} = {value!r} must be above {least:g}")
    return float(value)


def read_toml(path, what):
    import tomllib

    path = Path(path)
    if not path.is_file():
        raise SizeError(f"{what} {path} does not exist")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: {error}") from None


def signoff_rows(files):
    """Rows {name: {min, max, unit}} of the sign-off configuration files."""
    rows = {}
    for path in files:
        data = read_toml(path, "the sign-off file")
        for row in data.get("spec", []):
            rows[row["name"]] = {key: row.get(key) for key in ("min", "max", "unit")}
    return rows


def read_spec(path, signoff_files=SIGNOFF_FILES):
    """The sizing targets of a cell, each tied to a row of the sign-off; refuses anything it cannot read."""
    from . import kit

    data = read_toml(path, "sizing specification")
    if unknown := sorted(set(data) - SPEC_KEYS):
        raise SizeError(f"{path}: unknown keys {', '.join(unknown)} (known: {', '.join(sorted(SPEC_KEYS))})")
    for key in SPEC_KEYS:
        if key not in data:
            raise SizeError(f"{path}: no {key}")
    try:
        kit.kit_path(data["kit"])
    except kit.KitError as error:
        raise SizeError(f"{path}: {error}") from None
    bias, corners = data["bias"], data["corners"]
    if not isinstance(bias, dict) or not isinstance(corners, dict):
        raise SizeError(f"{path}: bias and corners must be tables")
    ibias = number(bias.get("ibias_na"), "bias.ibias_na", path, 0) * 1e-9
    r_in = number(bias.get("r_in_kohm"), "bias.r_in_kohm", path, 0) * 1e3
    sides = {}
    for side in ("low_side", "top_side"):
        entry = corners.get(side)
        if not isinstance(entry, dict) or set(entry) != {"process", "temp", "vdd"}:
            raise SizeError(f"{path}: corners.{side} needs process, temp and vdd")
        if entry["process"] not in kit.CORNERS:
            raise SizeError(f"{path}: corners.{side}.process {entry['process']!r} is not one of {', '.join(kit.CORNERS)}")
        temp = number(entry["temp"], f"corners.{side}.temp", path)
        if temp not in table.TEMPS:
            raise SizeError(f"{path}: corners.{side}.temp {temp:g} C is not a table temperature")
        sides[side] = {"process": entry["process"], "temp": temp,
                       "vdd": number(entry["vdd"], f"corners.{side}.vdd", path, 0)}
    mismatch_temp = number(corners.get("mismatch_temp"), "corners.mismatch_temp", path)
    if mismatch_temp not in table.TEMPS:
        raise SizeError(f"{path}: corners.mismatch_temp {mismatch_temp:g} C is not a table temperature")
    rows = signoff_rows(signoff_files)
    targets = {}
    if not isinstance(data["target"], list) or not data["target"]:
        raise SizeError(f"{path}: no [[target]]")
    for entry in data["target"]:
        if unknown := sorted(set(entry) - TARGET_KEYS):
            raise SizeError(f"{path}: target {entry.get('name')!r} has unknown keys {', '.join(unknown)}")
        name = entry.get("name")
        if not isinstance(name, str) or not name or name in targets:
            raise SizeError(f"{path}: a target needs a name of its own, not {name!r}")
        bounds = [key for key in ("min", "max") if key in entry]
        if len(bounds) != 1:
            raise SizeError(f"{path}: target {name} needs one of min and max")
        value = number(entry[bounds[0]], f"target {name}.{bounds[0]}", path)
        row, unit = entry.get("row"), entry.get("unit")
        if not isinstance(unit, str) or not unit:
            raise SizeError(f"{path}: target {name} needs a unit")
        if row not in rows:
            raise SizeError(f"{path}: target {name} serves row {row!r}, which the sign-off does not have")
        limit = rows[row].get(bounds[0])
        if rows[row].get("unit") == unit and limit is not None:
            looser = value > limit if bounds[0] == "max" else value < limit
            if looser:
                raise SizeError(f"{path}: target {name} holds {bounds[0]} {value:g} {unit}, looser than the "
                                f"row {row}'s {bounds[0]} {limit:g} {unit}")
        spread = number(entry.get("spread", 1.0), f"target {name}.spread", path)
        if spread < 1:
            raise SizeError(f"{path}: target {name} has spread {spread:g}, below 1")
        targets[name] = Target(name, row, unit, bounds[0], value, str(entry.get("about", "")), spread)
    return Spec(str(data["cell"]), data["kit"], ibias, r_in, sides["low_side"], sides["top_side"],
                mismatch_temp, targets)


# PICKING A SIZING

@dataclass
class Candidate:
    """One sizing with its predicted figures: {target: value}, or {target: (mean, 3 sigma)} for a
    target with a spread, and its drawn area in um2."""
    name: str
    area: float
    figures: dict


def target_figure(target, value):
    """The figure a target is held on. A target with a spread takes |mean| + spread x 3 sigma, which is
    (max - |mean|) / spread held for the 3 sigma."""
    if target.spread != 1.0 or isinstance(value, tuple):
        if not (isinstance(value, tuple) and len(value) == 2):
            raise SizeError(f"target {target.name} needs a mean and a 3 sigma, not {value!r}")
        mean, three_sigma = (number(v, f"target {target.name}", "candidate") for v in value)
        if three_sigma < 0:
            raise SizeError(f"target {target.name} has a negative 3 sigma {three_sigma:g}")
        return abs(mean) + target.spread * three_sigma
    return number(value, f"target {target.name}", "candidate")


def misses(candidate, targets):
    """The targets a candidate misses, as (name, figure, bound) in the order of the targets."""
    out = []
    for name, target in targets.items():
        if name not in candidate.figures:
            raise SizeError(f"candidate {candidate.name} has no figure for target {name}")
        figure = target_figure(target, candidate.figures[name])
        if (figure > target.value) if target.bound == "max" else (figure < target.value):
            out.append((name, figure, target.value))
    return out


def least_area(candidates, targets):
    """The candidate of least drawn area among those that meet every target. Equal areas keep the
    first given. With none meeting, the error names each candidate's misses."""
    if not candidates:
        raise SizeError("no candidate to pick from")
    met, report = [], []
    for candidate in candidates:
        number(candidate.area, f"area of {candidate.name}", "candidate", 0)
        missed = misses(candidate, targets)
        if missed:
            report.append(f"{candidate.name}: " + ", ".join(
                f"{name} {figure:.4g} against {'at most' if targets[name].bound == 'max' else 'at least'} {bound:g}"
                for name, figure, bound in missed))
        else:
            met.append(candidate)
    if not met:
        raise SizeError("no candidate meets every target; " + "; ".join(report))
    return min(met, key=lambda c: c.area)
