"""gm/ID tables against ngspice, and their lookups on synthetic tables."""

import json
from pathlib import Path
import math
import subprocess
import sys

import numpy as np
import pytest

from raigm import kit, table

from conftest import ROOT, op_figures

BUILT = ROOT / "build" / "tables"


def built(device, corner="tt"):
    path = BUILT / corner / f"{device}.npz"
    if not path.is_file():
        pytest.fail(f"no table at {path}: run make tables first")
    return table.Table(path)


@pytest.fixture(scope="module")
def nfet():
    return built("nfet_01v8_lvt")


@pytest.fixture(scope="module")
def pfet():
    return built("pfet_01v8_lvt")


def direct_op(device, length, vgs, vds, vsb, temp, folder):
    """ID and gm of one device from a direct ngspice .op, with the same settings as the table."""
    sign, _ = table.DEVICES[device]
    sources = [f"Vg g 0 {sign * vgs:.6f}", f"Vd d 0 {sign * vds:.6f}", f"Vb b 0 {-sign * vsb:.6f}"]
    return op_figures(device, [("m1", "d", "g", "b", length, table.WIDTH)], sources, temp, folder)["m1"]


@pytest.mark.parametrize("device, gm_id, length, vds, vsb, temp", [
    ("nfet_01v8_lvt", 15.0, 1.0, 0.605, 0.1, 27.0),
    ("pfet_01v8_lvt", 12.0, 2.0, 0.455, 0.05, 85.0),
])
def test_lookup_matches_a_direct_operating_point(device, gm_id, length, vds, vsb, temp, tmp_path):
    point = built(device).lookup(gm_id, length, vds, vsb, temp)
    assert point.length == length
    ids, gm = direct_op(device, length, point.vgs, vds, vsb, temp, tmp_path / "op")
    assert point.id_w * table.WIDTH == pytest.approx(ids, rel=0.02)
    assert gm_id * point.id_w * table.WIDTH == pytest.approx(gm, rel=0.02)


@pytest.mark.parametrize("vgs", [0.35, 0.45, 0.55, 0.7, 0.9])
def test_saved_gm_matches_the_slope_of_the_sweep(nfet, vgs):
    t, v, length = 1, 0, nfet.nearest_length(1.0)
    d = int(np.argmin(np.abs(nfet.vds - 0.6)))
    g = int(np.argmin(np.abs(nfet.vgs - vgs)))
    ids = nfet.data["id"][t, v, length, d]
    slope = (ids[g + 1] - ids[g - 1]) / (nfet.vgs[g + 1] - nfet.vgs[g - 1])
    saved = nfet.data["gm"][t, v, length, d, g]
    assert saved == pytest.approx(slope, rel=0.02)
    # and gm/ID from the saved gm against the slope of ln ID
    log_slope = (math.log(ids[g + 1]) - math.log(ids[g - 1])) / (nfet.vgs[g + 1] - nfet.vgs[g - 1])
    assert saved / ids[g] == pytest.approx(log_slope, rel=0.02)


def test_the_table_records_how_it_was_made(nfet, pfet):
    assert nfet.record["section"] == "tt" and nfet.record["kit"] == kit.KIT
    assert nfet.record["temps"] == [-40.0, 27.0, 85.0]
    assert nfet.lengths[0] == 0.5 and nfet.lengths[-1] == 20
    assert pfet.lengths[0] == 0.35 and pfet.lengths[-1] == 20
    assert len(nfet.vgs) == len(nfet.vds) == 121 and list(nfet.vsb) == [0, 0.1, 0.2, 0.3, 0.4]


def test_temperature_is_stepped_inside_the_run(nfet):
    # In weak inversion the current of an lvt NMOS rises with temperature
    t = nfet.curve(1.0, 0.6, 0.0, -40.0)[1]["id"][30], nfet.curve(1.0, 0.6, 0.0, 85.0)[1]["id"][30]
    assert t[1] > 5 * t[0]


# Synthetic tables: an EKV-like device whose gm/ID is known in closed form

N_SLOPE, UT, VT0 = 1.3, 0.02585, 0.4


def ekv_id(vgs, length):
    x = (vgs - VT0) / (2 * N_SLOPE * UT)
    return 1e-6 * table.WIDTH / length * np.log1p(np.exp(x)) ** 2


