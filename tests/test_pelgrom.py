"""Pelgrom fit against a separate pair run and the kit's own coefficient."""

import json
import math
import re

import numpy as np
import pytest

from raigm import kit, pelgrom

from conftest import ROOT

# The fit of make tables takes seeds 1 to 40, a process each; the 40 pairs run in one process from seed 1001,
# at an area the fit does not hold
FIT = ROOT / "build" / "tables" / "tt" / "pelgrom.json"
PAIR_W, PAIR_L = 2.0, 4.5  # 9 um2
BOUND = 1.2  # measured over predicted spread, either way


@pytest.fixture(scope="module")
def fit():
    if not FIT.is_file():
        pytest.fail(f"no fit at {FIT}: run make tables first")
    return json.loads(FIT.read_text())


@pytest.fixture(scope="module")
def pairs(tmp_path_factory):
    return pelgrom.pair_offsets(PAIR_W, PAIR_L, samples=40, seed=1001, folder=tmp_path_factory.mktemp("pairs"))


def kit_coefficient(device):
    """The kit's VT mismatch coefficient (V um), read from its global parameters."""
    text = (kit.model_library().parent / "continuous" / "models_global.spice").read_text()
    found = re.findall(rf"sw_mm_vth0_sky130_fd_pr__{device}\s*=\s*([-+0-9.eE]+)", text)
    assert len(found) == 1, f"the kit sets sw_mm_vth0 of {device} {len(found)} times"
    return float(found[0])


def test_the_fit_has_every_device_and_temperature(fit):
    assert fit["samples"] == 40 and fit["seeds"] == [1, 40] and fit["section"] == "tt_mm"
    for device in pelgrom.KINDS:
        assert sorted(fit["coefficients"][device], key=float) == ["-40", "27", "85"]


@pytest.mark.parametrize("device", pelgrom.KINDS)
def test_fitted_a_vt_predicts_the_spread_of_a_pair(fit, pairs, device):
    figures = fit["coefficients"][device]["27"]
    offsets, id_over_gm = pairs[device]
    assert len(offsets) == 40
    measured = float(np.std(offsets, ddof=1))
    predicted = pelgrom.pair_sigma(figures["a_vt_mv_um"] * 1e-3, figures["a_beta_pct_um"] * 1e-2, PAIR_W, PAIR_L,
                                   id_over_gm)
    ratio = measured / predicted
    assert 1 / BOUND < ratio < BOUND, f"{device}: pair spread {measured * 1e3:.2f} mV, predicted {predicted * 1e3:.2f}"
    # A definition off by sqrt(2) either way falls outside the same bound
    assert not 1 / BOUND < ratio * math.sqrt(2) < BOUND
    assert not 1 / BOUND < ratio / math.sqrt(2) < BOUND


@pytest.mark.parametrize("device", pelgrom.KINDS)
def test_fitted_a_vt_matches_the_kit_coefficient(fit, device):
    # The kit draws delvto = sw_mm_vth0 x AGAUSS(0, 1, 1) / sqrt(W L) for each device
    expected = kit_coefficient(device) * 1e3
    for temp in ("-40", "27", "85"):
        assert fit["coefficients"][device][temp]["a_vt_mv_um"] == pytest.approx(expected, rel=0.2)


def test_pair_sigma_is_sqrt2_times_one_device():
    assert pelgrom.pair_sigma(5e-3, 0.0, 2.0, 2.0) == pytest.approx(math.sqrt(2) * 5e-3 / 2)
    assert pelgrom.single_sigma_vt(5e-3, 2.0, 2.0) == pytest.approx(2.5e-3)
    assert pelgrom.pair_sigma(3e-3, 0.02, 1.0, 1.0, 0.2) == pytest.approx(math.sqrt(2) * 5e-3)


def test_pair_deck_holds_every_pair_once():
    deck = pelgrom.pair_deck(1001, "tt", kit.model_library(), 2.0, 4.5, 0.6, 27.0, 3)
    for letter in "np":
        for sample in range(3):
            for index in (1, 2):
                assert deck.count(f"\nx{letter}{sample}_{index} ") == 1
    assert ".option seed=1001" in deck and deck.count("sky130_fd_pr__nfet_01v8_lvt L=4.5 W=2 ") == 6


def synthetic_pairs(shifts):
    """Raw vectors of NMOS pairs whose second device sits a given gate voltage above the first."""
    sweep = np.linspace(0, 1.2, 1201)
    vectors = {"v-sweep": sweep}
    for sample, shift in enumerate(shifts):
        for index, vt in ((1, 0.4), (2, 0.4 + shift)):
            current = 1e-7 * np.exp((sweep - vt) / 0.04)
            vectors[f"@m.xn{sample}_{index}.msky130_fd_pr__nfet_01v8_lvt[id]"] = current
            vectors[f"@m.xn{sample}_{index}.msky130_fd_pr__nfet_01v8_lvt[gm]"] = current / 0.04
            vectors[f"@m.xp{sample}_{index}.msky130_fd_pr__pfet_01v8_lvt[id]"] = current
            vectors[f"@m.xp{sample}_{index}.msky130_fd_pr__pfet_01v8_lvt[gm]"] = current / 0.04
    return vectors


