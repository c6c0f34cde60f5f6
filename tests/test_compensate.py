import dataclasses
import math
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))
import compensate as cp  # noqa: E402

CASES = ROOT / "tests" / "cases"


def hand_case():
    case = tomllib.loads((CASES / "compensate_hand_worked.toml").read_text())
    coefficients = cp.Coefficients(**case["coefficients"])
    grid = [cp.Density(*row) for row in case["grid"]["rows"]]
    return case, coefficients, grid


# Hand-worked case

def test_hand_worked_widlar():
    case, c, _ = hand_case()
    expected = case["expected"]
    assert cp.widlar_k_m(expected["sigma_m"], c) == pytest.approx(expected["k_m"], rel=1e-9)
    assert cp.widlar_k_mm(expected["sigma_m"], c) == pytest.approx(expected["k_mm"], rel=1e-9)
    assert cp.sigma_m_for_k_m(expected["k_m"], c) == pytest.approx(expected["sigma_m"], rel=1e-9)


def test_hand_worked_strong_inversion():
    case, c, _ = hand_case()
    expected = case["expected"]
    assert cp.strong_ratio(expected["sigma_m"], c) == pytest.approx(expected["strong_ratio"], rel=1e-5)
    assert cp.strong_residual(expected["sigma_m"], c) == pytest.approx(expected["strong_residual"], rel=1e-4)


def test_hand_worked_general_solution_and_sizing():
    case, c, grid = hand_case()
    expected = case["expected"]
    sizing = case["sizing"]

    result = cp.solve_general(grid, c)
    assert result.sigma_m == pytest.approx(expected["sigma_m"], rel=1e-9)
    assert result.unit_current == pytest.approx(expected["unit_current"], rel=1e-9)
    assert result.vgs1 == pytest.approx(expected["vgs1"], rel=1e-9)

    design = cp.size_core(result, c, sizing["i1_target"], sizing["output_unit_current"], sizing["m_target"])
    assert design.m1_units == expected["m1_units"]
    assert design.i1 == pytest.approx(expected["i1"], rel=1e-9)
    assert (design.m3_units, design.m4_units) == (expected["m3_units"], expected["m4_units"])
    assert design.sigma == pytest.approx(expected["sigma"], rel=1e-9)
    assert design.m == pytest.approx(expected["m"], rel=1e-9)
    assert design.r3 == pytest.approx(expected["r3"], rel=1e-9)
    assert design.r1 == pytest.approx(expected["r1"], rel=1e-9)


def test_printed_eq16_differs_from_derived():
    # the printed form has +k_VTn in the bracket and no curvature terms of V_TN and R1
    _, c, _ = hand_case()
    x = 1.5625
    k_m = cp.widlar_k_m(x, c)
    numerator = c.k_mun + 2 * c.k_vtn
    denominator = c.k_mun + 2 * c.k_r + 2 * k_m
    printed = c.k_munmun - numerator * (c.k_vtn + c.k_r + k_m
                                        + (c.k_munmun + 2 * cp.widlar_k_mm(x, c)) / denominator)
    assert printed == pytest.approx(-6.8057e-5, rel=1e-4)
    assert cp.strong_residual(x, c) != pytest.approx(printed, rel=0.1)


# No root and rejection

def test_no_root():
    _, c, grid = hand_case()
    flat = [dataclasses.replace(point, k_vv=-3e-5) for point in grid]
    result = cp.solve_general(flat, c)
    assert result.roots == [] and result.rejected == []
    assert result.sigma_m == 0.0
    assert "no second-order root" in result.message


def test_root_below_one_is_rejected():
    _, c, grid = hand_case()
    # k_m = +0.001 needs sqrt(sigma*m) = 1/1.1
    rising = [dataclasses.replace(point, k_v=-0.0015) for point in grid]
    residual, sigma_m = cp.general_residual(rising[0], c)
    assert sigma_m == pytest.approx(1 / 1.21, rel=1e-9)
    rising[0].k_vv = cp.widlar_k_mm(sigma_m, c) + c.k_rr + 1e-6
    rising[1].k_vv = cp.widlar_k_mm(sigma_m, c) + c.k_rr - 1e-6
    result = cp.solve_general(rising, c)
    assert result.roots == []
    assert len(result.rejected) == 1
    assert "at or below 1" in result.message
    assert result.sigma_m == 0.0


