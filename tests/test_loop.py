import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import BEHAVIOURAL, CASES, ROOT, RECTIFIER, signoff_sim
from raigm import loop
from raigm.loop import LoopError, Margins, NoCrossing, NotRegulating

CLOSE_DEG = 2  # of phase margin against the closed form
CLOSE_DB = 0.5  # of gain margin against the closed form


# CLOSED FORMS OF THE BEHAVIOURAL LOOPS
def two_pole(gain):
    """tests/cases/loop_two_pole.spice: poles at 100 Hz and 10 kHz."""
    return lambda f: gain / ((1 + 1j * f / 100) * (1 + 1j * f / 1e4))


def miller(f):
    """tests/cases/loop_miller.spice, from the node equations of G1 and G2 with the test current gm1 vt."""
    s = 2j * np.pi * f
    gm1, ro1, c1, cc, gm2, r2, c2, gfb, rb = 1e-6, 100e6, 1e-12, 5e-12, 5e-6, 40e6, 10e-12, 1e-6, 1e6
    nodes = np.array([[1 / ro1 + s * (c1 + cc), -s * cc], [gm2 - s * cc, 1 / r2 + s * (c2 + cc)]])
    _, g2 = np.linalg.solve(nodes, np.array([-gm1, 0]))
    return gfb * rb * g2  # B returns -gfb rb g2, and T is minus the return


def miller_alone(f):
    """tests/cases/loop_miller_rz.spice with the main loop open: Bode's return ratio of MN2's
    transconductance, from the node equations of G1, NC and G2 with a test current out of G2."""
    s = 2j * np.pi * f
    c1, cc, rz, gm2, r2, c2 = 1e-12, 5e-12, 1e6, 5e-6, 40e6, 10e-12
    nodes = np.array([[s * (c1 + cc), -s * cc, 0], [-s * cc, s * cc + 1 / rz, -1 / rz],
                      [0, -1 / rz, 1 / rz + 1 / r2 + s * c2]])
    g1, _, _ = np.linalg.solve(nodes, np.array([0, 0, -1]))
    return -gm2 * g1


def phase_margin(ratio):
    unity = 10 ** brentq(lambda decade: abs(ratio(10 ** decade)) - 1, -3, 9)
    return 180 + math.degrees(np.angle(ratio(unity)))


def gain_margin(ratio):
    # The Miller loop's phase falls through -180 degrees once, above its unity-gain frequency
    angle = lambda decade: math.degrees(np.angle(ratio(10 ** decade)))
    decades = np.linspace(3, 9, 6001)
    below = next(d for d, e in zip(decades, decades[1:]) if angle(d) < 0 < angle(e))
    crossing = brentq(lambda decade: math.degrees(np.angle(-ratio(10 ** decade))), below, below + 1e-3)
    return -20 * math.log10(abs(ratio(10 ** crossing)))


def test_closed_forms_by_hand():
    # Miller loop alone: 5 uS x 40 Mohm x 5 / (5 + 1) = 166.7 at DC, a pole near 1 / (2 pi 40 Mohm
    # (10 pF + 5 pF in series with 1 pF)) = 367 Hz, so unity near 61 kHz
    assert abs(miller_alone(1e-3)) == pytest.approx(166.67, rel=1e-3)
    assert 50e3 < 10 ** brentq(lambda decade: abs(miller_alone(10 ** decade)) - 1, 2, 7) < 70e3
    # Two poles: 100 / sqrt((1 + 78.61^2)(1 + 0.7861^2)) = 1 at 7861 Hz, 180 - 89.27 - 38.17 = 52.56
    assert phase_margin(two_pole(100)) == pytest.approx(52.56, abs=0.01)
    # Miller: gm1/CC = 0.2 Mrad/s, non-dominant pole near 0.38 Mrad/s, right-half-plane zero at 1 Mrad/s
    assert abs(miller(1e-3)) == pytest.approx(2e4, rel=1e-3)
    assert phase_margin(miller) == pytest.approx(54.6, abs=0.1)


# BEHAVIOURAL LOOPS THROUGH THE BENCH
def least_printed(done):
    found = re.findall(r"^least phase margin at (.+), least gain margin at (.+)$", done.log("loop"), re.MULTILINE)
    return found[0] if found else None


# The bench runs that several tests read, run two at a time once a module, as CI has two cores
SHARED_RUNS = [("loop_two_pole", ()), ("loop_two_pole", ("small=1",)), ("loop_two_pole", ("coupling=6.2e-8",)),
               ("loop_miller", ()), ("loop_miller_driver_side", ()), ("loop_miller_rz", ("miller=1",)),
               ("loop_miller_rz", ()), ("loop_held", ()), ("loop_held", ("hold=1",)), ("loop_unequal_positive", ()),
               ("loop_unequal_negative", ()), ("loop_railed", ()), ("loop_no_crossing", ()), ("loop_handover", ()),
               ("loop_handover_at_rest", ())]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop_bench")

    def run(number, case, at):
        return signoff_sim(folder / f"sim{number}", "loop", case=CASES / f"{case}.spice", at=at)

    with ThreadPoolExecutor(max_workers=2) as pool:
        shared = dict(zip(SHARED_RUNS, pool.map(lambda item: run(item[0], *item[1]), enumerate(SHARED_RUNS))))
    others = iter(range(len(SHARED_RUNS), 10 ** 6))
    return lambda case, at: shared.get((case, tuple(at))) or run(next(others), case, tuple(at))


def loop_run(bench, case, *at):
    return bench(case, at)


def test_two_pole_loop_reads_its_closed_form(bench):
    done = loop_run(bench, "loop_two_pole")
    assert done.status == 0, done.text
    assert done.only("loop", "phase_margin_deg") == pytest.approx(phase_margin(two_pole(100)), abs=CLOSE_DEG)
    # The phase never reaches -180 degrees, so the gain margin is the bound at the top of the sweep
    assert done.only("loop", "gain_margin_db") > 100
    assert "or more (phase above -180 degrees" in done.log("loop")


