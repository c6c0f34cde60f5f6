#!/usr/bin/env python3
"""Restore the model card's body temperature coefficient of res_xhigh_po in an ngspice header."""

import os
import re
import sys
from pathlib import Path

RESISTOR_FILE = "models_resistors.spice"
CARD_FILE = "models_resistors_card.spice"
HEADER_FILE = "header_card.spice"
SUBCKT = "sky130_fd_pr__res_xhigh_po"
BODY_START = "rbody t1 t2 resbody r = {"

INCLUDE_PATTERN = re.compile(
    r'^(?P<lead>\s*\.include\s+)(?P<quote>["\']?)(?P<path>\S*continuous/models_resistors\.spice)(?P=quote)\s*$',
    re.IGNORECASE,
)
MODEL_PATTERN = re.compile(
    r"^\s*\.model\s+resbody\s+r\s+tc1\s*=\s*(?P<tc1>\{[^}]*\}|\S+)\s+tc2\s*=\s*(?P<tc2>\{[^}]*\}|\S+)"
    r"\s+tnom\s*=\s*(?P<tnom>\S+)",
    re.IGNORECASE,
)

CORNERS = ("tt", "ss", "ff", "sf", "fs")
SPREADS = ("nom", "high", "low")


class CardError(Exception):
    pass


def _bare(expression):
    expression = expression.strip()
    if expression.startswith("{") and expression.endswith("}"):
        expression = expression[1:-1]
    return expression.strip()


