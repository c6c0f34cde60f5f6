#!/usr/bin/env python3
"""Centring check of the core on copies of the schematic netlists: M1's unit count and R1's length.

Each candidate is judged first by drift_card at sf_hot and fs_cold, the two worst locked corners,
then at all five locked corners, and then against the centring constraints of the design review
(case 26): the trimmed code, which stands for the untrimmed output at 27 C, inside 3 to 28 at
every pairing of the kit's MOS and resistor corners, and M3 and the output unit at least 0.1 V
above V_DSsat at 4.5 V, -40 C, slow PMOS, the output at 3.0 V and code 31. The committed core is
not changed; every run is on a copy in the build folder.
"""

import argparse
import copy
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))
import card_resistor  # noqa: E402
import crossings  # noqa: E402
import netlist_edits as edits  # noqa: E402

FIRST = ("sf_hot", "fs_cold")
LOCKED = ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold")
HEADROOM = ROOT / "design" / "headroom.sp"
# slow PMOS at 4.5 V and -40 C, with the high resistor that lengthens R3's drop
HEADROOM_CORNERS = (("ss", "high"), ("sf", "high"))
MARGIN = 0.1
M3_CASCODE_VDSAT = "@m.xdut.xcore.xmcascode3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
M3_VDSAT = "@m.xdut.xcore.xm3_probe.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
CODES = (3, 28)


@dataclass(frozen=True)
class Candidate:
    m1_count: int = 16
    r1_scale: float = 1.0

    @property
    def name(self):
        return f"m1_{self.m1_count}_r1_{self.r1_scale:.3f}".replace(".", "p")

    def words(self):
        return f"M1 {self.m1_count} units, R1 {self.r1_scale * 100 - 100:+.1f}%"


def edit_core(cells, candidate):
    """A copy of the cells with M1's unit count and R1's length of the candidate."""
    cells = copy.deepcopy(cells)
    lines = cells["core"]
    units = [index for index, line in enumerate(lines) if re.match(r"XM1\[\d+\] ", line)]
    if not units:
        raise edits.EditError("no M1 unit in the core")
    if candidate.m1_count < len(units):
        for index in units[candidate.m1_count:][::-1]:
            del lines[index]
    for extra in range(len(units), candidate.m1_count):
        device = edits.parse_device(lines[units[0]])
        device.name = f"XM1[{extra}]"
        lines.insert(units[0], edits.device_line(device))
    resistors = [index for index, line in enumerate(lines) if line.startswith("XR1 ")]
    if len(resistors) != 1:
        raise edits.EditError(f"expected one R1 in the core, found {len(resistors)}")
    device = edits.parse_device(lines[resistors[0]])
    device.params["L"] = f"{float(device.params['L']) * candidate.r1_scale:.4g}"
    lines[resistors[0]] = edits.device_line(device)
    return cells


def pairings():
    """The fifteen pairings of the kit's MOS and resistor corners at 5.0 V and 27 C."""
    listed = []
    for process in ("tt", "ss", "ff", "sf", "fs"):
        for spread in ("nom", "high", "low"):
            listed.append(crossings.Crossing(f"pair_{process}_{spread}", process, spread, 5.0, 27, 1.8,
                                             f"{process} against {spread} resistors", ("drift_card",)))
    return listed


def prepare(candidate, cells, folder):
    place = folder / candidate.name
    edits.write_cells(edit_core(cells, candidate), place / "cells")
    return place, edits.write_config(place / "cells", pairings())


def drift(candidate, cells, folder, corners):
    place, config = prepare(candidate, cells, folder)
    results = {}
    for corner in corners:
        saved = place / f"{corner}.json"
        if saved.is_file():
            results[corner] = json.loads(saved.read_text())
            continue
        results[corner] = edits.run_bench(config, "drift_card", corner, place / corner, edits.DRIFT_FIGURES)
        saved.write_text(json.dumps(results[corner]))
    return results


