"""Pelgrom coefficients of the lvt devices from a fixed-seed Monte Carlo of the kit's _mm sections.

A_VT and A_beta are single-device coefficients, defined here once:
    sigma(VT) = A_VT / sqrt(W L),  sigma(beta) / beta = A_beta / sqrt(W L)
so the two devices of a pair differ by sqrt(2) times that.
"""

import json
import math
import os
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import kit, spice, table

GEOMETRIES = ((1.0, 1.0), (2.0, 2.0), (4.0, 4.0), (8.0, 8.0))  # W, L in um: 1, 4, 16 and 64 um2
VDS_LINEAR = 0.05
STEP = 0.005
TOP = 1.2
SQUARE_CURRENT = 100e-9  # threshold current per square (W / L = 1)
OVERDRIVE = 0.2
SAMPLES = 40
SEED = 1
KINDS = ("nfet_01v8_lvt", "pfet_01v8_lvt")


class PelgromError(Exception):
    pass


def single_sigma_vt(a_vt, width, length):
    """Spread of the threshold of one device (same unit as A_VT, over um)."""
    return a_vt / math.sqrt(width * length)


def pair_sigma(a_vt, a_beta, width, length, id_over_gm=0.0):
    """Spread of the gate-voltage difference of a pair at equal current: sqrt(2) times one device's."""
    one = math.hypot(a_vt, id_over_gm * a_beta) / math.sqrt(width * length)
    return math.sqrt(2) * one


def check_geometries(geometries):
    if not geometries:
        raise PelgromError("no geometry given")
    for width, length in geometries:
        if width <= 0 or length < table.DEVICES["pfet_01v8_lvt"][1] or length > table.LONGEST:
            raise PelgromError(f"W = {width:g} um, L = {length:g} um is outside 0.35 to {table.LONGEST:g} um")
    return tuple((float(w), float(l)) for w, l in geometries)


def mm_section(corner):
    table.check_corner(corner)
    return f"{corner}_mm"


