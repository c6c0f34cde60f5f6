#!/usr/bin/env python3
"""Search the core and R4 sizes for the lowest worst-corner drift on the restored resistor."""

import argparse
import json
import math
import random
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))
import card_resistor  # noqa: E402

LIMITS = ROOT / "signoff" / "indwidref.limits.toml"
STARTUP = ROOT / "build" / "xschem" / "startup.spice"
CASCODE_BIAS = ROOT / "build" / "xschem" / "cascode_bias.spice"

DRIFT_VDD = 5.0
TRIM_TEMP = 27.0
LOW_TEMP = -40.0
HIGH_TEMP = 125.0
STEP_TEMP = 5.0
CODE16_UNITS = 44
ARRAY_UNITS = 59
TARGET_UA = 5.0
UNIT_TARGET = TARGET_UA * 1e-6 / CODE16_UNITS

BRANCH_MIN = 2e-6
BRANCH_MAX = 10e-6
CORE_MAX = 20e-6
HEADROOM = 0.3
JUDGED = ("ss_cold", "ff_hot")
# cascode widths per unit of current: the output cascode's W 40 at the 44 units of code 16, and
# M3's cascode W 12 at its 39 units
CASCODE_PER_UNIT = 40.0 / CODE16_UNITS
M3_CASCODE_PER_UNIT = 12.0 / 39

# body of res_xhigh_po_0p35 in ohm per um at 2 kohm/sq, for a first guess of R1 only
RESISTOR_PER_UM = 7400.0

FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")


class SearchError(Exception):
    pass


@dataclass(frozen=True)
class Sizes:
    m1_width: float
    m1_count: int
    m1_length: float
    r1_length: float
    r3_length: float
    m3_count: int
    m4_count: int
    r4_length: float


@dataclass
class Corner:
    name: str
    process: str
    res: str
    cap: str
    vdd: float
    temp: float


# fit and score

def fit(celsius, current):
    """Drift, tilt and bow in percent of the mean over the range.

    The tilt is the change of a straight-line fit from one end of the range to the other. The bow is
    the depth of the quadratic term at the ends against the middle, positive when concave.
    """
    celsius = np.asarray(celsius, dtype=float)
    current = np.asarray(current, dtype=float)
    if celsius.ndim != 1 or celsius.shape != current.shape or len(celsius) < 5:
        raise SearchError(f"fit needs two equal vectors of at least 5 points, got {celsius.shape} and {current.shape}")
    if not (np.all(np.isfinite(celsius)) and np.all(np.isfinite(current))):
        raise SearchError("fit got a value that is not finite")
    if np.any(np.diff(celsius) <= 0):
        raise SearchError("fit needs temperatures in rising order")
    mean = current.mean()
    if mean <= 0:
        raise SearchError(f"fit needs a positive current, mean {mean:.4g}")

    middle = 0.5 * (celsius[0] + celsius[-1])
    half = 0.5 * (celsius[-1] - celsius[0])
    x = (celsius - middle) / half
    quadratic, linear, _ = np.polyfit(x, current / mean, 2)
    drift = (current.max() - current.min()) / mean
    return {"drift_pct": 100 * drift, "tilt_pct": 200 * linear, "bow_pct": -100 * quadratic}


def worst(results, judged=JUDGED):
    """Of the judged corners, the one with the largest drift, and that drift."""
    present = [name for name in judged if name in results]
    if len(present) != len(judged):
        raise SearchError(f"no result for {', '.join(sorted(set(judged) - set(present)))}")
    name = max(present, key=lambda corner: results[corner]["drift_pct"])
    return name, results[name]["drift_pct"]


# decks

def transistor(kind, name, drain, gate, source, body, width, length):
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return (f"x{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind}_g5v0d10v5 L={length:g} W={width:.6g} nf=1 "
            f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g} "
            f"nrd={0.29 / width:.4g} nrs={0.29 / width:.4g} sa=0 sb=0 sd=0")


def pfet(name, drain, gate, source, width=1.0):
    return transistor("pfet", name, drain, gate, source, "vdd", width, 20)


def nfet(name, drain, gate, source, width, length):
    return transistor("nfet", name, drain, gate, source, "vss", width, length)