@pytest.mark.parametrize("shifts", [(0.002, -0.003, 0.0), (-0.003, 0.002, 0.0)])
def test_pairs_read_the_gate_difference_with_its_sign(monkeypatch, tmp_path, shifts):
    monkeypatch.setattr(pelgrom.spice, "read_raw", lambda path: synthetic_pairs(shifts))
    result = pelgrom.read_pairs(tmp_path, 3, 1e-7)
    offsets, id_over_gm = result["nfet_01v8_lvt"]
    assert offsets == pytest.approx([-s for s in shifts], abs=1e-5)
    assert id_over_gm == pytest.approx(0.04, rel=1e-3)


@pytest.mark.parametrize("drop, message", [
    ("@m.xn2_2.msky130_fd_pr__nfet_01v8_lvt[gm]", "lacks a device of pair 2"),
    ("v-sweep", "holds no sweep"),
])
def test_pairs_with_a_vector_missing_fail(monkeypatch, tmp_path, drop, message):
    vectors = synthetic_pairs((0.0, 0.0, 0.0))
    del vectors[drop]
    monkeypatch.setattr(pelgrom.spice, "read_raw", lambda path: vectors)
    with pytest.raises(pelgrom.PelgromError, match=message):
        pelgrom.read_pairs(tmp_path, 3, 1e-7)


def test_fewer_than_three_pairs_fail(tmp_path):
    with pytest.raises(pelgrom.PelgromError, match="at least 3"):
        pelgrom.pair_offsets(2.0, 4.5, samples=2, folder=tmp_path)
    assert not any(tmp_path.iterdir())


def test_fit_coefficient_recovers_a_known_coefficient():
    geometries = pelgrom.GEOMETRIES
    sigmas = [4e-3 / math.sqrt(w * l) for w, l in geometries]
    assert pelgrom.fit_coefficient(sigmas, geometries) == pytest.approx(4e-3)
    with pytest.raises(pelgrom.PelgromError, match="do not match"):
        pelgrom.fit_coefficient(sigmas[:3], geometries)
    with pytest.raises(pelgrom.PelgromError, match="do not match"):
        pelgrom.fit_coefficient([math.nan, *sigmas[1:]], geometries)


def sweep():
    vgs = np.arange(0, 1.2001, 0.005)
    return vgs, 1e-7 * np.exp((vgs - 0.45) / 0.035) / (1 + np.exp((vgs - 0.45) / 0.035)) * 10


def test_gate_at_takes_the_first_crossing_of_a_rising_current():
    vgs, ids = sweep()
    vt = pelgrom.gate_at(vgs, ids, 1e-7)
    assert 10 * math.exp((vt - 0.45) / 0.035) / (1 + math.exp((vt - 0.45) / 0.035)) == pytest.approx(1, rel=1e-3)
    # negative sweeps of the PMOS read the same
    assert pelgrom.gate_at(-vgs, -ids, 1e-7) == pytest.approx(vt)
    # a current that falls back later does not move the first crossing
    bumped = ids.copy()
    bumped[-20:] = 1e-9
    assert pelgrom.gate_at(vgs, bumped, 1e-7) == pytest.approx(vt)


@pytest.mark.parametrize("current", [1e-5, 1e-16])
def test_gate_at_refuses_a_current_the_sweep_does_not_cross(current):
    vgs, ids = sweep()
    with pytest.raises(pelgrom.PelgromError, match="does not cross"):
        pelgrom.gate_at(vgs, ids, current)


@pytest.mark.parametrize("vgs, ids", [([0, 0.1, 0.2], [1e-9, 1e-8]), ([0, 0.1, 0.2], [1e-9, np.nan, 1e-6]), ([0], [1e-9])])
def test_gate_at_refuses_a_garbled_sweep(vgs, ids):
    with pytest.raises(pelgrom.PelgromError, match="too short, uneven or not finite"):
        pelgrom.gate_at(vgs, ids, 1e-8)


def test_extract_refuses_an_overdrive_past_the_sweep():
    vgs, ids = sweep()
    cut = vgs < 0.5
    with pytest.raises(pelgrom.PelgromError, match="lies past the sweep"):
        pelgrom.extract(vgs[cut], ids[cut], 1.0, 1.0)
    vt, current = pelgrom.extract(vgs, ids, 1.0, 1.0)
    assert current == pytest.approx(float(np.exp(np.interp(vt + 0.2, vgs, np.log(ids)))))


def test_bad_requests_are_refused(tmp_path):
    with pytest.raises(pelgrom.PelgromError, match="at least 3"):
        pelgrom.fit(samples=2, folder=tmp_path)
    with pytest.raises(pelgrom.PelgromError, match="outside 0.35"):
        pelgrom.fit(geometries=((1.0, 0.15),), folder=tmp_path)
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        pelgrom.fit(kit_name="nokit", folder=tmp_path)
    assert not list(tmp_path.rglob("pelgrom.json"))