def ekv_gm_id(vgs):
    x = (vgs - VT0) / (2 * N_SLOPE * UT)
    return 1 / (N_SLOPE * UT) * (1 / (1 + np.exp(-x))) / np.log1p(np.exp(x))


def write_table(path, lengths=(1.0, 2.0), temps=(27.0,), device="nfet_01v8_lvt", drop=None, shape=None,
                nan=False, record=None):
    axis = np.round(np.arange(121) * 0.01, 9)
    vsb = np.array([0.0, 0.1])
    data = {}
    for name in table.QUANTITIES:
        array = np.empty((len(temps), len(vsb), len(lengths), len(axis), len(axis)))
        for i, length in enumerate(lengths):
            ids = ekv_id(axis, length)
            values = {"id": ids, "gm": ids * ekv_gm_id(axis), "gds": ids / 20, "gmbs": ids * 3,
                      "cgg": np.full_like(axis, 1e-15 * length * table.WIDTH), "vth": np.full_like(axis, VT0),
                      "vdsat": np.full_like(axis, 0.1)}[name]
            array[:, :, i, :, :] = values[None, None, None, :]
        data[name] = array
    if nan:
        data["gm"][0, 0, 0, 0, 0] = np.nan
    if shape:
        data["gds"] = data["gds"][..., :-1]
    content = dict(record=json.dumps(record or {"device": device, "width_um": table.WIDTH, "section": "tt"}),
                   lengths=np.array(lengths), vgs=axis, vds=axis, vsb=vsb, temps=np.array(temps), **data)
    if drop:
        del content[drop]
    np.savez(path, **content)
    return path


def test_lookup_inverts_a_known_gm_id(tmp_path):
    synthetic = table.Table(write_table(tmp_path / "t.npz"))
    for gm_id in (8.0, 15.0, 25.0):
        point = synthetic.lookup(gm_id, 1.0, 0.6, 0.05, 27.0)
        # VGS whose closed-form gm/ID is the asked one
        vgs = np.linspace(0.2, 1.2, 100001)
        expected = vgs[np.argmin(np.abs(ekv_gm_id(vgs) - gm_id))]
        assert point.vgs == pytest.approx(expected, abs=2e-3)
        assert point.id_w == pytest.approx(float(ekv_id(expected, 1.0)) / table.WIDTH, rel=0.02)
        assert point.gm_gds == pytest.approx(gm_id * 20, rel=0.02)
        assert point.ft == pytest.approx(gm_id * point.id_w * table.WIDTH / (2 * math.pi * 1e-15 * table.WIDTH),
                                         rel=1e-6)
        assert point.cgg_w == pytest.approx(1e-15)


@pytest.mark.parametrize("vgs", [0.3, 0.45, 0.7, 1.0])
def test_a_current_density_finds_its_known_gate_voltage(tmp_path, vgs):
    synthetic = table.Table(write_table(tmp_path / "t.npz"))
    id_w = float(ekv_id(vgs, 1.0)) / table.WIDTH
    point = synthetic.at_current(id_w, 1.0, 0.6, 0.05, 27.0)
    assert point.vgs == pytest.approx(vgs, abs=2e-3)
    assert point.gm_id == pytest.approx(float(ekv_gm_id(vgs)), rel=0.02)
    assert point.gm_gds == pytest.approx(point.gm_id * 20, rel=0.02)
    # and the gm/ID lookup takes the same point back
    assert synthetic.lookup(point.gm_id, 1.0, 0.6, 0.05, 27.0).id_w == pytest.approx(id_w, rel=0.01)


def test_a_current_density_out_of_reach_is_refused(tmp_path):
    synthetic = table.Table(write_table(tmp_path / "t.npz"))
    top = float(ekv_id(1.2, 1.0)) / table.WIDTH
    with pytest.raises(table.TableError, match="out of reach at L = 1 um"):
        synthetic.at_current(top * 1.01, 1.0, 0.6)
    for bad in (0.0, -1e-9, float("nan")):
        with pytest.raises(table.TableError, match="not a positive current density"):
            synthetic.at_current(bad, 1.0, 0.6)


