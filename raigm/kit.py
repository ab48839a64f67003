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
