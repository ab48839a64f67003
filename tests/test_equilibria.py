import pytest

from conftest import CASES, signoff_sim
from raigm.equilibria import SWEEP, Equilibrium, equilibria, main, read

STEP = 20e-3  # of the sweep in benches/rectifier/equilibria.sp
CLOSE = STEP / 10  # an answer one point off falls outside, and so does a cubic root read far off

# Roots built into the behavioural cells
ONE_STATE = (0.2013,)
TWO_STATES = (0.1103, 0.5047, 0.8996)


# BEHAVIOURAL CELLS THROUGH THE BENCH
@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    runs = {}
    for name in ("one_state", "two_states"):
        out = tmp_path_factory.mktemp(name)
        # signoff_sim has no cores argument, so -j 1 goes in with the bench name
        done = signoff_sim(out, "equilibria -j 1", case=CASES / f"{name}.spice")
        assert done.status == 0, done.text
        sweeps = sorted((out / "spec" / "equilibria").glob(f"*/{SWEEP}"))
        assert len(sweeps) == 1, f"expected one {SWEEP} under {out}:\n{done.text}"
        runs[name] = done, equilibria(*read(sweeps[0]))
    return runs


def test_one_state_cell_has_one_stable_rest(cells):
    done, points = cells["one_state"]
    assert done.only("equilibria", "equilibria") == 1
    assert done.only("equilibria", "states") == 1
    assert [point.volts for point in points] == pytest.approx(ONE_STATE, abs=CLOSE)
    assert [point.stable for point in points] == [True]


def test_two_state_cell_has_an_unstable_point_between_its_states(cells):
    done, points = cells["two_states"]
    assert done.only("equilibria", "equilibria") == 3
    assert done.only("equilibria", "states") == 2
    assert [point.volts for point in points] == pytest.approx(TWO_STATES, abs=CLOSE)
    assert [point.stable for point in points] == [True, False, True]


# HAND SWEEPS
def found(name):
    return [(point.volts, point.stable) for point in equilibria(*read(CASES / name))]


def test_exact_zero_counts_once():
    assert found("sweep_exact_zero.txt") == [(0.1, True)]


def test_run_of_zeros_counts_once():
    assert equilibria([0.0, 0.1, 0.2, 0.3], [-1e-9, 0.0, 0.0, 1e-9]) == [Equilibrium(pytest.approx(0.15), pytest.approx(2e-9 / 0.3))]


def test_crossing_between_the_last_two_points(capsys):
    assert found("sweep_last_two.txt") == [(pytest.approx(0.225), True)]
    assert main([str(CASES / "sweep_last_two.txt")]) == 0
    assert capsys.readouterr().out.endswith("equilibria = 1\nstates = 1\n")


@pytest.mark.parametrize("name, expected", [
    ("sweep_rise_fall.txt", [(0.025, True), (0.325, False)]),
    ("sweep_fall_rise.txt", [(0.025, False), (0.325, True)]),
])
def test_unequal_crossings_in_either_order(name, expected):
    assert found(name) == [(pytest.approx(volts), stable) for volts, stable in expected]


@pytest.mark.parametrize("name, message", [
    ("sweep_no_header.txt", "header"),
    ("sweep_missing_column.txt", "2 columns under a header of 3"),
    ("sweep_word.txt", "not a number"),
    ("sweep_nan.txt", "not a finite number"),
    ("sweep_two_points.txt", "holds 2 points"),
    ("sweep_falling.txt", "does not rise"),
    ("sweep_no_crossing.txt", "keeps one sign"),
])
def test_unusable_sweep_fails(capsys, name, message):
    assert main([str(CASES / name)]) == 1
    assert message in capsys.readouterr().err


def test_missing_sweep_fails(tmp_path, capsys):
    assert main([str(tmp_path / SWEEP)]) == 1
    assert "no sweep" in capsys.readouterr().err


def test_empty_sweep_fails(tmp_path, capsys):
    (tmp_path / SWEEP).write_text("")
    assert main([str(tmp_path / SWEEP)]) == 1
    assert "header" in capsys.readouterr().err


def test_error_names_the_line_in_the_file(capsys):
    assert main([str(CASES / "sweep_blank_line.txt")]) == 1
    assert "line 5: not a number" in capsys.readouterr().err


# COMMAND LINE
def test_no_sweep_and_no_signoff_folder_is_a_usage_error(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 2
    assert "usage" in capsys.readouterr().err
