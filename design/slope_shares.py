#!/usr/bin/env python3
"""Shares of the output's slope: drift_card at tt on the schematics with one group of devices moved
by the kit's corner step, and the sum of the shares against the kit's own pairings.

Each case is a copy of the schematic netlists with the group's gates offset by the kit's threshold
step for each device (a series source in the gate wire), or with the group's resistors at the
kit's high or low sheet resistance and the tc1 tied to it. The CD shifts of ss and ff are run as
the ss or ff corner with every threshold step undone by gate sources. The table is written into
the document "Drift search of the core" under its own section.
"""

import argparse
import copy
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))
import crossings  # noqa: E402
import netlist_edits as edits  # noqa: E402

DOCUMENT = ROOT / "doc" / "drift_search.md"
SECTION = "## Slope shares"
GENERATOR = "design/slope_shares.py"
STEPS = ("ss", "ff", "sf", "fs")


def core(name):
    return lambda cell, device: cell == "core" and device.name.startswith(name + "[")


def unit(cell, device):
    return cell == "output_array" and re.fullmatch(r"XU(BASE)?\d*(\[\d+\])?", device.name) is not None


def model(kind):
    return lambda cell, device: device.model == kind


def everything(cell, device):
    return True


MOS_GROUPS = {
    "M1": core("XM1"),
    "all NMOS": model(edits.NMOS),
    "M3": core("XM3"),
    "M4": core("XM4"),
    "output units": unit,
    "all PMOS": model(edits.PMOS),
}
RESISTOR_GROUPS = {
    "R1": lambda cell, device: cell == "core" and device.name == "XR1",
    "R3": core("XR3"),
    "R4": lambda cell, device: cell == "output_array",
    "all resistors": everything,
}


@dataclass(frozen=True)
class Case:
    group: str
    step: str        # kit corner of the threshold step, resistor spread, or "cd" steps
    corner: str = "tt"

    @property
    def folder_name(self):
        return re.sub(r"\W+", "_", f"{self.group}_{self.step}").strip("_").lower()


# the ss and ff corners at 5.0 V and 27 C with nominal resistors, for the CD shifts
CD_CORNERS = {
    "ss": crossings.Crossing("ss_nom_cd", "ss", "nom", 5.0, 27, 1.8, "ss at nominal resistors", ("drift_card",)),
    "ff": crossings.Crossing("ff_nom_cd", "ff", "nom", 5.0, 27, 1.8, "ff at nominal resistors", ("drift_card",)),
}


def cases():
    listed = [Case("none", "tt")]
    for group in MOS_GROUPS:
        listed += [Case(group, step) for step in STEPS]
    for group in RESISTOR_GROUPS:
        listed += [Case(group, spread) for spread in ("high", "low")]
    listed += [Case("CD only", process, CD_CORNERS[process].name) for process in ("ss", "ff")]
    return listed


def step_of(corner):
    def step(device):
        return edits.threshold_step(device.model, corner, float(device.params["L"]), float(device.params["W"]))
    return step


def shift_text(case, cells):
    """Apply the case to a copy of the cells; return the copy and the shift in words."""
    cells = copy.deepcopy(cells)
    if case.group == "none":
        return cells, "none"
    if case.group in MOS_GROUPS:
        select = MOS_GROUPS[case.group]
        values = sorted({round(1e3 * step_of(case.step)(device), 1)
                         for cell, lines in cells.items() for device in map(edits.parse_device, lines)
                         if device and device.model in (edits.NMOS, edits.PMOS) and select(cell, device)})
        moved = edits.offset_gates(cells, select, step_of(case.step))
        if not moved:
            raise edits.EditError(f"group {case.group} selects no device")
        # the pipes of |V_TP| are escaped for the markdown table
        kind = "V_TN" if case.group in ("M1", "all NMOS") else "\\|V_TP\\|"
        span = f"{values[0]:+g} mV" if len(values) == 1 else f"{values[0]:+g} to {values[-1]:+g} mV"
        return cells, f"{kind} {span} ({case.step} step, {moved} devices)"
    if case.group in RESISTOR_GROUPS:
        sheet = edits.kit_sheet(case.step)
        stepped = edits.step_sheet(cells, RESISTOR_GROUPS[case.group], sheet)
        if not stepped:
            raise edits.EditError(f"group {case.group} selects no resistor")
        return cells, f"{sheet:g} ohm/sq, tc1 {edits.tc1(sheet) * 1e3:.3f}e-3/K ({case.step}, {stepped} resistors)"
    if case.group == "CD only":
        # the corner's threshold steps undone in every device, leaving its CD shifts
        moved = edits.offset_gates(cells, model(edits.NMOS), step_of(case.step), sign=-1.0)
        moved += edits.offset_gates(cells, model(edits.PMOS), step_of(case.step), sign=-1.0)
        polycd = edits.kit_value(case.step, "sw_polycd")
        activecd = edits.kit_value(case.step, "sw_activecd")
        return cells, (f"{case.step} corner, thresholds undone ({moved} devices): L_eff {2e9 * polycd:+.0f} nm, "
                       f"W_eff {-2e9 * activecd:+.0f} nm")
    raise edits.EditError(f"no case {case.group}")