@pytest.mark.parametrize("sigma_m", [1.0, 0.8])
def test_sigma_m_at_or_below_one_is_rejected(sigma_m):
    _, c, _ = hand_case()
    with pytest.raises(cp.CompensationError, match="at or below 1"):
        cp.widlar_r3(sigma_m, 4e-6, 25e-6)
    result = cp.Result(route="test", unit_current=1e-6, sigma_m=sigma_m, vgs1=0.5)
    with pytest.raises(cp.CompensationError, match="at or below 1"):
        cp.size_core(result, c, 4e-6, 0.16e-6, 1.0)


def test_first_order_alone_is_rejected_below_one():
    _, c, grid = hand_case()
    rising = [dataclasses.replace(point, k_v=-0.0015) for point in grid]
    result = cp.solve_first_order(rising, c, 2e-6)
    assert result.sigma_m == 0.0
    assert "at or below 1" in result.message


def test_strong_roots_skip_poles():
    case, c, _ = hand_case()
    for x in cp.strong_roots(c):
        assert abs(cp.strong_residual(x, c)) < 1e-9


# Finite-difference check of the closed loop

T0 = 42.5


def synthetic(k, kk, value):
    return lambda t: value * math.exp(k * (t - T0) + 0.5 * kk * (t - T0) ** 2)


class Loop:
    """Square-law core with analytic temperature laws, solved for I1 at each temperature."""

    def __init__(self, c, sigma_m, i1, vtn, beta_p_alpha3):
        self.c = c
        self.vtn = synthetic(c.k_vtn, c.k_vtnvtn, vtn)
        self.beta_p = synthetic(c.k_mup, c.k_mupmup, beta_p_alpha3)
        self.resistor = synthetic(c.k_r, c.k_rr, 1.0)
        product = cp.strong_ratio(sigma_m, c) * vtn
        overdrive = product - vtn
        self.beta_n = synthetic(c.k_mun, c.k_munmun, i1 / overdrive ** 2)
        self.sigma = sigma_m
        self.r1 = product / i1
        self.r3 = cp.widlar_r3(sigma_m, i1, beta_p_alpha3)

    def vgs(self, current, t):
        return self.vtn(t) + math.sqrt(current / self.beta_n(t))

    def m(self, current, t):
        return (1 + self.r3 * self.resistor(t) * math.sqrt(current * self.beta_p(t))) ** 2 / self.sigma

    def current(self, t):
        def error(log_current):
            current = math.exp(log_current)
            return self.vgs(current, t) - self.m(current, t) * self.r1 * self.resistor(t) * current
        return math.exp(cp.bisect(error, math.log(1e-7), math.log(1e-4), count=200))


def loop_case():
    c = cp.Coefficients(k_mun=-5e-3, k_munmun=1.4e-5, k_vtn=-1.5e-3, k_vtnvtn=-2.25e-6,
                        k_mup=-5e-3, k_mupmup=1.6e-5, k_r=0.5e-3, k_rr=-1e-6)
    return c, Loop(c, sigma_m=1.5, i1=4e-6, vtn=0.8, beta_p_alpha3=20e-6)


def test_loop_meets_first_order():
    c, loop = loop_case()
    assert loop.current(T0) == pytest.approx(4e-6, rel=1e-9)
    step = 1.0
    k_i1 = (math.log(loop.current(T0 + step)) - math.log(loop.current(T0 - step))) / (2 * step)
    assert abs(k_i1) < 1e-8


