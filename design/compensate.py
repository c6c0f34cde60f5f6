#!/usr/bin/env python3
"""Solve the indwidref core's first- and second-order temperature compensation from ngspice sweeps."""

# Core of "A New CMOS Second-Order Temperature-Compensation Branch-Current Reference", Sections II to V

import argparse
import math
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import card_resistor  # noqa: E402

SWEEPS = Path(__file__).resolve().parent / "sweeps"

# junction geometry of a single-finger g5v0d10v5 device
DIFFUSION_LENGTH = 0.29


class CompensationError(Exception):
    pass


class SweepError(CompensationError):
    pass


@dataclass
class Coefficients:
    """Relative temperature coefficients at the centre temperature, k_v = dv/(v dT) and k_vv = dk_v/dT."""
    k_mun: float
    k_munmun: float
    k_vtn: float
    k_vtnvtn: float
    k_mup: float
    k_mupmup: float
    k_r: float
    k_rr: float
    vtn: float = 0.0
    beta_n_unit: float = 0.0
    beta_p_unit: float = 0.0
    vtp: float = 0.0


@dataclass
class Density:
    """M1 unit at one drain current, with its gate voltage's coefficients at the centre temperature."""
    current: float
    vgs: float
    k_v: float
    k_vv: float
    gamma: float


@dataclass
class Result:
    route: str
    roots: list = field(default_factory=list)
    rejected: list = field(default_factory=list)
    unit_current: float = 0.0
    sigma_m: float = 0.0
    vgs1: float = 0.0
    k_v: float = 0.0
    k_vv: float = 0.0
    gamma: float = 0.0
    strong_ratio: float = 0.0
    message: str = ""


# Widlar mirror, eqs. 20, 29 and 32

def widlar_k_m(sigma_m, c):
    root = math.sqrt(sigma_m)
    return (root - 1.0) / root * (c.k_mup + 2.0 * c.k_r)


def widlar_k_mm(sigma_m, c):
    root = math.sqrt(sigma_m)
    slope = c.k_mup + 2.0 * c.k_r
    return (root - 1.0) / (2.0 * sigma_m) * slope ** 2 + (root - 1.0) / root * (c.k_mupmup + 2.0 * c.k_rr)


def widlar_r3(sigma_m, current, beta_p_alpha3):
    if sigma_m <= 1.0:
        raise CompensationError(f"sigma*m = {sigma_m:.4g} is at or below 1, so eq. 20 gives no positive R3")
    return (math.sqrt(sigma_m) - 1.0) / math.sqrt(current * beta_p_alpha3)


def sigma_m_for_k_m(k_m, c):
    """Invert eq. 29: the sigma*m that gives k_m, or None when no positive sigma*m does."""
    fraction = k_m / (c.k_mup + 2.0 * c.k_r)
    if fraction >= 1.0:
        return None
    return 1.0 / (1.0 - fraction) ** 2


# Strong inversion, eqs. 9, 10 and 14 with the curvature terms kept

def strong_ratio(sigma_m, c):
    """m*I1*R1 / V_TN from eq. 9."""
    return (c.k_mun + 2.0 * c.k_vtn) / (c.k_mun + 2.0 * c.k_r + 2.0 * widlar_k_m(sigma_m, c))


def strong_residual(sigma_m, c):
    """dN/dT / V_TN of eq. 13 after eq. 15 is substituted, i.e. eq. 16 derived again from eq. 14.

    The printed eq. 16 carries +k_VTn inside the bracket and drops k_VTnVTn and k_R1R1. Differentiating
    N = V_TN*(k_mun + 2k_VTn) - P*(k_mun + 2k_R1 + 2k_m), with P = m*I1*R1 and dP/dT = P*(k_m + k_R1)
    at k_I1 = 0, and dividing by V_TN gives the form below.
    """
    numerator = c.k_mun + 2.0 * c.k_vtn
    k_m = widlar_k_m(sigma_m, c)
    denominator = c.k_mun + 2.0 * c.k_r + 2.0 * k_m
    curvature = c.k_munmun + 2.0 * c.k_rr + 2.0 * widlar_k_mm(sigma_m, c)
    return (c.k_munmun + 2.0 * c.k_vtnvtn
            - numerator * (k_m + c.k_r - c.k_vtn + curvature / denominator))


