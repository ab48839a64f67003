"""Device figures of the sizing against separate ngspice runs, and their refusals.

The devices here are one finger of the tables' width (5 um). A narrower finger carries a different
current at the same VGS in the kit's binned models (-6% for a 4 um NMOS, +15% for a 2 um PMOS at
L = 8 um), which the sizing avoids by drawing fingers of the tables' width.
"""

import json
import math

import numpy as np
import pytest

from raigm import pelgrom, size, table

from conftest import ROOT, op_figures

FIT = ROOT / "build" / "tables" / "tt" / "pelgrom.json"
BOUND = 1.2  # measured over predicted spread, either way


@pytest.fixture(scope="module")
def coefficients():
    return size.load_pelgrom(FIT)


def two_devices(device, w, l, vgs, vds_ref, vds_copy, temp, folder):
    """Drain currents of a reference and a copy sharing a gate voltage, from one ngspice .op."""
    sign, _ = table.DEVICES[device]
    sources = [f"Vg g 0 {sign * vgs:.6f}", f"Vr dr 0 {sign * vds_ref:.6f}", f"Vc dc 0 {sign * vds_copy:.6f}"]
    found = op_figures(device, [("ref", "dr", "g", "0", l, w), ("copy", "dc", "g", "0", l, w)], sources, temp,
                       folder)
    return found["ref"][0], found["copy"][0]


@pytest.mark.parametrize("device, w, l, current, vds_ref, vds_copy, temp", [
    ("nfet_01v8_lvt", 5.0, 4.0, 60e-9, 0.13, 0.6, 27.0),    # the copy's drain higher: it carries more
    ("nfet_01v8_lvt", 5.0, 4.0, 60e-9, 0.6, 0.13, 27.0),    # and lower: less
    ("pfet_01v8_lvt", 5.0, 2.8, 60e-9, 0.45, 1.0, -40.0),
])
def test_drain_error_matches_a_two_device_run(device, w, l, current, vds_ref, vds_copy, temp, tmp_path):
    predicted = size.drain_error(device, "tt", temp, w, l, current, vds_ref, vds_copy)
    vgs = size.operating_point(device, "tt", temp, w, l, current, vds_ref).vgs
    ref, copy = two_devices(device, w, l, vgs, vds_ref, vds_copy, temp, tmp_path / "op")
    assert ref == pytest.approx(current, rel=0.02)
    measured = copy / ref - 1
    assert abs(measured) > 0.02  # a case that a swapped sense or a factor of 2 would show
    assert predicted == pytest.approx(measured, rel=0.1)


@pytest.mark.parametrize("device, w, l, vds", [("nfet_01v8_lvt", 5.0, 4.0, 0.3), ("pfet_01v8_lvt", 5.0, 8.0, 0.4)])
def test_mirror_sigma_predicts_a_40_pair_run(coefficients, device, w, l, vds, tmp_path):
    # The -40 C point, where gm/ID and so the mismatch of a mirror is highest
    point = size.operating_point(device, "tt", -40.0, w, l, 60e-9, vds)
    pairs = pelgrom.current_pairs(device, w, l, point.vgs, vds, -40.0, samples=40, seed=2001, folder=tmp_path)
    assert len(pairs) == 40
    measured = float(np.std(pairs, ddof=1))
    predicted = size.mirror_sigma(coefficients, device, -40.0, w, l, point.gm_id)
    ratio = measured / predicted
    assert 1 / BOUND < ratio < BOUND, f"{device}: {measured:.4f} measured, {predicted:.4f} predicted"
    # A definition off by sqrt(2) either way falls outside the same bound
    assert not 1 / BOUND < ratio * math.sqrt(2) < BOUND
    assert not 1 / BOUND < ratio / math.sqrt(2) < BOUND


