import re
from pathlib import Path

import pytest

from conftest import BENCHES, CASES
from raigm import bench
from raigm.bench import BenchError, Run


# HEADER
def test_header_writes_out_the_corner_section():
    lines = bench.header("ss", temp=-40, vdd=1.08).split("\n")
    includes = [Path(line.split()[1]) for line in lines if line.startswith(".include")]
    assert includes and all(path.is_absolute() and path.is_file() for path in includes)
    assert any("parameters_fet_ss" in path.name for path in includes)
    assert ".temp -40" in lines and ".param vdd=1.08" in lines
    assert not any(line.startswith(".lib") for line in lines)


def test_parameters_follow_the_deck_defaults():
    text = bench.assemble(BENCHES / "transfer.sp", CASES / "full_wave.spice", params={"iout_v": 0.45})
    defaults = text.index(".param iout_v=0 iout_top=0")
    assert text.rindex(".param iout_v=0.45") > defaults
    assert text.rindex(".param vdd=1.2") > defaults
    assert text.startswith("rectifier transfer\n") and text.endswith("\n.end\n")


def test_relative_include_is_made_whole():
    text = bench.assemble(BENCHES / "quiescent.sp", CASES / "full_wave.spice")
    found = re.search(r"(?m)^\.include (\S*rectifier\.params\.spice)$", text)
    assert found and Path(found[1]).is_absolute()


@pytest.mark.parametrize("settings, message", [
    ({"corner": "tm"}, "unknown corner"),
    ({"pdk": "nokit"}, "nokit"),
    ({"params": {"2amp": 1}}, "not a parameter name"),
])
def test_wrong_settings_fail(settings, message):
    with pytest.raises(BenchError, match=message):
        bench.assemble(BENCHES / "halves.sp", CASES / "full_wave.spice", **settings)


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "include.sp"
    deck.write_text("include\n.include absent.spice\n.end\n")
    with pytest.raises(BenchError, match="does not exist"):
        bench.assemble(deck, CASES / "full_wave.spice")


# RUNS
def test_missing_ngspice_fails(run_bench, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="ngspice is not on the PATH"):
        run_bench("quiescent", CASES / "full_wave.spice")


def test_each_run_has_its_own_folder(run_bench):
    first = run_bench("quiescent", CASES / "full_wave.spice")
    second = run_bench("quiescent", CASES / "full_wave.spice")
    assert first.folder != second.folder
    assert "set num_threads=1" in (second.folder / ".spiceinit").read_text()
    assert first.figures == second.figures
    assert first.cpu_seconds > 0


# LOG READING
def test_fallback_operating_point_is_trouble():
    assert bench.troubles("Warning: source stepping failed\nNote: Transient op started\n")
    assert bench.troubles("Error: measure  m2  avg(TRIG) : no such vector as 'nosuch'\n")
    assert not bench.troubles("error_pct = -3.2\nNote: Dynamic gmin stepping completed\n")


@pytest.mark.parametrize("values", [[], [1.0, 2.0], [2.0, 1.0]])
def test_single_figure_must_be_printed_once(values):
    run = Run(Path("folder"), {"asymmetry_pct": values} if values else {})
    with pytest.raises(BenchError, match=f"printed {len(values)} times"):
        run.only("asymmetry_pct")


def test_single_figure_printed_once():
    assert Run(Path("folder"), {"asymmetry_pct": [-1.5]}).only("ASYMMETRY_PCT") == -1.5
