"""Batch ngspice runs of the table and mismatch decks, with the sign-off's ngspice settings."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

TROUBLE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no simulations run"
                     r"|could not find a valid modelname|unknown (subckt|model|parameter)",
                     re.IGNORECASE)


class SpiceError(Exception):
    pass


def run(deck, folder, on_line=None, spiceinit=True, check=True):
    """Run one deck in batch ngspice inside folder, with one thread, and return its output.

    on_line is called with each line of output as it comes, for progress lines. With spiceinit
    False the settings come from the caller's environment, as they do in a sign-off command bench.
    With check False a deck that ran to its end returns its output whatever it printed, for a
    caller that judges the output part by part.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    if spiceinit:
        (folder / ".spiceinit").write_text(SPICEINIT)
        env["SPICE_USERINIT_DIR"] = str(folder)
    if shutil.which("ngspice", path=env.get("PATH")) is None:
        raise SpiceError("ngspice is not on the PATH")
    lines = []
    try:
        # ngspice's notes go to stderr unbuffered and its echoes to stdout in blocks, so through one
        # pipe a note could land inside an echoed line; stdout is therefore line-buffered
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, env=env,
                                   stdin=subprocess.DEVNULL,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    except FileNotFoundError:
        raise SpiceError("stdbuf is not on the PATH") from None
    with process:
        for line in process.stdout:
            lines.append(line)
            if on_line:
                on_line(line.rstrip("\n"))
    output = "".join(lines)
    (folder / "run.log").write_text(output)
    trouble = [line.strip() for line in lines if TROUBLE.search(line)]
    if process.returncode != 0 or (trouble and check):
        raise SpiceError(f"ngspice failed on {folder}/run.sp (exit {process.returncode}): {'; '.join(trouble[:3])}")
    return output


def plain(name):
    """A raw file's vector name without the i(...) or v(...) that ngspice wraps around some of them."""
    name = name.lower()
    wrapped = re.fullmatch(r"[iv]\((.*)\)", name)
    return wrapped.group(1) if wrapped else name


def read_raw(path, plain_names=True):
    """Vectors of a real binary raw file that ngspice wrote, by plain name in lower case, or with
    plain_names False by the name as written (v(x) and i(vdd) apart)."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no raw file at {path}")
    data = path.read_bytes()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise SpiceError(f"{path} is not a binary raw file")
    header = data[:mark].decode(errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit():
                raise SpiceError(f"{path}: garbled variable line {line!r}")
            names.append(plain(words[1]) if plain_names else words[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_variables = True
    if "complex" in fields.get("flags", "").lower():
        raise SpiceError(f"{path} holds complex data")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise SpiceError(f"{path} has no variable or point count") from None
    if count != len(names):
        raise SpiceError(f"{path} names {len(names)} variables and counts {count}")
    body = data[mark + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise SpiceError(f"{path} holds {len(body)} bytes of data, not {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: values[:, index].copy() for index, name in enumerate(names)}