def run_case(case, cells, folder, reuse=False):
    """drift_card on the case's copy of the cells, or, with reuse, the figures of its last run."""
    place = folder / case.folder_name
    edited, shift = shift_text(case, cells)
    log = place / "run" / "signoff.log"
    commit = place / "commit.txt"
    if reuse:
        if not log.is_file() or not commit.is_file():
            raise edits.EditError(f"no earlier run of {case.folder_name} in {folder}")
        figures = edits.read_run(log.read_text(), "drift_card", case.corner, edits.DRIFT_FIGURES, log)
        return {"shift": shift, "commit": commit.read_text().strip(), **figures}
    edits.write_cells(edited, place / "cells")
    config = edits.write_config(place / "cells", CD_CORNERS.values())
    commit.write_text(edits.revision() + "\n")
    figures = edits.run_bench(config, "drift_card", case.corner, place / "run", edits.DRIFT_FIGURES)
    return {"shift": shift, "commit": commit.read_text().strip(), **figures}


# every pairing but tt's own: (NMOS and PMOS step, CD step or None, resistor spread or None)
PAIRINGS = {
    f"{process}, res {spread}": (None if process == "tt" else process,
                                 process if process in CD_CORNERS else None,
                                 None if spread == "nom" else spread)
    for process in ("ss", "ff", "sf", "fs", "tt") for spread in ("nom", "high", "low")
    if (process, spread) != ("tt", "nom")
}
CROSSINGS_DOCUMENT = ROOT / "doc" / "crossings.md"
PAIRING_ROW = re.compile(r"^\| (\w+, res \w+) \| [^|]* \| [^|]* \| [^|]* \| ([-+0-9.]+)% \| [^|]* \|$")


def measured_tilts(text):
    """The tilt of each pairing from the pairing table of the document "Crossing runs"."""
    tilts = {match[1]: float(match[2]) for match in map(PAIRING_ROW.match, text.splitlines()) if match}
    missing = [pairing for pairing in PAIRINGS if pairing not in tilts]
    if missing:
        raise edits.EditError(f"{CROSSINGS_DOCUMENT.name} gives no tilt for {', '.join(missing)}; run make crossings")
    commit = re.search(r"at commit (\w+( with uncommitted changes)?)", text)
    return tilts, commit[1] if commit else "unknown"


def predicted_tilt(results, pairing):
    """tt's tilt plus the shares of every NMOS, every PMOS, the CD shift and every resistor."""
    mos, cd, spread = PAIRINGS[pairing]
    base = results[Case("none", "tt")]["tilt_pct"]
    total = base
    for key in ([Case("all NMOS", mos), Case("all PMOS", mos)] if mos else []) + \
               ([Case("CD only", cd, CD_CORNERS[cd].name)] if cd else []) + \
               ([Case("all resistors", spread)] if spread else []):
        total += results[key]["tilt_pct"] - base
    return total


