"""Fit the real-number model to the analog macro at one corner, and compare the two."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))
sys.path.insert(0, str(ROOT / "benches"))
import card_header  # noqa: E402
import card_resistor  # noqa: E402

TEMPERATURES = (-40, -20, 0, 27, 50, 75, 100, 125)
NOMINAL = (5.0, 1.2)
CONDITIONS = (NOMINAL, (4.5, 1.2), (5.5, 1.2), (5.0, 0.5), (5.0, 3.0))
CHECK_CODES = (0, 16, 31)
DISABLED_TEMPERATURES = (-40, 27, 125)
FIT_CODES = (0, 1, 2, 4, 8, 16)
BASE_UNITS = 28
# The corners of the sign-off, each with its own parameter set in the model
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold")

# Printed with enough digits that a parameter file written from them reproduces the fit
PARAMETERS = (
    ("current_ua", "CURRENT_UA", 1.0),
    ("tc1_ppm_per_c", "TC1_PER_C", 1e-6),
    ("tc2_ppm_per_c2", "TC2_PER_C2", 1e-6),
    ("supply_ppm_per_v", "SUPPLY_PER_V", 1e-6),
    ("load_ppm_per_v", "LOAD_PER_V", 1e-6),
    ("pad_error_pct", "PAD_ERROR", 1e-2),
    *((f"weight_{bit}", f"WEIGHT_{bit}", 1.0) for bit in range(5)),
)


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    temperature: float
    vdd: float
    v_node: float
    code: int
    test_mode: int
    enable: int = 1

    def describe(self):
        node = "pad" if self.test_mode else "output"
        return f"{self.temperature:g} C, {self.vdd:g} V, {node} at {self.v_node:g} V, code {self.code}"


def fit_points():
    """Code 16 along temperature, the supply and load ends, single-bit codes and the pad, at 27 C."""
    points = [Point(t, *NOMINAL, 16, 0) for t in TEMPERATURES]
    points += [Point(27, vdd, v_node, 16, 0) for vdd, v_node in CONDITIONS[1:]]
    points += [Point(27, *NOMINAL, code, 0) for code in FIT_CODES]
    points.append(Point(27, *NOMINAL, 16, 1))
    return list(dict.fromkeys(points))


def check_points():
    """Every temperature, supply and load end and checked code on the output, and on the pad the
    checked codes at 1.2 V and code 16 at both ends of the load range."""
    points = [Point(t, vdd, v_node, code, 0) for t in TEMPERATURES for vdd, v_node in CONDITIONS for code in CHECK_CODES]
    points += [Point(t, *NOMINAL, code, 1) for t in TEMPERATURES for code in CHECK_CODES]
    points += [Point(t, 5.0, v_pad, 16, 1) for t in TEMPERATURES for v_pad in (0.5, 3.0)]
    return points


def disabled_points():
    """Code 16 with enable low, on the output and on the pad, at both ends of the range and 27 C."""
    return [Point(t, *NOMINAL, 16, mode, 0) for t in DISABLED_TEMPERATURES for mode in (0, 1)]


def pin_levels(point, vccd):
    levels = [vccd * ((point.code >> bit) & 1) for bit in (4, 3, 2, 1, 0)]
    return levels, vccd * point.test_mode


def deck_lines(points, header, netlist, vccd, settle):
    """A deck that solves each point by op, or by a power-up transient from zero when settle is set."""
    fixture = card_header.inline(ROOT / "benches" / "dc_fixture.inc")
    lines = ["* model bench points", f".include {header}", f".include {netlist}", *fixture]
    lines += ["vsupply vdd 0 dc 5.0 pwl(0 0 10u 5.0)", "vout iout 0 1.2", ".control", "set num_threads=1", "option numdgt=9"]
    # The settling transients integrate by Gear's method, as the start-up decks do, since the
    # trapezoidal rule let the extracted core's current creep.
    if settle:
        lines += ["option method=gear"]
    for index, point in enumerate(points):
        levels, test = pin_levels(point, vccd)
        lines += [f"option temp={point.temperature}", f"alter vsupply dc = {point.vdd}"]
        lines += [f"alter vcode{bit} dc = {level}" for bit, level in zip((4, 3, 2, 1, 0), levels)]
        lines += [f"alter vtest dc = {test}", f"alter venable dc = {vccd * point.enable}"]
        lines += [f"alter vout dc = {point.v_node}", f"alter vpad dc = {point.v_node}"]
        if settle:
            lines += [
                f"alter @vsupply[pwl] = [ 0 0 10u {point.vdd} ]",
                "tran 50n 60u 0 200n uic",
                "meas tran out avg i(vout) from=55u to=60u",
                "meas tran earlier avg i(vout) from=45u to=50u",
                "meas tran pad avg i(vpad) from=55u to=60u",
                "meas tran core avg v(xdut.b) from=55u to=60u",
                "meas tran bias avg v(xdut.pbias) from=55u to=60u",
                "let still = abs(out/earlier - 1)",
                f"let out_{index} = out",
                f"let pad_{index} = pad",
                f"let core_{index} = core",
                f"let bias_{index} = bias",
                f"let still_{index} = still",
                f"print out_{index} pad_{index} core_{index} bias_{index} still_{index}",
            ]
        else:
            lines += [
                "op",
                f"let out_{index} = i(vout)",
                f"let pad_{index} = i(vpad)",
                f"let core_{index} = v(xdut.b)",
                f"let bias_{index} = v(xdut.pbias)",
                f"print out_{index} pad_{index} core_{index} bias_{index}",
            ]
    return lines + [".endc", ".end"]


# rounds of settling doubtful points by transient before the bench gives up
SETTLE_ROUNDS = 4
READING = re.compile(r"^\s*(out|pad|core|bias|still)_(\d+)\s*=\s*(\S+)\s*$")


def parse_readings(output, count):
    """Each point's (output, pad, core, bias) from the printed lines; every point must be there."""
    readings = {}
    for line in output.splitlines():
        match = READING.match(line)
        if match:
            readings.setdefault(int(match[2]), {})[match[1]] = float(match[3])
    missing = [index for index in range(count) if not {"out", "pad", "core", "bias"} <= readings.get(index, {}).keys()]
    if missing:
        raise BenchError(f"no reading for {len(missing)} of {count} points, first {missing[0]}")
    return [readings[index] for index in range(count)]