def sample_deck(seed, corner, library, geometries=GEOMETRIES, temps=table.TEMPS, step=STEP):
    """One sample: each geometry as an NMOS and a PMOS, VGS swept at |VDS| = 50 mV at every temperature."""
    lines = [f"* mismatch sample {seed} at {corner}, written by raigm.pelgrom",
             *kit.section(library, mm_section(corner)),
             f".option seed={int(seed)}",
             "Vgn gn 0 0", f"Vdn dn 0 {VDS_LINEAR:g}", "Vgp gp 0 0", f"Vdp dp 0 {-VDS_LINEAR:g}"]
    saved = []
    for index, (width, length) in enumerate(geometries, start=1):
        lines.append(f"XN{index} dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt L={length:g} W={width:g} nf=1")
        lines.append(f"XP{index} dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt L={length:g} W={width:g} nf=1")
        saved += [f"@m.xn{index}.msky130_fd_pr__nfet_01v8_lvt[id]", f"@m.xp{index}.msky130_fd_pr__pfet_01v8_lvt[id]"]
    lines += [".control", "set filetype=binary"] + [f"save {name}" for name in saved]
    for t, temp in enumerate(temps):
        lines += [f"option temp={temp:g}",
                  f"dc vgn 0 {TOP:g} {step:g}", f"write n{t}.raw", "destroy all",
                  f"dc vgp 0 {-TOP:g} {-step:g}", f"write p{t}.raw", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def gate_at(vgs, ids, current):
    """|VGS| at which a rising drain current first crosses a current, interpolated in log ID."""
    vgs, ids = np.abs(np.asarray(vgs, dtype=float)), np.abs(np.asarray(ids, dtype=float))
    if len(vgs) < 2 or len(vgs) != len(ids) or not np.all(np.isfinite(ids) & np.isfinite(vgs)):
        raise PelgromError("a sweep is too short, uneven or not finite")
    above = np.flatnonzero(ids >= current)
    if len(above) == 0 or above[0] == 0 or ids[above[0] - 1] <= 0:
        raise PelgromError(f"the drain current does not cross {current:g} A inside the sweep")
    i = above[0]
    low, high = math.log(ids[i - 1]), math.log(ids[i])
    return vgs[i - 1] + (math.log(current) - low) / (high - low) * (vgs[i] - vgs[i - 1])


def extract(vgs, ids, width, length):
    """VT (constant current) and the current at VT + 0.2 V of one device from its sweep (magnitudes).

    The extrapolation from the point of greatest gm is not used, because on the PMOS that point lies
    near |VGS| = 1.3 V, where the current hardly follows the drawn threshold.
    """
    vt = gate_at(vgs, ids, SQUARE_CURRENT * width / length)
    vgs, ids = np.abs(np.asarray(vgs, dtype=float)), np.abs(np.asarray(ids, dtype=float))
    if vt + OVERDRIVE > vgs.max():
        raise PelgromError(f"VT + {OVERDRIVE:g} V = {vt + OVERDRIVE:.3f} V lies past the sweep")
    return vt, float(np.exp(np.interp(vt + OVERDRIVE, vgs, np.log(np.maximum(ids, 1e-30)))))


def read_sample(folder, geometries, temps):
    """VT and beta [kind, temp, geometry] of one sample."""
    vt = np.empty((len(KINDS), len(temps), len(geometries)))
    beta = np.empty_like(vt)
    for k, (kind, letter) in enumerate(zip(KINDS, "np")):
        for t in range(len(temps)):
            path = Path(folder) / f"{letter}{t}.raw"
            vectors = spice.read_raw(path)
            if "v-sweep" not in vectors:
                raise PelgromError(f"{path} holds no sweep")
            for g in range(len(geometries)):
                base = f"@m.x{letter}{g + 1}.msky130_fd_pr__{kind}"
                if f"{base}[id]" not in vectors:
                    raise PelgromError(f"{path} holds no {base}")
                try:
                    vt[k, t, g], beta[k, t, g] = extract(vectors["v-sweep"], vectors[f"{base}[id]"],
                                                         *geometries[g])
                except PelgromError as error:
                    raise PelgromError(f"{path}, {base}: {error}") from None
    return vt, beta


def run_samples(make_deck, read, folder, samples, seed, jobs, progress, label):
    if samples < 3:
        raise PelgromError(f"{samples} samples cannot give a spread; use at least 3")
    folder = Path(folder)
    done = [0]
    lock = threading.Lock()

    def one(index):
        run_folder = folder / f"sample_{seed + index}"
        spice.run(make_deck(seed + index), run_folder)
        result = read(run_folder)
        for path in run_folder.glob("*.raw"):
            path.unlink()
        with lock:
            done[0] += 1
            if progress:
                progress(f"{label}: sample {done[0]} of {samples}")
        return result

    jobs = max(1, min(jobs or len(os.sched_getaffinity(0)), samples))
    try:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            return list(pool.map(one, range(samples)))
    except spice.SpiceError as error:
        raise PelgromError(str(error)) from None


def fit_coefficient(sigmas, geometries):
    """Least-squares A of sigma = A / sqrt(W L) over the geometries."""
    x = np.array([1 / math.sqrt(w * l) for w, l in geometries])
    sigmas = np.asarray(sigmas, dtype=float)
    if sigmas.shape != x.shape or not np.all(np.isfinite(sigmas)):
        raise PelgromError("spreads and geometries do not match")
    return float(np.dot(sigmas, x) / np.dot(x, x))


def fit(corner="tt", samples=SAMPLES, seed=SEED, geometries=GEOMETRIES, folder=table.FOLDER, jobs=None,
        progress=None, kit_name=kit.KIT):
    """A_VT (V um) and A_beta (um, relative) of both devices at each temperature; writes pelgrom.json."""
    geometries = check_geometries(geometries)
    library = kit.model_library(kit_name)
    temps = table.TEMPS
    work = Path(folder) / corner / "mc"
    results = run_samples(lambda s: sample_deck(s, corner, library, geometries, temps),
                          lambda f: read_sample(f, geometries, temps), work, samples, seed, jobs, progress,
                          f"pelgrom {corner}")
    vt = np.stack([r[0] for r in results])  # [sample, kind, temp, geometry]
    beta = np.stack([r[1] for r in results])
    sigma_vt = vt.std(axis=0, ddof=1)
    sigma_beta = beta.std(axis=0, ddof=1) / np.abs(beta.mean(axis=0))
    coefficients = {}
    for k, kind in enumerate(KINDS):
        coefficients[kind] = {}
        for t, temp in enumerate(temps):
            coefficients[kind][f"{temp:g}"] = {
                "a_vt_mv_um": 1e3 * fit_coefficient(sigma_vt[k, t], geometries),
                "a_beta_pct_um": 1e2 * fit_coefficient(sigma_beta[k, t], geometries),
                "sigma_vt_mv": [float(1e3 * s) for s in sigma_vt[k, t]],
                "sigma_beta_pct": [float(1e2 * s) for s in sigma_beta[k, t]],
            }
    record = {"kit": kit_name, "section": mm_section(corner), "samples": samples,
              "seeds": [seed, seed + samples - 1], "geometries_um": [list(g) for g in geometries],
              "temps": list(temps), "vds": VDS_LINEAR, "method": "VT at 100 nA x W / L and beta as the current at VT + 0.2 V, |VDS| = 50 mV",
              "definition": "single device: sigma(VT) = A_VT / sqrt(WL), sigma(beta)/beta = A_beta / sqrt(WL)",
              "coefficients": coefficients}
    target = Path(folder) / corner / "pelgrom.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_suffix(".partial")
    partial.write_text(json.dumps(record, indent=1) + "\n")
    os.replace(partial, target)
    return record


def pair_deck(seed, corner, library, width, length, vds, temp, pairs, step=0.002):
    """Every pair of one geometry in one run: NMOS and PMOS pairs in saturation, VGS swept. The kit
    draws the mismatch of each instance afresh, so each pair is one sample, and one model load serves
    them all."""
    lines = [f"* mismatch pairs from seed {seed} at {corner}, written by raigm.pelgrom",
             *kit.section(library, mm_section(corner)), f".option seed={int(seed)}", f".temp {temp:g}",
             "Vgn gn 0 0", f"Vdn dn 0 {vds:g}", "Vgp gp 0 0", f"Vdp dp 0 {-vds:g}"]
    saved = []
    for kind, letter in zip(KINDS, "np"):
        for sample in range(pairs):
            for index in (1, 2):
                name = f"x{letter}{sample}_{index}"
                lines.append(f"{name} d{letter} g{letter} 0 0 sky130_fd_pr__{kind} L={length:g} W={width:g} nf=1")
                saved += [f"@m.{name}.msky130_fd_pr__{kind}[{q}]" for q in ("id", "gm")]
    lines += [".control", "set filetype=binary"] + [f"save {name}" for name in saved]
    lines += [f"dc vgn 0 {TOP:g} {step:g}", "write n.raw", "destroy all",
              f"dc vgp 0 {-TOP:g} {-step:g}", "write p.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_pairs(folder, pairs, current):
    """For each device, the gate-voltage difference of each pair at a current, and ID / gm of the first
    device of each pair there."""
    result = {}
    for kind, letter in zip(KINDS, "np"):
        path = Path(folder) / f"{letter}.raw"
        vectors = spice.read_raw(path)
        if "v-sweep" not in vectors:
            raise PelgromError(f"{path} holds no sweep")
        sweep = vectors["v-sweep"]
        offsets, id_over_gm = [], []
        for sample in range(pairs):
            base = [f"@m.x{letter}{sample}_{i}.msky130_fd_pr__{kind}" for i in (1, 2)]
            if any(f"{b}[{q}]" not in vectors for b in base for q in ("id", "gm")):
                raise PelgromError(f"{path} lacks a device of pair {sample}")
            gates = [gate_at(sweep, vectors[f"{b}[id]"], current) for b in base]
            gm = np.interp(gates[0], np.abs(sweep), np.abs(vectors[f"{base[0]}[gm]"]))
            offsets.append(gates[0] - gates[1])
            id_over_gm.append(current / gm)
        result[kind] = (np.array(offsets), float(np.mean(id_over_gm)))
    return result


def run_pairs(width, length, samples, kit_name, work, make_deck):
    """One ngspice run of many pairs of one geometry, from a deck made with the kit's model library."""
    check_geometries([(width, length)])
    if samples < 3:
        raise PelgromError(f"{samples} samples cannot give a spread; use at least 3")
    library = kit.model_library(kit_name)
    try:
        spice.run(make_deck(library), work)
    except spice.SpiceError as error:
        raise PelgromError(str(error)) from None


def pair_offsets(width, length, corner="tt", samples=SAMPLES, seed=1001, vds=0.6, temp=27.0,
                 folder=table.FOLDER, kit_name=kit.KIT):
    """For each device, the gate-voltage differences of a pair in saturation at 100 nA x W / L, one per
    pair, and the mean ID / gm there. All pairs run in one ngspice process with one seed."""
    work = Path(folder) / corner / f"pairs_{width:g}x{length:g}"
    run_pairs(width, length, samples, kit_name, work,
              lambda library: pair_deck(seed, corner, library, width, length, vds, temp, samples))
    result = read_pairs(work, samples, SQUARE_CURRENT * width / length)
    for path in work.glob("*.raw"):
        path.unlink()
    return result


def current_pairs_deck(seed, corner, library, device, width, length, vgs, vds, temp, pairs):
    """Pairs of one device sharing a gate voltage, drains held at one voltage, for one operating point."""
    sign, _ = table.check_device(device)
    lines = [f"* mirror pairs of {device} from seed {seed} at {corner}, written by raigm.pelgrom",
             *kit.section(library, mm_section(corner)), f".option seed={int(seed)}", f".temp {temp:g}",
             f"Vg g 0 {sign * vgs:.6f}", f"Vd d 0 {sign * vds:.6f}"]
    saved = []
    for sample in range(pairs):
        for index in (1, 2):
            name = f"x{sample}_{index}"
            lines.append(f"{name} d g 0 0 sky130_fd_pr__{device} L={length:g} W={width:g} nf=1")
            saved.append(f"@m.{name}.msky130_fd_pr__{device}[id]")
    lines += [".control", "set filetype=binary"] + [f"save {name}" for name in saved]
    lines += ["op", "write pairs.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def current_pairs(device, width, length, vgs, vds, temp, corner="tt", samples=SAMPLES, seed=2001,
                  folder=table.FOLDER, kit_name=kit.KIT):
    """For each pair of a mirror at one gate voltage, (I1 - I2) / ((I1 + I2) / 2), all pairs in one run."""
    work = Path(folder) / corner / f"mirror_{device}_{width:g}x{length:g}"
    run_pairs(width, length, samples, kit_name, work,
              lambda library: current_pairs_deck(seed, corner, library, device, width, length, vgs, vds, temp,
                                                 samples))
    path = work / "pairs.raw"
    vectors = spice.read_raw(path)
    path.unlink()
    out = []
    for sample in range(samples):
        names = [f"@m.x{sample}_{i}.msky130_fd_pr__{device}[id]" for i in (1, 2)]
        if any(name not in vectors for name in names):
            raise PelgromError(f"{path} lacks a device of pair {sample}")
        first, second = (abs(float(np.ravel(vectors[name])[0])) for name in names)
        if not (first > 0 and second > 0):
            raise PelgromError(f"{path}: pair {sample} carries no current")
        out.append((first - second) / ((first + second) / 2))
    return np.array(out)
