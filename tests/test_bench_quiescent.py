import re

import pytest

from conftest import RECTIFIER, ROOT
from raigm import sizing

BOUND = 0.05  # relative; a factor of two or a lost 24 nA branch falls outside
NARROW_GAIN = 1.2  # W = 1 um devices carry about 20% more than their W ratio

# Branches from VDD at rest. The IBIAS mirrors copy the reference diode MPB. MPBC is fed by
# MNS, which copies MBA and so the current of MPX. MPN feeds the cascode bias diode MBN. The
# diode M3 carries the negative half, which is off at rest, and M4D has its gate at VDD.
IBIAS_MIRRORS = ("MPX", "MPT", "MPIB", "MPA", "MPL2", "MPL2B", "MPN")


def ratio(device):
    gain = NARROW_GAIN if device.w == 1 else 1.0
    return gain * device.w / device.l


def hand_supply_ua(record):
    reference = record.bias["ibias_na"] * 1e-3
    mirror = {name: reference * ratio(record.device(name)) / ratio(record.device("MPB")) for name in IBIAS_MIRRORS}
    cascode_bias = mirror["MPX"] * ratio(record.device("MNS")) / ratio(record.device("MBA"))
    return reference + sum(mirror.values()) + cascode_bias


def agrees(simulated, hand, bound=BOUND):
    return abs(simulated / hand - 1) <= bound


def test_quiescent_bench_matches_the_bias_branches(simulate, rectifier_netlist):
    hand = hand_supply_ua(sizing.read(ROOT / "cells" / "rectifier" / "sizing.toml"))
    done = simulate("quiescent", config=RECTIFIER, corner="tt", at=("temp=27", "vdd=1.2"), schematic=True)
    simulated = done.only("quiescent", "supply_ua")
    assert agrees(simulated, hand), f"quiescent bench {simulated:.4f} uA against {hand:.4f} uA by hand"


def test_every_ibias_mirror_is_in_the_hand_sum(rectifier_netlist):
    gates = re.findall(r"(?im)^x(\w+) \S+ (\S+) \S+ \S+ sky130_fd_pr__pfet", rectifier_netlist.read_text())
    mirrors = {name.upper() for name, gate in gates if gate.upper() == "IBIAS"}
    assert mirrors == {"MPB", *IBIAS_MIRRORS}


# HAND CALCULATION
@pytest.mark.parametrize("simulated, expected", [(1.049, True), (1.051, False), (0.951, True), (0.949, False),
                                                  (2.0, False), (0.5, False)])
def test_bound_just_past_each_side(simulated, expected):
    assert agrees(simulated, 1.0) is expected


def test_hand_sum_of_a_known_sizing(tmp_path):
    text = "[bias]\nibias_na = 40.0\n"
    for name, w, l in [("MPB", 2, 8), ("MPX", 2, 8), ("MPT", 4, 8), ("MPIB", 1, 8), ("MPA", 2, 8),
                       ("MPL2", 2, 4), ("MPL2B", 1, 8), ("MPN", 2, 8), ("MBA", 8, 4), ("MNS", 8, 4)]:
        text += f"[device.{name}]\nw = {w}\nl = {l}\n"
    (tmp_path / "sizing.toml").write_text(text)
    hand = hand_supply_ua(sizing.read(tmp_path / "sizing.toml"))
    assert hand == pytest.approx(0.040 * (1 + 1 + 2 + 0.6 + 1 + 2 + 0.6 + 1 + 1))


def test_sizing_without_a_branch_fails(tmp_path):
    (tmp_path / "sizing.toml").write_text("[bias]\nibias_na = 40.0\n[device.MPB]\nw = 2\nl = 8\n")
    with pytest.raises(sizing.SizingError, match="no device"):
        hand_supply_ua(sizing.read(tmp_path / "sizing.toml"))


def test_garbled_sizing_fails(tmp_path):
    (tmp_path / "sizing.toml").write_text("[bias\nibias_na = forty\n")
    with pytest.raises(sizing.SizingError):
        sizing.read(tmp_path / "sizing.toml")