def core_lines(sizes):
    """The core as the schematic draws it, with every unit repeated and the branch currents metered."""
    lines = [".subckt core_candidate vdd vss pbias a b pcas",
             "vbranch1 vdd top1 0",
             "vbranch2 vdd top2 0"]
    for index in range(sizes.m4_count):
        lines.append(pfet(f"m4_{index}", "m4_drain", "pbias", "top2"))
    # M4's low-voltage cascode at the output cascode's density, and M3's at its own
    lines.append(pfet("mcascode4", "pbias", "pcas", "m4_drain", CASCODE_PER_UNIT * sizes.m4_count))
    for index in range(sizes.m3_count):
        lines.append(pfet(f"m3_{index}", "m3_drain", "pbias", f"s3_{index}"))
        lines.append(f"xr3_{index} s3_{index} top1 vdd sky130_fd_pr__res_xhigh_po_0p35 L={sizes.r3_length:g}")
    lines.append(pfet("mcascode3", "a", "pcas", "m3_drain", M3_CASCODE_PER_UNIT * sizes.m3_count))
    for index in range(sizes.m1_count):
        lines.append(nfet(f"m1_{index}", "a", "b", "vss", sizes.m1_width, sizes.m1_length))
    lines.append(nfet("m2", "m2_drain", "a", "b", 4, 4))
    lines.append(nfet("mdiode2", "pbias", "pbias", "m2_drain", 4, 4))
    # Ccomp as in the schematic, 30 x 30 um for M1's gate of 2640 um^2 on b, grown with that gate:
    # without it the M1-M2 loop rings into the kick in a transient
    side = 30 * math.sqrt(max(1.0, sizes.m1_count * sizes.m1_width * sizes.m1_length / 2640))
    lines.append(f"xccomp a vss sky130_fd_pr__cap_mim_m3_1 W={side:.4g} L={side:.4g} MF=1")
    lines.append("xr1 b vss vss sky130_fd_pr__res_xhigh_po_0p35 L={r1_length}")
    lines.append(".ends core_candidate")
    return lines


def deck(sizes, header, vdd, control, r1_length):
    for netlist in (STARTUP, CASCODE_BIAS):
        if not netlist.is_file():
            raise SearchError(f"no {netlist}; run make netlists first")
    return "\n".join([
        "search_drift candidate: core, start-up, cascode bias and one cascoded output unit",
        f".include {header}",
        ".option reltol=1e-4",
        f".param r1_length={r1_length:.6g}",
        *core_lines(sizes),
        f".include {STARTUP}",
        f".include {CASCODE_BIAS}",
        f"vsupply vdd 0 dc {vdd:g} pwl(0 {vdd:g} 1 {vdd:g})",
        "xcore vdd 0 pbias a b pcas core_candidate",
        "xstartup vdd 0 pbias a pcas 0 startup",
        "xbias vdd 0 pbias pcas 0 cascode_bias",
        # the output at code 16: its units with their R4 units under the W 40 cascode, since a
        # single unit under a cascode of its own share of the width meets the narrow-width bin
        *(f"xr4_{index} source4_{index} vdd vdd sky130_fd_pr__res_xhigh_po_0p35 L={sizes.r4_length:g}"
          for index in range(CODE16_UNITS)),
        *(pfet(f"m5_{index}", "summed5", "pbias", f"source4_{index}") for index in range(CODE16_UNITS)),
        pfet("mcascode5", "drain5", "pcas", "summed5", CASCODE_PER_UNIT * CODE16_UNITS),
        "vout drain5 0 1.2",
        # the off legs' gates on pbias, which a power-up transient needs to settle
        *(pfet(f"load{index}", "vdd", "pbias", "vdd") for index in range(ARRAY_UNITS - CODE16_UNITS)),
        # the poly resistor's model has false operating points far from these
        f".nodeset v(pbias)={vdd - 1.4:g} v(a)=1.7 v(b)=0.45 v(pcas)={vdd - 2.5:g}"
        f" v(xcore.m4_drain)={vdd - 0.6:g} v(summed5)={vdd - 0.6:g}"
        + "".join(f" v(source4_{index})={vdd:g}" for index in range(CODE16_UNITS))
        + "".join(f" v(xcore.s3_{index})={vdd - 0.05:g}" for index in range(sizes.m3_count)),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        *control,
        ".endc",
        ".end",
    ]) + "\n"


