"""Plot the trimmed output against temperature at the three corners on the card's resistor, into doc/drift_corners.png."""
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ff_hot")
OUT = "build/plots/drift_card"


def read_curve(path):
    """Temperature and output current from the table that the drift deck prints."""
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0].isdigit():
            rows.append((float(words[1]), float(words[2])))
    if len(rows) != 34:
        raise SystemExit(f"plot_drift: {path} holds {len(rows)} temperatures, not 34")
    return zip(*rows)


def main():
    run = subprocess.run(["signoff", "sim", "signoff/indwidref.toml", "drift_card", "--corner", ",".join(CORNERS),
                          "--samples", "0", "--out", OUT], cwd=ROOT, capture_output=True, text=True)
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    for corner in CORNERS:
        celsius, current = read_curve(ROOT / OUT / "spec/drift_card" / f"{corner}_vdd_5.0" / "drift_curve.txt")
        axes.plot(celsius, [1e6 * value for value in current], marker=".", label=corner)
    if run.returncode not in (0, 1):
        raise SystemExit(f"plot_drift: signoff sim failed\n{run.stdout}{run.stderr}")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("output at the trimmed code (uA)")
    axes.set_title("indwidref, 5.0 V, card's resistor TC, extracted core and array (signoff sim drift_card)", fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "drift_corners.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