def current_of(point, reading):
    return reading["pad"] if point.test_mode else reading["out"]


def implausible(reading, current):
    return not (0.1 < reading["core"] < 1.5 and 0.5 < reading["bias"] < 6 and 0.5e-6 < current < 30e-6)


def bends(currents):
    """Each point's distance from the line through its neighbours on a curve, or through the next
    two at either end, as a fraction. Temperatures are unevenly spaced, so the line is weighted."""
    temperatures = TEMPERATURES
    deviation = []
    for position, current in enumerate(currents):
        if position == 0:
            first, second = 1, 2
        elif position == len(currents) - 1:
            first, second = position - 2, position - 1
        else:
            first, second = position - 1, position + 1
        fraction = (temperatures[position] - temperatures[first]) / (temperatures[second] - temperatures[first])
        line = currents[first] + fraction * (currents[second] - currents[first])
        deviation.append(abs(current / line - 1))
    return deviation


def doubtful_points(points, currents, trusted=frozenset()):
    """Points that bend their temperature curve by more than 1%, more than their neighbours do, or
    whose share of the units strays by 10% from the median of the codes at the same conditions.
    A trusted point, one already settled by a transient, is never doubted and is left out of its
    neighbours' comparison, so that a false point beside it is found."""
    doubtful = set()

    curves = {}
    for index, point in enumerate(points):
        curves.setdefault((point.vdd, point.v_node, point.code, point.test_mode), {})[point.temperature] = index
    for curve in curves.values():
        if len(curve) != len(TEMPERATURES):
            continue
        indices = [curve[temperature] for temperature in TEMPERATURES]
        deviation = bends([currents[index] for index in indices])
        for position, index in enumerate(indices):
            if index in trusted:
                continue
            beside = [deviation[near] for near in range(max(position - 1, 0), min(position + 2, len(indices))) if indices[near] not in trusted]
            if deviation[position] > 0.01 and deviation[position] == max(beside):
                doubtful.add(index)

    groups = {}
    for index, point in enumerate(points):
        groups.setdefault((point.temperature, point.vdd, point.v_node, point.test_mode), []).append(index)
    for group in groups.values():
        shares = {index: currents[index] / (BASE_UNITS + points[index].code) for index in group}
        middle = numpy.median(list(shares.values()))
        doubtful.update(index for index, share in shares.items()
                        if len(group) > 2 and index not in trusted and abs(share / middle - 1) > 0.1)
    return sorted(doubtful)