PROBES = ("v(a) v(b) v(pbias) v(pcas) v(source4_0) v(summed5) v(xcore.m4_drain) v(xcore.s3_0) i(vout)"
          " i(v.xcore.vbranch1) i(v.xcore.vbranch2)")


def run(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=300)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b", log):
        raise SearchError(f"ngspice failed on {folder / name}.sp")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return figures


def read_table(path):
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise SearchError(f"{path} is empty or garbled")
    return {name: np.array([row[index] for row in rows]) for index, name in enumerate(names)}


def sane_rows(table, vdd):
    """For each row, true when every probed node lies inside the rails and the core is on."""
    good = np.ones(len(table["v(b)"]), dtype=bool)
    for name, values in table.items():
        if name.startswith("v("):
            good &= (values >= -0.1) & (values <= vdd + 0.1)
    b = table["v(b)"]
    return good & (b > 0.05) & (b < 1.5) & (table["i(vout)"] > 1e-9)


def sane(table, vdd):
    return bool(np.all(sane_rows(table, vdd)))


def settle_again(table, celsius, sizes, corner, header, folder, name):
    """Solve the temperatures of a sweep that landed on a false point of the poly resistor model
    again. An operating point from the deck's starting guesses can land on the same false point,
    so each is reached by a short sweep from 1 C below that ends 0.01 C short of it (the false
    points seen sat at one exact temperature, and the sweep's own last step landed on them), and
    failing that by a power-up transient from zero. A point that is still false stops the
    candidate."""
    bad = np.flatnonzero(~sane_rows(table, DRIFT_VDD))
    if not len(bad):
        return table
    control = []
    for index in bad:
        control += [f"dc temp {celsius[index] - 1:g} {celsius[index] - 0.01:g} 0.33",
                    f"wrdata again_{name}_{index}.txt {PROBES}"]
    run(folder, f"again_{name}", deck(sizes, header, DRIFT_VDD, control, sizes.r1_length))
    rows = {}
    for index in bad:
        swept = read_table(folder / f"again_{name}_{index}.txt")
        rows[index] = {probe: values[-1:] for probe, values in swept.items()}
    late = [index for index in bad if not sane(rows[index], DRIFT_VDD)]
    if late:
        control = [f"alter @vsupply[pwl] = [ 0 0 10u {DRIFT_VDD:g} ]"]
        for index in late:
            control += [f"option temp={celsius[index]:g}", "tran 50n 60u 0 200n uic",
                        f"wrdata settled_{name}_{index}.txt {PROBES}"]
        run(folder, f"settled_{name}", deck(sizes, header, DRIFT_VDD, control, sizes.r1_length))
        for index in late:
            settled = read_table(folder / f"settled_{name}_{index}.txt")
            rows[index] = {probe: values[-1:] for probe, values in settled.items()}
    for index in bad:
        row = rows[index]
        if not sane(row, DRIFT_VDD):
            raise SearchError(f"false or dead operating point at {corner.name}, {celsius[index]:g} C")
        for probe, values in row.items():
            if probe.startswith(("v(", "i(")) and probe in table:
                table[probe][index] = values[0]
    return table


# steps of one candidate

