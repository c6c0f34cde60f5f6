"""Plots of the drawn blocks for the README, from the GDS that `make layout` writes (every block, or those named)."""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LAYERS = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def plot(block):
    gds = ROOT / "build/layout" / f"{block}.gds"
    if not gds.is_file():
        raise FileNotFoundError(f"{gds}: run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    width = 800
    height = max(200, min(800, round(width * box.height() / box.width())))
    output = ROOT / "doc" / f"layout_{block}.png"
    view.save_image(str(output), width, height)
    return output


def main():
    drawn = sorted(path.stem for path in (ROOT / "build/layout").glob("*.gds"))
    for block in sys.argv[1:] or drawn:
        print(plot(block))


if __name__ == "__main__":
    main()