def strong_k_i1i1(sigma_m, c):
    """k_I1I1 of the closed loop at a first-order compensated point in strong inversion.

    eq. 12 divides by D = V_TN + P only. In the closed loop k_m also moves with I1 through eq. 20,
    which adds 2P*(1 - 1/sqrt(sigma*m)) to the divisor. The root is unchanged.
    """
    ratio = strong_ratio(sigma_m, c)
    divisor = 1.0 + ratio + 2.0 * ratio * (1.0 - 1.0 / math.sqrt(sigma_m))
    return strong_residual(sigma_m, c) / divisor


# General first-order condition, V_GS1 at its current measured by sweep

def general_residual(density, c):
    """k_VV - k_mm - k_R1R1 at the sigma*m that meets the first-order condition, or None."""
    sigma_m = sigma_m_for_k_m(density.k_v - c.k_r, c)
    if sigma_m is None:
        return None, None
    return density.k_vv - widlar_k_mm(sigma_m, c) - c.k_rr, sigma_m


def general_k_i1(density, sigma_m, c):
    """k_I1 of the closed loop V_GS1(I1, T) = m(I1, T)*R1*I1."""
    divisor = density.gamma - 2.0 + 1.0 / math.sqrt(sigma_m)
    return (widlar_k_m(sigma_m, c) + c.k_r - density.k_v) / divisor


def general_k_i1i1(density, sigma_m, c):
    """k_I1I1 of the closed loop at a point where k_I1 = 0.

    gamma is dln(V_GS1)/dln(I1) at fixed temperature, and I1*dm/dI1 = m*(1 - 1/sqrt(sigma*m)) from eq. 20.
    """
    divisor = density.gamma - 2.0 + 1.0 / math.sqrt(sigma_m)
    return (widlar_k_mm(sigma_m, c) + c.k_rr - density.k_vv) / divisor


# Root search

def bisect(function, low, high, count=80):
    value_low = function(low)
    for _ in range(count):
        middle = 0.5 * (low + high)
        value = function(middle)
        if (value < 0.0) == (value_low < 0.0):
            low, value_low = middle, value
        else:
            high = middle
    return 0.5 * (low + high)


def strong_roots(c, low=0.05, high=50.0, points=400):
    grid = np.geomspace(low, high, points)
    values = np.array([strong_residual(x, c) for x in grid])
    divisors = np.array([c.k_mun + 2.0 * c.k_r + 2.0 * widlar_k_m(x, c) for x in grid])
    roots = []
    for i in range(points - 1):
        # a sign change across a pole of eq. 9 is not a root
        if divisors[i] * divisors[i + 1] <= 0.0:
            continue
        if values[i] == 0.0 or values[i] * values[i + 1] < 0.0:
            roots.append(bisect(lambda x: strong_residual(x, c), grid[i], grid[i + 1]))
    return roots


def solve_strong(c):
    result = Result(route="strong inversion")
    roots = strong_roots(c)
    result.roots = roots
    valid = [x for x in roots if x > 1.0]
    result.rejected = [x for x in roots if x <= 1.0]
    if not roots:
        result.message = "no second-order root in strong inversion for sigma*m from 0.05 to 50"
        return result
    if not valid:
        result.message = ("the second-order root lies at sigma*m = "
                          + ", ".join(f"{x:.4g}" for x in roots) + ", at or below 1, so it is rejected")
        return result
    result.sigma_m = valid[0]
    result.strong_ratio = strong_ratio(result.sigma_m, c)
    if result.strong_ratio <= 1.0:
        result.message = (f"no strong-inversion solution: eq. 9 gives m*I1*R1 = {result.strong_ratio:.3f}*V_TN, "
                          "at or below V_TN")
        return result
    overdrive = (result.strong_ratio - 1.0) * c.vtn
    result.unit_current = c.beta_n_unit * overdrive ** 2
    result.vgs1 = result.strong_ratio * c.vtn
    result.message = "strong-inversion solution"
    return result


