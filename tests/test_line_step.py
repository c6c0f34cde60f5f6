import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import card_deck  # noqa: E402
import line_step  # noqa: E402

TIME_US = np.linspace(0, 160, 16001)
RISE_US, FALL_US = 80.0, 120.0


def output(kick_pct, tau_us, final_ua=5.0, edge_us=RISE_US):
    """A settled output that jumps by kick_pct at the edge and decays back with tau_us."""
    after = np.clip(TIME_US - edge_us, 0, None)
    return final_ua * (1 + np.where(TIME_US >= edge_us, kick_pct / 100 * np.exp(-after / tau_us), 0.0))


def test_excursion_and_settling_of_one_edge():
    excursion, settle_us, reason = line_step.step_response(TIME_US, output(8.0, 1.0), RISE_US, FALL_US)
    assert reason == ""
    assert excursion == pytest.approx(8.0, rel=1e-3)
    assert settle_us == pytest.approx(math.log(8.0), abs=0.02)


def test_an_output_that_stays_in_its_band_settles_at_once():
    _, settle_us, reason = line_step.step_response(TIME_US, output(0.5, 1.0), RISE_US, FALL_US)
    assert reason == "" and settle_us == pytest.approx(0.0)


def test_an_output_still_moving_at_the_next_edge_never_settles():
    _, settle_us, reason = line_step.step_response(TIME_US, output(8.0, 30.0), RISE_US, FALL_US)
    assert "still moves" in reason and settle_us == pytest.approx(FALL_US - RISE_US)


def test_a_dip_counts_as_an_excursion():
    excursion, _, _ = line_step.step_response(TIME_US, output(-12.0, 1.0, edge_us=FALL_US), FALL_US, TIME_US[-1])
    assert excursion == pytest.approx(12.0, rel=1e-3)


def test_a_current_that_is_not_positive_fails():
    with pytest.raises(line_step.StepError, match="not a positive current"):
        line_step.step_response(TIME_US, -output(8.0, 1.0), RISE_US, FALL_US)


def test_pcas_movement_before_the_edge():
    pcas = 2.29 - 0.21 * np.exp(-TIME_US / 8.0)
    assert 1e3 * line_step.movement(TIME_US, pcas, 20, 40) == pytest.approx(210 * (math.exp(-2.5) - math.exp(-5)), rel=1e-3)
    assert 1e3 * line_step.movement(TIME_US, pcas, 70, 80) < line_step.PCAS_SETTLED_MV


def test_supply_levels_before_each_edge():
    vdd = np.interp(TIME_US, [0, 10, 80, 81, 120, 121, 160], [0, 4.5, 4.5, 5.5, 5.5, 4.5, 4.5])
    assert line_step.supply_levels_hold(TIME_US, vdd, RISE_US, FALL_US) == []
    late = line_step.supply_levels_hold(TIME_US, vdd, 79.0, FALL_US + 3)
    assert len(late) == 1 and "5.5 V" in late[0]


def test_a_short_waveform_file_fails(tmp_path):
    path = tmp_path / "line_step.txt"
    path.write_text("0 1e-6 0 4.5\n1e-6 1e-6 1e-6 4.5\n")
    with pytest.raises(card_deck.TableError, match="at least 10 of 4"):
        card_deck.read_wrdata(path, 2, rows=10)
