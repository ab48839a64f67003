import math
import os
import shutil
import sys
import textwrap

import pytest

from conftest import CASES
from raigm import check
from raigm.check import CheckError, Row, Run

CASE = CASES / "check"
CORNERS = ["tt", "ss", "ss-reslow"]


# WORST FIGURE
@pytest.mark.parametrize("values, index", [([3.0, -7.0, 5.0], 1), ([5.0, -7.0, 3.0], 1), ([-4.0, 4.5], 1),
                                           ([4.5, -4.0], 0)])
def test_worst_of_a_two_sided_row_is_the_least_margin(values, index):
    assert check.worst(values, -5, 5) == index


@pytest.mark.parametrize("values, index", [([52.0, 48.0], 1), ([48.0, 52.0], 0)])
def test_worst_of_a_lower_limit_is_the_least(values, index):
    assert check.worst(values, 50, None) == index


@pytest.mark.parametrize("values, index", [([0.4, 0.9], 1), ([0.9, 0.4], 0)])
def test_worst_of_an_upper_limit_is_the_greatest(values, index):
    assert check.worst(values, None, 1.5) == index


def test_first_of_equal_figures_is_worst():
    assert check.worst([2.0, -2.0, 2.0], -5, 5) == 0


def test_margin_just_past_each_limit_is_negative():
    assert check.margin(5.001, -5, 5) < 0 < check.margin(4.999, -5, 5)
    assert check.margin(-5.001, -5, 5) < 0 < check.margin(-4.999, -5, 5)
    assert check.margin(49.99, 50, None) < 0 < check.margin(50.01, 50, None)


def test_a_row_without_limits_or_figures_has_no_worst():
    with pytest.raises(CheckError):
        check.worst([1.0], None, None)
    with pytest.raises(CheckError):
        check.worst([], -5, 5)


# MISMATCH STATISTIC
def test_statistic_against_a_hand_calculation():
    # 1, 2, 3, 4: mean 2.5, sum of squares 5, sigma sqrt(5 / 3) = 1.2910
    values = [1.0, 2.0, 3.0, 4.0]
    assert check.statistic(values, "mean") == [2.5]
    assert check.statistic(values, "sigma")[0] == pytest.approx(1.290994, rel=1e-6)
    assert check.statistic(values, "sigma/mean")[0] == pytest.approx(0.516398, rel=1e-6)
    low, high = check.statistic(values, "3sigma")
    assert low == pytest.approx(2.5 - 3.872983, rel=1e-6)
    assert high == pytest.approx(2.5 + 3.872983, rel=1e-6)


def test_statistic_of_three_asymmetry_samples():
    # mean -2.96701, deviations 7.70988, 1.47042, -9.18029, sigma sqrt(145.87 / 2) = 8.54046
    low, high = check.statistic([4.74287, -1.49659, -12.1473], "3sigma")
    assert low == pytest.approx(-28.5884, abs=1e-3)
    assert high == pytest.approx(22.6544, abs=1e-3)


@pytest.mark.parametrize("values", [[1.0], [], [1.0, math.nan]])
def test_statistic_refuses_too_few_or_garbled_samples(values):
    with pytest.raises(CheckError):
        check.statistic(values, "sigma")


# RUN FOLDERS
@pytest.mark.parametrize("name, corner, params, sample", [
    ("tt_temp_-40_vdd_1.08", "tt", {"temp": "-40", "vdd": "1.08"}, None),
    ("ss_iout_top_0.15_temp_27.0_vdd_1.2", "ss", {"iout_top": "0.15", "temp": "27.0", "vdd": "1.2"}, None),
    ("ss-reslow_coupling_6.2e-08_temp_85_vdd_1.2_sample_12", "ss-reslow",
     {"coupling": "6.2e-08", "temp": "85", "vdd": "1.2"}, 12),
    ("ss-reslow_sample_3", "ss-reslow", {}, 3),
    ("ss", "ss", {}, None),
])
def test_run_folder_names(name, corner, params, sample):
    assert check.parse_folder(name, CORNERS) == (corner, params, sample)


@pytest.mark.parametrize("name", ["nokit_temp_27_vdd_1.2", "tt_temp_27_vdd", "tt_temp_hot_vdd_1.2"])
def test_garbled_run_folder_names_fail(name):
    with pytest.raises(CheckError):
        check.parse_folder(name, CORNERS)


