import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402


def margins_of(case):
    return loop.margins(*loop.read_loop_gain(CASES / case))


def test_margins_of_the_typed_in_table():
    figures = margins_of("loop_gain_table.txt")
    assert figures["pm_deg"] == pytest.approx(55.0)
    assert figures["fc_hz"] == pytest.approx(10**5.1)
    assert figures["gm_db"] == pytest.approx(25.0)
    assert figures["dc_db"] == pytest.approx(60.0)
    assert figures["crossovers"] == 1
    assert not figures["gm_bounded"]


def test_the_worst_of_three_crossings_counts():
    figures = margins_of("loop_gain_two_crossovers.txt")
    assert figures["crossovers"] == 3
    assert figures["pm_deg"] == pytest.approx(30.0)
    assert figures["fc_hz"] == pytest.approx(10**6.25, rel=1e-3)
    assert figures["gm_db"] == pytest.approx(11.0)


def test_a_loop_without_a_crossover_fails():
    with pytest.raises(loop.LoopError, match="no unity-gain crossover"):
        margins_of("loop_gain_no_crossover.txt")


def test_a_loop_below_unity_from_the_start_fails():
    freq, magnitude, phase = loop.read_loop_gain(CASES / "loop_gain_table.txt")
    with pytest.raises(loop.LoopError, match="below 1"):
        loop.margins(freq, magnitude - 70, phase)


def test_without_a_phase_crossing_the_gain_margin_is_flagged():
    freq, magnitude, phase = loop.read_loop_gain(CASES / "loop_gain_table.txt")
    figures = loop.margins(freq[:6], magnitude[:6] - 10, phase[:6])
    assert figures["gm_bounded"]
    assert figures["gm_db"] == pytest.approx(8.0)


def test_a_garbled_table_fails(tmp_path):
    table = tmp_path / "garbled.txt"
    table.write_text("1e3 40 -90\n1e4 twenty -95\n")
    with pytest.raises(loop.LoopError, match="garbled.txt:2"):
        loop.read_loop_gain(table)


def test_middlebrook_gives_the_return_ratio_of_a_unilateral_loop():
    # A transconductance gm senses the load side and drives the driver side, each with its own
    # RC to ground; the return ratio is gm times the two impedances in parallel.
    freq = np.logspace(0, 9, 10)
    s = 2j * np.pi * freq
    gm, source, load = 1e-3, 1e6 / (1 + s * 1e6 * 1e-12), 1e5 / (1 + s * 1e5 * 5e-12)
    v_load = 1 / (1 + source * (gm + 1 / load))
    v_driver = v_load - 1
    node = 1 / (1 / source + gm + 1 / load)
    i_driver, i_load = node * (1 / source + gm), node / load
    expected = gm * source * load / (source + load)
    assert np.allclose(loop.middlebrook(v_driver, v_load, i_driver, i_load), expected, rtol=1e-9)


def test_bode_starts_near_zero_or_near_minus_180():
    freq = np.logspace(0, 8, 81)
    negative = 100 / (1 + 1j * freq / 1e3)
    magnitude, phase = loop.bode(negative)
    assert magnitude[0] == pytest.approx(40, abs=1e-3)
    assert phase[0] == pytest.approx(0, abs=0.1) and phase[-1] == pytest.approx(-90, abs=0.1)
    regenerative = -negative
    _, phase = loop.bode(regenerative)
    assert phase[0] == pytest.approx(-180, abs=0.1) and phase[-1] == pytest.approx(-270, abs=0.1)


def probed_core(m4_units=3):
    return loop.insert_probes((CASES / "loop_core.spice").read_text(), m4_units)


def device(text, name):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])


def test_devices_are_found_by_their_terminals():
    text, counts = probed_core()
    assert counts == {"m2": 1, "m4": 3, "m1": 2}
    assert device(text, "X9")[1:5] == ["loop_m2_source", "loop_m2_gate", "m2_drain", "vss"]
    for unit in ("X0", "X1", "X2"):
        assert device(text, unit)[2] == "loop_m4_gate"
    assert device(text, "X2")[-1] == "l=20"
    assert device(text, "X7")[1] == "loop_m1_drain" and device(text, "X8")[3] == "loop_m1_drain"
    assert device(text, "X5")[1] == "loop_m3_drain"
    # M3's unit, MCASCODE4, the diode and the off switches keep their nets
    assert device(text, "X3")[2] == "pbias" and device(text, "X6")[1:4] == ["pbias", "pcas", "m4_drain"]
    assert device(text, "X10")[1:4] == ["pbias", "pbias", "m2_drain"]
    assert device(text, "X14")[1] == "a"


def test_probes_go_into_the_core_only():
    text, _ = probed_core()
    lines = text.splitlines()
    core_end = lines.index(".ends")
    assert "vloop_m2 loop_m2_node a dc 0 ac 0" in lines[:core_end]
    assert device(text, "XMfollow")[1:4] == ["vdd", "a", "b"]
    assert device(text, "XMunit")[2] == "pbias"


def test_a_wrong_count_of_m4_units_fails():
    with pytest.raises(loop.LoopError, match="expected 58 PMOS units"):
        probed_core(m4_units=58)


def test_a_core_without_m2_fails():
    text = (CASES / "loop_core.spice").read_text().replace("X9 b a m2_drain", "X9 b b m2_drain")
    with pytest.raises(loop.LoopError, match="M2"):
        loop.insert_probes(text, 3)


def test_a_netlist_without_the_core_fails():
    with pytest.raises(loop.LoopError, match="one .subckt core"):
        loop.insert_probes(".subckt startup vdd vss\n.ends\n", 3)


RUNNING = {"op_b_v": 0.70, "op_pbias_v": 3.68, "op_kick_v": 0.010, "op_i2_ua": 6.7, "op_iout_ua": 5.06}


def test_the_running_core_passes_the_operating_point_check():
    assert loop.check_operating_point(RUNNING) == []


@pytest.mark.parametrize("name, value, words", [
    ("op_b_v", 0.0, "op_b_v = 0 lies outside"),
    ("op_pbias_v", -2535.0, "op_pbias_v = -2535 lies outside"),
    ("op_i2_ua", 0.01, "op_i2_ua = 0.01 lies outside"),
    ("op_iout_ua", 9.0, "op_iout_ua = 9 lies outside"),
    ("op_kick_v", 0.8, "kick's gate sits at 0.8 V"),
])
def test_a_false_or_zero_state_fails_the_check(name, value, words):
    reasons = loop.check_operating_point({**RUNNING, name: value})
    assert len(reasons) == 1 and words in reasons[0]


def test_a_missing_reading_fails_the_check():
    reasons = loop.check_operating_point({k: v for k, v in RUNNING.items() if k != "op_i2_ua"})
    assert reasons == ["the deck printed no op_i2_ua"]
