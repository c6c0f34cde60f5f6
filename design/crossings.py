#!/usr/bin/env python3
"""Run each block's shortest bench at the crossings of the specification's ranges and write doc/crossings.md."""

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/indwidref.toml"
LIMITS = ROOT / "signoff" / "indwidref.limits.toml"
GENERATOR = "design/crossings.py"


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    spread: str
    vdd: float
    temp: float
    vccd: float
    reason: str
    benches: tuple = ("trim", "supply", "load", "startup_card", "drift_card", "shifter")


CROSSINGS = (
    Crossing("ss_cold", "ss", "high", 4.5, -40, 1.62, "the locked slow and cold corner, run here beside its crossings"),
    Crossing("ss_res_low_cold", "ss", "low", 5.0, -40, 1.8, "slow transistors against low resistors, cold"),
    Crossing("ss_res_low", "ss", "low", 5.0, 27, 1.8, "slow transistors against low resistors"),
    Crossing("ss_res_low_hot", "ss", "low", 5.0, 125, 1.8, "slow transistors against low resistors, hot"),
    Crossing("ff_hot_low_supply", "ff", "low", 4.5, 125, 1.62, "fast and hot at the lowest supplies",
             ("trim", "supply", "load", "startup_card", "drift_card", "shifter", "top")),
    Crossing("ff_res_high_cold", "ff", "high", 5.0, -40, 1.8, "fast transistors against high resistors, cold"),
    Crossing("ff_res_high", "ff", "high", 5.0, 27, 1.8, "fast transistors against high resistors"),
    Crossing("ff_res_high_hot", "ff", "high", 5.0, 125, 1.8, "fast transistors against high resistors, hot"),
    Crossing("shifter_cold", "ss", "high", 5.5, -40, 1.62,
             "the level shifters' worst case, weak inputs against strong loads", ("shifter", "top")),
)

# Every pairing of the kit's five MOS corners with its three resistor corners at 5.0 V and 27 C, for
# the untrimmed output and the drift; ss_res_low and ff_res_high above are two of them
PAIRING_BENCHES = ("trim", "drift_card")
CROSSINGS += (
    Crossing("tt", "tt", "nom", 5.0, 27, 1.8, "the typical pairing, the locked tt corner", PAIRING_BENCHES),
    *(Crossing(f"{process}_res_{spread}", process, spread, 5.0, 27, 1.8,
               f"pairing of {process} transistors with {spread} resistors", PAIRING_BENCHES)
      for process in ("tt", "ss", "ff", "sf", "fs") for spread in ("nom", "high", "low")
      if (process, spread) not in (("tt", "nom"), ("ss", "low"), ("ff", "high"))),
)


@dataclass(frozen=True)
class Bench:
    name: str
    figures: tuple
    rows: tuple
    vdd: float = None
    at_27: bool = False


# figures shown, and the rows whose verdict the table carries
BENCHES = (
    Bench("trim", ("untrimmed_ua", "trimmed_error_pct", "span_ratio", "step_pct"),
          ("trimmed_current", "trim_span", "trim_step"), at_27=True),
    Bench("supply", ("line_ppm_per_v",), ("supply_regulation",)),
    Bench("load", ("load_ppm_per_v",), ("load_regulation",)),
    Bench("startup_card", ("settle_us", "final_na"), ("startup_card_tc",), vdd=4.5),
    Bench("drift_card", ("drift_pct", "drift_0_100_pct", "tilt_pct", "best"), ("drift_card_tc",), at_27=True),
    Bench("shifter", ("rise_delay_ns", "fall_delay_ns", "high_drop_mv", "low_drop_mv"),
          ("shifter_rise_delay", "shifter_fall_delay", "shifter_high_level", "shifter_low_level")),
    Bench("top", ("iout_ua", "code_step_dip_pct", "code_step_settle_us", "falling_vccd_error_pct",
                  "falling_vccd_pad_na", "detect_falling_v"),
          ("output_capture", "pad_current", "power_up_preset_output", "power_up_preset_pad", "code_steps",
           "falling_vccd_output", "falling_vccd_pad")),
)

