import pytest

from conftest import CASES, signoff_sim
from raigm import rtc
from raigm.rtc import RtcError

# Kit coefficients at a sheet resistance of 2000 ohm: tc1 = -1.47e-3 - 5e-7 * 2000 = -2.47e-3,
# tc2 = 2.7e-6, tnom = 25 C. By hand, 1 - 2.47e-3 * 60 + 2.7e-6 * 3600 = 0.8615 at 85 C and
# 1 + 2.47e-3 * 65 + 2.7e-6 * 4225 = 1.1720 at -40 C.
HOT = 0.8615
COLD = 1.1720


# ONE RESISTOR THROUGH THE BENCH
@pytest.fixture(scope="module")
def drops(tmp_path_factory):
    found = {}
    for temp in (-40, 25, 85):
        done = signoff_sim(tmp_path_factory.mktemp(f"resistor{temp}"), "resistor resistor_rtc",
                           case=CASES / "resistor.spice", at=(f"temp={temp}",))
        assert done.status == 0, done.text
        found[temp] = {bench: done.only(bench, "drop_mv") for bench in ("resistor", "resistor_rtc")}
    return found


def test_combined_models_hold_the_resistor_still(drops):
    assert drops[85]["resistor"] == pytest.approx(drops[25]["resistor"], rel=1e-3)
    assert drops[-40]["resistor"] == pytest.approx(drops[25]["resistor"], rel=1e-3)


def test_coefficient_leaves_the_resistor_alone_at_tnom(drops):
    assert drops[25]["resistor_rtc"] == pytest.approx(drops[25]["resistor"], rel=1e-3)


def test_coefficient_lowers_the_resistor_when_hot(drops):
    assert drops[85]["resistor_rtc"] / drops[25]["resistor"] == pytest.approx(HOT, rel=0.01)


def test_coefficient_raises_the_resistor_when_cold(drops):
    assert drops[-40]["resistor_rtc"] / drops[25]["resistor"] == pytest.approx(COLD, rel=0.01)


# RUN HEADER
def kit_files(folder, cards=(".param sw_sky130_fd_pr__res_xhigh_po_rs = 2000",), includes=1):
    parameters = folder / "parameters_res_nom.spice"
    parameters.write_text("\n".join(cards) + "\n")
    header = folder / "header.spice"
    header.write_text("* tt\n" + f".include {parameters}\n" * includes + ".temp 85\n")
    return header


def test_cards_repeat_the_kit_expression(tmp_path):
    cards = rtc.coefficient_card(kit_files(tmp_path), 85)
    assert cards.startswith(".param sw_sky130_fd_pr__res_xhigh_po_rs = {(2000) * (1 + (-0.00147 + -5e-07 * (2000))")
    assert "(85 - 25)" in cards


@pytest.mark.parametrize("includes, cards, message", [
    (0, (".param sw_sky130_fd_pr__res_xhigh_po_rs = 2000",), "0 res parameter files"),
    (2, (".param sw_sky130_fd_pr__res_xhigh_po_rs = 2000",), "2 res parameter files"),
    (1, (".param sw_sky130_fd_pr__res_high_po_rs = 325",), "0 times"),
    (1, (".param sw_sky130_fd_pr__res_xhigh_po_rs = 2000", ".param sw_sky130_fd_pr__res_xhigh_po_rs = 2300"), "2 times"),
])
def test_header_that_does_not_name_one_sheet_resistance_fails(tmp_path, includes, cards, message):
    with pytest.raises(RtcError, match=message):
        rtc.coefficient_card(kit_files(tmp_path, cards, includes), 85)


def test_missing_header_fails(tmp_path):
    with pytest.raises(RtcError, match="does not exist"):
        rtc.coefficient_card(tmp_path / "absent.spice", 85)


def test_missing_parameter_file_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".include {tmp_path / 'parameters_res_low.spice'}\n")
    with pytest.raises(RtcError, match="does not exist"):
        rtc.coefficient_card(header, 85)


# DECKS
def test_relative_includes_are_made_whole(tmp_path):
    (tmp_path / "deck").mkdir()
    deck = tmp_path / "deck" / "bench.sp"
    deck.write_text("bench\n.include ../params.spice\n.include /abs/nodeset.spice\n.end\n")
    text = rtc.deck_text(deck, kit_files(tmp_path), tmp_path / "cells.spice", 85)
    lines = text.split("\n")
    assert lines[0] == "bench" and lines[1].startswith(".include ") and lines[2].startswith(".param")
    assert f".include {tmp_path / 'params.spice'}" in lines and ".include /abs/nodeset.spice" in lines


