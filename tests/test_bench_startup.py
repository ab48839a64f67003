import math
import re

import pytest

from conftest import CASES, NUMBER

STARTS = 6
CLOSE = 0.1  # points of settle_error_pct


def start_up(simulate, cell, *at):
    # signoff_sim has no cores argument, so -j 1 goes in with the bench name
    return simulate("startup -j 1", case=cell, at=at)


def printed(done):
    """Every settle_error_pct in the run logs, also those of a run that failed after printing them."""
    logs = sorted((done.out / "spec" / "startup").glob("*/run.log"))
    assert logs, f"signoff sim left no run log of startup in {done.out}:\n{done.text}"
    line = re.compile(rf"^settle_error_pct\s*=\s*({NUMBER})\s*$", re.MULTILINE)
    return [float(value) for log in logs for value in line.findall(log.read_text(errors="replace"))]


def every_start(done, expected):
    figures = printed(done)
    return len(figures) == STARTS and figures == pytest.approx([expected] * STARTS, abs=CLOSE)


# SETTLED CELL
def test_settled_cell_has_no_error(simulate):
    done = start_up(simulate, CASES / "full_wave.spice")
    assert done.status == 0, done.text
    assert done.count("startup", "settle_error_pct") == STARTS
    assert every_start(done, 0), done.text
    least, greatest = done.span("startup", "settle_error_pct")
    assert 0 <= least <= greatest < CLOSE


# FIGURES OF RUNS THAT PASS
# The cells move their output only once VIN has been let go, which every start does and the
# reference never does. The larger of the two distances from rest is reported, so +5/-2% and
# +2/-5% both read 5. An oscillation about rest reads its amplitude, a mean 40% away still runs,
# and a reference that ripples by 0.3% sets rest at the middle of its ripple, so every start reads
# half of it.
@pytest.mark.parametrize("cell, expected", [
    ("above", 3), ("below", 3), ("near_limit", 1.5), ("more_above", 5), ("more_below", 5),
    ("oscillation", 10), ("mean_40", 40), ("ripple_small", 0.15)])
def test_every_start_reads_its_distance_from_rest(simulate, cell, expected):
    done = start_up(simulate, CASES / f"startup_{cell}.spice")
    assert done.status == 0, done.text
    assert every_start(done, expected), done.text


# CHARGED COUPLING CAPACITOR
RIN = 25e3
CIN = 270e-9
REST = 40e-9


def test_current_into_vin_charges_270_nf_after_the_release(simulate):
    # The window of every start ends 1 ms after its release; with 10 uF this cell would read 0.087%
    done = start_up(simulate, CASES / "startup_leak.spice")
    assert done.status == 0, done.text
    expected = 100 * 8.715e-9 * (1 - math.exp(-1e-3 / (RIN * CIN))) / REST
    assert expected == pytest.approx(3.0, abs=0.01)
    assert every_start(done, expected), done.text


def test_starts_hold_vin_at_the_rest_level_of_x(simulate):
    # x sits 1 mV high until 0.6 ms. The early starts let go at 221, 221 and 322 us with VIN at the
    # rest level, so Cin charges towards x until 0.6 ms and then gives back what it took, which is
    # largest at the start of the window (0.721 and 0.822 ms). The late starts let go after 0.6 ms.
    # A copy of x would have let the early starts go at 0.301 V and read 100%.
    done = start_up(simulate, CASES / "startup_late_x.spice")
    assert done.status == 0, done.text
    tau = RIN * CIN

    def early(release, window):
        taken = 1e-3 * (1 - math.exp(-(0.6025e-3 - release) / tau))
        return 100 * taken * math.exp(-(window - 0.6025e-3) / tau) / RIN / REST

    expected = [early(221e-6, 0.721e-3), early(221e-6, 0.721e-3), early(322e-6, 0.822e-3), 0, 0, 0]
    assert expected[0] == pytest.approx(5.40, abs=0.01)
    assert printed(done) == pytest.approx(expected, abs=CLOSE), done.text


# MEAN OUTPUT FAR FROM REST
def test_mean_output_60_percent_from_rest_reads_as_its_figure(simulate):
    done = start_up(simulate, CASES / "startup_mean_60.spice")
    assert done.status == 0, done.text
    assert every_start(done, 60), done.text



# REFERENCE RUN
def test_reference_rippling_past_the_limit_fails(simulate):
    done = start_up(simulate, CASES / "startup_ripple_large.spice")
    assert done.status != 0 and "Error: with VIN held at X" in done.text, done.text