def test_small_coupling_prints_its_own_figures(bench):
    done = loop_run(bench, "loop_two_pole", "small=1")
    assert done.status == 0, done.text
    assert done.only("loop", "phase_margin_small_deg") == pytest.approx(phase_margin(two_pole(100)), abs=CLOSE_DEG)
    assert "phase_margin_deg" not in done.figures["loop"]


def test_miller_loop_with_cc_on_the_load_side_reads_its_closed_form(bench):
    done = loop_run(bench, "loop_miller")
    assert done.status == 0, done.text
    assert done.only("loop", "phase_margin_deg") == pytest.approx(phase_margin(miller), abs=CLOSE_DEG)
    assert done.only("loop", "gain_margin_db") == pytest.approx(gain_margin(miller), abs=CLOSE_DB)


def test_miller_loop_with_cc_on_the_driving_side_misreads(bench):
    # CC drawn as a MOS capacitor with its channel on G1 goes with the drains, and the loop
    # G1_DRIVE, CC, G2, B, G1_DRIVE then stays closed inside the opened network
    done = loop_run(bench, "loop_miller_driver_side")
    figures = done.figures.get("loop", {})
    read = figures.get("phase_margin_deg", (math.nan,))[0]
    assert not abs(read - phase_margin(miller)) <= CLOSE_DEG, done.text


def test_miller_view_reads_the_miller_loop_alone(bench):
    # The main loop gain is 2e4 at DC; any of it left closed would move the reading far off
    done = loop_run(bench, "loop_miller_rz", "miller=1")
    assert done.status == 0, done.text
    assert done.only("loop", "miller_phase_margin_deg") == pytest.approx(phase_margin(miller_alone), abs=CLOSE_DEG)
    assert "Miller loop at rest: gain 44.44 dB" in done.log("loop")
    assert "phase_margin_deg" not in done.figures["loop"]


def test_main_view_of_the_miller_case_keeps_cc_on_the_load_side(bench):
    done = loop_run(bench, "loop_miller_rz")
    assert done.status == 0, done.text
    assert abs(done.only("loop", "phase_margin_deg") - phase_margin(miller_alone)) > 10


def test_held_view_cuts_the_path_through_the_gate_on_vbn(bench):
    path = loop_run(bench, "loop_held")
    held = loop_run(bench, "loop_held", "hold=1")
    assert path.status == 0 and held.status == 0, path.text + held.text
    assert held.only("loop", "held_phase_margin_deg") == pytest.approx(phase_margin(two_pole(100)), abs=CLOSE_DEG)
    assert path.only("loop", "phase_margin_deg") < phase_margin(two_pole(100)) - 20


@pytest.mark.parametrize("at, message", [(("miller=1", "hold=1"), "two views"), (("small=2",), "takes 0 or 1"),
                                         (("hold=1",), "no transistor of rectifier has its gate on VBN")])
def test_views_the_bench_refuses(bench, at, message):
    done = loop_run(bench, "loop_two_pole", *at)
    assert done.status != 0
    assert message in done.text, done.text


@pytest.mark.parametrize("case, worst", [("loop_unequal_positive", "+20 nA"), ("loop_unequal_negative", "-200 nA")])
def test_least_margin_over_unequal_points_in_both_orders(bench, case, worst):
    done = loop_run(bench, case)
    assert done.status == 0, done.text
    assert done.only("loop", "phase_margin_deg") == pytest.approx(phase_margin(two_pole(200)), abs=CLOSE_DEG)
    assert least_printed(done) == (worst, worst)
    assert phase_margin(two_pole(200)) < phase_margin(two_pole(100)) - 10


def test_railed_stage_does_not_regulate_and_fails(bench):
    done = loop_run(bench, "loop_railed")
    assert done.status != 0
    assert "not regulating, the loop gain is" in done.log("loop"), done.text
    assert "phase_margin_deg" not in done.figures.get("loop", {})


def test_loop_without_a_crossing_fails(bench):
    done = loop_run(bench, "loop_no_crossing")
    assert done.status != 0
    assert "no unity-gain crossing" in done.log("loop"), done.text
    assert "phase_margin_deg" not in done.figures.get("loop", {})


def test_cell_without_the_break_net_fails(bench):
    done = loop_run(bench, "full_wave")
    assert done.status != 0
    assert "has no net G1" in done.text, done.text


def test_swapped_injection_is_caught(tmp_path):
    # Deliberate bug applied to a copy of the project
    copy = tmp_path / "project"
    files = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, copy / name)
    patch = ROOT / "tests" / "faults" / "loop_injection_swapped.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    done = signoff_sim(tmp_path / "sim", "loop", config=copy / BEHAVIOURAL.relative_to(ROOT),
                       case=copy / "tests" / "cases" / "loop_two_pole.spice", cwd=copy)
    figures = done.figures.get("loop", {})
    read = figures.get("phase_margin_deg", (math.nan,))[0]
    assert not abs(read - phase_margin(two_pole(100))) <= CLOSE_DEG, done.text


# RETURN RATIO
def test_return_ratio_by_hand():
    # Voltage ratio 100 and current ratio 100 give (100 * 100 - 1) / 202 = 49.50
    run = loop.read_run(CASES / "loop_run_good.txt")
    freq, ratio = loop.return_ratio(run, run)
    assert list(freq) == [1e-3, 1.0, 1e3]
    assert ratio == pytest.approx([9999 / 202] * 3, rel=1e-6)


def test_runs_at_other_frequencies_are_refused():
    run = loop.read_run(CASES / "loop_run_good.txt")
    other = (run[0] * 1.01, *run[1:])
    with pytest.raises(LoopError, match="same frequencies"):
        loop.return_ratio(run, other)


@pytest.mark.parametrize("name, message", [
    ("loop_run_no_header.txt", "header"), ("loop_run_short_row.txt", "6 columns"), ("loop_run_word.txt", "not a number"),
    ("loop_run_nan.txt", "not a finite number"), ("loop_run_falling.txt", "does not rise"),
    ("loop_run_two_rows.txt", "needs at least 3"), ("loop_run_missing.txt", "no AC run")])
def test_garbled_or_missing_run_fails(name, message):
    with pytest.raises(LoopError, match=message):
        loop.read_run(CASES / name)


