import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import card_header  # noqa: E402


def test_figures_with_and_without_a_plot_prefix():
    output = "best = 1.6e+01\ntran68.drift_pct = 5.75e+00\nconst.settled_points = 3\n"
    assert card_header.figures_of(output) == [("best", "1.6e+01"), ("drift_pct", "5.75e+00"),
                                              ("settled_points", "3")]


def test_other_lines_are_not_figures():
    output = "Note: vsupply: dc value used\nIndex   celsius   output\n0\t-40\t4.9e-06\n"
    assert card_header.figures_of(output) == []


def test_ngspice_runner_fails_on_an_error(tmp_path):
    good = ["* divider", "v1 a 0 1", "r1 a b 1k", "r2 b 0 1k", ".control", "op", "print v(b)", ".endc", ".end"]
    assert "v(b) = 5.000000e-01" in card_header.run_ngspice(tmp_path, good, "good")
    assert (tmp_path / "good.log").is_file()
    flagged = [*good[:6], "echo Error: the settling transient still moves", ".endc", ".end"]
    with pytest.raises(card_header.SimulationError):
        card_header.run_ngspice(tmp_path, flagged, "flagged")
    missing = ["* divider", ".include nowhere.spice", *good[1:]]
    with pytest.raises(card_header.SimulationError):
        card_header.run_ngspice(tmp_path, missing, "missing")


def test_header_parameters_replace_the_decks_own(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include models.spice\n.param vdd=4.5\n.param vccd=1.62 ramp=1u\n")
    deck = ["* start-up", ".param ramp = 10u", ".param settle_window = {2*ramp} vdd=5", "v1 a 0 {vdd}", ".end"]
    assert card_header.without_header_parameters(deck, header) == [
        "* start-up", ".param settle_window={2*ramp}", "v1 a 0 {vdd}", ".end"]


def test_deck_parameters_stand_where_the_header_has_none(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=4.5\n")
    deck = ["* start-up", ".param ramp = 10u", ".end"]
    assert card_header.without_header_parameters(deck, header) == ["* start-up", ".param ramp=10u", ".end"]


def test_unreadable_deck_parameter_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=4.5\n")
    with pytest.raises(ValueError, match="cannot read"):
        card_header.without_header_parameters(["* deck", ".param ramp = 10u +"], header)
