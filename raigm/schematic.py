import os
import re
import subprocess
from pathlib import Path

from . import kit, sizing


class NetlistError(Exception):
    pass


def netlist(cell, root=Path("."), build=Path("build")):
    """Write build/CELL/CELL.spice from the xschem schematic, with sizes from the cell's sizing file."""
    folder = Path(root) / "cells" / cell
    record = sizing.read(folder / "sizing.toml")
    out = Path(root) / build / cell
    out.mkdir(parents=True, exist_ok=True)
    tcl = out / "sizing.tcl"
    tcl.write_text(sizing.tcl_text(record))
    (folder / f"{cell}.params.spice").write_text(sizing.params_text(record))

    # xschem refuses to start without a user folder
    home = Path(os.environ.get("HOME") or "/tmp")
    (home / ".xschem").mkdir(parents=True, exist_ok=True)

    target = out / f"{cell}.spice"
    target.unlink(missing_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(kit.xschemrc()),
               "--tcl", "set undo_type memory; set lvs_netlist 1",
               "--preinit", f"source {tcl.resolve()}",
               "-o", str(out.resolve()), "-N", target.name, str((folder / f"{cell}.sch").resolve())]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise NetlistError(f"xschem failed on {cell}: {done.stderr.strip()[-400:]}")
    text = target.read_text()
    if bad := re.findall(r"tcleval|\$::raigm\S*", text):
        raise NetlistError(f"{target}: unresolved sizes {sorted(set(bad))[:3]}")
    placed = {name.upper() for name in re.findall(r"(?im)^x(\w+)\s", text)}
    if missing := sorted(set(record.devices) - placed):
        raise NetlistError(f"{target}: the schematic has no device {', '.join(missing)} of the sizing file")
    if extra := sorted(placed - set(record.devices)):
        raise NetlistError(f"{target}: devices {', '.join(extra)} have no size in the sizing file")
    return target