def test_mirror_sigma_follows_its_formula():
    coefficients = {"nfet_01v8_lvt": {27.0: (6e-3, 0.0)}, "pfet_01v8_lvt": {27.0: (3e-3, 0.04)}}
    assert size.mirror_sigma(coefficients, "nfet_01v8_lvt", 27, 4.0, 4.0, 25.0) == pytest.approx(
        math.sqrt(2) * 25 * 6e-3 / 4)
    assert size.mirror_sigma(coefficients, "pfet_01v8_lvt", 27, 1.0, 1.0, 10.0) == pytest.approx(
        math.sqrt(2) * 0.05)
    with pytest.raises(size.SizeError, match="no nfet_01v8_lvt at 85 C"):
        size.mirror_sigma(coefficients, "nfet_01v8_lvt", 85, 4.0, 4.0, 25.0)


def test_width_for_and_operating_point_agree():
    w = size.width_for("nfet_01v8_lvt", "tt", 27.0, 4.0, 20.0, 60e-9, 0.3)
    # Scaled to a whole finger, the current density and so gm/ID move; at the same density they agree
    point = size.operating_point("nfet_01v8_lvt", "tt", 27.0, 5.0, 4.0, 60e-9 * 5.0 / w, 0.3)
    assert point.gm_id == pytest.approx(20.0, rel=0.01)
    with pytest.raises(size.SizeError, match="nf = 1.5 is not a whole number"):
        size.operating_point("nfet_01v8_lvt", "tt", 27.0, 5.0, 4.0, 60e-9, 0.3, nf=1.5)


@pytest.mark.parametrize("w, l, current, message", [
    (5.0, 3.0, 60e-9, "L = 3 um is not a length of the table"),
    (0.0, 4.0, 60e-9, "W = 0.0 is not a positive number"),
    (5.0, 4.0, -1e-9, "ID = -1e-09 is not a positive number"),
    (5.0, 4.0, float("nan"), "ID = nan is not a positive number"),
    (5.0, 32.0, 60e-9, "outside the table"),
    (4.0, 4.0, 60e-9, "gives 4 um fingers; the tables hold 5 um fingers"),
    (12.0, 4.0, 60e-9, "gives 6 um fingers"),
])
def test_bad_device_sizes_are_refused(w, l, current, message):
    with pytest.raises((size.SizeError, table.TableError), match=message):
        size.operating_point("nfet_01v8_lvt", "tt", 27.0, w, l, current, 0.3)


def test_a_missing_or_garbled_fit_is_refused(tmp_path):
    with pytest.raises(size.SizeError, match="no Pelgrom fit"):
        size.load_pelgrom(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    for text in ("not json", json.dumps({"coefficients": {"nfet_01v8_lvt": {"27": {"a_vt_mv_um": 5}}}}),
                 json.dumps({"coefficients": {"nfet_01v8_lvt": {"27": {"a_vt_mv_um": -5, "a_beta_pct_um": 0}}}})):
        bad.write_text(text)
        with pytest.raises(size.SizeError):
            size.load_pelgrom(bad)


# SIZING SPECIFICATION

SPEC = ROOT / "specs" / "rectifier.toml"
ROWS = [ROOT / "signoff" / "rectifier.limits.toml", ROOT / "signoff" / "rectifier.toml"]


def test_the_rectifier_spec_reads():
    spec = size.read_spec(SPEC, ROWS)
    assert spec.ibias == pytest.approx(40e-9) and spec.r_in == pytest.approx(25e3)
    assert spec.low_side == {"process": "ff", "temp": 85.0, "vdd": 1.08}
    assert spec.top_side == {"process": "ss", "temp": -40.0, "vdd": 1.08}
    assert spec.targets["asymmetry_3sigma"].spread == 1.2
    assert {t.row for t in spec.targets.values()} <= {"rectified_error", "asymmetry", "asymmetry_mc",
                                                      "loop_phase_margin", "quiescent", "area"}


def edited(tmp_path, old, new):
    text = SPEC.read_text()
    assert old in text, old
    path = tmp_path / "spec.toml"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ('kit = "sky130A"', 'kit = "nokit"', "unknown kit 'nokit'"),
    ("max = 10800.0", "max = 12000.1", "looser than the row area's max 12000 um2"),
    ("max = 1.2\n", "max = 1.6\n", "looser than the row quiescent's max 1.5 uA"),
    ('row = "loop_phase_margin"', 'row = "ringing"', "serves row 'ringing', which the sign-off does not have"),
    ("min = 50.0", "min = 49.9", "looser than the row loop_phase_margin's min 50 deg"),
    ("spread = 1.2", "spread = 0.9", "spread 0.9, below 1"),
    ("ibias_na = 40.0", "ibias_na = -40.0", "bias.ibias_na = -40.0 must be above 0"),
    ("r_in_kohm = 25.0", 'r_in_kohm = "25"', "bias.r_in_kohm = '25' is not a number"),
    ('process = "ff"', 'process = "xx"', "corners.low_side.process 'xx' is not one of"),
    ("temp = -40.0, vdd", "temp = -30.0, vdd", "corners.top_side.temp -30 C is not a table temperature"),
    ("min = 50.0", "min = 50.0\nmax = 90.0", "needs one of min and max"),
    ('name = "area"', 'name = "quiescent"', "a target needs a name of its own"),
    ('unit = "deg"', 'units = "deg"', "unknown keys units"),
    ("[bias]", "[bias]\nextra = 1\n[other]", "unknown keys other"),
])
def test_a_bad_spec_is_refused(tmp_path, old, new, message):
    with pytest.raises(size.SizeError, match=message):
        size.read_spec(edited(tmp_path, old, new), ROWS)


