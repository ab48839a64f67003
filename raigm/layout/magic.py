import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from . import LayoutError


@dataclass
class Generated:
    cell: str          # cell name in the GDS
    device: str        # kit device, without sky130_fd_pr__
    params: dict       # generator parameters that differ from the kit's defaults

    def tcl(self):
        values = " ".join(f"{key} {_tcl_value(value)}" for key, value in self.params.items())
        return f"draw {self.cell} sky130_fd_pr__{self.device} {{{values}}}"


def _tcl_value(value):
    if isinstance(value, float):
        return f"{value:.4f}".rstrip("0").rstrip(".")
    return str(value)


SCRIPT = """\
proc draw {cell device params} {
    load $cell -silent
    box values 0 0 0 0
    set merged [dict merge [sky130::${device}_defaults] $params]
    sky130::${device}_draw $merged
    gds write $cell.gds
    puts stdout "raigm: wrote $cell.gds"
}
"""


def generate(devices, folder, timeout=120):
    """Draw each device with the kit's Magic generators, one GDS file per cell."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.gds"):
        old.unlink()
    script = folder / "devices.tcl"
    body = [SCRIPT] + [device.tcl() for device in devices] + ["quit -noprompt", ""]
    script.write_text("\n".join(body))

    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magic_rc()), script.name]
    environment = dict(os.environ, PDK_ROOT=str(kit.pdk_root()))
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout,
                              stdin=subprocess.DEVNULL, env=environment)
    except FileNotFoundError:
        raise LayoutError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise LayoutError(f"magic took more than {timeout} s on {script}") from None
    log = folder / "magic.log"
    log.write_text(done.stdout + done.stderr)

    paths = {}
    for device in devices:
        path = folder / f"{device.cell}.gds"
        if not path.is_file():
            raise LayoutError(f"magic did not draw {device.cell} (exit {done.returncode}); see {log}")
        paths[device.cell] = path
    return paths
