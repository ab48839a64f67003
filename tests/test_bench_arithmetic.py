import math

import pytest

from conftest import CASES

TONES = 7
LOW_TONES = 3
STEP_EDGES = 24

def within(span, expected, bound=1):
    least, greatest = span
    return abs(least - expected) < bound and abs(greatest - expected) < bound


# IDEAL FULL-WAVE RECTIFIER
def test_full_wave_has_no_error(simulate):
    done = simulate("transfer transfer_low halves", case=CASES / "full_wave.spice")
    assert done.status == 0, done.text
    assert within(done.span("transfer", "error_pct"), 0)
    assert within(done.span("transfer_low", "error_pct"), 0)
    assert within(done.span("halves", "asymmetry_pct"), 0)
    assert done.count("transfer", "error_pct") == TONES
    assert done.count("transfer_low", "error_pct") == LOW_TONES


# COUPLING CAPACITOR
def steady_loss(rin, cin):
    """Error of a steady 1 kHz tone through cin into rin, in percent of the source's amplitude."""
    k = 2 * math.pi * 1e3 * rin * cin
    return 100 * (k / math.sqrt(1 + k * k) - 1)


def test_source_error_is_the_vin_error_through_10_uf(simulate):
    done = simulate("transfer", case=CASES / "full_wave.spice")
    assert done.status == 0, done.text
    assert within(done.span("transfer", "source_error_pct"), 0, 0.01)
    assert done.count("transfer", "source_error_pct") == TONES


def test_coupling_that_takes_the_tone_shows_in_the_source_error_only(simulate):
    # w Rin Cin = 3 at 25 kOhm: 3 / sqrt(10) - 1 = -5.13% against the source, nothing against VIN.
    # The first half cycle of each tone lands Cin on the new tone's charge; at the mean of the two
    # amplitudes, as with 10 uF, they read -5.9 to -7.8% here (an integration of the RC alone, run
    # once and not kept).
    done = simulate("transfer", case=CASES / "full_wave.spice", at=("coupling=19.0986n",))
    assert done.status == 0, done.text
    assert steady_loss(25e3, 19.0986e-9) == pytest.approx(-5.132, abs=0.001)
    assert within(done.span("transfer", "source_error_pct"), steady_loss(25e3, 19.0986e-9), 0.02)
    assert within(done.span("transfer", "error_pct"), 0, 0.01)


@pytest.mark.parametrize("rin", [18.27e3, 33.4e3])
def test_coupling_row_holds_at_the_ends_of_the_rin_range(simulate, tmp_path, rin):
    # The first half cycles assume 25 kOhm; at the port's 62 nF the smallest and largest R_in of the
    # corners read within 0.15 points of a steady tone
    cell = tmp_path / "rin.spice"
    cell.write_text((CASES / "full_wave.spice").read_text().replace("Rin VIN x 25k", f"Rin VIN x {rin:g}"))
    done = simulate("transfer", case=cell, at=("coupling=62n",))
    assert done.status == 0, done.text
    assert within(done.span("transfer", "source_error_pct"), steady_loss(rin, 62e-9), 0.15)


# HALF-WAVE RECTIFIERS
def test_half_wave_loses_half_the_transfer(simulate):
    done = simulate("transfer", case=CASES / "half_wave.spice")
    assert within(done.span("transfer", "error_pct"), -50), done.text
    assert done.count("transfer", "error_pct") == TONES


@pytest.mark.parametrize("case, expected", [("half_wave", 200), ("half_wave_inverted", -200)])
def test_half_wave_asymmetry_follows_the_passed_half(simulate, case, expected):
    done = simulate("halves", case=CASES / f"{case}.spice")
    assert within(done.span("halves", "asymmetry_pct"), expected), done.text


# HALVES IN STEADY STATE
# The halves bench starts its tone at the phase that suits 25 kOhm. With 100 kOhm the charge on
# Cin starts off its steady value and decays with 100 kOhm x Cin, so the measured eighth cycle
# keeps a DC input that grows as Cin grows. For a linear RC, by hand (integrating the decaying
# term over the eighth cycle), the input charges differ by -0.110% at 101.86 nF and -0.118% at
# 96 nF; the bench, whose source steps in over one time step, reads -0.096% and -0.104%.
def full_wave_through(folder, rin):
    cell = folder / "rin.spice"
    cell.write_text((CASES / "full_wave.spice").read_text().replace("Rin VIN x 25k", f"Rin VIN x {rin}"))
    return cell


