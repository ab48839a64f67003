import os
import re
import subprocess
from pathlib import Path

from . import kit, sizing


class NetlistError(Exception):
    pass


def netlist(cell, root=Path("."), build=Path("build")):
    """Write build/CELL/CELL.spice from the xschem schematic, with sizes from the cell's sizing file."""
    record = sizing.read(Path(root) / "cells" / cell / "sizing.toml")
    (Path(root) / "cells" / cell / f"{cell}.params.spice").write_text(sizing.params_text(record))
    target, text = xschem(cell, cell, record, root, build, "set lvs_netlist 1")
    placed = {name.upper() for name in re.findall(r"(?im)^x(\w+)\s", text)}
    if missing := sorted(set(record.devices) - placed):
        raise NetlistError(f"{target}: the schematic has no device {', '.join(missing)} of the sizing file")
    if extra := sorted(placed - set(record.devices)):
        raise NetlistError(f"{target}: devices {', '.join(extra)} have no size in the sizing file")
    return target


def testbench(cell, root=Path("."), build=Path("build")):
    """Write build/CELL/CELL_tb.spice from cells/CELL/CELL_tb.sch, which places the cell through its symbol."""
    record = sizing.read(Path(root) / "cells" / cell / "sizing.toml")
    target, text = xschem(cell, f"{cell}_tb", record, root, build)
    ports = re.search(rf"(?im)^\.subckt\s+{cell}\b(.*)$", text)
    placed = [line.split() for line in text.splitlines() if line.lower().startswith("x") and line.split()[-1] == cell]
    if not ports or not placed:
        raise NetlistError(f"{target}: the testbench does not place {cell} through cells/{cell}/{cell}.sym")
    if wrong := [words for words in placed if len(words) != len(ports[1].split()) + 2]:
        raise NetlistError(f"{target}: {' '.join(wrong[0])} does not match the ports {ports[1].strip()} of {cell}")
    return target


def xschem(cell, name, record, root, build, options=""):
    """Netlist cells/CELL/NAME.sch into build/CELL/NAME.spice with the sizes of the record preloaded.

    The symbols of the project's cells are found as CELL/CELL.sym through the kit's own
    XSCHEM_USER_LIBRARY_PATH, because xschem looks for them in its library path and not beside
    the schematic that places them."""
    folder = Path(root) / "cells" / cell
    out = Path(root) / build / cell
    out.mkdir(parents=True, exist_ok=True)
    tcl = out / "sizing.tcl"
    tcl.write_text(sizing.tcl_text(record))

    # xschem refuses to start without a user folder
    home = Path(os.environ.get("HOME") or "/tmp")
    (home / ".xschem").mkdir(parents=True, exist_ok=True)

    target = out / f"{name}.spice"
    target.unlink(missing_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(kit.xschemrc()),
               "--tcl", f"set undo_type memory; {options}",
               "--preinit", f"source {tcl.resolve()}",
               "-o", str(out.resolve()), "-N", target.name, str((folder / f"{name}.sch").resolve())]
    env = dict(os.environ, XSCHEM_USER_LIBRARY_PATH=str(folder.parent.resolve()))
    done = subprocess.run(command, capture_output=True, text=True, env=env)
    if done.returncode != 0 or not target.is_file():
        raise NetlistError(f"xschem failed on {name} (exit {done.returncode}): "
                           f"{(done.stderr + done.stdout).strip()[-400:] or 'no message'}")
    text = target.read_text()
    if bad := re.findall(r"tcleval|\$::raigm\S*", text):
        raise NetlistError(f"{target}: unresolved sizes {sorted(set(bad))[:3]}")
    if missing := re.findall(r"(?m)^\*\s*(\S+)\s+-\s+(\S+)\s+IS MISSING", text):
        raise NetlistError(f"{target}: xschem found no symbol {missing[0][1]} for {missing[0][0]}")
    return target, text