# MARGINS
FREQ = np.logspace(-3, 9, 481)


def test_margins_of_a_two_pole_loop():
    found = loop.margins(FREQ, two_pole(100)(FREQ))
    assert found.gain_db == pytest.approx(40, abs=0.01)
    assert found.unity_hz == pytest.approx(7861, rel=0.01)
    assert found.phase_margin_deg == pytest.approx(52.56, abs=0.1)
    assert found.bound


def test_margins_of_a_three_pole_loop_by_hand():
    # 4 / (1 + s/p)^3 with p at 1 kHz: -180 degrees at sqrt(3) kHz, where |T| = 4/8, a margin of
    # 6.02 dB; with 100 instead of 4, |T| = 12.5 there, 21.94 dB past unity
    ratio = 4 / (1 + 1j * FREQ / 1e3) ** 3
    found = loop.margins(FREQ, ratio)
    assert found.gain_margin_db == pytest.approx(6.02, abs=0.05)
    assert found.gain_hz == pytest.approx(1e3 * math.sqrt(3), rel=0.01)
    assert not found.bound
    unstable = loop.margins(FREQ, 100 / (1 + 1j * FREQ / 1e3) ** 3)
    assert unstable.gain_margin_db == pytest.approx(-21.94, abs=0.05)
    assert unstable.phase_margin_deg < 0
    assert (found.unstable_pairs, unstable.unstable_pairs) == (0, 1)


def test_conditionally_stable_loop_has_no_pole_in_the_right_half_plane():
    # Three poles at 1 Hz take the phase past -180 degrees near 3 Hz while |T| is near 1e4, two
    # zeros at 30 Hz bring it back near 20 Hz, and |T| falls through 1 near 1.12 kHz at
    # 2 atan(1120/30) - 3 atan(1120) - 2 atan(0.0112) = -94.2 degrees: the two crossings of -180 cancel
    ratio = 1e6 * (1 + 1j * FREQ / 30) ** 2 / ((1 + 1j * FREQ) ** 3 * (1 + 1j * FREQ / 1e5) ** 2)
    found = loop.margins(FREQ, ratio)
    assert found.unstable_pairs == 0
    assert found.gain_margin_db < 0
    assert found.phase_margin_deg == pytest.approx(85.8, abs=0.3)


def test_worst_of_several_crossings_counts():
    # A resonance of Q = 50 at 30 kHz lifts |T| back above 1 past the first crossing, where the
    # phase is already past -180 degrees, so a later crossing has the least margin
    resonance = 1 / (1 + 1j * FREQ / (50 * 3e4) - (FREQ / 3e4) ** 2)
    ratio = two_pole(100)(FREQ) * resonance
    crossings = np.sum(np.diff(np.sign(np.abs(ratio) - 1)) != 0)
    assert crossings == 3
    found = loop.margins(FREQ, ratio)
    first = loop.margins(FREQ, two_pole(100)(FREQ))
    assert found.phase_margin_deg < first.phase_margin_deg


def test_loop_gain_below_one_does_not_regulate():
    with pytest.raises(NotRegulating, match="-6.0 dB"):
        loop.margins(FREQ, 0.5 / (1 + 1j * FREQ))
    with pytest.raises(NotRegulating, match="positively"):
        loop.margins(FREQ, -100 / (1 + 1j * FREQ))


def test_loop_gain_above_one_everywhere_has_no_crossing():
    with pytest.raises(NoCrossing):
        loop.margins(FREQ, 100 + 0 * FREQ)


# LEAST OVER POINTS
def margins(phase, gain):
    return Margins(40.0, 1e4, phase, gain, 1e5)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_least_of_unequal_points_in_both_orders(order):
    points = {"a": margins(60.0, 8.0), "b": margins(45.0, 12.0)}
    phase, gain = loop.least({name: points[name] for name in order})
    assert phase == (45.0, "b")
    assert gain == (8.0, "a")


def test_least_margins_just_either_side_of_the_rows():
    phase, gain = loop.least({"a": margins(49.99, 10.01), "b": margins(50.01, 9.99)})
    assert phase[0] < 50 and gain[0] < 10


@pytest.mark.parametrize("failure", [NotRegulating("railed"), NoCrossing("flat"), LoopError("garbled")])
def test_a_point_without_margins_fails_the_least(failure):
    with pytest.raises(LoopError, match="b: "):
        loop.least({"a": margins(60.0, 12.0), "b": failure, "c": margins(70.0, 20.0)})


def test_no_points_fail_the_least():
    with pytest.raises(LoopError, match="no bias point"):
        loop.least({})


# THE BREAK
def changed_lines(original, broken):
    """Lines of broken that are not in original at the same place, and original lines that were dropped."""
    old, new = original.split("\n"), broken.split("\n")
    added = [line for line in new if line not in old]
    removed = [line for line in old if line not in new]
    return added, removed


def check_break(original, drivers_expected):
    broken, drivers = loop.break_net(original)
    added, removed = changed_lines(original, broken)
    assert sorted(word.lower() for word in drivers) == sorted(drivers_expected)

    # The probe and the moved drivers are all that differ
    probe = [line for line in added if line.startswith(("Vloop ", "Iloop "))]
    assert probe == ["Vloop G1 G1_DRIVE DC 0 AC 1", "Iloop 0 G1_DRIVE DC 0 AC 0"]
    moved = [line for line in added if line not in probe]
    assert len(moved) == len(removed) == len(drivers)
    for before, after in zip(removed, moved):
        old, new = before.split(), after.split()
        assert len(old) == len(new)
        assert [index for index, (a, b) in enumerate(zip(old, new)) if a != b] in ([1], [3])
        assert {b for a, b in zip(old, new) if a != b} == {"G1_DRIVE"}
    assert len(broken.split("\n")) == len(original.split("\n")) + 2

    # Nothing else keeps a diffusion on G1, and every gate, plate and wire capacitor on G1 stays
    on_g1 = [line for line in broken.split("\n") if re.search(r"\sg1(\s|$)", line, re.IGNORECASE)]
    assert len(on_g1) == len([line for line in original.split("\n")
                              if re.search(r"\sg1(\s|$)", line, re.IGNORECASE)]) - len(drivers) + 1
    return broken