def simulate(points, header, netlist, vccd, folder):
    """Each point's current. An op point with implausible nodes is settled again by a power-up
    transient first, and only then are the curves judged, so that one false point does not cast
    doubt on its neighbours. The curves are judged again after each round of settling, since a
    false point beside another may stand out only once its neighbour is right; a point settled
    once stands."""
    readings = parse_readings(card_header.run_ngspice(folder, deck_lines(points, header, netlist, vccd, False), "model_op"), len(points))
    currents = [current_of(point, reading) for point, reading in zip(points, readings)]

    settled = set()
    doubtful = [index for index, reading in enumerate(readings) if implausible(reading, currents[index])]
    for attempt in range(1, SETTLE_ROUNDS + 1):
        if doubtful:
            chosen = [points[index] for index in doubtful]
            lines = deck_lines(chosen, header, netlist, vccd, True)
            for index, reading in zip(doubtful, parse_readings(card_header.run_ngspice(folder, lines, f"model_settle_{attempt}"), len(chosen))):
                if reading["still"] > 5e-4:
                    raise BenchError(f"the settling transient at {points[index].describe()} still moves")
                currents[index] = current_of(points[index], reading)
            settled.update(doubtful)
        doubtful = doubtful_points(points, currents, settled)
        if not doubtful:
            return currents, len(settled)
    raise BenchError(f"{len(doubtful)} points still doubtful after {SETTLE_ROUNDS} rounds of settling, first {points[doubtful[0]].describe()}")


def simulate_disabled(points, header, netlist, vccd, folder):
    """Output and pad current of each point with enable low. The off state has no false operating
    point to settle, but its nodes must show it: pbias at vdd and node b at vss."""
    readings = parse_readings(card_header.run_ngspice(folder, deck_lines(points, header, netlist, vccd, False), "model_disabled"), len(points))
    for point, reading in zip(points, readings):
        if reading["bias"] < point.vdd - 0.1 or abs(reading["core"]) > 0.05:
            raise BenchError(f"enable low at {point.describe()} leaves pbias at {reading['bias']:.3g} V and b at {reading['core']:.3g} V")
    return [(reading["out"], reading["pad"]) for reading in readings]


def disabled_error(simulated, modelled):
    """The largest difference of output or pad current with enable low, in nA."""
    differences = [abs(a - b) for pair, model_pair in zip(simulated, modelled) for a, b in zip(pair, model_pair)]
    if not differences or any(not numpy.isfinite(difference) for difference in differences):
        raise BenchError("the disabled points gave no current or one that is not a number")
    return 1e9 * max(differences)


def fit(points, currents):
    """The model's parameters, in the units of its parameter file."""
    measured = dict(zip(points, currents))

    def at(temperature=27, vdd=5.0, v_node=1.2, code=16, test_mode=0):
        return measured[Point(temperature, vdd, v_node, code, test_mode)]

    # Quadratic in temperature, least squares on the relative error
    offsets = numpy.array(TEMPERATURES, dtype=float) - 27.0
    curve = numpy.array([at(temperature=t) for t in TEMPERATURES])
    basis = numpy.vstack([numpy.ones_like(offsets), offsets, offsets**2]).T / curve[:, None]
    (constant, linear, square), *_ = numpy.linalg.lstsq(basis, numpy.ones_like(curve), rcond=None)

    nominal = at()
    weights = [BASE_UNITS * (at(code=1 << bit) / at(code=0) - 1) for bit in range(5)]
    return {
        "CURRENT_UA": constant * 1e6,
        "TC1_PER_C": linear / constant,
        "TC2_PER_C2": square / constant,
        "SUPPLY_PER_V": (at(vdd=5.5) - at(vdd=4.5)) / nominal,
        "LOAD_PER_V": (at(v_node=3.0) - at(v_node=0.5)) / nominal / 2.5,
        "PAD_ERROR": at(test_mode=1) / nominal - 1,
        **{f"WEIGHT_{bit}": weight for bit, weight in enumerate(weights)},
    }


def prefix_of(corner):
    """The prefix of a corner's parameter names in the parameter file."""
    return corner.upper()


def parameter_lines(parameters, prefix):
    """The localparam lines of one parameter set, named as the model reads them."""
    return [f"localparam real {prefix}_{name} = {parameters[name]:.7g};" for _, name, _ in PARAMETERS]


