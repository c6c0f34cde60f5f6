#!/usr/bin/env python3
"""Edited copies of the schematic netlists, and drift_card runs on them through signoff sim.

A threshold shift of a group of transistors is a series source in their gate wires, sized by the
kit's own delvto expression for each device's W and L. A sheet-resistance step of a group of
resistors is a behavioural source in series with each one, which scales its voltage by the ratio
of the stepped resistor to the nominal one, with the tc1 that the model card ties to the sheet.
"""

import os
import re
import subprocess
import sys
import threading
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))
import crossings  # noqa: E402

CONFIG = ROOT / "signoff" / "indwidref.toml"
SCHEMATICS = ROOT / "build" / "xschem"
SCHEMATIC_LINE = 'schematic = "build/xschem/{cell}.spice"'
NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"
RESISTOR = "sky130_fd_pr__res_xhigh_po_0p35"
KIT_PARAMETERS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined/continuous"

# The model card's body coefficient of res_xhigh_po, tied to the sheet resistance
NOMINAL_SHEET = 2000.0
TC2 = 2.7e-6
TNOM = 25.0
DRIFT_FIGURES = ("drift_pct", "tilt_pct", "bow_pct", "best", "cold_ua", "hot_ua")


class EditError(Exception):
    pass


def tc1(sheet):
    return -1.47e-3 - 5e-7 * sheet


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict


def logical_lines(text):
    """The netlist's lines with continuation lines joined to the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


ASSIGNMENT = re.compile(r"(\w+)=('[^']*'|\{[^}]*\}|\S+)")


def parse_device(line):
    """A subcircuit instance of a kit device, or None for any other line."""
    tokens = line.split()
    if not tokens or not tokens[0].upper().startswith("X"):
        return None
    models = [index for index, token in enumerate(tokens) if token.startswith("sky130_fd_pr__")]
    if len(models) != 1:
        return None
    index = models[0]
    rest = line.split(tokens[index], 1)[1]
    if ASSIGNMENT.sub("", rest).strip():
        raise EditError(f"cannot read the parameters of {tokens[0]}: {rest.strip()}")
    return Device(tokens[0], tokens[1:index], tokens[index], dict(ASSIGNMENT.findall(rest)))


def device_line(device):
    return " ".join([device.name, *device.nodes, device.model, *(f"{key}={value}" for key, value in device.params.items())])


def read_cells():
    """Every cell of the library as its list of logical lines, from the schematic netlists."""
    library = tomllib.loads(CONFIG.read_text())["library"]
    cells = {}
    for cell in library["cells"]:
        path = SCHEMATICS / f"{cell}.spice"
        if not path.is_file():
            raise EditError(f"no {path.relative_to(ROOT)}; run make netlists first")
        cells[cell] = logical_lines(path.read_text())
    return cells


def kit_parameter(file, name):
    """The nominal value and the corner's offset of one switch parameter of the kit's continuous models."""
    path = KIT_PARAMETERS / file
    if not path.is_file():
        raise EditError(f"no kit parameter file {path}")
    match = re.search(rf"^\.param {re.escape(name)} = \{{([-0-9.e]+)\+corner_factor\*([-0-9.e]+)\}}",
                      path.read_text(), re.MULTILINE)
    if not match:
        raise EditError(f"no {name} in {path.name}")
    return float(match[1]), float(match[2])


def kit_value(corner, name):
    """The corner's offset of one transistor switch parameter."""
    return kit_parameter(f"parameters_fet_{corner}.spice", name)[1]


def kit_sheet(spread):
    """Sheet resistance of res_xhigh_po at the kit's resistor corner, in ohm per square."""
    if spread == "nom":
        return NOMINAL_SHEET
    return sum(kit_parameter(f"parameters_res_{spread}.spice", "sw_sky130_fd_pr__res_xhigh_po_rs"))


def threshold_step(model, corner, length, width):
    """The kit's threshold step at a corner for one device, in volts: V_TN's rise for an NMOS and
    |V_TP|'s rise for a PMOS. The factors are the kit's delvto expressions of the g5v0d10v5 models."""
    if model == NMOS:
        shift = kit_value(corner, f"sw_vth0_{NMOS}")
        return shift * (0.10 * 8 / length + 0.90) * (0.045 * 7 / width + 0.955) * (-0.0007 * 56 / (length * width) + 1.0007)
    if model == PMOS:
        shift = kit_value(corner, f"sw_vth0_{PMOS}")
        # a negative delvto makes the negative V_TP larger in size
        return -shift * (0.011 * 8 / length + 0.989) * (-0.012 * 7 / width + 1.012) * (0.0030 * 56 / (width * length) + 0.9970)
    raise EditError(f"no threshold step for {model}")