def test_k_i1i1_against_finite_difference():
    c, loop = loop_case()
    step = 2.0
    logs = [math.log(loop.current(T0 + s * step)) for s in (-1, 0, 1)]
    numerical = (logs[0] - 2 * logs[1] + logs[2]) / step ** 2
    predicted = cp.strong_k_i1i1(1.5, c)
    assert abs(numerical) > 1e-6
    assert predicted == pytest.approx(numerical, rel=0.005)

    # the same loop through the general route, with V_GS1's coefficients taken numerically
    current = 4e-6
    temperatures = np.arange(T0 - 20, T0 + 20.1, 2.5)
    values = np.array([loop.vgs(current, t) for t in temperatures])
    k_v, k_vv = cp.log_coefficients(temperatures, values, T0)
    gamma = (math.log(loop.vgs(current * 1.001, T0)) - math.log(loop.vgs(current / 1.001, T0))) / (2 * math.log(1.001))
    density = cp.Density(current, loop.vgs(current, T0), k_v, k_vv, gamma)
    assert cp.general_k_i1(density, 1.5, c) == pytest.approx(0.0, abs=1e-8)
    assert cp.general_k_i1i1(density, 1.5, c) == pytest.approx(numerical, rel=0.005)


def test_k_i1i1_vanishes_at_root():
    c, _ = loop_case()
    roots = [x for x in cp.strong_roots(c) if x > 1]
    assert roots
    loop = Loop(c, sigma_m=roots[0], i1=4e-6, vtn=0.8, beta_p_alpha3=20e-6)
    step = 2.0
    logs = [math.log(loop.current(T0 + s * step)) for s in (-1, 0, 1)]
    assert abs((logs[0] - 2 * logs[1] + logs[2]) / step ** 2) < 2e-8


# Sweep output

def write(path, text):
    path.write_text(text)
    return path


GOOD = "".join(f"{t:.1f} {0.5 - 0.001 * t:.6f} {0.6 - 0.001 * t:.6f}\n" for t in range(-40, 130, 5))


def test_read_sweep_good(tmp_path):
    path = write(tmp_path / "good.txt", " temp-sweep v(g0) v(g1)\n" + GOOD)
    temperatures, values = cp.read_sweep(path, ["g0", "g1"])
    assert temperatures[0] == -40.0 and values.shape == (34, 2)
    assert values[0, 1] == pytest.approx(0.64)


def test_read_sweep_missing(tmp_path):
    with pytest.raises(cp.SweepError, match="missing"):
        cp.read_sweep(tmp_path / "absent.txt", ["g0"])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" temp-sweep v(g1) v(g0)\n" + GOOD, "expected temp-sweep v\\(g0\\) v\\(g1\\)"),
    (" temp-sweep v(g0) v(g1)\n" + GOOD.replace("0.540000", "nan0.54", 1), "not a number"),
    (" temp-sweep v(g0) v(g1)\n" + GOOD + "130.0 0.37\n", "unequal or too few"),
    (" temp-sweep v(g0) v(g1)\n" + GOOD[:60], "unequal or too few"),
    (" temp-sweep v(g0) v(g1)\n" + GOOD.replace("-35.0", "-45.0"), "out of order"),
])
def test_read_sweep_garbled(tmp_path, text, message):
    path = write(tmp_path / "garbled.txt", text)
    with pytest.raises(cp.SweepError, match=message):
        cp.read_sweep(path, ["g0", "g1"])


def test_log_coefficients_rejects_negative():
    temperatures = np.arange(-40.0, 126.0, 5.0)
    with pytest.raises(cp.SweepError, match="not positive"):
        cp.log_coefficients(temperatures, 0.1 - 0.001 * temperatures, T0)


def test_log_coefficients_known_answer():
    temperatures = np.arange(-40.0, 126.0, 5.0)
    values = 2.0 * np.exp(-3e-3 * (temperatures - T0) + 0.5 * 1e-5 * (temperatures - T0) ** 2)
    k, kk = cp.log_coefficients(temperatures, values, T0)
    assert k == pytest.approx(-3e-3, rel=1e-6)
    assert kk == pytest.approx(1e-5, rel=1e-6)