def solve_r1(sizes, header, folder):
    """R1 length that puts one output unit at its share of 5 uA at 27 C on the typical corner."""
    length = sizes.r1_length
    for attempt in range(4):
        scan = [length * factor for factor in (0.85, 1.0, 1.15)]
        # an operating point on a false solution of the poly resistor model is settled again
        # by a power-up transient from zero
        control = ["option temp=27", f"alter @vsupply[pwl] = [ 0 0 10u {DRIFT_VDD:g} ]"]
        for index, value in enumerate(scan):
            control += [f"alterparam r1_length={value:.6g}", "reset", "op",
                        f"let unit_{index} = i(vout)/{CODE16_UNITS}", f"let node_{index} = v(b)",
                        "if v(b) < 0.3 or v(b) > 1.5",
                        "tran 50n 60u 0 200n uic",
                        "meas tran settled avg i(vout) from=55u to=60u",
                        f"meas tran node_{index} avg v(b) from=55u to=60u",
                        f"let unit_{index} = settled/{CODE16_UNITS}",
                        "end",
                        f"print unit_{index} node_{index}"]
        figures = run(folder, f"solve_{attempt}", deck(sizes, header, DRIFT_VDD, control, length))
        points = []
        for index, value in enumerate(scan):
            unit = figures.get(f"unit_{index}")
            node = figures.get(f"node_{index}")
            if unit is not None and node is not None and 1e-9 < unit < 1e-5 and 0.3 < node < 1.5:
                points.append((math.log(value), math.log(unit)))
        if len(points) < 2:
            raise SearchError("no operating point near the R1 guess")
        slope, offset = np.polyfit(*zip(*points), 1)
        if slope >= 0:
            raise SearchError("the output current does not fall with R1")
        solved = math.exp((math.log(UNIT_TARGET) - offset) / slope)
        if not 0.5 <= solved <= 3000:
            raise SearchError(f"R1 would need {solved:.4g} um")
        if abs(math.log(solved / length)) < 0.01:
            return solved
        length = solved
    return length


def headroom_run(sizes, corner, header, folder):
    """Saturation margins of M3 and M2 and node b at the corner's own supply and temperature, from
    an operating point or, where that lands on a false solution, a power-up transient."""
    devices = {"3": "@m.xcore.xm3_0.msky130_fd_pr__pfet_g5v0d10v5", "2": "@m.xcore.xm2.msky130_fd_pr__nfet_g5v0d10v5"}
    def margins(point):
        return [f"let margin{name} = abs({device}[vds]{point}) - abs({device}[vdsat]{point})"
                for name, device in devices.items()] + [f"let headroom_b = v(b){point}"]
    control = [f"option temp={corner.temp:g}",
               "save all " + " ".join(f"{device}[{value}]" for device in devices.values() for value in ("vds", "vdsat")),
               "op", *margins(""),
               "if v(b) < 0.3 or v(b) > 1.5",
               f"alter @vsupply[pwl] = [ 0 0 10u {corner.vdd:g} ]",
               "tran 50n 60u 0 200n uic",
               "let last = length(time) - 1",
               *margins("[last]"),
               "end",
               "print margin3 margin2 headroom_b"]
    return run(folder, f"headroom_{corner.name}", deck(sizes, header, corner.vdd, control, sizes.r1_length))