def offset_gates(cells, select, step_of, sign=1.0):
    """Put a series source in the gate wire of every selected device: an NMOS whose V_TN rises by
    dV sees its gate lowered by dV, a PMOS whose |V_TP| rises sees its gate raised. Devices that
    share a gate node and a step share one source. Returns the number of devices moved."""
    moved = 0
    for cell, lines in cells.items():
        sources = {}
        # names continue after the sources of an earlier call on the same cells
        start = sum(line.startswith("Vgate_shift_") for line in lines)
        edited = []
        for line in lines:
            device = parse_device(line)
            if device is None or device.model not in (NMOS, PMOS) or not select(cell, device):
                edited.append(line)
                continue
            step = sign * step_of(device)
            gate = device.nodes[1]
            key = (gate, round(step, 9))
            if key not in sources:
                sources[key] = f"gate_shift_{start + len(sources)}"
                value = -step if device.model == NMOS else step
                edited.append(f"V{sources[key]} {sources[key]} {gate} DC {value:.6g}")
            device.nodes[1] = sources[key]
            edited.append(device_line(device))
            moved += 1
        cells[cell] = edited
    return moved


def step_sheet(cells, select, sheet):
    """Give every selected resistor the sheet resistance `sheet` and the tc1 tied to it, through a
    behavioural source in series that scales the kit resistor's voltage by the ratio of the two.
    The header must hold the nominal sheet. Returns the number of resistors stepped."""
    ratio = sheet / NOMINAL_SHEET
    dt = f"(temper-{TNOM:g})"
    factor = (f"{ratio:.8g}*(1+({tc1(sheet):.6g})*{dt}+{TC2:g}*{dt}*{dt})"
              f"/(1+({tc1(NOMINAL_SHEET):.6g})*{dt}+{TC2:g}*{dt}*{dt})")
    stepped = 0
    for cell, lines in cells.items():
        edited = []
        for line in lines:
            device = parse_device(line)
            if device is None or device.model != RESISTOR or not select(cell, device):
                edited.append(line)
                continue
            first, second = device.nodes[0], device.nodes[1]
            inner = f"sheet_step_{stepped}"
            device.nodes[0] = inner
            edited.append(device_line(device))
            edited.append(f"Bsheet_step_{stepped} {first} {inner} V = ({factor}-1)*V({inner},{second})")
            stepped += 1
        cells[cell] = edited
    return stepped


def write_cells(cells, folder):
    """Write each cell's netlist, leaving a file with the same text untouched and replacing any
    other at once, so that a run reading it meanwhile never sees half a file."""
    folder.mkdir(parents=True, exist_ok=True)
    for cell, lines in cells.items():
        path = folder / f"{cell}.spice"
        text = "\n".join(lines) + "\n"
        if path.is_file() and path.read_text() == text:
            continue
        partial = path.with_suffix(f".{os.getpid()}.{threading.get_ident()}.part")
        partial.write_text(text)
        os.replace(partial, path)


def write_config(folder, corners=()):
    """A scratch configuration: the project's, with its schematics taken from `folder` and the
    crossings' corner blocks added."""
    text = CONFIG.read_text()
    if text.count(SCHEMATIC_LINE) != 1:
        raise EditError(f"{CONFIG.relative_to(ROOT)} has no single line {SCHEMATIC_LINE}")
    text = text.replace(SCHEMATIC_LINE, f'schematic = "{folder.resolve().relative_to(ROOT)}/{{cell}}.spice"')
    text += "\n" + "\n".join(crossings.corner_block(corner) for corner in corners)
    path = folder / "scratch.toml"
    if not path.is_file() or path.read_text() != text:
        partial = path.with_suffix(f".{os.getpid()}.{threading.get_ident()}.part")
        partial.write_text(text)
        os.replace(partial, path)
    return path


def run_bench(config, bench, corner, out, figures, vdd=5.0, schematic=True, samples=0, cores=1):
    """One signoff sim run; returns its figures and fails when it gave none or misses one named."""
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", str(samples),
               "-j", str(cores), "--at", f"vdd={vdd}", "--out", str(out)]
    if schematic:
        command.append("--schematic")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "signoff.log").write_text(done.stdout + done.stderr)
    if done.returncode not in (0, 1):
        raise EditError(f"signoff sim {bench} at {corner} exited {done.returncode}; see {out / 'signoff.log'}")
    return read_run(done.stdout, bench, corner, figures, out / "signoff.log")


def read_run(text, bench, corner, figures, log="its log"):
    """The figures of the one figure line of a signoff sim run, failing when one named is missing."""
    lines = [match for match in map(crossings.FIGURE_LINE.match, text.splitlines())
             if match and match["bench"] == bench and match["corner"] == corner]
    if len(lines) != 1:
        raise EditError(f"signoff sim {bench} at {corner} printed {len(lines)} figure lines; see {log}")
    values = {}
    for pair in lines[0]["body"].split(", "):
        match = crossings.PAIR.match(pair)
        if not match:
            raise EditError(f"{bench} at {corner} printed no figures: {lines[0]['body']}")
        values[match[1]] = float(match[2])
    missing = [name for name in figures if name not in values]
    if missing:
        raise EditError(f"{bench} at {corner} printed no {', '.join(missing)}; see {log}")
    return values


def revision():
    """The commit of this run, with a note when tracked files differ from it."""
    return crossings.revision()
