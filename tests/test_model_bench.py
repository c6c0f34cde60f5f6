import re
import sys
import tomllib
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "design"))
import model  # noqa: E402
import model_params  # noqa: E402


def transistor_like(point, tc1=200e-6, tc2=-3e-6, supply=400e-6, load=-120e-6, weights=(1, 2, 4, 8, 16)):
    """A current that follows the model's equations exactly, in amperes."""
    units = sum(weight for bit, weight in enumerate(weights) if point.code >> bit & 1)
    dt = point.temperature - 27
    return (5e-6 * (28 + units) / (28 + weights[4]) * (1 + tc1 * dt + tc2 * dt * dt)
            * (1 + supply * (point.vdd - 5.0)) * (1 + load * (point.v_node - 1.2)))


def test_fit_recovers_known_terms():
    points = list(dict.fromkeys(model.check_points() + model.fit_points()))
    weights = (0.99, 2.01, 3.98, 8.02, 15.9)
    currents = [transistor_like(point, weights=weights) for point in points]
    parameters = model.fit(points, currents)
    assert parameters["CURRENT_UA"] == pytest.approx(5.0, rel=1e-9)
    assert parameters["TC1_PER_C"] == pytest.approx(200e-6, rel=1e-6)
    assert parameters["TC2_PER_C2"] == pytest.approx(-3e-6, rel=1e-6)
    # the supply and load ends are read at code 16 and 27 C, so only their product terms remain
    assert parameters["SUPPLY_PER_V"] == pytest.approx(400e-6, rel=1e-3)
    assert parameters["LOAD_PER_V"] == pytest.approx(-120e-6, rel=1e-3)
    assert parameters["PAD_ERROR"] == pytest.approx(0.0, abs=1e-12)
    assert [parameters[f"WEIGHT_{bit}"] for bit in range(5)] == pytest.approx(weights, rel=1e-9)


def test_fit_sees_a_sign_swap_of_the_slope():
    points = list(dict.fromkeys(model.check_points() + model.fit_points()))
    rising = model.fit(points, [transistor_like(point, tc1=300e-6) for point in points])
    falling = model.fit(points, [transistor_like(point, tc1=-300e-6) for point in points])
    assert rising["TC1_PER_C"] > 0 > falling["TC1_PER_C"]


def test_worst_error_in_both_orders():
    points = model.check_points()[:2]
    assert model.worst_error(points, [1.0, 2.0], [1.01, 2.0]) == (pytest.approx(1.0), points[0])
    assert model.worst_error(points, [2.0, 1.0], [2.0, 0.98]) == (pytest.approx(2.0), points[1])
    with pytest.raises(model.BenchError):
        model.worst_error(points, [1.0, 1.0], [1.0, float("nan")])


def test_readings_must_cover_every_point():
    text = "out_0 = 5e-06\npad_0 = 1e-12\ncore_0 = 0.7\nbias_0 = 3.6\n"
    assert model.parse_readings(text, 1)[0]["out"] == 5e-6
    with pytest.raises(model.BenchError):
        model.parse_readings(text, 2)
    with pytest.raises(model.BenchError):
        model.parse_readings("out_0 = 5e-06\n", 1)


def test_a_false_point_is_doubted_and_its_neighbours_are_not():
    points = [model.Point(t, 5.0, 1.2, code, 0) for t in model.TEMPERATURES for code in (0, 16, 31)]
    currents = [transistor_like(point) for point in points]
    assert model.doubtful_points(points, currents) == []
    false = points.index(model.Point(50, 5.0, 1.2, 16, 0))
    currents[false] *= 0.97
    assert model.doubtful_points(points, currents) == [false]


def test_plausibility_of_nodes():
    good = {"core": 0.7, "bias": 3.6}
    assert not model.implausible(good, 5e-6)
    assert model.implausible(good, 115e-6)
    assert model.implausible({"core": 0.7, "bias": 1500.0}, 5e-6)


def test_parameter_file_needs_every_figure():
    figures = {name: 1.0 for name, _, _ in model.PARAMETERS}
    lines = model.parameter_lines(model_params.parameters_of(figures, "TT"), "TT")
    assert "localparam real TT_TC1_PER_C = 1e-06;" in lines
    assert "localparam real TT_PAD_ERROR = 0.01;" in lines
    assert len(lines) == len(model.PARAMETERS)
    del figures["weight_3"]
    with pytest.raises(ValueError):
        model_params.parameters_of(figures, "SS")


def test_figures_are_read_from_the_bench_log():
    log = "worst fitted point: 125 C, 5 V, output at 1.2 V, code 31\nmax_error_pct = 0.2014\ncurrent_ua = 4.99\n"
    assert model_params.read_figures(log) == {"max_error_pct": 0.2014, "current_ua": 4.99}


def test_a_false_point_at_either_end_is_doubted():
    points = [model.Point(t, 4.5, 1.2, 16, 0) for t in model.TEMPERATURES]
    for end in (0, len(points) - 1):
        currents = [transistor_like(point) for point in points]
        currents[end] *= 1.05
        assert model.doubtful_points(points, currents) == [end]


