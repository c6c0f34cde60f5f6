#!/usr/bin/env python3
"""Pictures of leaf schematics for the README, doc/schematic_BLOCK.png, by default the core's and the start-up's.

xschem prints each schematic to SVG without a display, in its light colours, and ImageMagick turns the
SVG into a PNG, trimmed, with a caption that names the schematic and the commit that holds it. ImageMagick's
own SVG reader fails on the style classes of a large xschem SVG ("vector graphics nested too deeply"), so
each element gets its class's colours and widths written out first.

    python3 doc/plot_schematics.py [BLOCK ...]
"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))
from clean_commit import clean_commit  # noqa: E402

WIDTH = 2400      # pixels of the SVG; the PNG is then trimmed to the drawing
MARGIN = 150      # schematic units around the outermost wire end, instance and text
CHARACTER = 25    # width of a character of an xschem text, in schematic units per unit of text size
LINE = 50         # height of a line of text, likewise
COLOURS = 48      # palette of the PNG, enough for the antialiased text


def extent(schematic):
    """The drawing's area in schematic units, from its wires, instance origins and texts."""
    text = schematic.read_text()
    xs, ys = [], []
    for x1, y1, x2, y2 in re.findall(r"^N (\S+) (\S+) (\S+) (\S+) ", text, re.M):
        xs += [float(x1), float(x2)]
        ys += [float(y1), float(y2)]
    for x, y in re.findall(r"^C \{[^}]*\} (\S+) (\S+) ", text, re.M):
        xs.append(float(x))
        ys.append(float(y))
    for body, x, y, size in re.findall(r"^T \{(.*?)\} (\S+) (\S+) \S+ \S+ (\S+) ", text, re.M | re.S):
        lines = body.split("\n")
        xs += [float(x), float(x) + max(map(len, lines)) * CHARACTER * float(size)]
        ys += [float(y), float(y) + len(lines) * LINE * float(size)]
    if not xs:
        raise SystemExit(f"{schematic}: nothing drawn")
    return min(xs) - MARGIN, min(ys) - MARGIN, max(xs) + MARGIN, max(ys) + MARGIN


def inline_classes(svg):
    """The SVG with each element's style class replaced by the class's own attributes."""
    text = svg.read_text()
    classes = dict(re.findall(r"\.(l\d+)\s*\{([^}]*)\}", text))
    if not classes:
        raise SystemExit(f"{svg}: no style classes, not an xschem SVG")

    def attributes(match):
        pairs = (item.split(":", 1) for item in classes[match.group(1)].split(";") if ":" in item)
        return " ".join(f'{key.strip()}="{value.strip()}"' for key, value in pairs)

    text = re.sub(r'class="(l\d+)"', attributes, text)
    svg.write_text(re.sub(r"<style.*?</style>", "", text, flags=re.S))


def plot(block, commit, folder):
    schematic = ROOT / "xschem" / f"{block}.sch"
    rcfile = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/xschem/xschemrc"
    if not rcfile.is_file():
        raise SystemExit(f"no xschem setup of the kit at {rcfile}")
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    x1, y1, x2, y2 = extent(schematic)
    height = round(WIDTH * (y2 - y1) / (x2 - x1))
    svg = folder / f"{block}.svg"
    print_svg = f"xschem print svg {svg} {WIDTH} {height} {x1} {y1} {x2} {y2}; xschem exit closewindow"
    run = subprocess.run(["xschem", "-q", "-x", "--rcfile", str(rcfile), "--tcl", "set dark_colorscheme 0",
                          "--command", print_svg, str(schematic)], capture_output=True, text=True, timeout=300)
    if not svg.is_file() or not svg.stat().st_size:
        raise SystemExit(f"xschem wrote no SVG of {block}: {run.stdout}{run.stderr}")
    inline_classes(svg)
    output = ROOT / "doc" / f"schematic_{block}.png"
    caption = f"Schematic xschem/{block}.sch at commit {commit}, printed by xschem through doc/plot_schematics.py"
    run = subprocess.run(["convert", "-font", "DejaVu-Sans", "-background", "white", str(svg), "-flatten",
                          "-trim", "+repage", "-bordercolor", "white", "-border", "20", "-gravity", "south",
                          "-splice", "0x36", "-pointsize", "18", "-annotate", "+0+10", caption,
                          "-colors", str(COLOURS), "-depth", "8", f"png8:{output}"],
                         capture_output=True, text=True, timeout=300)
    # ImageMagick drops a text that it cannot draw with only a warning, so any message fails
    if run.returncode or run.stderr.strip() or not output.is_file():
        raise SystemExit(f"ImageMagick could not draw {block}: {run.stderr.strip()}")
    return output


def main():
    blocks = sys.argv[1:] or ["core", "startup"]
    outputs = [ROOT / "doc" / f"schematic_{block}.png" for block in blocks]
    try:
        commit = clean_commit(*outputs)
    except ValueError as error:
        raise SystemExit(str(error))
    with tempfile.TemporaryDirectory() as folder:
        for block in blocks:
            output = plot(block, commit, Path(folder))
            print(f"{output.relative_to(ROOT)}: {output.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