def corner_run(sizes, corner, header, folder):
    """Drift at 5.0 V from -40 to 125 C, and the headroom at the corner's own supply and temperature."""
    control = [
        "option temp=27", "op", f"wrdata trim_{corner.name}.txt {PROBES}",
        f"dc temp {TRIM_TEMP - 2:g} {HIGH_TEMP:g} {STEP_TEMP:g}", f"wrdata hot_{corner.name}.txt {PROBES}",
        f"dc temp {TRIM_TEMP - 2:g} {LOW_TEMP:g} {-STEP_TEMP:g}", f"wrdata cold_{corner.name}.txt {PROBES}",
    ]
    run(folder, corner.name, deck(sizes, header, DRIFT_VDD, control, sizes.r1_length))
    figures = headroom_run(sizes, corner, header, folder)
    trim = read_table(folder / f"trim_{corner.name}.txt")
    hot = read_table(folder / f"hot_{corner.name}.txt")
    cold = read_table(folder / f"cold_{corner.name}.txt")
    trim = settle_again(trim, [TRIM_TEMP], sizes, corner, header, folder, f"trim_{corner.name}")
    hot = settle_again(hot, hot["temp-sweep"], sizes, corner, header, folder, f"hot_{corner.name}")
    cold = settle_again(cold, cold["temp-sweep"], sizes, corner, header, folder, f"cold_{corner.name}")

    celsius = np.concatenate([cold["temp-sweep"][::-1], hot["temp-sweep"][1:]])
    output = np.concatenate([cold["i(vout)"][::-1], hot["i(vout)"][1:]])
    if np.any(np.abs(np.diff(output) / output[:-1]) > 0.1):
        raise SearchError(f"a step of more than 10% between temperatures at {corner.name}")
    middle = np.interp(TRIM_TEMP, celsius, output)
    if abs(middle / trim["i(vout)"][0] - 1) > 0.01:
        raise SearchError(f"the sweep leaves the 27 C operating point at {corner.name}")
    core = np.concatenate([cold["i(v.xcore.vbranch2)"][::-1], hot["i(v.xcore.vbranch2)"][1:]])

    result = fit(celsius, output)
    result["core_i2_drift_pct"] = fit(celsius, core)["drift_pct"]
    result["unit_na"] = 1e9 * trim["i(vout)"][0] / CODE16_UNITS
    result["i1_ua"] = 1e6 * trim["i(v.xcore.vbranch1)"][0]
    result["i2_ua"] = 1e6 * trim["i(v.xcore.vbranch2)"][0]
    result["vb"] = trim["v(b)"][0]
    result["m4_vsd"] = DRIFT_VDD - trim["v(xcore.m4_drain)"][0]
    result["unit_vsd"] = trim["v(source4_0)"][0] - trim["v(summed5)"][0]
    for name in ("margin3", "margin2", "headroom_b"):
        if name not in figures:
            raise SearchError(f"no {name} at {corner.name}")
    if not (0.3 < figures["headroom_b"] < 1.5 and max(figures["margin3"], figures["margin2"]) < corner.vdd):
        raise SearchError(f"false operating point in the headroom run at {corner.name}")
    result["margin3"] = figures["margin3"]
    result["margin2"] = figures["margin2"]
    return result


def evaluate(sizes, corners, headers, folder, solve=True):
    folder.mkdir(parents=True, exist_ok=True)
    try:
        solved = sizes
        if solve:
            solved = replace(sizes, r1_length=round(solve_r1(sizes, headers["tt"], folder), 2))
        results = {}
        for corner in corners:
            results[corner.name] = corner_run(solved, corner, headers[corner.name], folder)
        typical = results["tt"]
        problems = []
        if not (BRANCH_MIN <= typical["i1_ua"] * 1e-6 <= BRANCH_MAX):
            problems.append(f"I1 {typical['i1_ua']:.2f} uA")
        if not (BRANCH_MIN <= typical["i2_ua"] * 1e-6 <= BRANCH_MAX):
            problems.append(f"I2 {typical['i2_ua']:.2f} uA")
        if (typical["i1_ua"] + typical["i2_ua"]) * 1e-6 > CORE_MAX:
            problems.append("core current")
        for name, result in results.items():
            # M3 sits under its cascode at a V_SD that cascode_bias sets, so only M2 is judged here
            if result["margin2"] < HEADROOM:
                problems.append(f"headroom at {name}")
        corner, score = worst(results)
        return {"sizes": asdict(solved), "results": results, "worst_corner": corner,
                "score": score, "problems": problems}
    except SearchError as error:
        return {"sizes": asdict(sizes), "results": {}, "worst_corner": None, "score": math.inf,
                "problems": [str(error)]}


def imbalance(entry):
    """ss_cold's drift less ff_hot's, the quantity that centring brings to zero."""
    results = entry["results"]
    if any(name not in results for name in JUDGED):
        raise SearchError("no result at a judged corner")
    return results[JUDGED[0]]["drift_pct"] - results[JUDGED[1]]["drift_pct"]