@pytest.mark.parametrize("text", ["", ".include x.spice\n.end\n"])
def test_deck_without_a_title_fails(tmp_path, text):
    deck = tmp_path / "bench.sp"
    deck.write_text(text)
    with pytest.raises(RtcError, match="no title"):
        rtc.deck_text(deck, kit_files(tmp_path), tmp_path / "cells.spice", 85)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(RtcError, match="does not exist"):
        rtc.deck_text(tmp_path / "absent.sp", kit_files(tmp_path), tmp_path / "cells.spice", 85)


# RUNS
@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(kit_files(tmp_path)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "85.0")

    def deck(control):
        path = tmp_path / "bench.sp"
        path.write_text(f"bench\nR1 a 0 {{sw_sky130_fd_pr__res_xhigh_po_rs}}\nI1 0 a 1\n.control\nop\n{control}\n.endc\n.end\n")
        return path
    return deck


def test_run_prints_the_figures_with_the_coefficient(signoff_run, capsys):
    assert rtc.main([str(signoff_run('let drop = v(a)\necho "drop_v = $&drop"'))]) == 0
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "drop_v" and float(value) == pytest.approx(2000 * HOT, rel=1e-4)


@pytest.mark.parametrize("control, message", [
    ('echo "Error: X rests at 0 V"', "Error: X rests"),
    ('echo "a plain line"', "printed no figures"),
    ("meas op never find v(b)", "ngspice failed"),
])
def test_run_that_fails_or_prints_nothing_exits_non_zero(signoff_run, capsys, control, message):
    assert rtc.main([str(signoff_run(control))]) == 1
    assert message in capsys.readouterr().err