def test_a_target_just_at_its_row_limit_reads_and_just_past_fails(tmp_path):
    assert size.read_spec(edited(tmp_path, "max = 10800.0", "max = 12000.0"), ROWS).targets["area"].value == 12000
    # A project row that binds the headroom target in its own unit, to check a min bound both ways
    rows = tmp_path / "rows.toml"
    rows.write_text('[[spec]]\nname = "rectified_error"\nmin = 50.0\nunit = "mV"\n')
    assert size.read_spec(SPEC, ROWS + [rows]).targets["headroom"].value == 50
    rows.write_text('[[spec]]\nname = "rectified_error"\nmin = 50.01\nunit = "mV"\n')
    with pytest.raises(size.SizeError, match="looser than the row rectified_error's min 50.01 mV"):
        size.read_spec(SPEC, ROWS + [rows])


def test_a_missing_or_garbled_spec_is_refused(tmp_path):
    with pytest.raises(size.SizeError, match="does not exist"):
        size.read_spec(tmp_path / "none.toml", ROWS)
    bad = tmp_path / "bad.toml"
    bad.write_text("cell = \n")
    with pytest.raises(size.SizeError, match="bad.toml"):
        size.read_spec(bad, ROWS)
    with pytest.raises(size.SizeError, match="sign-off file .* does not exist"):
        size.read_spec(SPEC, [tmp_path / "none.toml"])


# PICKING A SIZING

TARGETS = {
    "quiescent": size.Target("quiescent", "quiescent", "uA", "max", 1.2),
    "phase_margin": size.Target("phase_margin", "loop_phase_margin", "deg", "min", 50.0),
    "asymmetry_3sigma": size.Target("asymmetry_3sigma", "asymmetry_mc", "%", "max", 10.0, spread=1.2),
}


def candidate(name, area, quiescent=1.0, phase=55.0, mc=(2.0, 5.0)):
    return size.Candidate(name, area, {"quiescent": quiescent, "phase_margin": phase, "asymmetry_3sigma": mc})


def test_least_area_picks_the_smaller_in_either_order():
    small, large = candidate("small", 5000.0), candidate("large", 9000.0)
    assert size.least_area([small, large], TARGETS).name == "small"
    assert size.least_area([large, small], TARGETS).name == "small"


@pytest.mark.parametrize("figures, missed", [
    (dict(quiescent=1.2001), "quiescent 1.2 against at most 1.2"),
    (dict(phase=49.99), "phase_margin 49.99 against at least 50"),
    # |mean| + 1.2 x 3 sigma just past 10: a mean of either sign counts
    (dict(mc=(2.0, 6.667)), "asymmetry_3sigma 10 against at most 10"),
    (dict(mc=(-2.0, 6.667)), "asymmetry_3sigma 10 against at most 10"),
])
def test_a_candidate_just_past_a_target_is_refused(figures, missed):
    past = candidate("past", 1000.0, **figures)
    assert size.least_area([past, candidate("met", 8000.0)], TARGETS).name == "met"
    with pytest.raises(size.SizeError, match="past: " + missed):
        size.least_area([past], TARGETS)