def write_run(base, bench, name, text):
    folder = base / "spec" / bench / name
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "run.log").write_text(text)
    return folder


@pytest.mark.parametrize("text, trouble", [
    ("asymmetry_pct = 2.5\n", None),
    ("Error: X rests at 1.3 V and the output at 0 A\nasymmetry_pct = 2.5\n", "Error: X rests"),
    ("doAnalyses: TRAN:  Timestep too small\n", "doAnalyses: TRAN:  Timestep too small"),
    ("Note: Simulation executed from .control section\n", "printed no figure"),
    (None, "left no log"),
])
def test_failed_runs_are_named(tmp_path, text, trouble):
    write_run(tmp_path, "halves", "tt_temp_27_vdd_1.2", text)
    [run] = check.read_runs(tmp_path, "halves", CORNERS)
    assert run.trouble == trouble or run.trouble.startswith(trouble)


def test_a_post_script_log_is_read_with_the_deck_log(tmp_path):
    folder = write_run(tmp_path, "equilibria", "tt_temp_27_vdd_1.2", "Note: Simulation executed\n")
    (folder / "post.log").write_text("states = 1\n")
    [run] = check.read_runs(tmp_path, "equilibria", CORNERS)
    assert run.trouble is None and run.figures == {"states": [1.0]}


def test_values_file_garbled_or_missing_fails(tmp_path):
    with pytest.raises(CheckError):
        check.read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nasymmetry,tt temp=27 vdd=1.2,lots,%,layout\n")
    with pytest.raises(CheckError):
        check.read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("name,value\n")
    with pytest.raises(CheckError):
        check.read_values(tmp_path / "values.csv")


# CONFIGURATION
def test_configuration_with_its_include(tmp_path):
    shutil.copytree(CASE, tmp_path / "tests" / "cases" / "check")
    rows, benches, corners = check.read_config("tests/cases/check/demo.toml", tmp_path)
    assert [row.name for row in rows] == ["asymmetry", "asymmetry_mc", "loop_phase_margin"]
    assert rows[1] == Row("asymmetry_mc", "halves", "asymmetry_pct", -10, 10, "%", 3, "3sigma",
                          at={"temp": 27, "vdd": 1.2})
    assert benches == ["halves", "loop", "headroom"]
    assert corners == ["tt", "ss-reslow"]


@pytest.mark.parametrize("text", ["kind = [analog\n", '[[bench]]\ndeck = "a.sp"\n',
                                  '[[spec]]\nname = "a"\nfigure = "nobench"\n',
                                  '[[spec]]\nname = "a"\nfigure = "b.c"\nstatistic = "median"\n',
                                  '[[spec]]\nfigure = "b.c"\n'])
def test_garbled_configuration_fails(tmp_path, text):
    (tmp_path / "demo.toml").write_text(text)
    with pytest.raises(CheckError):
        check.read_config("demo.toml", tmp_path)
    with pytest.raises(CheckError):
        check.read_config("missing.toml", tmp_path)


# ROWS
def sample_runs(values, point=("tt", {"temp": "27", "vdd": "1.2"})):
    return [Run("halves", point[0], dict(point[1]), number, {"asymmetry_pct": [value]})
            for number, value in enumerate(values, 1)]


MC_ROW = Row("asymmetry_mc", "halves", "asymmetry_pct", -10, 10, "%", 3, "3sigma")


def test_mismatch_row_takes_its_statistic_from_the_samples():
    values = [("asymmetry_mc", "tt temp=27 vdd=1.2, 3sigma of 3 samples", -28.6),
              ("asymmetry_mc", "tt temp=27 vdd=1.2, 3sigma of 3 samples", 22.7)]
    summary = check.summarise(MC_ROW, values, sample_runs([4.74287, -1.49659, -12.1473]))
    assert summary.worst == pytest.approx(-28.5884, abs=1e-3)
    assert summary.where == "tt temp=27 vdd=1.2, 3sigma of 3 samples"
    assert not summary.status