@pytest.mark.parametrize("device, current, width, length, vds, vsb, temp", [
    ("nfet_01v8_lvt", 60e-9, 4.0, 4.0, 0.13, 0.0, -40.0),
    ("pfet_01v8_lvt", 40e-9, 2.0, 8.0, 0.5, 0.0, 85.0),
])
def test_a_current_density_matches_a_direct_operating_point(device, current, width, length, vds, vsb, temp,
                                                            tmp_path):
    point = built(device).at_current(current / width, length, vds, vsb, temp)
    ids, gm = direct_op(device, length, point.vgs, vds, vsb, temp, tmp_path / "op")
    assert current / width * table.WIDTH == pytest.approx(ids, rel=0.02)
    assert point.gm_id * current / width * table.WIDTH == pytest.approx(gm, rel=0.02)


@pytest.mark.parametrize("asked, expected", [(1.4, 1.0), (1.6, 2.0), (2.9, 2.0), (3.1, 4.0), (1.0, 1.0), (4.0, 4.0)])
def test_lookup_picks_the_nearest_length(tmp_path, asked, expected):
    synthetic = table.Table(write_table(tmp_path / "t.npz", lengths=(1.0, 2.0, 4.0)))
    assert synthetic.lookup(15.0, asked, 0.6).length == expected


@pytest.mark.parametrize("asked", [0.99, 4.01, 32.0])
def test_a_length_outside_the_table_is_refused(tmp_path, asked):
    synthetic = table.Table(write_table(tmp_path / "t.npz", lengths=(1.0, 2.0, 4.0)))
    with pytest.raises(table.TableError, match=r"outside the table .*lengths 1, 2, 4 um"):
        synthetic.lookup(15.0, asked, 0.6)


def test_out_of_range_points_are_refused(tmp_path):
    synthetic = table.Table(write_table(tmp_path / "t.npz"))
    with pytest.raises(table.TableError, match="gm/ID = 40 /V is out of reach"):
        synthetic.lookup(40.0, 1.0, 0.6)
    with pytest.raises(table.TableError, match="85 C is not in the table"):
        synthetic.lookup(15.0, 1.0, 0.6, temp=85.0)
    with pytest.raises(table.TableError, match="VDS = 1.3 V is outside"):
        synthetic.lookup(15.0, 1.0, 1.3)
    with pytest.raises(table.TableError, match="VSB = 0.2 V is outside"):
        synthetic.lookup(15.0, 1.0, 0.6, 0.2)


@pytest.mark.parametrize("damage, message", [
    (dict(drop="gm"), "lacks gm"),
    (dict(drop="record"), "lacks record"),
    (dict(shape=True), "gds has shape"),
    (dict(nan=True), "gm holds values that are not finite"),
    (dict(record={"device": "nokit_fet"}), "garbled record"),
])
def test_a_garbled_table_is_refused(tmp_path, damage, message):
    with pytest.raises(table.TableError, match=message):
        table.Table(write_table(tmp_path / "t.npz", **damage))


def test_a_table_that_is_not_a_table_is_refused(tmp_path):
    path = tmp_path / "t.npz"
    path.write_bytes(b"PK\x03\x04 not really a zip")
    with pytest.raises(table.TableError, match="not a readable table"):
        table.Table(path)
    record = tmp_path / "r.npz"
    write_table(record)
    content = dict(np.load(record))
    content["record"] = np.array("{not json")
    np.savez(record, **content)
    with pytest.raises(table.TableError, match="garbled record"):
        table.Table(record)


def test_a_missing_table_names_what_is_built(tmp_path):
    (tmp_path / "tt").mkdir()
    write_table(tmp_path / "tt" / "nfet_01v8_lvt.npz")
    with pytest.raises(table.TableError, match=r"no table at .*ss.*built: tt/nfet_01v8_lvt.npz"):
        table.load("nfet_01v8_lvt", "ss", tmp_path)
    with pytest.raises(table.TableError, match="unknown device 'nokit_fet'.*nfet_01v8_lvt, pfet_01v8_lvt"):
        table.load("nokit_fet", "tt", tmp_path)


def test_a_table_is_read_once_until_its_file_changes(tmp_path):
    (tmp_path / "tt").mkdir()
    path = write_table(tmp_path / "tt" / "nfet_01v8_lvt.npz")
    first = table.load("nfet_01v8_lvt", "tt", tmp_path)
    assert table.load("nfet_01v8_lvt", "tt", tmp_path) is first
    write_table(path, lengths=(1.0, 2.0, 4.0))
    again = table.load("nfet_01v8_lvt", "tt", tmp_path)
    assert again is not first and list(again.lengths) == [1.0, 2.0, 4.0]