FIGURE_LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<at>(?: \w+=\S+?)*): (?P<body>.*)$")
PAIR = re.compile(r"^(\w+)=(\S+)$")
PRINTED = re.compile(r"^\s*(?:\w+\.)?([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.MULTILINE)
ROW_LINE = re.compile(r"^row (?P<row>\w+), (?P<status>[^:]+?)(?: on the schematic)?: (?P<rest>.*)$")


class CrossingError(Exception):
    pass


@dataclass
class Result:
    figures: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    problem: str = ""


def read_figures(text):
    """Every 'name = number' line that a deck or a command bench printed, less ngspice's plot prefix."""
    figures = {}
    for match in PRINTED.finditer(text):
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            continue
    return figures


def parse_output(text, bench, corner):
    """Row verdicts of one signoff sim run of one bench at one corner, or why it gave no figures."""
    result = Result()
    printed = False
    for line in text.splitlines():
        figure = FIGURE_LINE.match(line)
        if figure and figure["bench"] == bench and figure["corner"] == corner:
            if PAIR.match(figure["body"].split(", ")[0]):
                printed = True
            else:
                result.problem = figure["body"].strip()
            continue
        row = ROW_LINE.match(line)
        if row:
            result.rows[row["row"]] = row["status"].strip()
    if not printed and not result.problem:
        raise CrossingError(f"{bench} at {corner}: signoff printed no figures")
    return result


def corner_block(crossing):
    """The crossing as a [[corner]] table; nominal resistors and capacitors need no keys."""
    spread = () if crossing.spread == "nom" else (f'res = "{crossing.spread}"', f'cap = "{crossing.spread}"')
    return "\n".join((
        "[[corner]]",
        f'name = "{crossing.name}"',
        f'process = "{crossing.process}"',
        f"vdd = {crossing.vdd}",
        f"temp = {crossing.temp}",
        *spread,
        f"params = {{vccd = {crossing.vccd}}}",
        "",
    ))


def write_config(folder):
    """A scratch configuration: the project's, with the crossings as further corners."""
    locked = {corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    text = [f'include = "{CONFIG}"', ""]
    text += [corner_block(crossing) for crossing in CROSSINGS if crossing.name not in locked]
    path = folder / "crossings.toml"
    path.write_text("\n".join(text))
    return path


def conditions(crossing, bench):
    """Supply and temperature of one run; None where the bench does not apply."""
    if bench.name not in crossing.benches:
        return None
    if bench.at_27:
        # the trim deck holds 27 C and the drift deck sweeps its own temperatures, so each runs
        # once for a pairing of process and resistors, at 5.0 V and at the lowest supply
        if crossing.temp != 27 and crossing.vdd != 4.5:
            return None
        return crossing.vdd, 27
    return bench.vdd or crossing.vdd, crossing.temp


def run(config, crossing, bench, folder, cores):
    vdd, temp = conditions(crossing, bench)
    out = folder / crossing.name / bench.name
    command = ["signoff", "sim", str(config), bench.name, "--corner", crossing.name, "--samples", "0",
               "-j", str(cores), "--at", f"vdd={vdd}", "--at", f"temp={temp:g}", "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / f"{crossing.name}_{bench.name}.log").write_text(done.stdout + done.stderr)
    if done.returncode not in (0, 1):
        return Result(problem=f"signoff sim exited {done.returncode}")
    try:
        result = parse_output(done.stdout, bench.name, crossing.name)
    except CrossingError as error:
        return Result(problem=str(error))
    logs = sorted((out / "spec" / bench.name).glob("*/run.log")) + sorted((out / "spec" / bench.name).glob("*/command.log"))
    result.figures = read_figures("\n".join(log.read_text() for log in logs))
    return result


def number(value):
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def describe(bench, result):
    if result.problem:
        return f"no figures: {result.problem}"
    missing = [name for name in bench.figures if name not in result.figures]
    if missing:
        return f"no {', '.join(missing)}"
    return ", ".join(f"{name} {number(result.figures[name])}" for name in bench.figures)


def verdict(bench, result):
    if result.problem:
        return "failed to run"
    statuses = [(row, result.rows.get(row, "not judged")) for row in bench.rows]
    misses = [f"{row} {status}" for row, status in statuses if not status.startswith("met")]
    return "; ".join(misses) if misses else "all met"


def revision():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True)
    if commit.returncode != 0:
        raise CrossingError("git cannot name the commit of this run")
    return commit.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")


def pairing_table(results):
    """The untrimmed output, trimmed code and drift at each pairing of MOS and resistor corners."""
    lines = ["## The fifteen pairings at 5.0 V", "",
             "The trim and drift_card runs of each pairing of the kit's MOS and resistor corners at 5.0 V, "
             "from the table above. The drift row's limit is 4%.", "",
             "| pairing | untrimmed at 27 C | trimmed code | drift | tilt | bow |", "|---|---|---|---|---|---|"]
    for crossing in CROSSINGS:
        if (crossing.vdd, crossing.temp) != (5.0, 27):
            continue
        trim = results.get((crossing.name, "trim"))
        drift = results.get((crossing.name, "drift_card"))
        if trim is None or drift is None:
            continue
        cells = []
        for result, name, form in ((trim, "untrimmed_ua", "{:.3f} uA"), (trim, "best", "{:.0f}"),
                                   (drift, "drift_pct", "{:.2f}%"), (drift, "tilt_pct", "{:+.2f}%"),
                                   (drift, "bow_pct", "{:.2f}%")):
            value = None if result.problem else result.figures.get(name)
            cells.append("no figure" if value is None else form.format(value))
        lines.append(f"| {crossing.process}, res {crossing.spread} | " + " | ".join(cells) + " |")
    return lines


def table(results, run_name):
    lines = [
        f"<!-- Generated by {GENERATOR} (make crossings); do not edit. -->",
        "",
        "# Crossing runs",
        "",
        f"Each block's shortest bench was run once at the crossings of the specification's ranges, at "
        f"commit {run_name}, by `make crossings`. Every figure comes from `signoff sim` on the netlists "
        "that signoff/indwidref.toml names, the extracted core and output array and the schematics of "
        "the other blocks with junction areas and estimated wire loads, on the kit's models with no "
        "mismatch samples. startup_card and drift_card use the resistor body coefficient of the kit's model card.",
        "",
        "The supply, load and shifter benches run at the crossing's own supply and temperature. "
        "startup_card ramps to 4.5 V at the crossing's temperature. The trim deck holds 27 C and drift_card "
        "sweeps -40 to 125 C itself, so these two run once for each pairing of process and resistors, and "
        "every one of the fifteen pairings of the kit's MOS and resistor corners has them at 5.0 V. The verdict column names "
        "every row of the specification, or of the project, that the run missed. The start-up deck "
        "starts from zero, so it solves no operating point at t = 0, where the poly resistor's model "
        "can land on a false one.",
        "",
        "| crossing | process, resistors | vdd, vccd, temp | bench | figures | verdict |",
        "|---|---|---|---|---|---|",
    ]
    for crossing in CROSSINGS:
        for bench in BENCHES:
            if (crossing.name, bench.name) not in results:
                continue
            result = results[crossing.name, bench.name]
            vdd, temp = conditions(crossing, bench)
            where = f"{vdd:g} V, {crossing.vccd:g} V, " + ("-40 to 125 C" if bench.name == "drift_card" else f"{temp:g} C")
            lines.append(f"| {crossing.name} | {crossing.process}, res {crossing.spread} | {where} | "
                         f"{bench.name} | {describe(bench, result)} | {verdict(bench, result)} |")
    lines += ["", "| crossing | why it is run |", "|---|---|"]
    lines += [f"| {crossing.name} | {crossing.reason} |" for crossing in CROSSINGS]
    lines += ["", *pairing_table(results)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cores", type=int, default=1, help="cores of each signoff sim")
    parser.add_argument("--jobs", type=int, default=2, help="signoff sim runs at once")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "crossings.md")
    arguments = parser.parse_args(argv)

    folder = ROOT / "build" / "crossings"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        run_name = revision()
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    config = write_config(folder)

    cases = [(crossing, bench) for crossing in CROSSINGS for bench in BENCHES
             if conditions(crossing, bench) is not None]
    # the longest bench first, so that it does not run alone at the end
    cases.sort(key=lambda case: case[1].name != "top")
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        runs = [pool.submit(run, config, crossing, bench, folder, arguments.cores) for crossing, bench in cases]
        results = {}
        for (crossing, bench), future in zip(cases, runs):
            result = future.result()
            results[crossing.name, bench.name] = result
            print(f"{crossing.name} {bench.name}: {describe(bench, result)}; {verdict(bench, result)}", flush=True)

    arguments.out.write_text(table(results, run_name))
    broken = [key for key, result in results.items() if result.problem]
    for crossing, bench in broken:
        print(f"crossings: {bench} at {crossing} printed no figures", file=sys.stderr)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