@pytest.mark.parametrize("order", [1, -1])
def test_mismatch_row_picks_the_worse_point_in_either_order(order):
    points = [("tt", {"temp": "27", "vdd": "1.2"}), ("ss", {"temp": "27", "vdd": "1.2"})]
    runs = sample_runs([1.0, 2.0, 3.0], points[0]) + sample_runs([1.0, 5.0, 9.0], points[1])
    values = [("asymmetry_mc", f"{corner} temp=27 vdd=1.2, 3sigma of 3 samples", 0.0) for corner, _ in points]
    summary = check.summarise(MC_ROW, values[::order], runs[::order])
    assert summary.where.startswith("ss ")
    assert summary.worst == pytest.approx(5.0 + 3 * 4.0)


def test_a_garbled_place_in_the_values_fails():
    with pytest.raises(CheckError):
        check.same_point(sample_runs([1.0])[0], "tt temp27 vdd=1.2")


def test_a_failed_sample_fails_the_row():
    runs = sample_runs([1.0, 2.0, 3.0])
    runs[1].trouble, runs[1].figures = "printed no figure", {}
    values = [("asymmetry_mc", "tt temp=27 vdd=1.2, 3sigma of 2 samples", 3.0)]
    summary = check.summarise(MC_ROW, values, runs)
    assert summary.status.startswith("failed")


def test_a_row_with_no_figure_fails():
    row = Row("asymmetry", "halves", "asymmetry_pct", -5, 5, "%")
    assert check.summarise(row, [], []).status == "failed: no figure"


def test_a_crashed_nominal_run_fails_a_row_whose_other_runs_pass():
    row = Row("asymmetry", "halves", "asymmetry_pct", -5, 5, "%", at={"temp": [-40, 27], "vdd": 1.2})
    runs = [Run("halves", "tt", {"temp": "27", "vdd": "1.2"}, None, {"asymmetry_pct": [1.0]}),
            Run("halves", "tt", {"temp": "-40", "vdd": "1.2"}, None, trouble="Error: X rests at 1.3 V")]
    summary = check.summarise(row, [("asymmetry", "tt temp=27 vdd=1.2", 1.0)], runs)
    assert summary.worst == 1.0
    assert summary.status.startswith("failed: 1 runs")


def startup_runs():
    good = Run("startup", "tt", {"temp": "27", "vdd": "1.2"}, None, {"settle_error_pct": [0.5]})
    small = Run("startup", "tt", {"small": "1", "temp": "27", "vdd": "1.08"}, None, trouble="Timestep too small")
    low = Run("startup", "tt", {"temp": "27", "vdd": "0.8"}, None, trouble="Timestep too small")
    return [good, small, low]


@pytest.mark.parametrize("order", [1, -1])
def test_a_failed_run_fails_only_the_rows_it_belongs_to(order):
    plain = Row("startup", "startup", "settle_error_pct", None, 2, "%", at={"temp": [-40, 27, 85], "vdd": [1.08, 1.2]})
    small = Row("startup_small", "startup", "settle_error_pct", None, 2, "%",
                at={"temp": [-40, 27, 85], "vdd": [1.08, 1.2], "small": 1})
    low = Row("startup_0v8", "startup", "settle_error_pct", None, 2, "%", at={"temp": 27, "vdd": 0.8})
    runs = startup_runs()[::order]
    values = [("startup", "tt temp=27 vdd=1.2", 0.5)]
    assert not check.summarise(plain, values, runs).status
    assert [run.params.get("small") for run in check.summarise(small, values, runs).failed] == ["1"]
    assert [run.params["vdd"] for run in check.summarise(low, values, runs).failed] == ["0.8"]


def test_settings_given_to_every_run_do_not_hide_its_rows():
    plain = Row("startup", "startup", "settle_error_pct", None, 2, "%", at={"temp": [27], "vdd": [1.2]})
    run = Run("startup", "tt", {"ibias": "28n", "temp": "85", "vdd": "1.08"}, None, trouble="Timestep too small")
    assert not check.belongs(run, plain)
    assert check.belongs(run, plain, overridden={"ibias", "temp", "vdd"})


def test_headroom_runs_at_every_temperature_and_supply_unless_told():
    assert check.headroom_at([]) == ["temp=-40,27,85", "vdd=1.08,1.2"]
    assert check.headroom_at(["ibias=28n", "vdd=1.08"]) == ["ibias=28n", "vdd=1.08", "temp=-40,27,85"]