def test_a_candidate_just_inside_every_target_is_taken():
    inside = candidate("inside", 1000.0, quiescent=1.2, phase=50.0, mc=(2.0, 6.666))
    assert size.least_area([candidate("other", 2000.0), inside], TARGETS).name == "inside"


@pytest.mark.parametrize("bad, message", [
    (size.Candidate("c", 100.0, {"quiescent": 1.0, "phase_margin": 50.0}), "no figure for target asymmetry_3sigma"),
    (candidate("c", 100.0, mc=3.0), "needs a mean and a 3 sigma"),
    (candidate("c", 100.0, mc=(1.0, -1.0)), "negative 3 sigma"),
    (candidate("c", 100.0, quiescent=float("nan")), "is not a number"),
    (candidate("c", -5.0), "area of c = -5.0 must be above 0"),
])
def test_garbled_candidates_are_refused(bad, message):
    with pytest.raises(size.SizeError, match=message):
        size.least_area([bad], TARGETS)
    with pytest.raises(size.SizeError, match="no candidate to pick from"):
        size.least_area([], TARGETS)


def test_asymmetry_sigma_adds_its_terms_by_hand():
    coefficients = {"nfet_01v8_lvt": {27.0: (6e-3, 0.0)}, "pfet_01v8_lvt": {27.0: (10e-3, 0.0)}}
    n = size.Mirror("nfet_01v8_lvt", 4.0, 4.0, 25.0)             # sqrt(2) x 25 x 6e-3 / 4 = 5.303%
    degenerated = size.Mirror("nfet_01v8_lvt", 4.0, 4.0, 25.0, 0.5)  # 5.303% / 1.5 = 3.536%
    p = size.Mirror("pfet_01v8_lvt", 10.0, 10.0, 20.0)           # sqrt(2) x 20 x 10e-3 / 10 = 2.828%
    terms = size.asymmetry_sigma(coefficients, 27.0, n, [degenerated, p], [(60e-9, n), (40e-9, p)], 0.25e-6)
    assert terms["positive"] == pytest.approx(0.05303, rel=1e-3)
    assert terms["negative_copy"] == pytest.approx(0.03536, rel=1e-3)
    assert terms["negative_mirror"] == pytest.approx(0.02828, rel=1e-3)
    delta = math.hypot(60e-9 * 0.05303, 40e-9 * 0.02828)           # 3.35 nA
    assert terms["trip_delta_a"] == pytest.approx(delta, rel=1e-3)
    assert terms["trip"] == pytest.approx(2 * delta / 0.25e-6, rel=1e-3)
    assert terms["total"] == pytest.approx(math.sqrt(0.05303 ** 2 + 0.03536 ** 2 + 0.02828 ** 2
                                                     + (2 * delta / 0.25e-6) ** 2), rel=1e-3)


@pytest.mark.parametrize("change, message", [
    (dict(mean_input=0.0), "mean input = 0.0 must be above 0"),
    (dict(negative="one"), "needs the M2 to M5 and the M3 to M4 mirror"),
    (dict(trip=[(-1e-9, None)]), "trip current = -1e-09 must be above 0"),
    (dict(degeneration=-0.1), "degeneration gm R = -0.1 is negative"),
])
def test_asymmetry_sigma_refuses_bad_input(change, message):
    coefficients = {"nfet_01v8_lvt": {27.0: (6e-3, 0.0)}}
    n = size.Mirror("nfet_01v8_lvt", 4.0, 4.0, 25.0, change.pop("degeneration", 0.0))
    args = dict(positive=n, negative=[n, n], trip=[(60e-9, n)], mean_input=0.25e-6)
    args.update(change)
    with pytest.raises(size.SizeError, match=message):
        size.asymmetry_sigma(coefficients, 27.0, **args)