def restore_body(kit_text):
    """Return the kit's resistor file with the body of res_xhigh_po multiplied by the card's coefficient."""
    lines = kit_text.splitlines()

    starts = [i for i, line in enumerate(lines) if re.match(rf"^\.subckt\s+{SUBCKT}\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise CardError(f"expected one .subckt {SUBCKT} in the resistor models, found {len(starts)}")
    start = starts[0]
    end = next((i for i in range(start, len(lines))
                if re.match(rf"^\.ends\s+{SUBCKT}\s*$", lines[i], re.IGNORECASE)), None)
    if end is None:
        raise CardError(f"no .ends for {SUBCKT} in the resistor models")

    bodies = [i for i in range(start, end) if lines[i].strip().startswith(BODY_START)]
    if len(bodies) != 1:
        raise CardError(f"expected one body expression '{BODY_START}...' in {SUBCKT}, found {len(bodies)}")
    models = [MODEL_PATTERN.match(lines[i]) for i in range(start, end)]
    models = [match for match in models if match]
    if len(models) != 1:
        raise CardError(f"expected one '.model resbody r tc1 = ... tc2 = ... tnom = ...' in {SUBCKT}, found {len(models)}")

    # body expression and its continuation lines, up to the closing brace
    first = bodies[0]
    last = first
    depth = lines[first].count("{") - lines[first].count("}")
    while depth > 0:
        last += 1
        if last >= end or not lines[last].lstrip().startswith("+"):
            raise CardError(f"the body expression of {SUBCKT} has no closing brace")
        depth += lines[last].count("{") - lines[last].count("}")
    if depth != 0:
        raise CardError(f"the body expression of {SUBCKT} has unbalanced braces")

    tc1 = _bare(models[0]["tc1"])
    tc2 = _bare(models[0]["tc2"])
    tnom = _bare(models[0]["tnom"])
    closing = lines[last].rstrip()
    if not closing.endswith("}"):
        raise CardError(f"the body expression of {SUBCKT} does not end in a closing brace")

    # ngspice turns a voltage-dependent r into a behavioural source and drops tc1 and tc2,
    # so the card's own coefficients are applied in the expression itself
    factor = f"(1+({tc1})*(temper-{tnom})+({tc2})*(temper-{tnom})**2)"
    restored = lines[:]
    restored[first] = lines[first].replace(BODY_START, BODY_START + "(", 1)
    restored[last] = closing[:-1] + f")*{factor} }}"
    return "\n".join(restored) + "\n"


def find_include(header_text):
    """Return the line index and path of the one resistor-model include in a header."""
    hits = []
    for index, line in enumerate(header_text.splitlines()):
        match = INCLUDE_PATTERN.match(line)
        if match:
            hits.append((index, match))
    if not hits:
        raise CardError(f"the header has no '.include .../continuous/{RESISTOR_FILE}' line")
    if len(hits) > 1:
        raise CardError(f"the header includes continuous/{RESISTOR_FILE} {len(hits)} times, expected once")
    return hits[0]


def restore_header(header_path, outdir):
    """Write the restored resistor file and a header that includes it; return the header's path."""
    header_path = Path(header_path)
    if not header_path.is_file():
        raise CardError(f"header {header_path} not found")
    header_text = header_path.read_text()
    index, match = find_include(header_text)

    kit_path = Path(os.path.expandvars(match["path"]))
    if not kit_path.is_absolute():
        kit_path = header_path.parent / kit_path
    if not kit_path.is_file():
        raise CardError(f"resistor models {kit_path} not found")

    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    card_path = (outdir / CARD_FILE).resolve()
    card_path.write_text(restore_body(kit_path.read_text()))

    lines = header_text.splitlines()
    lines[index] = f"{match['lead']}{card_path}"
    new_header = (outdir / HEADER_FILE).resolve()
    new_header.write_text("\n".join(lines) + "\n")
    return new_header


def corner_header(process="tt", res="nom", cap="nom", pdk_root=None):
    """Return the text of a header that expands one corner of the kit's library into full-path includes."""
    if process not in CORNERS:
        raise CardError(f"unknown process corner '{process}', expected one of {', '.join(CORNERS)}")
    for name, value in (("res", res), ("cap", cap)):
        if value not in SPREADS:
            raise CardError(f"unknown {name} spread '{value}', expected one of {', '.join(SPREADS)}")

    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CardError("PDK_ROOT is not set")
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    library = combined / "sky130.lib.spice"
    if not library.is_file():
        raise CardError(f"kit library {library} not found")

    section = []
    inside = False
    for line in library.read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", process]:
            inside = True
            continue
        if inside and words[:1] == [".endl"]:
            break
        if inside:
            section.append(line)
    if not section:
        raise CardError(f"no .lib {process} section in {library}")

    # the legacy discrete file exists only for paired res and cap spreads
    legacy_name = {"nom": "typical"}
    legacy = f"res_{legacy_name.get(res, res)}__cap_{legacy_name.get(cap, cap)}"
    if not (combined / "rescap" / f"{legacy}.spice").is_file():
        legacy = "res_typical__cap_typical"

    lines = [f"* sky130 {process} corner, res {res}, cap {cap}"]
    for line in section:
        words = line.split()
        if words[:1] == [".include"]:
            name = words[1].strip("\"'")
            name = name.replace("parameters_res_nom", f"parameters_res_{res}")
            name = name.replace("parameters_cap_nom", f"parameters_cap_{cap}")
            name = name.replace("res_typical__cap_typical", legacy)
            path = combined / name
            if not path.is_file():
                raise CardError(f"kit file {path} not found")
            lines.append(f".include {path}")
        elif words[:1] == [".param"]:
            lines.append(line.strip())
    return "\n".join(lines) + "\n"


def write_corner_header(outdir, process="tt", res="nom", cap="nom"):
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    path = (outdir / f"header_{process}_{res}_{cap}.spice").resolve()
    path.write_text(corner_header(process, res, cap))
    return path


def main(argv):
    if len(argv) != 3:
        print(f"usage: {Path(argv[0]).name} HEADER OUTDIR", file=sys.stderr)
        return 2
    try:
        print(restore_header(argv[1], argv[2]))
    except (CardError, OSError) as error:
        print(f"card_resistor: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