# LOOP HALVES
def test_loop_halves_and_broken_points():
    run = Run("loop", "tt", {}, None, text=(CASE / "loop_run.txt").read_text())
    least, broken = check.loop_halves(run)
    assert least["rest"][:2] == (101.67, "rest")
    assert least["positive"] == (88.08, "+20 nA", 28.29, "+4 uA")
    assert least["negative"] == (45.30, "1% of the hand-over, -0.988 nA", 9.73, "2% of the hand-over, -1.2 nA")
    assert broken == ["-4 uA: not regulating, X sits at 0.001 V"]


def test_loop_point_in_neither_half_fails():
    run = Run("loop", "tt", {}, None, text="loop at middle: gain 1 dB, unity 1 Hz, phase margin 60.00 degrees, "
                                           "gain margin 12.00 dB at 5 Hz\n")
    with pytest.raises(CheckError):
        check.loop_halves(run)


# HEADROOM
@pytest.mark.parametrize("order", [1, -1])
def test_headroom_least_over_corners_in_either_order(order):
    runs = [Run("headroom", corner, {}, None, {"headroom_negative_m2_mv": [value], "current_negative_m2_na": [4000.0],
                                               "headroom_rest_m2_mv": [400.0], "current_rest_m2_na": [0.01]})
            for corner, value in (("tt", -105.0), ("ss", 40.0))]
    table = check.headroom(runs[::order])
    assert table["m2"]["negative"] == (-105.0, "tt")
    assert table["m2"]["rest"] is None


@pytest.mark.parametrize("order", [1, -1])
def test_headroom_by_run_names_the_least_working_device_in_either_order(order):
    figures = {"headroom_negative_m2_mv": [-105.0], "current_negative_m2_na": [4000.0],
               "headroom_negative_m4_mv": [-74.0], "current_negative_m4_na": [4000.0],
               "headroom_negative_mc2_mv": [-300.0], "current_negative_mc2_na": [0.5]}
    items = list(figures.items())[::order]
    [(where, least)] = check.headroom_by_run([Run("headroom", "tt", {}, None, dict(items))])
    assert least == {"negative": (-105.0, "m2")}


def test_headroom_without_its_current_fails():
    for table in (check.headroom, check.headroom_by_run):
        with pytest.raises(CheckError):
            table([Run("headroom", "tt", {}, None, {"headroom_rest_m1_mv": [90.0]})])


# WHOLE COMMAND WITH A STAND-IN FOR SIGNOFF SIM
FAKE_SIM = textwrap.dedent("""\
    #!{python}
    import os, sys
    from pathlib import Path
    args = sys.argv[1:]
    bench, out = args[2], Path(args[args.index("--out") + 1])
    mode = os.environ["FAKE_MODE"]
    out.mkdir(parents=True, exist_ok=True)
    (out / "args.txt").write_text(" ".join(args))
    if mode == "crash":
        print("Traceback (most recent call last):")
        sys.exit(2)
    spec = out / "spec"
    points = {{"tt_temp_-40_vdd_1.2": "tt temp=-40 vdd=1.2", "tt_temp_27_vdd_1.2": "tt temp=27 vdd=1.2"}}
    rows = []
    for folder, where in points.items():
        run = spec / bench / folder
        run.mkdir(parents=True)
        if bench == "halves":
            text = "Error: X rests at 1.3 V\\n" if mode == "error" and "-40" in folder else "asymmetry_pct = 2.5\\n"
            if "Error" not in text:
                rows.append(f"asymmetry,{{where}},2.5,%,schematic")
        else:
            text = "loop at rest: gain 80 dB, unity 2 kHz, phase margin 70.00 degrees, gain margin 20.00 dB at 1 MHz\\n"
            text += "phase_margin_deg = 70\\n"
            rows.append(f"loop_phase_margin,{{where}},70,deg,schematic")
        (run / "run.log").write_text(text)
        print(f"{{bench}} {{where}}: figures")
    (spec / "values.csv").write_text("row,where,value,unit,netlist\\n" + "\\n".join(rows) + "\\n")
    print("Not a sign-off. Schematic of demo; runs in " + str(spec))
    """)


def project(tmp_path, monkeypatch, mode):
    shutil.copytree(CASE, tmp_path / "tests" / "cases" / "check")
    bin = tmp_path / "bin"
    bin.mkdir()
    (bin / "signoff").write_text(FAKE_SIM.format(python=sys.executable))
    (bin / "signoff").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_MODE", mode)
    return tmp_path


