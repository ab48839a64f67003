import importlib.util
import math

import numpy as np
import pytest

from conftest import ROOT
from raigm import loop

spec = importlib.util.spec_from_file_location("stability_study", ROOT / "doc" / "rectifier" / "stability_study.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

FREQ = np.logspace(-3, 9, 481)


def second_order(zeta, unity=1e3):
    """Return ratio of a leaky integrator (gain 1e6) and one pole whose closed loop has damping zeta."""
    pole = 4 * zeta ** 2 * unity
    return lambda f: 1e6 / ((1 + 1j * f * 1e6 / unity) * (1 + 1j * f / pole))


# SECOND-ORDER RELATION
def test_second_order_overshoot_at_a_damping_of_one_half():
    # zeta 0.5: phase margin atan(1 / sqrt(sqrt(1.25) - 0.5)) = 51.83 degrees, overshoot exp(-pi / sqrt(3)) = 16.30%
    assert study.second_order_overshoot(51.83) == pytest.approx(16.30, abs=0.02)
    assert study.second_order_overshoot(45) > study.second_order_overshoot(50) > 0
    assert study.second_order_overshoot(80) == 0


def test_step_overshoot_of_a_second_order_loop():
    ratio = second_order(0.5)(FREQ)
    margins = loop.margins(FREQ, ratio)
    assert study.step_overshoot(FREQ, ratio / (1 + ratio), margins.unity_hz) == pytest.approx(16.30, abs=0.3)


def test_step_overshoot_of_a_loop_with_a_zero_against_scipy():
    # A left-half-plane zero at half the natural frequency lifts the overshoot of zeta 0.7 well
    # above the 4.6% of the second-order relation
    from scipy import signal
    natural, zeta = 2 * np.pi * 1e3, 0.7
    numerator, denominator = [natural ** 2 / (natural / 2), natural ** 2], [1, 2 * zeta * natural, natural ** 2]
    times, levels = signal.step((numerator, denominator), T=np.linspace(0, 5e-3, 20001))
    expected = 100 * (levels.max() - 1)
    response = np.polyval(numerator, 2j * np.pi * FREQ) / np.polyval(denominator, 2j * np.pi * FREQ)
    assert expected > 20
    assert study.step_overshoot(FREQ, response, 1e3) == pytest.approx(expected, abs=0.3)


# RATIONAL FIT
def test_zeros_of_a_known_rational_function():
    s = 2j * np.pi * FREQ[(FREQ >= 1) & (FREQ <= 1e8)]
    values = (s - 3e4) * (s - 5e4) / ((s + 1e3) * (s + 1e6))
    zeros = study.fit_zeros(*study.aaa(s, values))
    growing = sorted(zero.real for zero in zeros if zero.real > 0 and abs(zero) > 100)
    assert growing == pytest.approx([3e4, 5e4], rel=1e-3)


def test_fit_that_does_not_converge_fails():
    s = 2j * np.pi * FREQ[:50]
    with pytest.raises(SystemExit, match="no rational fit"):
        study.aaa(s, np.random.default_rng(1).normal(size=50) + 0j, most=5)


# LOGS
def write_log(folder, corner, lines):
    run = folder / "spec" / "loop" / corner
    run.mkdir(parents=True)
    (run / "command.log").write_text("\n".join(lines) + "\n")
    return run


def point(name, phase, gain):
    return (f"loop at {name}: gain 40.00 dB, unity 1000 Hz, phase margin {phase:.2f} degrees, "
            f"gain margin {gain:.2f} dB at 5000 Hz, closed loop stable by the Nyquist count")


@pytest.mark.parametrize("order", [1, -1])
def test_table_picks_the_least_of_unequal_points_in_both_orders(tmp_path, capsys, order):
    lines = [point("rest", 30.0, 8.0), point("+20 nA", 40.0, 2.0)][::order]
    write_log(tmp_path, "tt_temp_27_vdd_1.2", lines + ["loop at -4 uA: not regulating, X sits at -0.5 V, outside"])
    study.table(tmp_path)
    row = capsys.readouterr().out.strip().split("\n")[-1]
    assert "| 30.0 (rest, 1e+03) | 2.0 (+20 nA, 5000) |" in row
    assert "-4 uA (not regulating)" in row


def test_log_without_point_lines_fails(tmp_path):
    run = write_log(tmp_path, "tt_temp_27_vdd_1.2", ["loop: no least margin is printed"])
    with pytest.raises(SystemExit, match="no point lines"):
        study.read(run / "command.log")
    with pytest.raises(SystemExit, match="no loop runs"):
        study.table(tmp_path / "missing")


def write_point(run, number, ratio):
    """Probe files whose voltage ratio is ratio and whose current ratio is huge, so that T is ratio."""
    points = run / "points"
    points.mkdir(exist_ok=True)
    columns = lambda vectors: np.column_stack([FREQ] + [part for v in vectors for part in (v.real, v.imag)])
    one = np.ones_like(FREQ, dtype=complex)
    header = "frequency a a b b c c"
    np.savetxt(points / f"point{number}_voltage.txt", columns([-ratio, one, one]), header=header, comments="")
    np.savetxt(points / f"point{number}_current.txt", columns([one, one, -1e-12 * one]), header=header, comments="")


@pytest.mark.parametrize("order", [1, -1])
def test_peak_picks_the_greatest_below_unity_in_both_orders(tmp_path, capsys, order):
    run = write_log(tmp_path, "tt_temp_27_vdd_1.2", [
        "loop at +20 nA: not regulating, the loop gain is -5.0 dB at 0.001 Hz",
        "loop at +200 nA: not regulating, the loop gain is -9.0 dB at 0.001 Hz"])
    peaks = [0.3, 0.6][::order]
    for number, top in zip((1, 3), peaks):
        write_point(run, number, top * np.ones_like(FREQ, dtype=complex))
    study.peak(tmp_path)
    assert capsys.readouterr().out.strip().endswith(": 0.600")
    assert math.isclose(loop.return_ratio(*(loop.read_run(run / "points" / f"point1_{name}.txt")
                                            for name in loop.RUNS))[1][0].real, peaks[0], rel_tol=1e-6)
