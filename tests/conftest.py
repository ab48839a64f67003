from pathlib import Path

import pytest

from raigm import bench, schematic

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "rectifier"
CASES = ROOT / "tests" / "cases"
RUNS = ROOT / "build" / "benches"


@pytest.fixture(scope="session")
def rectifier_netlist():
    """The schematic netlist of the real cell, written afresh once a session."""
    return schematic.netlist("rectifier", root=ROOT)


@pytest.fixture(scope="session")
def run_bench():
    def run(name, netlist, **settings):
        deck = name if Path(name).suffix else BENCHES / f"{name}.sp"
        return bench.run(deck, netlist, root=RUNS, **settings)
    return run