def model_pairs(points, model_folder, corner, folder):
    """The SystemVerilog model's output and pad current at each point, in amperes, through Icarus Verilog."""
    rows = [
        f"{p.temperature} {p.vdd} {1.2 if p.test_mode else p.v_node} {p.v_node if p.test_mode else 1.2} {p.code} {p.test_mode} {p.enable}"
        for p in points
    ]
    (folder / "points.txt").write_text("\n".join(rows) + "\n")
    image = folder / "model_harness.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-I", str(model_folder), f'-DMODEL_CORNER="{corner}"', "-o", str(image),
         str(ROOT / "benches" / "model_harness.sv"), str(model_folder / "indwidref_model.sv")],
        capture_output=True, text=True,
    )
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on the model in {model_folder}: {build.stderr.strip()}")
    (folder / "model_currents.txt").unlink(missing_ok=True)
    run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    results = folder / "model_currents.txt"
    if run.returncode != 0 or not results.is_file():
        raise BenchError(f"the model harness failed: {(run.stdout + run.stderr).strip()}")
    values = [line.split() for line in results.read_text().splitlines()]
    if len(values) != len(points) or any(len(value) != 2 for value in values):
        raise BenchError(f"the model harness gave {len(values)} results for {len(points)} points")
    return [(1e-6 * float(value[0]), 1e-6 * float(value[1])) for value in values]


def model_currents(points, model_folder, corner, folder):
    """The model's current at each point where the point's mode sends it, in amperes."""
    pairs = model_pairs(points, model_folder, corner, folder)
    return [pair[1] if point.test_mode else pair[0] for point, pair in zip(points, pairs)]


def worst_error(points, simulated, modelled):
    """The largest model error in percent of the transistors' current, and where it lies."""
    errors = [100 * abs(model / simulation - 1) for simulation, model in zip(simulated, modelled)]
    if any(not numpy.isfinite(error) for error in errors):
        raise BenchError("the model gave a current that is not a number")
    worst = int(numpy.argmax(errors))
    return errors[worst], points[worst]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        vccd = float(os.environ["SIGNOFF_VCCD"])
    except (KeyError, ValueError) as missing:
        print(f"model: {missing} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    if corner not in CORNERS:
        print(f"model: no parameter set for corner {corner}", file=sys.stderr)
        return 1

    try:
        restored = card_resistor.restore_header(header, folder)
        checking = check_points()
        points = list(dict.fromkeys(checking + fit_points()))
        currents, settled = simulate(points, restored, netlist, vccd, folder)
        parameters = fit(points, currents)
        check_currents = currents[: len(checking)]

        # The committed model with this run's parameters in every corner's set
        fitted_folder = folder / "fitted"
        fitted_folder.mkdir(exist_ok=True)
        shutil.copy(ROOT / "model" / "indwidref_model.sv", fitted_folder)
        lines = [line for name in CORNERS for line in parameter_lines(parameters, prefix_of(name))]
        (fitted_folder / "indwidref_params.svh").write_text("\n".join(lines) + "\n")
        fitted_error, fitted_where = worst_error(checking, check_currents, model_currents(checking, fitted_folder, corner, folder))
    except (BenchError, card_header.SimulationError, card_resistor.CardError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"worst fitted point: {fitted_where.describe()}")
    print(f"max_error_pct = {fitted_error:.4f}")
    for figure, name, scale in PARAMETERS:
        print(f"{figure} = {parameters[name] / scale:.7g}")
    print(f"settled_points = {settled}")

    # The committed parameter file must still describe the transistors
    try:
        committed = model_currents(checking, ROOT / "model", corner, folder)
        committed_error, committed_where = worst_error(checking, check_currents, committed)
    except (BenchError, OSError) as error:
        print(f"model: the committed model: {error}", file=sys.stderr)
        return 1
    print(f"worst committed point: {committed_where.describe()}")
    print(f"committed_error_pct = {committed_error:.4f}")

    # With enable low the model gives no current, and the transistors only leakage
    try:
        disabled = disabled_points()
        simulated = simulate_disabled(disabled, restored, netlist, vccd, folder)
        error_na = disabled_error(simulated, model_pairs(disabled, ROOT / "model", corner, folder))
    except (BenchError, card_header.SimulationError, OSError) as error:
        print(f"model: enable low: {error}", file=sys.stderr)
        return 1
    print(f"disabled_error_na = {error_na:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
