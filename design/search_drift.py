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

DRIFT_VDD = 5.0
TRIM_TEMP = 27.0
LOW_TEMP = -40.0
HIGH_TEMP = 125.0
STEP_TEMP = 5.0
CODE16_UNITS = 44
TARGET_UA = 5.0
UNIT_TARGET = TARGET_UA * 1e-6 / CODE16_UNITS

BRANCH_MIN = 2e-6
BRANCH_MAX = 10e-6
CORE_MAX = 20e-6
HEADROOM = 0.3
BOW_TARGET = 1.0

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


def worst(results):
    """The corner with the largest drift, and that drift."""
    if not results:
        raise SearchError("no corner to judge")
    name = max(results, key=lambda corner: results[corner]["drift_pct"])
    return name, results[name]["drift_pct"]


# decks

def pfet(name, drain, gate, source):
    return (f"x{name} {drain} {gate} {source} vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1 nf=1 "
            "ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0")


def nfet(name, drain, gate, source, width, length):
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return (f"x{name} {drain} {gate} {source} vss sky130_fd_pr__nfet_g5v0d10v5 L={length:g} W={width:g} nf=1 "
            f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g} "
            f"nrd={0.29 / width:.4g} nrs={0.29 / width:.4g} sa=0 sb=0 sd=0")


def core_lines(sizes):
    """The core as the schematic draws it, with every unit repeated and the branch currents metered."""
    lines = [".subckt core_candidate vdd vss pbias a b",
             "vbranch1 vdd top1 0",
             "vbranch2 vdd top2 0"]
    for index in range(sizes.m4_count):
        lines.append(pfet(f"m4_{index}", "pbias", "pbias", "top2"))
    for index in range(sizes.m3_count):
        lines.append(pfet(f"m3_{index}", "a", "pbias", f"s3_{index}"))
        lines.append(f"xr3_{index} s3_{index} top1 vdd sky130_fd_pr__res_xhigh_po_0p35 L={sizes.r3_length:g}")
    for index in range(sizes.m1_count):
        lines.append(nfet(f"m1_{index}", "a", "b", "vss", sizes.m1_width, sizes.m1_length))
    lines.append(nfet("m2", "pbias", "a", "b", 4, 4))
    lines.append("xr1 b vss vss sky130_fd_pr__res_xhigh_po_0p35 L={r1_length}")
    lines.append(".ends core_candidate")
    return lines


def deck(sizes, header, vdd, control, r1_length):
    if not STARTUP.is_file():
        raise SearchError(f"no {STARTUP}; run make netlists first")
    return "\n".join([
        "search_drift candidate: core, start-up and one output unit",
        f".include {header}",
        ".option reltol=1e-4",
        f".param r1_length={r1_length:.6g}",
        *core_lines(sizes),
        f".include {STARTUP}",
        f"vsupply vdd 0 {vdd:g}",
        "xcore vdd 0 pbias a b core_candidate",
        "xstartup vdd 0 pbias a pcas 0 startup",
        f"xr4 source4 vdd vdd sky130_fd_pr__res_xhigh_po_0p35 L={sizes.r4_length:g}",
        pfet("m5", "drain5", "pbias", "source4"),
        "vout drain5 0 1.2",
        # the poly resistor's model has false operating points far from these
        f".nodeset v(pbias)={vdd - 1.4:g} v(a)=1.7 v(b)=0.45",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        *control,
        ".endc",
        ".end",
    ]) + "\n"


PROBES = "v(a) v(b) v(pbias) v(source4) v(xcore.s3_0) i(vout) i(v.xcore.vbranch1) i(v.xcore.vbranch2)"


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


def sane(table, vdd):
    """True when every probed node lies inside the rails and the core is on."""
    for name, values in table.items():
        if name.startswith("v(") and (np.any(values < -0.1) or np.any(values > vdd + 0.1)):
            return False
    b = table["v(b)"]
    return bool(np.all(b > 0.05) and np.all(b < 1.5) and np.all(table["i(vout)"] > 1e-9))


# steps of one candidate