def test_schematic_break_moves_the_drains_of_mat_and_mpac(rectifier_netlist):
    broken = check_break(rectifier_netlist.read_text(), ["xmat", "xmpac"])
    assert re.search(r"(?m)^XMAT G1_DRIVE VBT NA VSS ", broken)
    assert re.search(r"(?m)^XMPAC G1_DRIVE VBPC NPA VDD ", broken)


@pytest.fixture(scope="module")
def extracted():
    done = subprocess.run(["signoff", "extract", str(RECTIFIER.relative_to(ROOT))], cwd=ROOT, capture_output=True,
                          text=True)
    path = ROOT / "build" / "extracted" / "rectifier.spice"
    assert done.returncode == 0 and path.is_file(), done.stdout + done.stderr
    return path.read_text()


def test_extracted_break_moves_the_nfet_on_vbt_and_the_pfet_on_vbpc(extracted):
    lines = {line.split()[0].lower(): line.split() for line in extracted.split("\n") if line.startswith("X")}
    expected = [name for name, words in lines.items()
                if "g1" in (words[1], words[3]) and words[2] in ("vbt", "vbpc")]
    assert len(expected) == 2
    assert {lines[name][5] for name in expected} == {"sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"}
    broken = check_break(extracted, expected)
    # The wire capacitance of G1 stays on the load side
    assert len(re.findall(r"(?m)^Cw\d+ .*\bg1\b", broken)) == len(re.findall(r"(?m)^Cw\d+ .*\bg1\b", extracted)) > 10
    assert not re.search(r"(?m)^Cw\d+ .*G1_DRIVE", broken)


def test_schematic_miller_break_moves_the_end_of_rz_and_opens_the_main_break(rectifier_netlist):
    original = rectifier_netlist.read_text()
    broken, drivers = loop.break_miller(original)
    assert [word.lower() for word in drivers] == ["xrz"]
    added, removed = changed_lines(original, broken)
    assert sorted(added) == sorted([
        "Lopen G1 G1_DRIVE 1e+21", "Copen G1_DRIVE VSS 1", "Vmiller NC NC_DRIVE DC 0 AC 1",
        "Imiller 0 NC_DRIVE DC 0 AC 0", *(line.replace(" G1 ", " G1_DRIVE ", 1) for line in removed
                                          if line.startswith(("XMAT", "XMPAC"))),
        *(line.replace("XRZ NC ", "XRZ NC_DRIVE ") for line in removed if line.startswith("XRZ"))])
    assert len(removed) == 3
    assert "XCC G1 NC " in broken


def test_schematic_hold_moves_the_gate_of_mn2c_alone(rectifier_netlist):
    original = rectifier_netlist.read_text()
    held, moved = loop.hold_gate(original)
    assert [word.lower() for word in moved] == ["xmn2c"]
    added, removed = changed_lines(original, held)
    assert removed == [line for line in original.split("\n") if line.startswith("XMN2C ")]
    assert sorted(added) == sorted(["Lhold VBN VBN_HELD 1e+21", "Chold VBN_HELD VSS 1",
                                    removed[0].replace("XMN2C G2 VBN N2", "XMN2C G2 VBN_HELD N2")])


def test_extracted_hold_and_miller_break_find_their_devices(extracted):
    _, moved = loop.hold_gate(extracted)
    _, drivers = loop.break_miller(extracted)
    assert len(moved) == 1 and len(drivers) == 1


@pytest.mark.parametrize("edit, call, message", [
    (("VBN", "VBB"), loop.hold_gate, "no transistor of rectifier has its gate on VBN"),
    (("XM1 X G1", "XM1 VBN_HELD G1"), loop.hold_gate, "already has a net VBN_HELD"),
    (("XRZ NC G2", "XRZ NQ G2"), loop.break_miller, "no device of rectifier has a moving end on NC")])
def test_views_refuse_netlists_without_their_devices(edit, call, message):
    text = NETLIST.replace(".ends", "XMN2C G2 VBN N2 VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=4 nf=1\n"
                                    "XRZ NC G2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=180\n.ends")
    call(text)  # the unedited netlist passes
    with pytest.raises(LoopError, match=message):
        call(text.replace(*edit))


NETLIST = """* cell
.subckt rectifier VDD VSS VIN IBIAS IOUT
XMAT G1 VBT NA VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=4 nf=1
XM1 X G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=4 nf=1
XCC G1 NC sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends
"""


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace(".subckt rectifier", ".subckt other"), "defines rectifier 0 times"),
    (NETLIST + NETLIST, "defines rectifier 2 times"),
    (NETLIST.replace(".ends\n", ""), "no .ends"),
    (NETLIST.replace("G1", "G5"), "no net G1"),
    (NETLIST.replace("XM1 X G1", "XM1 G1_DRIVE G1"), "already has a net G1_DRIVE"),
    (NETLIST.replace("XMAT G1 VBT", "XMAT NB VBT"), "no transistor"),
    (NETLIST.replace("nf=1\nXM1", "\n+ nf=1\nXM1"), "continues an element")])
def test_netlists_the_break_refuses(text, message):
    with pytest.raises(LoopError, match=message):
        loop.break_net(text)


def test_break_keeps_gates_and_plates_on_g1():
    broken, drivers = loop.break_net(NETLIST)
    assert drivers == ["XMAT"]
    assert "XM1 X G1 VSS VSS" in broken and "XCC G1 NC" in broken
    assert "XMAT G1_DRIVE VBT NA VSS" in broken


# OPERATING POINTS
def echoes(voltage=("0.138", "6.5e-08"), current=("0.138", "6.5e-08"), m2="1e-09"):
    return "\n".join(f"operating point of the {run} run in op{number}: x = {x}, output = {out}, m2 = {m2}"
                     for number, (run, (x, out)) in enumerate(zip(loop.RUNS, (voltage, current)), start=1) if x)


@pytest.mark.parametrize("current", [("0.1389", "6.5e-08"), ("0.1371", "6.5e-08"), ("0.138", "6.564e-08"),
                                     ("0.138", "6.436e-08")])