def test_run_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert rtc.main([str(CASES / "resistor.sp")]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_missing_ngspice_fails(signoff_run, monkeypatch, tmp_path, capsys):
    deck = signoff_run('echo "drop_v = 1"')
    monkeypatch.setenv("PATH", str(tmp_path))
    assert rtc.main([str(deck)]) == 1
    assert "ngspice is not on the PATH" in capsys.readouterr().err


# PARAMETERS OF THE RUN
def test_parameters_of_the_deck_are_read_from_its_param_cards():
    cards = [".param iout_v=0 iout_top=0 coupling=10u", ".param carry = {exp(-0.5m / (25k * coupling))}",
             "* .param commented=1", ".PARAM x = 1 y=2"]
    assert rtc.deck_parameters(cards) == ["iout_v", "iout_top", "coupling", "carry", "x", "y"]


def test_given_parameters_the_deck_defines_are_set_again_after_its_body(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("bench\n.param empty=0 level=0\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    text = rtc.deck_text(deck, kit_files(tmp_path), tmp_path / "cells.spice", 85, {"empty": "1", "amp": "0.1"})
    lines = text.split("\n")
    assert lines.index(".param empty=1") > lines.index(".param empty=0 level=0")
    assert lines.index(".param empty=1") == lines.index(".end") - 1
    assert "amp" not in text


def test_given_parameter_with_no_end_line_fails(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("bench\n.param empty=0\nR1 a 0 1k\n")
    with pytest.raises(RtcError, match="no .end line"):
        rtc.deck_text(deck, kit_files(tmp_path), tmp_path / "cells.spice", 85, {"empty": "1"})


def test_run_takes_the_deck_parameters_from_the_environment(signoff_run, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_SCALE", "3")
    path = signoff_run('let drop = v(a)\necho "drop_v = $&drop"')
    path.write_text(path.read_text().replace("I1 0 a 1\n", ".param scale=1\nI1 0 a {scale}\n"))
    assert rtc.main([str(path)]) == 0
    value = float(capsys.readouterr().out.strip().split(" = ")[1])
    assert value == pytest.approx(3 * 2000 * HOT, rel=1e-4)


# CROSSED PASSIVES
# The kit's xhigh_po sheet is 2000 ohm nominal, 1700 low and 2300 high. At 85 C with res low, by
# hand: tc1 = -1.47e-3 - 5e-7 * 1700 = -2.32e-3, so 1 - 2.32e-3 * 60 + 2.7e-6 * 3600 = 0.87052.
@pytest.fixture(scope="module")
def crossed_drops(tmp_path_factory):
    found = {}
    for name, temp, setting in [("nominal", 25, ()), ("low", 25, ("res_low=1",)), ("high", 25, ("res_high=1",)),
                                ("low_hot", 85, ("res_low=1",))]:
        done = signoff_sim(tmp_path_factory.mktemp(f"crossed_{name}"), "resistor_rtc",
                           case=CASES / "resistor.spice", at=(f"temp={temp}", *setting))
        assert done.status == 0, done.text
        found[name] = done.only("resistor_rtc", "drop_mv")
    return found


def test_res_low_takes_the_low_sheet_resistance(crossed_drops):
    assert crossed_drops["low"] / crossed_drops["nominal"] == pytest.approx(1700 / 2000, rel=1e-3)


def test_res_high_takes_the_high_sheet_resistance(crossed_drops):
    assert crossed_drops["high"] / crossed_drops["nominal"] == pytest.approx(2300 / 2000, rel=1e-3)


def test_crossed_coefficient_follows_the_crossed_sheet(crossed_drops):
    assert crossed_drops["low_hot"] / crossed_drops["nominal"] == pytest.approx(0.85 * 0.87052, rel=1e-3)


def fake_kit(folder, res="high", cap="high", skip=None, twice=None):
    """A run header in the kit's layout with its res and cap files, and every target file."""
    (folder / "continuous").mkdir()
    (folder / "rescap").mkdir()
    for corner in ("low", "high"):
        (folder / "continuous" / f"parameters_res_{corner}.spice").write_text(
            f".param sw_sky130_fd_pr__res_xhigh_po_rs = {1700 if corner == 'low' else 2300}\n")
        (folder / "continuous" / f"parameters_cap_{corner}.spice").write_text("* cap\n")
        for tail in ("", "__lin"):
            (folder / "rescap" / f"res_{corner}__cap_{corner}{tail}.spice").write_text("* rescap\n")
    files = {"res": f"continuous/parameters_res_{res}.spice", "cap": f"continuous/parameters_cap_{cap}.spice",
             "rescap": f"rescap/res_{res}__cap_{cap}.spice", "lin": f"rescap/res_{res}__cap_{cap}__lin.spice"}
    lines = ["* ss res_low=1"]
    for key, path in files.items():
        if key != skip:
            lines += [f".include {folder / path}"] * (2 if key == twice else 1)
    lines += [".temp 85", ".param res_low=1"]
    header = folder / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    return header


def test_crossed_header_points_every_res_and_cap_file_at_the_corner(tmp_path):
    crossed = rtc.passives_header(fake_kit(tmp_path), "low", tmp_path)
    text = crossed.read_text()
    for path in ("parameters_res_low.spice", "parameters_cap_low.spice", "res_low__cap_low.spice",
                 "res_low__cap_low__lin.spice"):
        assert text.count(path) == 1, text
    assert "high" not in text
    assert "1700" in rtc.coefficient_card(crossed, 85)


def test_crossed_header_keeps_a_corner_that_already_matches(tmp_path):
    header = fake_kit(tmp_path, res="low", cap="low")
    original = header.read_text()
    (tmp_path / "crossed").mkdir()
    assert rtc.passives_header(header, "low", tmp_path / "crossed").read_text() == original


@pytest.mark.parametrize("skip, twice, message", [
    ("res", None, "0 res parameter files"), ("cap", None, "0 cap parameter files"),
    ("rescap", None, "0 res and cap model files"), ("lin", None, "0 linear res and cap model files"),
    (None, "res", "2 res parameter files"), (None, "lin", "2 linear res and cap model files"),
])
def test_header_without_exactly_one_of_each_file_fails(tmp_path, skip, twice, message):
    with pytest.raises(RtcError, match=message):
        rtc.passives_header(fake_kit(tmp_path, skip=skip, twice=twice), "low", tmp_path)


def test_crossed_file_that_is_missing_fails(tmp_path):
    header = fake_kit(tmp_path)
    (tmp_path / "rescap" / "res_low__cap_low__lin.spice").unlink()
    with pytest.raises(RtcError, match="does not exist"):
        rtc.passives_header(header, "low", tmp_path)


def test_unknown_passives_corner_fails(tmp_path):
    with pytest.raises(RtcError, match="low or high"):
        rtc.passives_header(fake_kit(tmp_path), "typical", tmp_path)


@pytest.mark.parametrize("settings, expected", [
    ({}, None), ({"SIGNOFF_RES_LOW": "0"}, None), ({"SIGNOFF_RES_LOW": "1"}, "low"),
    ({"SIGNOFF_RES_HIGH": "1.0"}, "high"), ({"SIGNOFF_RES_LOW": "0", "SIGNOFF_RES_HIGH": "1"}, "high"),
])
def test_row_settings_choose_the_passives(settings, expected):
    assert rtc.crossed_passives(settings) == expected


@pytest.mark.parametrize("settings, message", [
    ({"SIGNOFF_RES_LOW": "2"}, "must be 0 or 1"), ({"SIGNOFF_RES_HIGH": "yes"}, "must be 0 or 1"),
    ({"SIGNOFF_RES_LOW": "1", "SIGNOFF_RES_HIGH": "1"}, "both set"),
])
def test_garbled_or_doubled_passives_setting_fails(settings, message):
    with pytest.raises(RtcError, match=message):
        rtc.crossed_passives(settings)