def solve_r1(sizes, header, folder):
    """R1 length that puts one output unit at its share of 5 uA at 27 C on the typical corner."""
    length = sizes.r1_length
    for attempt in range(4):
        scan = [length * factor for factor in (0.85, 1.0, 1.15)]
        control = ["option temp=27"]
        for index, value in enumerate(scan):
            control += [f"alterparam r1_length={value:.6g}", "reset", "op",
                        f"let unit_{index} = i(vout)", f"let node_{index} = v(b)",
                        f"print unit_{index} node_{index}"]
        figures = run(folder, f"solve_{attempt}", deck(sizes, header, DRIFT_VDD, control, length))
        points = []
        for index, value in enumerate(scan):
            unit = figures.get(f"unit_{index}")
            node = figures.get(f"node_{index}")
            if unit is not None and node is not None and 1e-9 < unit < 1e-5 and 0.05 < node < 1.5:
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


def corner_run(sizes, corner, header, folder):
    """Drift at 5.0 V from -40 to 125 C, and the headroom at the corner's own supply and temperature."""
    control = [
        "option temp=27", "op", f"wrdata trim_{corner.name}.txt {PROBES}",
        f"dc temp {TRIM_TEMP - 2:g} {HIGH_TEMP:g} {STEP_TEMP:g}", f"wrdata hot_{corner.name}.txt {PROBES}",
        f"dc temp {TRIM_TEMP - 2:g} {LOW_TEMP:g} {-STEP_TEMP:g}", f"wrdata cold_{corner.name}.txt {PROBES}",
        f"alter vsupply dc={corner.vdd:g}", f"option temp={corner.temp:g}", "op",
        "let margin3 = abs(@m.xcore.xm3_0.msky130_fd_pr__pfet_g5v0d10v5[vds])"
        " - abs(@m.xcore.xm3_0.msky130_fd_pr__pfet_g5v0d10v5[vdsat])",
        "let margin2 = @m.xcore.xm2.msky130_fd_pr__nfet_g5v0d10v5[vds]"
        " - @m.xcore.xm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]",
        "let headroom_b = v(b)",
        "print margin3 margin2 headroom_b",
    ]
    figures = run(folder, corner.name, deck(sizes, header, DRIFT_VDD, control, sizes.r1_length))
    trim = read_table(folder / f"trim_{corner.name}.txt")
    hot = read_table(folder / f"hot_{corner.name}.txt")
    cold = read_table(folder / f"cold_{corner.name}.txt")
    for table in (trim, hot, cold):
        if not sane(table, DRIFT_VDD):
            raise SearchError(f"false or dead operating point at {corner.name}")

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
    result["unit_na"] = 1e9 * trim["i(vout)"][0]
    result["i1_ua"] = 1e6 * trim["i(v.xcore.vbranch1)"][0]
    result["i2_ua"] = 1e6 * trim["i(v.xcore.vbranch2)"][0]
    result["vb"] = trim["v(b)"][0]
    for name in ("margin3", "margin2", "headroom_b"):
        if name not in figures:
            raise SearchError(f"no {name} at {corner.name}")
    if not (0.05 < figures["headroom_b"] < 1.5 and max(figures["margin3"], figures["margin2"]) < corner.vdd):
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
            if min(result["margin3"], result["margin2"]) < HEADROOM:
                problems.append(f"headroom at {name}")
        corner, drift = worst(results)
        # a bow above 1% at tt leaves no room for the corners' tilt, so it counts against the score
        score = drift + max(0.0, typical["bow_pct"] - BOW_TARGET)
        return {"sizes": asdict(solved), "results": results, "worst_corner": corner,
                "score": score, "problems": problems}
    except SearchError as error:
        return {"sizes": asdict(sizes), "results": {}, "worst_corner": None, "score": math.inf,
                "problems": [str(error)]}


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
                 f"margins {result['margin3']:.2f} {result['margin2']:.2f} V")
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
            entry = evaluate(sizes, corners, headers, arguments.folder / "check" / f"{index:02d}", solve=solve)
            print(f"worst {entry['score']:.2f}% at {entry['worst_corner']}  " + line(entry))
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
