import os
from pathlib import Path

KIT = "sky130A"
DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt", "res_xhigh_po_0p35", "cap_mim_m3_1")
CORNERS = ("tt", "ss", "ff", "sf", "fs")


class KitError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def kit_path(kit=KIT):
    if kit != KIT:
        raise KitError(f"unknown kit {kit!r}: only {KIT} is supported")
    path = pdk_root() / kit
    if not path.is_dir():
        raise KitError(f"{path} does not exist")
    return path


def model_library(kit=KIT):
    path = kit_path(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"the kit's model library {path} does not exist")
    return path


def xschemrc(kit=KIT):
    return kit_path(kit) / "libs.tech" / "xschem" / "xschemrc"


def magic_rc(kit=KIT):
    return kit_path(kit) / "libs.tech" / "magic" / f"{kit}.magicrc"


def section(library, name):
    """The lines of one section of the combined model library, with its includes made absolute.

    ngspice took about 5 s to read a section through .lib, and 0.3 s for the same lines given
    directly, so the decks that load the models once a process take the lines."""
    library = Path(library)
    if not library.is_file():
        raise KitError(f"the model library {library} does not exist")
    inside, lines = False, []
    for line in library.read_text().splitlines():
        words = line.split()
        if not inside:
            inside = len(words) == 2 and words[0].lower() == ".lib" and words[1] == name
            continue
        if words and words[0].lower() == ".endl":
            return lines
        if words and words[0].lower() == ".lib":
            raise KitError(f"the section {name!r} of {library} reads another section ({line.strip()}), "
                           "which raigm does not follow")
        if words and words[0].lower() == ".include":
            target = " ".join(words[1:]).strip("\"'")
            line = f".include {(library.parent / target).resolve()}"
        lines.append(line)
    raise KitError(f"the model library {library} has no section {name!r}" if not inside else
                   f"the section {name!r} of {library} has no .endl")