def test_runs_within_the_limits_share_their_operating_point(current):
    assert loop._operating_point(echoes(current=current), 1.2, 0.0) == 1e-9


@pytest.mark.parametrize("current", [("0.1391", "6.5e-08"), ("0.1369", "6.5e-08"), ("0.138", "6.566e-08"),
                                     ("0.138", "6.434e-08")])
def test_runs_just_past_the_limits_are_a_false_point(current):
    with pytest.raises(loop.FalsePoint, match="the current run started from"):
        loop._operating_point(echoes(current=current), 1.2, 0.0)


@pytest.mark.parametrize("text, error, message", [
    (echoes(voltage=("-0.5", "3.5e-06")), NotRegulating, "X sits at -0.5 V"),
    (echoes(voltage=("0.138", "2e-06")), NotRegulating, "the output sits at"),
    (echoes(current=("", "")), LoopError, "printed the operating points of \\['voltage'\\]"),
    (echoes(current=("0.138", "6.5e-08")) + "\n" + echoes(), LoopError, "printed the operating points of"),
    (echoes(voltage=("0.1x8", "6.5e-08")), LoopError, "unreadable operating point"),
    (echoes(m2="1e-0x"), LoopError, "unreadable operating point"),
    (echoes(m2="nan"), LoopError, "M2 carries nan"),
    (echoes().replace(", m2 = 1e-09", ""), LoopError, "printed the operating points of \\[\\]")])
def test_operating_points_the_check_refuses(text, error, message):
    with pytest.raises(error, match=message):
        loop._operating_point(text, 1.2, 0.0)


# INNER NODES
def printed(**nodes):
    return echoes() + "\n" + "\n".join(f"{name} = {value}" for name, value in nodes.items()) + \
        "\nm.xdut.x4.msky130_fd_pr__nfet_01v8_lvt#body = 5e+03\nvdd#branch = -4e-07"


@pytest.mark.parametrize("volts", ["-0.149", "1.349", "0.6"])
def test_nodes_just_inside_the_supplies_pass(volts):
    loop._inner_nodes(printed(**{"xdut.s2": volts, "xdut.x": "0.138"}), 1.2)


@pytest.mark.parametrize("volts", ["-0.151", "1.351", "1.6909e+08", "-1.76e+09"])
def test_a_node_just_past_the_supplies_is_a_false_point(volts):
    with pytest.raises(loop.FalsePoint, match="node xdut.rs2_1 sits at"):
        loop._inner_nodes(printed(**{"xdut.x": "0.138", "xdut.rs2_1": volts}), 1.2)


def test_the_first_node_outside_is_named_in_either_order():
    with pytest.raises(loop.FalsePoint, match="xdut.nc"):
        loop._inner_nodes(printed(**{"xdut.nc": "2e+08", "xdut.s2": "0.0"}), 1.2)
    with pytest.raises(loop.FalsePoint, match="xdut.nc"):
        loop._inner_nodes(printed(**{"xdut.s2": "0.0", "xdut.nc": "2e+08"}), 1.2)


@pytest.mark.parametrize("text, message", [(echoes(), "printed no node voltages"),
                                           (printed(**{"xdut.s2": "nan0"}), "unreadable node voltage xdut.s2")])
def test_missing_or_garbled_node_voltages_fail(text, message):
    with pytest.raises(LoopError, match=message):
        loop._inner_nodes(text, 1.2)


def test_the_deck_prints_every_node_of_each_operating_point():
    text = loop.deck("h.spice", "n.spice", ".", loop.LARGE_COUPLING, [("rest", 0.0)])
    assert text.count("print all") == len(loop.RUNS)


def test_a_reference_set_for_the_run_follows_the_sizing_parameters(monkeypatch):
    monkeypatch.delenv("SIGNOFF_IBIAS", raising=False)
    assert ".param ibias" not in loop.deck("h.spice", "n.spice", ".", 1.0, [("rest", 0.0)])
    monkeypatch.setenv("SIGNOFF_IBIAS", "2.8e-08")
    lines = loop.deck("h.spice", "n.spice", ".", 1.0, [("rest", 0.0)]).split("\n")
    params = next(number for number, line in enumerate(lines) if line.endswith(str(loop.PARAMS)))
    assert lines[params + 1] == ".param ibias=2.8e-08"


# LOAD AT VIN
@pytest.mark.parametrize("small, expected", [(False, loop.LARGE_COUPLING), (True, loop.SMALL_COUPLING)])
def test_load_at_vin_without_a_coupling_parameter(monkeypatch, small, expected):
    monkeypatch.delenv("SIGNOFF_COUPLING", raising=False)
    assert loop._coupling(small) == expected


def test_coupling_parameter_sets_the_load_at_vin(monkeypatch):
    monkeypatch.setenv("SIGNOFF_COUPLING", "6.2e-08")
    assert loop._coupling(False) == 6.2e-8
    assert "Cvin VIN 0 6.2e-08" in loop.deck("h.spice", "n.spice", ".", 6.2e-8, [("rest", 0.0)]).split("\n")


@pytest.mark.parametrize("value, message", [("0", "positive"), ("-6.2e-08", "positive"), ("nan", "positive"),
                                            ("inf", "positive"), ("62n", "in farads"), ("6.2e-08 F", "in farads")])
def test_coupling_parameter_that_is_no_capacitance_fails(monkeypatch, value, message):
    monkeypatch.setenv("SIGNOFF_COUPLING", value)
    with pytest.raises(LoopError, match=message):
        loop._coupling(False)


def test_coupling_parameter_with_small_coupling_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_COUPLING", "6.2e-08")
    with pytest.raises(LoopError, match="two loads"):
        loop._coupling(True)


def test_coupling_parameter_through_the_bench(bench):
    done = loop_run(bench, "loop_two_pole", "coupling=6.2e-8")
    assert done.status == 0, done.text
    assert done.only("loop", "phase_margin_deg") == pytest.approx(phase_margin(two_pole(100)), abs=CLOSE_DEG)
    decks = list((done.out / "spec" / "loop").glob("*/point0/run.sp"))
    assert len(decks) == 1 and "\nCvin VIN 0 6.2e-08\n" in decks[0].read_text(), decks