def test_a_point_far_from_its_unit_share_is_doubted():
    points = [model.Point(27, 5.0, 1.2, code, 0) for code in (0, 16, 31)]
    currents = [transistor_like(point) for point in points]
    currents[1] = 115e-6
    assert model.doubtful_points(points, currents) == [1]


def test_disabled_error_takes_the_worst_pin_in_both_orders():
    assert model.disabled_error([(1e-12, 3e-12), (0.0, 0.0)], [(0.0, 0.0), (0.0, 0.0)]) == pytest.approx(0.003)
    assert model.disabled_error([(0.0, 0.0), (-2e-9, 0.0)], [(0.0, 0.0), (0.0, 0.0)]) == pytest.approx(2.0)
    assert model.disabled_error([(5e-6, 0.0)], [(0.0, 0.0)]) == pytest.approx(5000.0)
    with pytest.raises(model.BenchError):
        model.disabled_error([(float("nan"), 0.0)], [(0.0, 0.0)])
    with pytest.raises(model.BenchError):
        model.disabled_error([], [])


def test_disabled_points_are_off_on_both_pins():
    points = model.disabled_points()
    assert {point.enable for point in points} == {0}
    assert {point.test_mode for point in points} == {0, 1}
    assert {point.temperature for point in points} == {-40, 27, 125}


def locked_corners():
    """The corner names of the locked limits file."""
    with open(ROOT / "signoff" / "indwidref.limits.toml", "rb") as limits:
        return [corner["name"] for corner in tomllib.load(limits)["corner"]]


def committed_parameters():
    """{name: value} of every localparam in the committed parameter file."""
    text = (ROOT / "model" / "indwidref_params.svh").read_text()
    return {match[1]: float(match[2]) for match in re.finditer(r"^localparam real (\w+) = (\S+);$", text, re.M)}


def test_every_locked_corner_has_a_parameter_set():
    corners = locked_corners()
    assert corners, "the limits file holds no corner"
    parameters = committed_parameters()
    for corner in corners:
        assert corner in model.CORNERS
        names = [f"{model.prefix_of(corner)}_{name}" for _, name, _ in model.PARAMETERS]
        assert [name for name in names if name not in parameters] == [], corner
    assert set(model.CORNERS) == set(corners)


@pytest.mark.parametrize("corner", locked_corners())
def test_the_model_takes_the_set_of_its_corner(corner, tmp_path):
    """At 27 C, 5.0 V, 1.2 V and code 16 the model gives its corner's CURRENT_UA exactly."""
    point = model.Point(27, 5.0, 1.2, 16, 0)
    (current, pad), = model.model_pairs([point], ROOT / "model", corner, tmp_path)
    assert current == pytest.approx(1e-6 * committed_parameters()[f"{model.prefix_of(corner)}_CURRENT_UA"], rel=1e-9)
    assert pad == 0.0


def test_a_process_name_is_no_corner(tmp_path):
    with pytest.raises(model.BenchError, match="no parameter set for corner ss"):
        model.model_pairs([model.Point(27, 5.0, 1.2, 16, 0)], ROOT / "model", "ss", tmp_path)


def fake_simulator(monkeypatch, points, op_currents):
    """simulate() with ngspice replaced: op points read op_currents, settling transients the exact
    current; returns the list of point batches that were settled."""
    settled_batches = []

    def deck_lines(chosen, header, netlist, vccd, settle):
        return (chosen, settle)

    def run_ngspice(folder, lines, name):
        chosen, settle = lines
        if settle:
            settled_batches.append([points.index(point) for point in chosen])
        values = [transistor_like(point) if settle else op_currents[points.index(point)] for point in chosen]
        text = ""
        for index, value in enumerate(values):
            text += f"out_{index} = {value}\npad_{index} = 0\ncore_{index} = 0.7\nbias_{index} = 3.6\n"
            text += f"still_{index} = 0\n" if settle else ""
        return text

    monkeypatch.setattr(model, "deck_lines", deck_lines)
    monkeypatch.setattr(model.card_header, "run_ngspice", run_ngspice)
    return settled_batches


def test_two_false_neighbours_are_settled_in_turn(monkeypatch):
    points = [model.Point(t, 5.0, 3.0, 16, 0) for t in model.TEMPERATURES]
    op_currents = [transistor_like(point) for point in points]
    op_currents[0] *= 0.64
    op_currents[1] *= 0.64
    batches = fake_simulator(monkeypatch, points, op_currents)
    currents, settled = model.simulate(points, None, None, 1.8, None)
    assert currents == [transistor_like(point) for point in points]
    assert 0 in batches[0] and any(1 in batch for batch in batches[1:])


def test_points_still_doubtful_after_every_round_fail(monkeypatch):
    points = [model.Point(t, 5.0, 1.2, 16, 0) for t in model.TEMPERATURES]
    op_currents = [transistor_like(point) for point in points]
    op_currents[4] *= 0.9
    fake_simulator(monkeypatch, points, op_currents)
    monkeypatch.setattr(model, "doubtful_points", lambda points, currents, trusted=frozenset(): [0])
    with pytest.raises(model.BenchError):
        model.simulate(points, None, None, 1.8, None)