def centre(sizes, corners, headers, folder, tries=5):
    """Move M1's width, with R1 solved again each time, until ss_cold and ff_hot carry equal drift.

    M1's width moves the tilt of every corner alike, so a secant on the imbalance against the
    width's logarithm finds it, starting 2% wider when ff_hot carries more drift (a wider M1
    tilted the output up in the runs recorded). Returns every entry tried, the most nearly
    balanced first.
    """
    tried = []
    width = sizes.m1_width
    previous = None
    for attempt in range(tries):
        entry = evaluate(replace(sizes, m1_width=round(width, 2)), corners, headers, folder / f"centre_{attempt}")
        if entry["problems"] and not entry["results"]:
            break
        tried.append(entry)
        gap = imbalance(entry)
        if abs(gap) < 0.05:
            break
        if previous is None:
            step = 1 / 1.02 if gap > 0 else 1.02
            previous, width = (width, gap), width * step
            continue
        last_width, last_gap = previous
        if gap == last_gap:
            break
        slope = (gap - last_gap) / (math.log(width) - math.log(last_width))
        previous = (width, gap)
        width = width * math.exp(max(-0.2, min(0.2, -gap / slope)))
    if not tried:
        raise SearchError("no centring run gave a result")
    return sorted(tried, key=lambda entry: abs(imbalance(entry)))


# candidates

RANGES = {
    "m1_width": (2.0, 100.0, 0.5),
    "m1_count": (1, 32),
    "m1_length": (0.5, 20.0, 0.05),
    "r3_length": (5.0, 600.0, 0.5),
    "m3_count": (4, 160),
    "m4_count": (16, 80),
    "r4_length": (5.0, 60.0, 0.5),
}


def clamp(name, value):
    low, high = RANGES[name][:2]
    value = min(max(value, low), high)
    if len(RANGES[name]) == 2:
        return int(round(value))
    grid = RANGES[name][2]
    return max(low, round(value / grid) * grid)


def first_r1(values):
    # I2 near the output unit's share times M4's count, across a V_GS1 of about 0.45 V
    current = values["m4_count"] * UNIT_TARGET * 1.1
    return 0.45 / current / RESISTOR_PER_UM


def random_sizes(generator):
    values = {}
    for name, bounds in RANGES.items():
        if len(bounds) == 2:
            values[name] = generator.randint(*bounds)
        else:
            values[name] = clamp(name, math.exp(generator.uniform(math.log(bounds[0]), math.log(bounds[1]))))
    return Sizes(r1_length=first_r1(values), **values)


def nearby(sizes, generator, spread):
    values = {}
    for name in RANGES:
        value = getattr(sizes, name)
        values[name] = clamp(name, value * math.exp(generator.gauss(0.0, spread)))
    return Sizes(r1_length=sizes.r1_length, **values)


def load_corners(names):
    limits = tomllib.loads(LIMITS.read_text())
    corners = []
    for entry in limits.get("corner", []):
        if entry["name"] in names:
            corners.append(Corner(entry["name"], entry["process"], entry.get("res", "nom"), entry.get("cap", "nom"),
                                  float(entry["vdd"]), float(entry["temp"])))
    missing = set(names) - {corner.name for corner in corners}
    if missing:
        raise SearchError(f"no corner {', '.join(sorted(missing))} in {LIMITS}")
    return corners


def write_headers(corners, folder):
    headers = {}
    for corner in corners:
        place = folder / "headers" / corner.name
        place.mkdir(parents=True, exist_ok=True)
        kit = place / "header.spice"
        kit.write_text(card_resistor.corner_header(corner.process, corner.res, corner.cap))
        headers[corner.name] = card_resistor.restore_header(kit, place)
    return headers