# THE HAND-OVER THROUGH THE BENCH
LOOP_LINE = re.compile(r"^loop at (?P<point>[^:]+): gain \S+ dB, unity \S+ Hz, phase margin (?P<pm>\S+) degrees",
                       re.MULTILINE)


def margins_printed(done):
    return {found["point"]: float(found["pm"]) for found in LOOP_LINE.finditer(done.log("loop"))}


def test_a_dip_between_fixed_points_is_caught_by_the_hand_over_alone(bench):
    done = loop_run(bench, "loop_handover")
    assert done.status == 0, done.text
    printed = margins_printed(done)
    fixed = {name: printed[name] for name, _ in loop.POINTS}
    added = {name: margin for name, margin in printed.items() if name not in fixed}
    assert len(added) == len(loop.SHARES) + 2
    # Missed without the hand-over: every fixed point reads the two-pole loop of gain 100
    assert min(fixed.values()) == pytest.approx(phase_margin(two_pole(100)), abs=CLOSE_DEG)
    assert min(fixed.values()) > 50
    # Caught with it: the 5% point sits near -1.44 nA, at the top of the bump, where the loop is the
    # two-pole loop of gain 2 x 100 within exp(-0.0036)
    assert done.only("loop", "phase_margin_deg") == pytest.approx(phase_margin(two_pole(200)), abs=CLOSE_DEG)
    assert done.only("loop", "phase_margin_deg") < 50
    assert least_printed(done)[0].startswith("5% of the hand-over, -1.4")


def test_a_sweep_without_a_hand_over_fails_with_a_line_that_says_so(bench):
    done = loop_run(bench, "loop_no_handover")
    assert done.status != 0
    assert "the sweep finds no hand-over" in done.log("loop"), done.text
    assert "phase_margin_deg" not in done.figures.get("loop", {})


def test_a_cell_with_m2_on_at_rest_is_measured_like_any_other(bench):
    done = loop_run(bench, "loop_handover_at_rest")
    assert done.status == 0, done.text
    found = re.search(r"1% at ([-+]\S+) nA", done.log("loop"))
    # 0.1 nA ln(1 + exp(u)) = 1% of 23 nA at u = 0.09 (u = (-i / 1 nA + 3) / 0.1): i = +2.77 nA
    assert float(found[1]) == pytest.approx(2.77, abs=0.02)
    assert len(margins_printed(done)) == len(loop.POINTS) + len(loop.SHARES) + 2


# THE HAND-OVER FINDER
def bent(inputs, trip=-1e-9):
    """M2 off above the trip and carrying the input beyond it, less the trip."""
    return np.where(inputs < trip, trip - inputs, 0.0)


SWEEP = np.linspace(20e-9, -20e-9, 81)  # 0.5 nA a row


@pytest.mark.parametrize("rows", [slice(None), slice(None, None, -1)])
def test_finder_on_a_falling_and_a_rising_sweep_by_hand(rows):
    # Least 0, 19 nA at -20 nA: 1% is 0.19 nA at -1.19 nA, 50% 9.5 nA at -10.5 nA, 99% 18.81 nA at
    # -19.81 nA, and the rest side (0.25%) 0.0475 nA at -1.0475 nA
    hand = loop.handover(SWEEP[rows], bent(SWEEP)[rows])
    assert (hand.least, hand.top) == (0.0, pytest.approx(19e-9))
    assert hand.inputs[0.01] == pytest.approx(-1.19e-9, rel=1e-9)
    assert hand.inputs[0.5] == pytest.approx(-10.5e-9, rel=1e-9)
    assert hand.inputs[0.99] == pytest.approx(-19.81e-9, rel=1e-9)
    assert hand.inputs[loop.REST_SIDE] == pytest.approx(-1.0475e-9, rel=1e-9)


def test_finder_starts_from_the_least_current_where_m2_first_falls():
    # 2 nA at +20 nA falling to 0 at rest, then the same rise as above: the fall does not count
    falling = np.where(SWEEP > 0, SWEEP / 10, 0.0) + bent(SWEEP)
    hand = loop.handover(SWEEP, falling)
    assert hand.least == 0.0
    assert hand.inputs[0.01] == pytest.approx(-1.19e-9, rel=1e-9)
    assert hand.inputs[0.5] == pytest.approx(-10.5e-9, rel=1e-9)


def test_points_of_the_hand_over_and_beyond():
    hand = loop.handover(SWEEP, bent(SWEEP))
    points = hand.points()
    assert [share for _, _, share in points] == [loop.REST_SIDE, *loop.SHARES, None]
    assert points[1][:2] == ("1% of the hand-over, -1.19 nA", pytest.approx(-1.19e-9))
    # Beyond: a quarter of the 1% to 99% span past the 99% point, -19.81 - 0.25 x 18.62 = -24.465 nA
    assert points[-1][1] == pytest.approx(-24.465e-9)
    assert points[-1][0] == "beyond the hand-over, -24.5 nA"


@pytest.mark.parametrize("rise, fails", [(0.999e-9, True), (1.001e-9, False)])
def test_a_rise_just_either_side_of_a_twentieth_of_the_input(rise, fails):
    currents = bent(SWEEP) * rise / 19e-9 + 1e-12
    if fails:
        with pytest.raises(LoopError, match="finds no hand-over"):
            loop.handover(SWEEP, currents)
    else:
        assert loop.handover(SWEEP, currents).rise == pytest.approx(rise)


@pytest.mark.parametrize("inputs, currents, message", [
    (SWEEP, np.full(81, 1e-9), "finds no hand-over"),
    (SWEEP, bent(SWEEP)[::-1], "finds no hand-over"),
    (SWEEP, np.where(SWEEP == SWEEP[40], np.nan, bent(SWEEP)), "not a finite number"),
    (np.where(SWEEP == SWEEP[3], SWEEP[2], SWEEP), bent(SWEEP), "one input twice"),
    (SWEEP[:2], bent(SWEEP)[:2], "at least 3"),
    (SWEEP, bent(SWEEP)[:-1], "at least 3"),
    (SWEEP[:-2], bent(SWEEP)[:-2], "ends at -19 nA"),
])
def test_sweeps_the_finder_refuses(inputs, currents, message):
    with pytest.raises(LoopError, match=message):
        loop.handover(inputs, currents)


