"""Plot the trimmed output against temperature at tt, on the kit's resistor and on the card's, into doc/drift_tt.png."""
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUNS = {
    "drift": ("kit's header, flat resistor", "build/signoff/indwidref.sim.drift/spec/drift/tt_vdd_5.0"),
    "drift_card": ("model card's resistor coefficient", "build/signoff/indwidref.sim.drift_card/spec/drift_card/tt_vdd_5.0"),
}


def read_curve(path):
    """Temperature and output current from the table that the drift deck prints."""
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].isdigit():
            rows.append((float(words[1]), float(words[2])))
    if len(rows) != 34:
        raise SystemExit(f"plot_drift: {path} holds {len(rows)} temperatures, not 34")
    return zip(*rows)


def main():
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    for bench, (label, folder) in RUNS.items():
        subprocess.run(["signoff", "sim", "signoff/indwidref.toml", bench, "--corner", "tt"], cwd=ROOT,
                       stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
        celsius, current = read_curve(ROOT / folder / "drift_curve.txt")
        axes.plot(celsius, [1e6 * value for value in current], marker=".", label=label)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("output at the trimmed code (uA)")
    axes.set_title("indwidref at tt, 5.0 V, schematic (signoff sim drift, drift_card)", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "drift_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