# CELL WITHOUT X
def test_cell_without_an_inner_node_x_fails(simulate):
    # ngspice makes xdut.x a new node, which rshunt holds at 0 V, so it is the guard on X that fails the run
    done = start_up(simulate, CASES / "startup_no_x.spice")
    assert done.status != 0 and "Error: with VIN held at X" in done.text, done.text
    log = next((done.out / "spec" / "startup").glob("*/run.log")).read_text(errors="replace")
    assert "X at 0 V" in log, log


# SMALL COUPLING
def test_small_coupling_runs_one_start_besides_the_reference(simulate):
    done = start_up(simulate, CASES / "full_wave.spice", "small=1")
    assert done.status == 0, done.text
    assert done.count("startup", "settle_error_pct") == 1
    assert printed(done) == pytest.approx([0], abs=CLOSE)


# KICK AT REST
@pytest.mark.parametrize("cell, expected", [("full_wave", 0), ("kick_preset", 8.96), ("kick_charge", 20)])
def test_kick_reads_what_it_leaves_after_a_millisecond(simulate, cell, expected):
    done = start_up(simulate, CASES / f"{cell}.spice", "kick=1")
    assert done.status == 0, done.text
    assert done.count("startup", "settle_error_pct") == 1
    assert printed(done) == pytest.approx([expected], abs=0.2), done.text


# WAKE-UP FROM AN EMPTY COUPLING CAPACITOR
def wake_times(done):
    logs = sorted((done.out / "spec" / "startup").glob("*/run.log"))
    line = re.compile(rf"^wake_ms\s*=\s*({NUMBER})\s*$", re.MULTILINE)
    return [float(value) for log in logs for value in line.findall(log.read_text(errors="replace"))]


def test_wake_up_of_an_ideal_cell_reads_rin_cin_times_its_logarithm(simulate):
    # Output 50 nA + |I_in|, x at 0.3 V: the input falls from (x - source) / Rin to 2% of 50 nA.
    # With the source at VSS an empty Cin charges from 0 V, 20 us before the supply is up. With the
    # source at VDD it first charges by 0.84 mV until the supply rises by 1.2 V. Charged to the
    # rest level, it never moves, because this x holds 0.3 V with the supply off too.
    done = start_up(simulate, CASES / "full_wave.spice", "empty=1")
    assert done.status == 0, done.text
    tau, band = RIN * CIN, 0.02 * 50e-9 * RIN
    low = 1e3 * (tau * math.log(0.3 / band) - 20e-6)
    high = 1e3 * tau * math.log((1.2 - 0.3 + 0.3 * (1 - math.exp(-19e-6 / tau))) / band)
    assert (low, high) == pytest.approx((63.38, 70.82), abs=0.01)
    assert wake_times(done) == pytest.approx([low, high, 0], rel=2e-3, abs=1e-6), done.text
    assert "settle_error_pct" not in done.figures["startup"]


def test_charged_capacitor_drained_by_an_unpowered_cell_wakes_from_what_it_lost(simulate):
    # x sits at 0 V until VDD passes 0.6 V at 20.5 us, so Cin loses 12 uA x 20.5 us = 0.911 mV
    done = start_up(simulate, CASES / "startup_unpowered_x.spice", "empty=1")
    assert done.status == 0, done.text
    tau, band = RIN * CIN, 0.02 * 50e-9 * RIN
    lost = 0.3 / RIN * 20.5e-6 / CIN
    warm = 1e3 * (tau * math.log(lost / band) - 0.5e-6)
    assert warm == pytest.approx(24.27, abs=0.01)
    assert wake_times(done)[2] == pytest.approx(warm, rel=2e-3), done.text


@pytest.mark.parametrize("leak, awake", [("285.69meg", False), ("315.76meg", True)])
def test_wake_up_that_ends_just_past_or_inside_the_band(simulate, tmp_path, leak, awake):
    # A leak from VIN to VSS leaves 0.3 V / (Rin + leak) of DC input once Cin has charged: 2.1%
    # of rest with 285.69 Mohm, which never wakes and prints the whole run, and 1.9% with 315.76 Mohm
    cell = tmp_path / "leak.spice"
    cell.write_text((CASES / "full_wave.spice").read_text().replace(".ends", f"Rleak VIN VSS {leak}\n.ends"))
    done = start_up(simulate, cell, "empty=1")
    assert done.status == 0, done.text
    times = wake_times(done)
    assert len(times) == 3, done.text
    if awake:
        # Charged to the rest level, Cin starts inside the band and the leak keeps it there
        assert all(60 < time < 110 for time in times[:2]) and times[2] == 0, times
        assert "Not awake" not in done.log("startup")
    else:
        assert times == pytest.approx([120] * 3, abs=0.01) and done.log("startup").count("Not awake") == 3, times