def solve_general(densities, c):
    """Find where the first-order sigma*m also meets the second-order condition over M1's current grid."""
    result = Result(route="general, V_GS1 by sweep")
    rows = []
    for density in densities:
        residual, sigma_m = general_residual(density, c)
        rows.append((density, residual, sigma_m))

    for (left, f_left, x_left), (right, f_right, x_right) in zip(rows, rows[1:]):
        if f_left is None or f_right is None:
            continue
        if f_left != 0.0 and f_left * f_right > 0.0:
            continue
        weight = 0.0 if f_left == 0.0 else f_left / (f_left - f_right)
        point = interpolate_density(left, right, weight)
        residual, sigma_m = general_residual(point, c)
        if sigma_m is None:
            continue
        if sigma_m <= 1.0:
            result.rejected.append((point.current, sigma_m))
        else:
            result.roots.append((point, sigma_m))

    if not result.roots:
        if result.rejected:
            result.message = ("the second-order root lies at sigma*m = "
                              + ", ".join(f"{x:.4g} (M1 unit at {i * 1e9:.4g} nA)" for i, x in result.rejected)
                              + ", at or below 1, so it is rejected")
        else:
            result.message = "no second-order root over M1's current grid"
        return result

    point, sigma_m = result.roots[0]
    return take_point(result, point, sigma_m, "general first-order solution")


def take_point(result, point, sigma_m, message):
    """Fill a result from the M1 unit it settled on."""
    result.unit_current = point.current
    result.sigma_m = sigma_m
    result.vgs1 = point.vgs
    result.k_v = point.k_v
    result.k_vv = point.k_vv
    result.gamma = point.gamma
    result.message = message
    return result


def density_at(densities, current):
    """M1 unit at a current inside the grid, interpolated in log current."""
    for left, right in zip(densities, densities[1:]):
        if left.current <= current <= right.current:
            weight = math.log(current / left.current) / math.log(right.current / left.current)
            return interpolate_density(left, right, weight)
    raise CompensationError(f"M1 unit current {current * 1e9:.4g} nA lies outside the swept grid "
                            f"({densities[0].current * 1e9:.4g} to {densities[-1].current * 1e9:.4g} nA)")


def solve_first_order(densities, c, unit_current):
    """First-order compensation alone, at a chosen M1 unit current."""
    point = density_at(densities, unit_current)
    result = Result(route="general, first order only")
    sigma_m = sigma_m_for_k_m(point.k_v - c.k_r, c)
    if sigma_m is None or sigma_m <= 1.0:
        shown = "no positive value" if sigma_m is None else f"{sigma_m:.4g}"
        result.message = (f"the first-order condition at M1 unit current {unit_current * 1e9:.4g} nA needs "
                          f"sigma*m = {shown}, at or below 1, so it is rejected")
        result.rejected.append((unit_current, sigma_m))
        return result
    return take_point(result, point, sigma_m, "first-order solution, second-order residual left")


def bow_percent(k_i1i1, half_range):
    """Peak-to-peak of the parabola a first-order compensated current follows over the range."""
    return 100.0 * 0.5 * abs(k_i1i1) * half_range ** 2


def interpolate_density(left, right, weight):
    """Linear in log current between two grid points."""
    def mix(a, b):
        return a + weight * (b - a)
    current = math.exp(mix(math.log(left.current), math.log(right.current)))
    return Density(current, mix(left.vgs, right.vgs), mix(left.k_v, right.k_v),
                   mix(left.k_vv, right.k_vv), mix(left.gamma, right.gamma))


# Sizing from the solution

@dataclass
class Design:
    m1_units: int
    i1: float
    m3_units: int
    m4_units: int
    sigma: float
    m: float
    r1: float
    r3: float
    r1_nominal: float
    r3_nominal: float