def test_a_table_of_another_device_is_refused(tmp_path):
    (tmp_path / "tt").mkdir()
    write_table(tmp_path / "tt" / "pfet_01v8_lvt.npz", device="nfet_01v8_lvt")
    with pytest.raises(table.TableError, match="holds nfet_01v8_lvt, not pfet_01v8_lvt"):
        table.load("pfet_01v8_lvt", "tt", tmp_path)


def raigm(*args, cwd):
    return subprocess.run([sys.executable, "-m", "raigm", *args], cwd=cwd, capture_output=True, text=True)


@pytest.mark.parametrize("args, message", [
    (["--device", "pfet_01v8_lvt", "--corner", "tt", "--L", "0.3,1"], "shorter than the 0.35 um"),
    (["--device", "nfet_01v8_lvt", "--corner", "tt", "--L", "0.1"], "shorter than the 0.15 um"),
    (["--device", "nfet_01v8_lvt", "--corner", "tt", "--L", "1,32"], "past the kit's nfet_01v8_lvt models, which end at 20 um"),
    (["--device", "nfet_01v8_lvt", "--corner", "tt", "--L", "1,x"], "not a comma-separated list"),
    (["--device", "nfet_01v8", "--corner", "tt"], "unknown device 'nfet_01v8'"),
    (["--device", "nfet_01v8_lvt", "--corner", "typical"], "unknown corner 'typical'"),
    (["--device", "nfet_01v8_lvt", "--corner", "tt", "--kit", "nokit"], "unknown kit 'nokit': only sky130A"),
])
def test_bad_requests_fail_and_write_nothing(tmp_path, args, message):
    done = raigm("table", *args, "--out", str(tmp_path / "tables"), cwd=ROOT)
    assert done.returncode == 1
    assert message in done.stderr
    assert not list(tmp_path.rglob("*.npz"))


def test_a_failed_ngspice_run_writes_no_table(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(table.TableError, match="ngspice is not on the PATH"):
        table.build("nfet_01v8_lvt", "tt", [1.0], tmp_path / "tables")
    assert not list(tmp_path.rglob("*.npz"))


def test_a_missing_model_library_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "sky130A").mkdir()
    with pytest.raises(kit.KitError, match="model library .* does not exist"):
        table.build("nfet_01v8_lvt", "tt", [1.0], tmp_path / "tables")
    assert not list(tmp_path.rglob("*.npz"))


def test_compare_times_both_ways_and_finds_the_same_table(tmp_path):
    result = table.compare("nfet_01v8_lvt", "tt", [1.0], tmp_path, step=0.1)
    assert result["decks"] == len(table.VSB)
    assert result["id_difference"] < 1e-3
    for key in ("one_load_wall_s", "one_load_cpu_s", "per_point_wall_s", "per_point_cpu_s"):
        assert result[key] > 0
    assert result["ratio_cpu"] == pytest.approx(result["per_point_cpu_s"] / result["one_load_cpu_s"])
    assert not list(tmp_path.rglob("*.npz"))


def test_a_section_of_the_model_library_is_given_as_its_lines(tmp_path):
    library = tmp_path / "models" / "lib.spice"
    library.parent.mkdir()
    library.write_text(".lib one\n.param a=1\n.include part/x.spice\n.endl one\n"
                       ".lib two\n.include \"y.spice\"\n.endl two\n.lib three\n.param b=2\n")
    assert kit.section(library, "one") == [".param a=1", f".include {library.parent / 'part' / 'x.spice'}"]
    assert kit.section(library, "two") == [f".include {library.parent / 'y.spice'}"]
    with pytest.raises(kit.KitError, match="has no section 'nokit'"):
        kit.section(library, "nokit")
    with pytest.raises(kit.KitError, match="section 'three' .* has no .endl"):
        kit.section(library, "three")
    with pytest.raises(kit.KitError, match="does not exist"):
        kit.section(tmp_path / "none.spice", "one")
    library.write_text(".lib four\n.lib other.spice tt\n.endl four\n")
    with pytest.raises(kit.KitError, match="section 'four' .* reads another section"):
        kit.section(library, "four")


def test_the_kit_sections_hold_the_corner_and_mismatch_switch():
    tt, mm = kit.section(kit.model_library(), "tt"), kit.section(kit.model_library(), "tt_mm")
    assert ".param MC_MM_SWITCH=0" in tt and ".param MC_MM_SWITCH=1" in mm
    assert all(Path(line.split()[1]).is_file() for line in tt + mm if line.startswith(".include"))
