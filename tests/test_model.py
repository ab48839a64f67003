import subprocess

import pytest

from raigm.views import LIMIT, ViewError, compare, row_figures

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "model"
MODEL = ROOT / "signoff" / "rectifier_model.toml"
CELL = ROOT / "signoff" / "rectifier.toml"
OSDI = ROOT / "build" / "models" / "rectifier.osdi"
LAYOUT = ROOT / "build" / "rectifier" / "rectifier.gds"
BENCHES = ["transfer", "halves", "quiescent"]
PLACE = ["--corner", "tt", "--at", "temp=27", "--at", "vdd=1.2", "--samples", "0"]
FIGURES = {"rectified_error": "transfer.error_pct", "asymmetry": "halves.asymmetry_pct",
           "quiescent": "quiescent.supply_ua"}


def signoff_sim(config, out, *options):
    """values.csv of the three benches at tt, 27 C, 1.2 V, with every row measured."""
    command = ["signoff", "sim", str(config), *BENCHES, *PLACE, *options, "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr

    # Exit status 1 means a row missed its limit, as asymmetry_full_scale does on the cell. A run
    # that failed leaves its row not measured, and compare() also refuses a row that one side lacks.
    assert done.returncode in (0, 1), f"{' '.join(command)} exited with {done.returncode}:\n{text}"
    assert "not measured" not in text, f"{' '.join(command)} left a row not measured:\n{text}"
    return out / "spec" / "values.csv"


def outside(comparisons):
    return [str(one) for one in comparisons if not one.within]


# COMPARISON
def test_just_inside_every_limit_passes():
    comparisons = compare(CASES / "inside.csv", CASES / "cell.csv", FIGURES)
    assert len(comparisons) == 4
    assert outside(comparisons) == []


@pytest.mark.parametrize("case, row", [
    ("past_rectified_high", "rectified_error"),
    ("past_rectified_low", "rectified_error"),
    ("past_asymmetry", "asymmetry"),
    ("past_quiescent", "quiescent"),
])
def test_just_past_a_limit_fails(case, row):
    comparisons = compare(CASES / f"{case}.csv", CASES / "cell.csv", FIGURES)
    assert [one.row for one in comparisons if not one.within] == [row]


def test_unequal_values_fail_in_both_orders():
    forward = compare(CASES / "apart.csv", CASES / "cell.csv", FIGURES)
    backward = compare(CASES / "cell.csv", CASES / "apart.csv", FIGURES)
    assert len(outside(forward)) == len(outside(backward)) == 4


def test_measures():
    inside = {one.row: one.measure for one in compare(CASES / "inside.csv", CASES / "cell.csv", FIGURES)}
    assert inside["asymmetry"] == pytest.approx(9.99)
    assert inside["quiescent"] == pytest.approx(0.4399 / 0.4)
    assert LIMIT == 0.10


@pytest.mark.parametrize("case", ["garbled_value", "nan_value", "short_line", "no_header", "header_only",
                                  "missing_row", "extra_value", "other_place"])
def test_garbled_or_unlike_values_fail(case):
    with pytest.raises(ViewError):
        compare(CASES / f"{case}.csv", CASES / "cell.csv", FIGURES)
    with pytest.raises(ViewError):
        compare(CASES / "cell.csv", CASES / f"{case}.csv", FIGURES)


def test_missing_values_fail(tmp_path):
    with pytest.raises(ViewError, match="no values"):
        compare(tmp_path / "values.csv", CASES / "cell.csv", FIGURES)
    with pytest.raises(ViewError, match="no values"):
        compare(CASES / "cell.csv", tmp_path / "values.csv", FIGURES)


def test_row_without_a_comparison_fails():
    with pytest.raises(ViewError, match="no comparison"):
        compare(CASES / "cell.csv", CASES / "cell.csv", {**FIGURES, "quiescent": "step.overshoot_pct"})
    with pytest.raises(ViewError, match="no comparison"):
        compare(CASES / "cell.csv", CASES / "cell.csv", {"asymmetry": "halves.asymmetry_pct"})


def test_row_figures_read_the_included_limits():
    figures = row_figures(MODEL, ROOT)
    assert figures["quiescent"] == "quiescent.supply_ua"
    assert figures["rectified_error_coupling"] == "transfer.source_error_pct"


def test_garbled_configuration_fails(tmp_path):
    broken = tmp_path / "broken.toml"
    broken.write_text('include = "signoff/rectifier.limits.toml"\n[[spec]\n')
    with pytest.raises(ViewError):
        row_figures(broken, ROOT)


# MODEL AGAINST THE EXTRACTED CELL
@pytest.fixture(scope="module")
def osdi():
    OSDI.unlink(missing_ok=True)
    done = subprocess.run(["make", str(OSDI.relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0 and OSDI.is_file(), f"openvaf did not build {OSDI}:\n{done.stdout}{done.stderr}"
    return OSDI


@pytest.fixture(scope="module")
def cell_values(tmp_path_factory):
    assert LAYOUT.is_file(), f"no layout at {LAYOUT}: run make rectifier first"
    return signoff_sim(CELL, tmp_path_factory.mktemp("cell_check"), "-j", "2")


def test_model_compiles(osdi):
    assert osdi.stat().st_size > 0


def test_configuration_validates():
    done = subprocess.run(["signoff", "validate", str(MODEL)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


# Within 10% is taken on the quantity behind each figure, model over cell:
# - A rectified-current figure is error_pct against 2|I_in|/pi, with I_in from the run's own
#   R_in, so 1 + error_pct/100 is the mean rectified current for a unit of input current. The
#   ratio of the two must lie within 0.9 to 1.1. The error itself can be near zero, where a
#   relative bound on it would mean nothing.
# - The asymmetry is already (Q+ - Q-) over the mean half charge in percent, so the model must
#   hold it within 10 points, that is 10% of the mean half charge moved from one half to the
#   other. The mean half charge itself is held by the rectified-current rows.
# - The supply current's ratio must lie within 0.9 to 1.1.
def test_model_within_ten_percent_of_the_cell(osdi, cell_values, tmp_path):
    model_values = signoff_sim(MODEL, tmp_path / "model_check", "--schematic", "-j", "1")
    comparisons = compare(model_values, cell_values, row_figures(MODEL, ROOT))
    report = "\n".join(str(one) for one in comparisons)
    assert {"rectified_error", "asymmetry", "quiescent"} <= {one.row for one in comparisons}, report
    assert outside(comparisons) == [], report