def run_check(root):
    return check.check("demo", ["tt"], 0, benches=["halves", "loop"], config="tests/cases/check/demo.toml",
                       root=root, out=root / "out")


def test_clean_runs_give_a_report(tmp_path, monkeypatch):
    text, clean = run_check(project(tmp_path, monkeypatch, "good"))
    assert clean, text
    assert "| asymmetry | at least -5, at most 5 | 2.5 | % | tt temp=-40 vdd=1.2 | 2 | all gave figures |" in text
    assert "| tt temp=27 vdd=1.2 | 70.0 (rest), 20.00 (rest) | none | none |" in text
    assert "not run: no mismatch samples asked" in text
    assert (tmp_path / "out" / "report.md").read_text() == text


def test_a_failed_run_is_a_failure_not_a_pass(tmp_path, monkeypatch):
    text, clean = run_check(project(tmp_path, monkeypatch, "error"))
    assert not clean
    assert "| asymmetry | at least -5, at most 5 | 2.5 | % | tt temp=27 vdd=1.2 | 1 | failed: 1 runs gave no figure |" \
        in text
    assert "tt temp=-40 vdd=1.2: Error: X rests at 1.3 V" in text


def test_samples_go_only_to_benches_with_a_mismatch_row(tmp_path, monkeypatch):
    root = project(tmp_path, monkeypatch, "good")
    check.check("demo", ["tt"], 3, benches=["halves", "loop"], config="tests/cases/check/demo.toml", root=root,
                out=root / "out")
    assert "--samples 3" in (root / "out" / "halves" / "args.txt").read_text()
    assert "--samples 0" in (root / "out" / "loop" / "args.txt").read_text()


def test_a_report_from_earlier_runs_reads_the_same(tmp_path, monkeypatch):
    root = project(tmp_path, monkeypatch, "error")
    first, _ = run_check(root)
    monkeypatch.setenv("FAKE_MODE", "crash")
    again, clean = check.check("demo", ["tt"], 0, benches=["halves", "loop"], config="tests/cases/check/demo.toml",
                               root=root, out=root / "out", reuse=True)
    assert again == first and not clean
    with pytest.raises(CheckError, match="no finished signoff sim"):
        check.check("demo", ["tt"], 0, benches=["halves"], config="tests/cases/check/demo.toml", root=root,
                    out=root / "elsewhere", reuse=True)


def test_a_crashed_sim_is_a_failure(tmp_path, monkeypatch):
    text, clean = run_check(project(tmp_path, monkeypatch, "crash"))
    assert not clean
    assert "signoff sim of halves did not run to its end (exit status 2)" in text
    assert "failed: no figure" in text


def test_unknown_corner_or_bench_fails(tmp_path, monkeypatch):
    root = project(tmp_path, monkeypatch, "good")
    with pytest.raises(CheckError, match="no corner nokit"):
        check.check("demo", ["nokit"], 0, config="tests/cases/check/demo.toml", root=root, out=root / "out")
    with pytest.raises(CheckError, match="no bench transfer"):
        check.check("demo", ["tt"], 0, benches=["transfer"], config="tests/cases/check/demo.toml", root=root,
                    out=root / "out")


# HEADROOM BENCH AGAINST A HAND CALCULATION
def test_headroom_of_m1_at_the_positive_peak_by_hand(simulate):
    """At the positive peak M1 carries about 4 uA at W/L = 1, in strong inversion. The square law with
    the kit's u0 = 0.032 m2/Vs and toxe = 4.148 nm (uCox = 266 uA/V2) gives its VDSAT, and X its
    VDS. A VDSAT off by a factor of 2 moves the figure by about 90 mV, and a swapped sense by 70 mV."""
    from conftest import ROOT

    run = simulate("headroom", config=ROOT / "signoff" / "rectifier_check.toml", corner="tt",
                   at=("temp=27", "vdd=1.2"), schematic=True)
    assert run.status == 0, run.text
    figures = check.figures_of(run.log("headroom"))
    current = figures["current_positive_m1_na"][0] * 1e-9
    vds = figures["x_positive_v"][0]
    assert 3e-6 < current < 5e-6, run.text
    vdsat = math.sqrt(2 * current / 266e-6)
    assert figures["headroom_positive_m1_mv"][0] == pytest.approx(1000 * (vds - vdsat), abs=15)