def line(entry):
    sizes = entry["sizes"]
    text = (f"M1 {sizes['m1_count']}x{sizes['m1_width']:g}/{sizes['m1_length']:g}  R1 {sizes['r1_length']:g}  "
            f"R3 {sizes['r3_length']:g}  M3 {sizes['m3_count']}  M4 {sizes['m4_count']}  R4 {sizes['r4_length']:g}")
    for name, result in entry["results"].items():
        text += (f"\n    {name:8s} drift {result['drift_pct']:5.2f}%  tilt {result['tilt_pct']:+5.2f}%  "
                 f"bow {result['bow_pct']:+5.2f}%  I2 drift {result['core_i2_drift_pct']:5.2f}%  "
                 f"unit {result['unit_na']:6.1f} nA  I1 {result['i1_ua']:.2f}  I2 {result['i2_ua']:.2f} uA  "
                 f"margins {result['margin3']:.2f} {result['margin2']:.2f} V  "
                 f"V_SD M4 {result['m4_vsd']:.3f} unit {result['unit_vsd']:.3f} V")
    if entry["problems"]:
        text += "\n    rejected: " + "; ".join(entry["problems"])
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--count", type=int, default=300, help="candidates in all")
    parser.add_argument("--random", type=int, default=150, help="of which drawn at random before the local search")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    parser.add_argument("--start", type=Path, help="JSON file of sizes to start the local search from")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "search_drift")
    parser.add_argument("--top", type=int, default=8)
    parser.add_argument("--check", type=Path, help="JSON file of sizes to evaluate as they are, with no search")
    parser.add_argument("--centre", action="store_true",
                        help="centre each checked entry, or the search's best, on M1's width")
    arguments = parser.parse_args()
    if not 0 <= arguments.random <= arguments.count or arguments.jobs < 1:
        parser.error("need 0 <= --random <= --count and --jobs >= 1")

    try:
        corners = load_corners(("tt", "ss_cold", "ff_hot"))
        headers = write_headers(corners, arguments.folder)
    except (SearchError, card_resistor.CardError, OSError) as error:
        print(f"search_drift: {error}", file=sys.stderr)
        return 1

    if arguments.check:
        # an entry without r1_length gets R1 solved for the output current, as in the search
        for index, values in enumerate(json.loads(arguments.check.read_text())):
            solve = "r1_length" not in values
            sizes = Sizes(r1_length=first_r1(values), **values) if solve else Sizes(**values)
            place = arguments.folder / "check" / f"{index:02d}"
            entry = evaluate(sizes, corners, headers, place, solve=solve)
            print(f"worst {entry['score']:.2f}% at {entry['worst_corner']}  " + line(entry), flush=True)
            if arguments.centre and entry["results"]:
                report_centred(centre(Sizes(**entry["sizes"]), corners, headers, place))
        return 0

    generator = random.Random(arguments.seed)
    entries = []
    log = (arguments.folder / "candidates.jsonl").open("w")

    def batch(candidates):
        start = len(entries)
        folders = [arguments.folder / "runs" / f"{start + index:04d}" for index in range(len(candidates))]
        with ThreadPoolExecutor(arguments.jobs) as pool:
            done = list(pool.map(lambda pair: evaluate(pair[0], corners, headers, pair[1]),
                                 zip(candidates, folders)))
        for index, entry in enumerate(done):
            entry["index"] = start + index
            entries.append(entry)
            log.write(json.dumps(entry) + "\n")
        log.flush()

    def ranked():
        return sorted(entries, key=lambda entry: (bool(entry["problems"]), entry["score"]))

    seeds = []
    if arguments.start:
        seeds = [Sizes(**values) for values in json.loads(arguments.start.read_text())]
    batch(seeds[:arguments.count] + [random_sizes(generator) for _ in range(arguments.random - len(seeds))])

    # local search around the best few, narrowing as it goes
    rounds = max(1, (arguments.count - len(entries) + 7) // 8)
    for round_index in range(rounds):
        left = arguments.count - len(entries)
        if left <= 0:
            break
        parents = [entry for entry in ranked()[:4] if not entry["problems"]] or ranked()[:4]
        spread = 0.3 * (1 - round_index / rounds) + 0.03
        candidates = [nearby(Sizes(**parents[index % len(parents)]["sizes"]), generator, spread)
                      for index in range(min(8, left))]
        batch(candidates)
    log.close()

    print(f"{len(entries)} candidates, seed {arguments.seed}; best first")
    for entry in ranked()[:arguments.top]:
        print(f"#{entry['index']} score {entry['score']:.2f}, worst at {entry['worst_corner']}  " + line(entry))
    best = ranked()[0]
    if arguments.centre and best["results"]:
        report_centred(centre(Sizes(**best["sizes"]), corners, headers, arguments.folder / "centred"))
    return 0


def report_centred(tried):
    for entry in tried[::-1]:
        print(f"  centring: worst {entry['score']:.2f}% at {entry['worst_corner']}, "
              f"ss_cold less ff_hot {imbalance(entry):+.2f}%  " + line(entry), flush=True)
    print(f"centred: worst {tried[0]['score']:.2f}%  " + line(tried[0]), flush=True)


if __name__ == "__main__":
    sys.exit(main())
