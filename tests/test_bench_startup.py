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
# The cells step x at 0.6 ms, after the early starts let go of VIN (221 and 322 us) and before the
# late ones do (1.22 and 1.321 ms), and again at 1.5 ms for the late starts. The reference keeps
# VIN on x and never sees a step. The larger of the two distances from rest is reported, so
# +5/-2% and +2/-5% both read 5. An oscillation about rest reads its amplitude, a mean 40% away
# still runs, and a reference that ripples by 0.3% sets rest at the middle of its ripple, so every
# start reads half of it.
@pytest.mark.parametrize("cell, expected", [
    ("above", 3), ("below", 3), ("near_limit", 1.5), ("more_above", 5), ("more_below", 5),
    ("oscillation", 10), ("mean_40", 40), ("ripple_small", 0.15)])
def test_every_start_reads_its_distance_from_rest(simulate, cell, expected):
    done = start_up(simulate, CASES / f"startup_{cell}.spice")
    assert done.status == 0, done.text
    assert every_start(done, expected), done.text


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