def size_core(result, c, i1_target, output_unit_current, m_target, resistor_ratio=1.0, m1_units=None):
    """Turn a solution into unit counts and resistances.

    resistor_ratio is R(T0)/R(25 C), to give the values at the card's nominal temperature.
    """
    if result.sigma_m <= 1.0:
        raise CompensationError(f"sigma*m = {result.sigma_m:.4g} is at or below 1 and is rejected")
    if m1_units is None:
        m1_units = max(1, round(i1_target / result.unit_current))
    i1 = m1_units * result.unit_current

    # M3's units run at the output units' density, so the output branch copies M3's temperature behaviour
    m3_units = max(1, round(i1 / output_unit_current))
    m4_units = max(1, round(m3_units * m_target / result.sigma_m))
    sigma = m3_units / m4_units
    m = result.sigma_m / sigma

    r3 = widlar_r3(result.sigma_m, i1, c.beta_p_unit * m3_units)
    r1 = result.vgs1 / (m * i1)
    return Design(m1_units, i1, m3_units, m4_units, sigma, m, r1, r3,
                  r1 / resistor_ratio, r3 / resistor_ratio)


# Sweep output

def read_sweep(path, columns):
    """Read a wrdata table with a temperature column and the given vectors."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"sweep output {path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SweepError(f"sweep output {path} is empty")
    header = lines[0]
    expected = ["temp-sweep"] + [f"v({name})" for name in columns]
    if [word.lower() for word in header] != expected:
        raise SweepError(f"sweep output {path} has columns {' '.join(header)}, expected {' '.join(expected)}")
    rows = lines[1:]
    if len(rows) < 6 or any(len(row) != len(expected) for row in rows):
        raise SweepError(f"sweep output {path} has {len(rows)} rows, some of unequal or too few columns")
    try:
        table = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise SweepError(f"sweep output {path} has a value that is not a number ({error})") from None
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0.0):
        raise SweepError(f"sweep output {path} has non-finite values or temperatures out of order")
    return table[:, 0], table[:, 1:]


def log_coefficients(temperatures, values, centre, degree=4):
    """k and dk/dT of a positive quantity at the centre, from a polynomial fit of its logarithm."""
    if np.any(values <= 0.0):
        raise SweepError("a swept quantity is not positive, so its relative coefficient is undefined")
    fit = np.polynomial.polynomial.polyfit(temperatures - centre, np.log(values), degree)
    return fit[1], 2.0 * fit[2]


def polynomial_value(temperatures, values, centre, degree=4):
    fit = np.polynomial.polynomial.polyfit(temperatures - centre, values, degree)
    return fit[0]


def square_law(currents, voltages):
    """Gain factor and threshold from two overdrive voltages of a square-law device."""
    low, high = currents
    v_low, v_high = voltages
    beta = ((np.sqrt(high) - np.sqrt(low)) / (v_high - v_low)) ** 2
    threshold = v_low - np.sqrt(low / beta)
    return beta, threshold


# ngspice runs

def fill_deck(template, values):
    text = (SWEEPS / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in text:
        raise CompensationError(f"deck {template} has an unfilled placeholder")
    return text


def run_deck(text, folder, name):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        completed = subprocess.run(["ngspice", "-b", str(deck)], stdout=stream, stderr=subprocess.STDOUT,
                                   cwd=folder, timeout=600)
    if completed.returncode != 0:
        raise SweepError(f"ngspice failed on {deck} with code {completed.returncode}, see {log}")
    return log


def mos_sweep(template, folder, header, width, length, currents, drain_step, temperatures, extra):
    probes = []
    names = []
    for i, current in enumerate(currents):
        names.append(f"g{i}")
        probes.append(f"Xprobe{i} g{i} {extra}probe current={current:.6e}")
    area = width * DIFFUSION_LENGTH
    perimeter = 2.0 * (width + DIFFUSION_LENGTH)
    output = folder / f"{Path(template).stem}.txt"
    values = dict(HEADER=header, WIDTH=f"{width:g}", LENGTH=f"{length:g}", AREA=f"{area:.4g}",
                  PERIMETER=f"{perimeter:.4g}", DRAIN_STEP=f"{drain_step:g}", PROBES="\n".join(probes),
                  VECTORS=" ".join(f"v({name})" for name in names), OUTPUT=output,
                  TSTART=temperatures[0], TSTOP=temperatures[1], TSTEP=temperatures[2], SUPPLY="5.0")
    run_deck(fill_deck(template, values), folder, Path(template).stem)
    return read_sweep(output, names)


def measure(args, folder):
    header = card_resistor.restore_header(
        card_resistor.write_corner_header(folder, args.corner, args.res, args.cap), folder)
    temperatures = (args.tmin, args.tmax, args.tstep)
    centre = args.centre

    # M1 unit over its current grid, plus two strong-inversion currents
    grid = list(np.geomspace(args.grid_low, args.grid_high, args.grid_points))
    alpha1 = args.m1_width / args.m1_length
    strong_n = [args.strong_density * alpha1, 4.0 * args.strong_density * alpha1]
    temps, volts = mos_sweep("nmos.sp", folder, header, args.m1_width, args.m1_length, grid + strong_n,
                             args.drain_step, temperatures, "")

    densities = []
    for i, current in enumerate(grid):
        k_v, k_vv = log_coefficients(temps, volts[:, i], centre)
        vgs = polynomial_value(temps, volts[:, i], centre)
        densities.append(Density(current, vgs, k_v, k_vv, 0.0))
    log_vgs = np.log([d.vgs for d in densities])
    slopes = np.gradient(log_vgs, np.log(grid))
    for density, slope in zip(densities, slopes):
        density.gamma = slope

    # square law from V_GS at two strong-inversion currents
    beta_n, vtn = square_law(strong_n, (volts[:, -2], volts[:, -1]))
    k_mun, k_munmun = log_coefficients(temps, beta_n, centre)
    k_vtn, k_vtnvtn = log_coefficients(temps, vtn, centre)

    # PMOS unit, the same way
    strong_p = [args.pmos_current, 4.0 * args.pmos_current]
    temps_p, volts_p = mos_sweep("pmos.sp", folder, header, args.unit_width, args.unit_length, strong_p,
                                 args.pmos_step, temperatures, "vdd ")
    source_gate = 5.0 - volts_p
    beta_p, vtp = square_law(strong_p, (source_gate[:, 0], source_gate[:, 1]))
    k_mup, k_mupmup = log_coefficients(temps_p, beta_p, centre)

    # resistor
    output = folder / "resistor.txt"
    values = dict(HEADER=header, CURRENT="1u", WIDTH="0.35", LENGTH="20", OUTPUT=output,
                  TSTART=args.tmin, TSTOP=args.tmax, TSTEP=args.tstep)
    run_deck(fill_deck("resistor.sp", values), folder, "resistor")
    temps_r, volts_r = read_sweep(output, ["top"])
    k_r, k_rr = log_coefficients(temps_r, volts_r[:, 0], centre)
    at_centre = polynomial_value(temps_r, volts_r[:, 0], centre)
    at_nominal = polynomial_value(temps_r, volts_r[:, 0], 25.0)

    coefficients = Coefficients(k_mun, k_munmun, k_vtn, k_vtnvtn, k_mup, k_mupmup, k_r, k_rr,
                                vtn=polynomial_value(temps, vtn, centre),
                                beta_n_unit=polynomial_value(temps, beta_n, centre),
                                beta_p_unit=polynomial_value(temps_p, beta_p, centre),
                                vtp=polynomial_value(temps_p, vtp, centre))
    return coefficients, densities, at_centre / at_nominal


# Report

def report(c, strong, general, chosen, design, args):
    rows = [
        ("k_mun", f"{c.k_mun:.4e} /K"), ("k_munmun", f"{c.k_munmun:.4e} /K^2"),
        ("k_VTn", f"{c.k_vtn:.4e} /K"), ("k_VTnVTn", f"{c.k_vtnvtn:.4e} /K^2"),
        ("k_mup", f"{c.k_mup:.4e} /K"), ("k_mupmup", f"{c.k_mupmup:.4e} /K^2"),
        ("k_R", f"{c.k_r:.4e} /K"), ("k_RR", f"{c.k_rr:.4e} /K^2"),
        ("V_TN (M1 unit)", f"{c.vtn:.4f} V"), ("beta_n*W/L (M1 unit)", f"{c.beta_n_unit * 1e6:.3f} uA/V^2"),
        ("|V_TP| (PMOS unit)", f"{c.vtp:.4f} V"), ("beta_p*W/L (PMOS unit)", f"{c.beta_p_unit * 1e6:.4f} uA/V^2"),
    ]
    print(f"Coefficients at {args.centre:g} C, corner {args.corner}, restored res_xhigh_po card")
    table(rows)
    print()

    print(f"Strong inversion (eq. 9 with eq. 16 derived again): {strong.message}")
    if strong.roots:
        print("  second-order roots at sigma*m = " + ", ".join(f"{x:.4f}" for x in strong.roots))
    if strong.sigma_m > 1.0:
        print(f"  eq. 9 gives m*I1*R1/V_TN = {strong.strong_ratio:.4f}")
    if general is not None:
        print(f"General first-order condition: {general.message}")
        for point, sigma_m in general.roots:
            print(f"  root at M1 unit current {point.current * 1e9:.2f} nA, sigma*m = {sigma_m:.4f}")
    print()

    if design is None:
        return
    rows = [
        ("route", chosen.route),
        ("M1", f"{design.m1_units} units of W = {args.m1_width:g} um, L = {args.m1_length:g} um"),
        ("M1 unit current", f"{chosen.unit_current * 1e9:.2f} nA"),
        ("I1", f"{design.i1 * 1e6:.3f} uA"),
        ("V_GS1", f"{chosen.vgs1:.4f} V"),
        ("sigma*m", f"{chosen.sigma_m:.4f}"),
        ("sigma = M3/M4 units", f"{design.m3_units}/{design.m4_units} = {design.sigma:.4f}"),
        ("m", f"{design.m:.4f}"),
        ("I2 = m*I1", f"{design.m * design.i1 * 1e6:.3f} uA"),
        ("R1 at 25 C", f"{design.r1_nominal / 1e3:.2f} kohm"),
        ("R3 at 25 C", f"{design.r3_nominal / 1e3:.2f} kohm"),
        ("I1*R3", f"{design.i1 * design.r3 * 1e3:.2f} mV"),
    ]
    if chosen.route.startswith("general"):
        point = Density(chosen.unit_current, chosen.vgs1, chosen.k_v, chosen.k_vv, chosen.gamma)
        k_i1i1 = general_k_i1i1(point, chosen.sigma_m, c)
        rows.insert(5, ("k_VGS1, k_VGS1VGS1", f"{chosen.k_v:.4e} /K, {chosen.k_vv:.4e} /K^2"))
        rows.append(("k_I1I1", f"{k_i1i1:.3e} /K^2"))
        rows.append(("I1 bow over the range", f"{bow_percent(k_i1i1, 0.5 * (args.tmax - args.tmin)):.2f} %"))
    print(f"Core, {chosen.message} (R4 is tuned later by simulation)")
    table(rows)


def table(rows):
    width = max(len(name) for name, _ in rows)
    for name, value in rows:
        print(f"  {name:<{width}}  {value}")


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=card_resistor.CORNERS)
    parser.add_argument("--res", default="nom", choices=card_resistor.SPREADS)
    parser.add_argument("--cap", default="nom", choices=card_resistor.SPREADS)
    parser.add_argument("--i1", type=float, default=4e-6, help="target I1 in A")
    parser.add_argument("--m1-width", type=float, default=25.0, help="M1 unit width in um")
    parser.add_argument("--m1-length", type=float, default=1.5, help="M1 unit length in um")
    parser.add_argument("--m1-units", type=int, default=40,
                        help="M1 units when only the first-order condition can be met")
    parser.add_argument("--unit-width", type=float, default=1.0, help="PMOS unit width in um")
    parser.add_argument("--unit-length", type=float, default=20.0, help="PMOS unit length in um")
    parser.add_argument("--output-unit-current", type=float, default=5e-6 / 44)
    parser.add_argument("--m-target", type=float, default=1.0)
    parser.add_argument("--grid-low", type=float, default=5e-9, help="lowest M1 unit current in A")
    parser.add_argument("--grid-high", type=float, default=20e-6, help="highest M1 unit current in A")
    parser.add_argument("--grid-points", type=int, default=37)
    parser.add_argument("--strong-density", type=float, default=2e-6,
                        help="lower strong-inversion current of M1 per unit W/L in A")
    parser.add_argument("--pmos-current", type=float, default=0.1e-6,
                        help="lower strong-inversion current of the PMOS unit in A")
    parser.add_argument("--drain-step", type=float, default=1.2, help="M1 drain above its gate in V")
    parser.add_argument("--pmos-step", type=float, default=0.0, help="PMOS drain below its gate in V")
    parser.add_argument("--tmin", type=float, default=-40.0)
    parser.add_argument("--tmax", type=float, default=125.0)
    parser.add_argument("--tstep", type=float, default=5.0)
    parser.add_argument("--centre", type=float, default=42.5, help="centre temperature in C")
    parser.add_argument("--workdir", help="keep the decks and outputs here")
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    try:
        if args.workdir:
            folder = Path(args.workdir).resolve()
            folder.mkdir(parents=True, exist_ok=True)
            return run(args, folder)
        with tempfile.TemporaryDirectory(prefix="compensate_") as scratch:
            return run(args, Path(scratch))
    except (CompensationError, card_resistor.CardError, OSError, subprocess.SubprocessError) as error:
        print(f"compensate: {error}", file=sys.stderr)
        return 1


def run(args, folder):
    c, densities, resistor_ratio = measure(args, folder)
    strong = solve_strong(c)
    general = None
    chosen = strong
    m1_units = None
    if strong.strong_ratio <= 1.0 or strong.sigma_m <= 1.0:
        general = solve_general(densities, c)
        chosen = general
        if general.sigma_m <= 1.0:
            m1_units = args.m1_units
            chosen = solve_first_order(densities, c, args.i1 / m1_units)
    design = None
    if chosen.sigma_m > 1.0 and chosen.unit_current > 0.0:
        design = size_core(chosen, c, args.i1, args.output_unit_current, args.m_target, resistor_ratio, m1_units)
    report(c, strong, general, chosen, design, args)
    if general is not None and general.sigma_m <= 1.0:
        print()
        candidates(densities, c, args)
    if design is None:
        print("No design: " + chosen.message)
        return 1
    return 0


def candidates(densities, c, args):
    half_range = 0.5 * (args.tmax - args.tmin)
    print(f"First order alone over M1's grid, I1 = {args.i1 * 1e6:.3g} uA "
          f"(bow is the parabola's peak-to-peak from {args.tmin:g} to {args.tmax:g} C)")
    print(f"  {'unit nA':>9}  {'units':>5}  {'sigma*m':>7}  {'k_I1I1 /K^2':>11}  {'bow %':>6}  {'I1*R3 mV':>8}")
    for density in densities:
        sigma_m = sigma_m_for_k_m(density.k_v - c.k_r, c)
        if sigma_m is None or sigma_m <= 1.0:
            continue
        k_i1i1 = general_k_i1i1(density, sigma_m, c)
        m3_units = max(1, round(args.i1 / args.output_unit_current))
        drop = args.i1 * widlar_r3(sigma_m, args.i1, c.beta_p_unit * m3_units)
        print(f"  {density.current * 1e9:9.2f}  {args.i1 / density.current:5.0f}  {sigma_m:7.4f}  "
              f"{k_i1i1:11.3e}  {bow_percent(k_i1i1, half_range):6.2f}  {drop * 1e3:8.2f}")


if __name__ == "__main__":
    sys.exit(main())