def headroom(candidate, cells, folder):
    """M3's and the code-31 unit's margins over V_DSsat after a power-up at 4.5 V and -40 C."""
    place = folder / candidate.name / "headroom"
    place.mkdir(parents=True, exist_ok=True)
    probed = edit_core(cells, candidate)
    # ngspice cannot name a device whose instance holds brackets, so the probed M3 unit is renamed
    units = [index for index, line in enumerate(probed["core"]) if line.startswith("XM3[0] ")]
    if len(units) != 1:
        raise edits.EditError("no M3 unit 0 in the core")
    probed["core"][units[0]] = probed["core"][units[0]].replace("XM3[0] ", "XM3_probe ", 1)
    edits.write_cells(probed, place / "cells")
    results = {}
    for process, spread in HEADROOM_CORNERS:
        name = f"headroom_{process}_{spread}"
        folder_name = f"{process}_{spread}"
        saved = place / f"{folder_name}.json"
        if saved.is_file():
            results[name] = json.loads(saved.read_text())
            continue
        kit = place / folder_name / "header.spice"
        kit.parent.mkdir(parents=True, exist_ok=True)
        kit.write_text(card_resistor.corner_header(process, spread, spread))
        header = card_resistor.restore_header(kit, kit.parent)
        deck = HEADROOM.read_text().replace("@HEADER@", str(header)).replace("@OUTPUT@", "3.0")
        for bit in range(5):
            deck = deck.replace(f"@CODE{bit}@", "1.8")
        deck = deck.replace("build/xschem/", f"{place.relative_to(ROOT)}/cells/")
        deck = deck.replace(".control", ".param vdd=4.5\n.param vccd=1.8\n.temp -40\n.option reltol=1e-4\n.control", 1)
        # M3's own margin, which the deck does not print
        deck = deck.replace(f"+ {M3_CASCODE_VDSAT}\n", f"+ {M3_CASCODE_VDSAT}\n+ {M3_VDSAT}\n", 1)
        deck = deck.replace("\n.endc", f"\nlet m3_margin = m3_vsd - abs({M3_VDSAT}[n])\nprint m3_margin\n.endc", 1)
        if M3_VDSAT not in deck:
            raise edits.EditError("the headroom deck has no save line for M3's cascode")
        (place / folder_name / "headroom.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", str(place / folder_name / "headroom.sp")], cwd=ROOT,
                              capture_output=True, text=True)
        (place / folder_name / "headroom.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b", done.stdout + done.stderr):
            raise edits.EditError(f"the headroom deck failed at {name}; see {place / folder_name / 'headroom.log'}")
        figures = crossings.read_figures(done.stdout)
        wanted = ("iout_ua", "unit_margin", "m3_vsd", "m3_margin", "m3_cascode_margin")
        if any(key not in figures for key in wanted):
            raise edits.EditError(f"the headroom deck printed no {wanted} at {name}")
        if not 3.0 < figures["iout_ua"] < 15.0:
            raise edits.EditError(f"the headroom deck settled at {figures['iout_ua']:.3g} uA at {name}")
        results[name] = {key: figures[key] for key in wanted}
        saved.write_text(json.dumps(results[name]))
    return results


def worst(results, corners):
    name = max(corners, key=lambda corner: results[corner]["drift_pct"])
    return name, results[name]["drift_pct"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="runs at once, each on one core")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "centring")
    parser.add_argument("--stage", choices=("first", "locked", "constraints", "headroom"), default="first")
    parser.add_argument("--candidates", nargs="*", default=["16:1.0", "15:1.0", "17:1.0", "16:0.97", "16:1.03"],
                        help="M1 units and R1 scale, as COUNT:SCALE")
    arguments = parser.parse_args(argv)
    candidates = [Candidate(int(text.split(":")[0]), float(text.split(":")[1])) for text in arguments.candidates]
    try:
        cells = edits.read_cells()
        corners = {"first": FIRST, "locked": LOCKED, "constraints": [pair.name for pair in pairings()],
                   "headroom": ()}[arguments.stage]
        checks_headroom = arguments.stage in ("constraints", "headroom")
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            # the headroom runs first, so that a deck that fails stops the stage early
            jobs = [(candidate, "headroom", pool.submit(headroom, candidate, cells, arguments.folder))
                    for candidate in candidates if checks_headroom]
            jobs += [(candidate, corner, pool.submit(drift, candidate, cells, arguments.folder, [corner]))
                     for candidate in candidates for corner in corners]
            results = {candidate: {} for candidate in candidates}
            for candidate, corner, job in jobs:
                results[candidate].update(job.result())
        for candidate in candidates:
            result = results[candidate]
            text = f"{candidate.words()}:"
            for corner in corners:
                text += (f" {corner} {result[corner]['drift_pct']:.2f}% (tilt {result[corner]['tilt_pct']:+.2f}%,"
                         f" code {result[corner]['best']:.0f});")
            if corners:
                name, value = worst(result, corners)
                text += f" worst {value:.2f}% at {name}"
            if arguments.stage == "constraints":
                codes = [result[corner]["best"] for corner in corners]
                inside = all(CODES[0] <= code <= CODES[1] for code in codes)
                text += f"; codes {min(codes):.0f} to {max(codes):.0f} ({'inside' if inside else 'outside'} {CODES[0]} to {CODES[1]})"
            if checks_headroom:
                text += "; " + "; ".join(f"{key}: unit margin {value['unit_margin']:.3f} V, M3 margin {value['m3_margin']:.3f} V (V_SD {value['m3_vsd']:.3f} V)"
                                         for key, value in result.items() if key.startswith("headroom_"))
            print(text, flush=True)
    except (edits.EditError, card_resistor.CardError, OSError, ValueError) as error:
        print(f"centring: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