@pytest.mark.parametrize("share, carried, passes", [
    (0.5, 0.5 * 1.25 * 19e-9 - 1e-15, True), (0.5, 0.5 * 1.25 * 19e-9 + 1e-14, False),
    (0.5, 0.5 * 0.75 * 19e-9 + 1e-15, True), (0.5, 0.5 * 0.75 * 19e-9 - 1e-14, False),
    (0.0025, 0.0045 * 19e-9 - 1e-15, True), (0.0025, 0.0045 * 19e-9 + 1e-14, False),
    (0.0025, 0.0005 * 19e-9 + 1e-15, True), (0.0025, 0.0005 * 19e-9 - 1e-14, False)])
def test_share_at_the_operating_point_just_either_side_of_its_limits(share, carried, passes):
    hand = loop.HandOver(0.0, 19e-9, {})
    if passes:
        loop.check_share(hand, share, carried)
    else:
        with pytest.raises(LoopError, match="the sweep was not slow enough"):
            loop.check_share(hand, share, carried)


# THE SWEEP
def ramp(**legs):
    """A Ramp whose node g2 sits at twice the time, for legs of the knots given, with a row at each
    knot as ngspice takes a time step at each corner of a PWL source."""
    def vectors(knots):
        time = np.unique(np.concatenate([np.linspace(0, knots[-1][0], 101), [when for when, _ in knots]]))
        return {"time": time, "v(xdut.g2)": 2 * time, "v(m.xdut.x1.msky130_fd_pr__nfet_01v8_lvt#body)": 0 * time,
                "i(v.xdut.vamm)": 1e-10 * time}
    return loop.Ramp({name: (knots, vectors(knots)) for name, knots in legs.items()})


def test_state_of_the_sweep_by_hand():
    found = ramp(**loop.LEGS)
    # -10 nA: 3/4 of the way from +20 nA (0 s) to -20 nA (8 s), at 6 s
    assert found.state(-10e-9) == {"xdut.g2": pytest.approx(12.0)}
    # +20 nA lies on two legs, and the sweep's own comes first: 0 s, not 0.2 s
    assert found.state(20e-9)["xdut.g2"] == pytest.approx(0.0)
    # -1 uA: from -200 nA (8.2 s) to -2 uA (8.4 s), at 8.2 + 0.2 x 0.8 / 1.8
    assert found.state(-1e-6)["xdut.g2"] == pytest.approx(2 * (8.2 + 0.2 * 0.8e-6 / 1.8e-6))
    assert found.state(3e-6)["xdut.g2"] == pytest.approx(2 * 0.7)
    with pytest.raises(loop.NoGuess, match="does not reach -5000 nA"):
        found.state(-5e-6)
    # Without its positive leg the sweep has no guess above +20 nA, and still its own below
    del found.legs["positive"]
    with pytest.raises(loop.NoGuess, match="does not reach 3000 nA"):
        found.state(3e-6)
    assert found.state(10e-9)["xdut.g2"] == pytest.approx(2 * 2.0)


def test_sweep_of_the_hand_over_is_its_own_leg_alone():
    inputs, currents = ramp(**loop.LEGS).sweep()
    assert inputs[0] == pytest.approx(20e-9) and inputs[-1] == pytest.approx(-20e-9)
    assert np.all(np.diff(inputs) < 0)
    assert len(currents) == len(inputs)


def test_nodeset_takes_the_levels_of_the_split_nets():
    state = {"xdut.g1": 0.38, "xdut.nc": 0.01, "xdut.vbn": 0.53, "vdd": 1.2, "vin": 0.15}
    assert loop.nodeset_of(state, "main") == [".nodeset v(xdut.g1)=0.38", ".nodeset v(xdut.nc)=0.01",
                                              ".nodeset v(xdut.vbn)=0.53", ".nodeset v(vin)=0.15",
                                              ".nodeset v(xdut.g1_drive)=0.38"]
    assert ".nodeset v(xdut.nc_drive)=0.01" in loop.nodeset_of(state, "miller")
    assert ".nodeset v(xdut.vbn_held)=0.53" in loop.nodeset_of(state, "held")
    with pytest.raises(LoopError, match="no level of NC"):
        loop.nodeset_of({"xdut.g1": 0.38}, "miller")


def write_raw(path, names, rows, flags="real"):
    header = ["Title: sweep", "Plotname: Transient Analysis", f"Flags: {flags}", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(rows, dtype="<f8").tobytes())
    return path


def test_raw_file_keeps_voltages_and_currents_apart(tmp_path):
    path = write_raw(tmp_path / "a.raw", ["time", "v(vdd)", "i(vdd)"], [[0, 1.2, -1e-6], [1, 1.2, -2e-6]])
    found = loop.read_raw(path)
    assert list(found) == ["time", "v(vdd)", "i(vdd)"]
    assert list(found["i(vdd)"]) == [-1e-6, -2e-6]


@pytest.mark.parametrize("names, rows, flags, message", [
    (["time", "v(a)"], [[0, 1], [1, np.nan]], "real", "not a finite number"),
    (["time", "v(a)"], [[0, 1], [0, 1]], "real", "time does not rise"),
    (["v(a)", "time"], [[0, 1], [1, 1]], "real", "must begin with time"),
    (["time", "v(a)"], [[0, 1], [1, 1]], "complex", "complex data")])
def test_raw_files_the_sweep_refuses(tmp_path, names, rows, flags, message):
    with pytest.raises(LoopError, match=message):
        loop.read_raw(write_raw(tmp_path / "a.raw", names, rows, flags))