def test_halves_input_charges_just_inside_the_limit_run(simulate, tmp_path):
    done = simulate("halves", case=full_wave_through(tmp_path, "100k"), at=("coupling=101.86n",))
    assert done.status == 0, done.text
    imbalance = done.only("halves", "input_imbalance_pct")
    assert -0.1 < imbalance < -0.11 * 0.8, done.text
    assert within(done.span("halves", "asymmetry_pct"), imbalance, 0.01)


def test_halves_input_charges_just_past_the_limit_fail(simulate, tmp_path):
    done = simulate("halves", case=full_wave_through(tmp_path, "100k"), at=("coupling=96n",))
    assert done.status != 0 and "DC input rides on the measured cycle" in done.text, done.text
    assert "asymmetry_pct" not in done.figures.get("halves", {})


def test_halves_through_the_port_coupling_carries_no_dc_input(simulate):
    done = simulate("halves", case=CASES / "full_wave.spice")
    assert done.status == 0, done.text
    assert abs(done.only("halves", "input_imbalance_pct")) < 0.01


# INPUT NODE THAT MOVES
def test_current_lost_at_a_moving_input_counts_as_error(simulate):
    # Dividing by the measured input current would report no error here
    done = simulate("transfer", case=CASES / "soft_input.spice")
    assert within(done.span("transfer", "error_pct"), -50), done.text


# STEP RESPONSE
def test_overshoot_of_a_second_order_output(simulate):
    done = simulate("step", case=CASES / "ringing.spice")
    assert within(done.span("step", "overshoot_pct"), 25), done.text
    assert done.count("step", "overshoot_pct") == STEP_EDGES


def test_ideal_output_has_no_overshoot(simulate):
    done = simulate("step", case=CASES / "full_wave.spice")
    least, greatest = done.span("step", "overshoot_pct")
    assert 0 <= least <= greatest < 1
    assert done.count("step", "overshoot_pct") == STEP_EDGES


@pytest.mark.parametrize("case, message", [("dead_output", "output moved by 0"), ("slow_output", "had not settled")])
def test_step_without_a_settled_response_fails(simulate, case, message):
    done = simulate("step", case=CASES / f"{case}.spice")
    assert done.status != 0 and message in done.text, done.text
    assert "step" not in done.figures


# OPERATING POINT GUARDS
def case(folder, hold=0.3, leak=None, rest="50n"):
    """An ideal full-wave rectifier with x at a given level, and a leak from VIN to VSS."""
    lines = [".subckt rectifier VDD VSS VIN IBIAS IOUT", "Rin VIN x 25k", f"Vhold x VSS {hold}",
             "Rbias VDD IBIAS 1meg", f"Bout IOUT VSS I = {rest} + abs(i(Vhold))"]
    if leak:
        lines.append(f"Rleak VIN VSS {leak}")
    path = folder / "case.spice"
    path.write_text("\n".join(["* generated case", *lines, ".ends"]) + "\n")
    return path


def test_input_node_just_above_ground_runs(simulate, tmp_path):
    done = simulate("halves quiescent step", case=case(tmp_path, hold=0.001))
    assert done.status == 0, done.text
    assert {"halves", "quiescent", "step"} <= set(done.figures)


def test_input_node_just_below_ground_fails(simulate, tmp_path):
    done = simulate("halves quiescent step", case=case(tmp_path, hold=-0.001))
    assert done.status != 0
    assert done.text.count("X starts at") >= 1 and done.text.count("X rests at") >= 2, done.text
    assert not done.figures


# The leak leaves 0.9 uV and then 1.1 uV across R_in at the operating point, against a limit of 1 uV
def test_coupling_capacitor_charged_just_under_the_limit_runs(simulate, tmp_path):
    done = simulate("halves", case=case(tmp_path, leak="8.3333g"))
    assert within(done.span("halves", "asymmetry_pct"), 0), done.text


def test_coupling_capacitor_charged_just_past_the_limit_fails(simulate, tmp_path):
    done = simulate("halves", case=case(tmp_path, leak="6.8182g"))
    assert done.status != 0 and "Cin is charged" in done.text, done.text


@pytest.mark.parametrize("rest", ["1.01n", "0.99u"])
def test_rest_output_just_inside_the_limits_runs(simulate, tmp_path, rest):
    done = simulate("transfer_low quiescent step", case=case(tmp_path, rest=rest))
    assert done.status == 0, done.text
    assert {"transfer_low", "quiescent", "step"} <= set(done.figures)


@pytest.mark.parametrize("rest", ["0.99n", "1.01u"])
def test_rest_output_just_outside_the_limits_fails(simulate, tmp_path, rest):
    done = simulate("transfer_low quiescent step", case=case(tmp_path, rest=rest))
    assert done.status != 0 and done.text.count("the output at") >= 3, done.text
    assert not done.figures