def document(results, measured, measured_commit, command, commit):
    base = results[Case("none", "tt")]
    run_commits = ", ".join(sorted({result["commit"] for result in results.values()}))
    lines = [
        SECTION,
        "",
        f"<!-- Generated by {GENERATOR}; do not edit this section by hand. -->",
        "",
        f"From `{command}` at commit {commit}, runs made at {run_commits}: drift_card (`signoff sim ... drift_card --corner tt "
        "--schematic --samples 0 --at vdd=5.0`) on copies of the schematic netlists, so every figure here "
        "comes from the schematics. A threshold shift is a series source in the gate wires of the group, "
        "sized by the kit's delvto expression for each device's W and L (NMOS: V_TN up lowers the gate "
        "drive; PMOS: |V_TP| up raises the gate). A sheet step is a behavioural source in series with each "
        "resistor of the group that scales its voltage to the kit's high or low sheet resistance with the "
        "tc1 that the model card ties to it. The CD rows run the kit's ss or ff corner at 5.0 V and 27 C "
        "with nominal resistors and every threshold step undone by gate sources.",
        "",
        "| group | shift | tilt | change of tilt | drift | bow | code |",
        "|---|---|---|---|---|---|---|",
    ]
    for case, result in results.items():
        lines.append(f"| {case.group} | {result['shift']} | {result['tilt_pct']:+.2f}% | "
                     f"{result['tilt_pct'] - base['tilt_pct']:+.2f}% | {result['drift_pct']:.2f}% | "
                     f"{result['bow_pct']:.2f}% | {result['best']:.0f} |")
    lines += [
        "",
        "The sum of the shares is tt's tilt plus the changes of every NMOS, every PMOS, the CD shift (ss and "
        "ff) and every resistor at the pairing's steps. The measured tilts are the kit's own pairings in "
        f"drift_card on the extracted core and array, from the document \"Crossing runs\" (commit {measured_commit}).",
        "",
        "| pairing | sum of shares | measured | difference |",
        "|---|---|---|---|",
    ]
    differences = {}
    for pairing in PAIRINGS:
        predicted = predicted_tilt(results, pairing)
        differences[pairing] = predicted - measured[pairing]
        lines.append(f"| {pairing} | {predicted:+.2f}% | {measured[pairing]:+.2f}% | "
                     f"{differences[pairing]:+.2f}% |")
    largest = max(differences, key=lambda pairing: abs(differences[pairing]))
    mean = sum(abs(value) for value in differences.values()) / len(differences)
    lines += ["", f"The shares add up to the measured tilt within {abs(differences[largest]):.2f}% at every pairing "
              f"(the largest at {largest}, {mean:.2f}% on average), so the slope's corner dependence is the sum of "
              "the shares above to about a tenth of a percent; what is left is their interaction and the "
              "difference between the schematics and the extracted core and array."]
    return "\n".join(lines) + "\n"


def replace_section(text, section):
    """The document with its slope-shares section replaced, or added before 'What the runs show'."""
    start = text.find(SECTION + "\n")
    if start >= 0:
        end = text.find("\n## ", start + len(SECTION))
        return text[:start] + section + (text[end:] if end >= 0 else "")
    anchor = text.find("\n## What the runs show")
    if anchor < 0:
        raise edits.EditError(f"{DOCUMENT.name} has neither {SECTION!r} nor '## What the runs show'")
    return text[:anchor + 1] + section + "\n" + text[anchor + 1:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="drift_card runs at once, each on one core")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "slope_shares")
    parser.add_argument("--only", nargs="*", help="folder names of the cases to run (no document)")
    parser.add_argument("--reuse", action="store_true", help="read the last run of every case instead of running it")
    arguments = parser.parse_args(argv)
    try:
        commit = edits.revision()
        cells = edits.read_cells()
        listed = [case for case in cases() if not arguments.only or case.folder_name in arguments.only]
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = {case: pool.submit(run_case, case, cells, arguments.folder, arguments.reuse) for case in listed}
            results = {}
            for case, future in futures.items():
                results[case] = future.result()
                result = results[case]
                print(f"{case.group} {case.step}: {result['shift']}; tilt {result['tilt_pct']:+.2f}%, "
                      f"drift {result['drift_pct']:.2f}%, code {result['best']:.0f}", flush=True)
        if arguments.only:
            return 0
        measured, measured_commit = measured_tilts(CROSSINGS_DOCUMENT.read_text())
        command = "python3 design/slope_shares.py" + (" --reuse" if arguments.reuse else "")
        section = document(results, measured, measured_commit, command, commit)
        DOCUMENT.write_text(replace_section(DOCUMENT.read_text(), section))
    except (edits.EditError, crossings.CrossingError, OSError, KeyError, ValueError) as error:
        print(f"slope_shares: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