def test_missing_or_cut_raw_file_fails(tmp_path):
    with pytest.raises(LoopError, match="no raw file"):
        loop.read_raw(tmp_path / "none.raw")
    path = write_raw(tmp_path / "a.raw", ["time", "v(a)"], [[0, 1], [1, 1]])
    path.write_bytes(path.read_bytes()[:-3])
    with pytest.raises(LoopError, match="bytes of data"):
        loop.read_raw(path)


# THE AMMETER OF M2
def test_schematic_ammeter_moves_the_source_of_m2_alone(rectifier_netlist):
    original = rectifier_netlist.read_text()
    text, moved = loop.with_ammeter(original)
    assert moved == ["XM2"]
    added, removed = changed_lines(original, text)
    assert removed == [line for line in original.split("\n") if line.startswith("XM2 ")]
    assert added == [removed[0].replace(" S2 ", " S2_AMM "), "Vamm S2_AMM S2 0"]


def test_extracted_ammeter_finds_m2(extracted):
    text, moved = loop.with_ammeter(extracted)
    assert len(moved) == 1
    assert re.search(r"(?m)^X\d+ n2b g2 S2_AMM VSS sky130_fd_pr__nfet_01v8_lvt ", text)


@pytest.mark.parametrize("edit, message", [(lambda text: text.replace(" G2 S2 ", " G2 S3 "), "no nfet of rectifier"),
                                           (lambda text: text.replace("XMN2C G2 VBN N2", "XMN2C G2 VBN S2_AMM"),
                                            "already has a net S2_AMM")])
def test_netlists_the_ammeter_refuses(rectifier_netlist, edit, message):
    with pytest.raises(LoopError, match=message):
        loop.with_ammeter(edit(rectifier_netlist.read_text()))


def test_a_sweep_that_runs_away_fails_with_a_line_that_says_so(bench):
    done = loop_run(bench, "loop_input_open")
    assert done.status != 0
    assert "the sweep of the input failed: node vin leaves the supplies" in done.log("loop"), done.text
    assert "phase_margin_deg" not in done.figures.get("loop", {})


def fake_sweep(monkeypatch, tmp_path, trouble=(), exit_error=False):
    """spice.run for the sweep: every leg writes a raw file of a quiet cell, and the legs named in
    trouble print ngspice's words for a transient that stopped."""
    def run(deck, folder, **_):
        folder.mkdir(parents=True, exist_ok=True)
        text = ""
        for leg, knots in loop.LEGS.items():
            time = np.unique(np.concatenate([np.linspace(0, knots[-1][0], 50), [when for when, _ in knots]]))
            inputs = np.interp(time, *zip(*knots))
            rows = np.column_stack([time, 0.15 + 0 * time, 0.15 + 0 * time, np.clip(-inputs, 0, None)])
            write_raw(folder / f"{leg}.raw", ["time", "v(vin)", "v(xdut.x)", "i(v.xdut.vamm)"], rows)
            text += f"section {leg}\n" + ("doAnalyses: TRAN:  Timestep too small; time = 0.01\n" if leg in trouble else "")
        (folder / "run.log").write_text(text + "section end\n")
        if exit_error:
            raise loop.spice.SpiceError("ngspice failed (exit 1)")
        return text + "section end\n"
    monkeypatch.setattr(loop.spice, "run", run)
    return tmp_path / "sweep"


def test_a_leg_beyond_the_sweep_that_stops_leaves_a_note(monkeypatch, tmp_path, capsys):
    folder = fake_sweep(monkeypatch, tmp_path, trouble=("positive",), exit_error=True)
    found = loop.run_sweep(folder, "h.spice", "n.spice", ".", 1.2)
    assert list(found.legs) == ["negative"]
    note = capsys.readouterr().err
    assert "the leg of the sweep to +4000 nA gives no guess: its transient stopped early" in note
    assert "Timestep" not in note
    assert loop.handover(*found.sweep()).inputs[0.5] == pytest.approx(-10e-9, rel=1e-3)


def test_the_sweep_leg_that_stops_fails_the_run(monkeypatch, tmp_path):
    folder = fake_sweep(monkeypatch, tmp_path, trouble=("negative",), exit_error=True)
    with pytest.raises(LoopError, match="the sweep of the input failed: its transient did not converge"):
        loop.run_sweep(folder, "h.spice", "n.spice", ".", 1.2)


def test_an_ngspice_failure_that_no_leg_owns_fails_the_run(monkeypatch, tmp_path):
    folder = fake_sweep(monkeypatch, tmp_path, exit_error=True)
    with pytest.raises(LoopError, match="the sweep of the input failed: ngspice failed"):
        loop.run_sweep(folder, "h.spice", "n.spice", ".", 1.2)
    folder = fake_sweep(monkeypatch, tmp_path)
    assert list(loop.run_sweep(folder, "h.spice", "n.spice", ".", 1.2).legs) == list(loop.LEGS)


def test_a_deck_with_a_guess_of_every_node_tries_newton_first(tmp_path):
    guess = [".nodeset v(xdut.g2)=0.29", ".nodeset v(vin)=0.157"]
    text = loop.deck("h.spice", "n.spice", ".", 1.0, [("1%", -0.64e-9)], nodeset=guess, numbers=[7], data=tmp_path)
    assert "noopiter" not in text and str(loop.NODESET) not in text
    assert all(line in text.split("\n") for line in guess)
    assert f"wrdata {tmp_path.resolve()}/point7_voltage.txt" in text and 'echo "section point7"' in text
    # Without the guess: the guess near rest, source stepping first, and files of ngspice's own folder
    plain = loop.deck("h.spice", "n.spice", ".", 1.0, [("rest", 0.0), ("+20 nA", 2e-8)])
    assert str(loop.NODESET) in plain and "option noopiter\n" in plain and "wrdata point1_current.txt" in plain


@pytest.mark.parametrize("points, numbers, guess, message", [
    ([("a", 0.0), ("b", 1e-9)], None, [".nodeset v(x)=0"], "serves one point"),
    ([("a", 0.0)], [1, 2], None, "1 points and 2 numbers")])
def test_decks_the_bench_refuses(points, numbers, guess, message):
    with pytest.raises(LoopError, match=message):
        loop.deck("h.spice", "n.spice", ".", 1.0, points, nodeset=guess, numbers=numbers)
