import pytest

from conftest import CASES
from raigm.bench import BenchError, figures

TONES = 7
LOW_TONES = 3
STEP_EDGES = 24


# IDEAL FULL-WAVE RECTIFIER
def test_full_wave_has_no_transfer_error(run_bench):
    errors = run_bench("transfer", CASES / "full_wave.spice").figures["error_pct"]
    assert len(errors) == TONES
    assert all(abs(error) < 1 for error in errors), errors


def test_full_wave_has_no_transfer_error_at_low_levels(run_bench):
    errors = run_bench("transfer_low", CASES / "full_wave.spice").figures["error_pct"]
    assert len(errors) == LOW_TONES
    assert all(abs(error) < 1 for error in errors), errors


def test_full_wave_halves_are_equal(run_bench):
    assert abs(run_bench("halves", CASES / "full_wave.spice").only("asymmetry_pct")) < 1


# HALF-WAVE RECTIFIERS
def test_half_wave_loses_half_the_transfer(run_bench):
    errors = run_bench("transfer", CASES / "half_wave.spice").figures["error_pct"]
    assert len(errors) == TONES
    assert all(abs(error + 50) < 1 for error in errors), errors


@pytest.mark.parametrize("case, expected", [("half_wave", 200), ("half_wave_inverted", -200)])
def test_half_wave_asymmetry_follows_the_passed_half(run_bench, case, expected):
    assert abs(run_bench("halves", CASES / f"{case}.spice").only("asymmetry_pct") - expected) < 1


# INPUT NODE THAT MOVES
def test_current_lost_at_a_moving_input_counts_as_error(run_bench):
    # Dividing by the measured input current would report no error here
    errors = run_bench("transfer", CASES / "soft_input.spice").figures["error_pct"]
    assert all(abs(error + 50) < 1 for error in errors), errors


# STEP RESPONSE
def test_overshoot_of_a_second_order_output(run_bench):
    overshoots = run_bench("step", CASES / "ringing.spice").figures["overshoot_pct"]
    assert len(overshoots) == STEP_EDGES
    assert all(abs(overshoot - 25) < 1 for overshoot in overshoots), overshoots


def test_ideal_output_has_no_overshoot(run_bench):
    overshoots = run_bench("step", CASES / "full_wave.spice").figures["overshoot_pct"]
    assert len(overshoots) == STEP_EDGES
    assert all(0 <= overshoot < 1 for overshoot in overshoots), overshoots


@pytest.mark.parametrize("case, message", [("dead_output", "output moved by 0"), ("slow_output", "had not settled")])
def test_step_without_a_settled_response_fails(run_bench, case, message):
    with pytest.raises(BenchError, match=message):
        run_bench("step", CASES / f"{case}.spice")


# BROKEN INPUTS
def test_missing_deck_fails(run_bench, tmp_path):
    with pytest.raises(BenchError, match="does not exist"):
        run_bench(tmp_path / "absent.sp", CASES / "full_wave.spice")


def test_missing_netlist_fails(run_bench, tmp_path):
    with pytest.raises(BenchError, match="does not exist"):
        run_bench("halves", tmp_path / "absent.spice")


def test_garbled_deck_fails(run_bench, tmp_path):
    deck = tmp_path / "garbled.sp"
    deck.write_text("garbled\nXdut VDD VSS VIN rectifier\nQ1 a b\n.control\nop\necho \"supply_ua = 1\"\n.endc\n.end\n")
    with pytest.raises(BenchError, match="ngspice"):
        run_bench(deck, CASES / "full_wave.spice")


def test_failed_measure_fails(run_bench, tmp_path):
    deck = tmp_path / "never.sp"
    deck.write_text("never\nV1 a 0 SIN(0 1 1k)\nR1 a 0 1k\n.control\ntran 10u 2m\n"
                    "meas tran cross when v(a)=5\necho \"error_pct = 1\"\n.endc\n.end\n")
    with pytest.raises(BenchError, match="failed"):
        run_bench(deck, CASES / "full_wave.spice")


def test_figure_of_a_missing_vector_fails(run_bench, tmp_path):
    deck = tmp_path / "missing.sp"
    deck.write_text("missing\nR1 a 0 1k\nI1 0 a 1m\n.control\nop\necho \"error_pct = $&nothing\"\n.endc\n.end\n")
    with pytest.raises(BenchError):
        run_bench(deck, CASES / "full_wave.spice")


@pytest.mark.parametrize("line", ["error_pct = ", "error_pct = nan", "error_pct = 1.5 volts", "error_pct = $&error"])
def test_figure_line_that_does_not_parse_fails(line):
    with pytest.raises(BenchError, match="does not parse"):
        figures(f"Circuit: check\n{line}\n")


def test_figure_lines_parse():
    text = ("rest                =  6.531506e-08 from=  1.000000e-04 to=  4.505600e-04\n"
            "error_pct = -22.9859\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\nerror_pct = 3\n")
    assert figures(text) == {"rest": [6.531506e-08], "error_pct": [-22.9859, 3.0]}


# OPERATING POINT CHECKS
def case(folder, hold=0.3, leak=None, rest="50n"):
    """An ideal full-wave rectifier with x at a given level, and a leak from VIN to VSS."""
    lines = [".subckt rectifier VDD VSS VIN IBIAS IOUT", "Rin VIN x 25k", f"Vhold x VSS {hold}",
             "Rbias VDD IBIAS 1meg", f"Bout IOUT VSS I = {rest} + abs(i(Vhold))"]
    if leak:
        lines.append(f"Rleak VIN VSS {leak}")
    path = folder / "case.spice"
    path.write_text("\n".join(["* generated case", *lines, ".ends"]) + "\n")
    return path


@pytest.mark.parametrize("deck", ["halves", "quiescent", "step"])
def test_input_node_just_above_ground_runs(run_bench, tmp_path, deck):
    assert run_bench(deck, case(tmp_path, hold=0.001)).figures


@pytest.mark.parametrize("deck", ["halves", "quiescent", "step"])
def test_input_node_just_below_ground_fails(run_bench, tmp_path, deck):
    with pytest.raises(BenchError, match="X (starts|rests) at"):
        run_bench(deck, case(tmp_path, hold=-0.001))


# The leak leaves 0.9 uV and then 1.1 uV across R_in at the operating point, against a limit of 1 uV
def test_coupling_capacitor_charged_just_under_the_limit_runs(run_bench, tmp_path):
    assert abs(run_bench("halves", case(tmp_path, leak="8.3333g")).only("asymmetry_pct")) < 1


def test_coupling_capacitor_charged_just_past_the_limit_fails(run_bench, tmp_path):
    with pytest.raises(BenchError, match="Cin is charged"):
        run_bench("halves", case(tmp_path, leak="6.8182g"))


@pytest.mark.parametrize("deck", ["transfer_low", "quiescent", "step"])
@pytest.mark.parametrize("rest", ["1.01n", "0.99u"])
def test_rest_output_just_inside_the_limits_runs(run_bench, tmp_path, deck, rest):
    assert run_bench(deck, case(tmp_path, rest=rest)).figures


@pytest.mark.parametrize("deck", ["transfer_low", "quiescent", "step"])
@pytest.mark.parametrize("rest", ["0.99n", "1.01u"])
def test_rest_output_just_outside_the_limits_fails(run_bench, tmp_path, deck, rest):
    with pytest.raises(BenchError, match="the output at"):
        run_bench(deck, case(tmp_path, rest=rest))
