"""Plot the datasheet's typical curves from signoff runs of the drift_card, supply, load, trim, top, startup_card
and power_down benches."""
import argparse
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold")
OUT = Path("build/plots")
SOURCE = "extracted core and array, other blocks from their schematics"


def simulate(bench, corners, conditions=()):
    command = ["signoff", "sim", "signoff/indwidref.toml", bench, "--corner", ",".join(corners), "--samples", "0",
               "--out", str(OUT / bench)]
    for condition in conditions:
        command += ["--at", condition]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    # signoff sim exits 1 for a missed row, which still leaves every run's files
    if run.returncode not in (0, 1):
        raise SystemExit(f"plot_curves: {' '.join(command)} failed\n{run.stdout}{run.stderr}")


def run_file(bench, corner, name):
    found = sorted((ROOT / OUT / bench / "spec" / bench).glob(f"{corner}*/{name}"))
    if len(found) != 1:
        raise SystemExit(f"plot_curves: expected one {name} of {bench} at {corner}, found {len(found)}")
    return found[0]


def read_vector(path, length):
    """The values of a vector that ngspice printed to a file, by index."""
    values = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].isdigit():
            values.append(float(words[1]))
    if len(values) != length:
        raise SystemExit(f"plot_curves: {path} holds {len(values)} values, not {length}")
    return values


def read_curve(path):
    """Temperature and output current from the table that the drift deck prints."""
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0].isdigit():
            rows.append((float(words[1]), float(words[2])))
    if len(rows) != 34:
        raise SystemExit(f"plot_curves: {path} holds {len(rows)} temperatures, not 34")
    return zip(*rows)


def read_waves(path):
    """Time and each signal from ngspice's wrdata, which writes a time column before every signal."""
    rows = [[float(word) for word in line.split()] for line in path.read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != len(rows[0]) for row in rows):
        raise SystemExit(f"plot_curves: {path} is not a table of equal rows")
    columns = list(zip(*rows))
    return columns[0], columns[1::2]


def save(figure, axes, title, name):
    axes.set_title(f"{title}\n{SOURCE}", fontsize=8)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name)
    plt.close(figure)


def sweep_plot(bench, file, levels, label, title, name):
    figure, axes = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    for corner in CORNERS:
        output = read_vector(run_file(bench, corner, file), len(levels))
        middle = sum(output) / len(output)
        axes.plot(levels, [100 * (value / middle - 1) for value in output], marker=".", label=corner)
    axes.set_xlabel(label)
    axes.set_ylabel("output against its mean (%)")
    axes.legend(fontsize=8)
    save(figure, axes, title, name)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-run", action="store_true", help="plot the runs already in build/plots")
    if not parser.parse_args().no_run:
        for bench in ("drift_card", "supply", "load", "trim"):
            simulate(bench, CORNERS)
        simulate("top", ("tt",))
        simulate("power_down", CORNERS, ("temp=-40", "vdd=4.5"))
        simulate("startup_card", CORNERS, ("temp=-40", "vdd=4.5"))

    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    for corner in CORNERS:
        celsius, current = read_curve(run_file("drift_card", corner, "drift_curve.txt"))
        axes.plot(celsius, [1e6 * value for value in current], marker=".", label=corner)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("output at the trimmed code (uA)")
    axes.legend(fontsize=8)
    save(figure, axes, "indwidref output at 5.0 V, resistor body TC as on the kit's model card (signoff sim drift_card)",
         "drift_corners.png")

    sweep_plot("supply", "supply_curve.txt", [4.5 + 0.1 * step for step in range(11)], "vdd (V)",
               "indwidref output at code 16 against vdd, at each corner's temperature (signoff sim supply)", "output_supply.png")
    sweep_plot("load", "load_curve.txt", [0.5 + 0.25 * step for step in range(11)], "output node (V)",
               "indwidref output at code 16 against the output node's voltage (signoff sim load)", "output_load.png")

    figure, axes = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    for corner in CORNERS:
        currents = read_vector(run_file("trim", corner, "code_curve.txt"), 32)
        axes.plot(range(32), [1e6 * value for value in currents], marker=".", label=corner)
    axes.axhline(5.0, color="grey", linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("output (uA)")
    axes.legend(fontsize=8)
    save(figure, axes, "indwidref output at each trim code, 27 C, 5.0 V (signoff sim trim)", "output_codes.png")

    time, (output, pad, mode, *_) = read_waves(run_file("top", "tt", "top_waves.txt"))
    window = [index for index, moment in enumerate(time) if 40e-6 <= moment <= 170e-6]
    figure, axes = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    axes.plot([1e6 * time[i] for i in window], [1e6 * output[i] for i in window], label="iout")
    axes.plot([1e6 * time[i] for i in window], [1e6 * pad[i] for i in window], label="pad")
    mode_axes = axes.twinx()
    mode_axes.plot([1e6 * time[i] for i in window], [mode[i] for i in window], color="grey", linewidth=0.8)
    mode_axes.set_ylabel("test_mode (V)", fontsize=8)
    # The spikes of about 10 ns at each switch event reach tens of microamps; the axis cuts them
    axes.set_ylim(-1.0, 9.0)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("current (uA), spikes cut")
    axes.legend(fontsize=8, loc="upper left")
    save(figure, axes, "code 13 to 16 on the pins, the key, loads of codes 15, 16, 0, 31 and 16 (signoff sim top, tt)",
         "code_steps.png")

    figure, axes = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    for corner in CORNERS:
        time, (output,) = read_waves(run_file("power_down", corner, "wake_iout.txt"))
        window = [index for index, moment in enumerate(time) if 85e-6 <= moment <= 120e-6]
        axes.plot([1e6 * time[i] - 90 for i in window], [1e6 * output[i] for i in window], label=corner)
    axes.set_xlabel("time after enable rises (us)")
    axes.set_ylabel("output at code 16 (uA)")
    axes.legend(fontsize=8)
    save(figure, axes, "indwidref wake-up at 4.5 V and -40 C, card's resistor TC (signoff sim power_down)",
         "wake_up.png")

    figure, (current_axes, node_axes) = plt.subplots(2, 1, figsize=(6.0, 5.0), dpi=100, sharex=True)
    for corner in CORNERS:
        time, (output,) = read_waves(run_file("startup_card", corner, "startup_iout.txt"))
        current_axes.plot([1e6 * moment for moment in time], [1e6 * value for value in output], label=corner)
        time, (pcas, _, kick) = read_waves(run_file("startup_card", corner, "startup_nodes.txt"))
        line, = node_axes.plot([1e6 * moment for moment in time], pcas, label=f"pcas {corner}")
        node_axes.plot([1e6 * moment for moment in time], kick, color=line.get_color(), linestyle=":")
    current_axes.set_xlim(0, 20)
    current_axes.set_ylabel("output at code 16 (uA)")
    current_axes.legend(fontsize=7)
    current_axes.grid(True, alpha=0.3)
    node_axes.grid(True, alpha=0.3)
    node_axes.set_xlabel("time (us), supply ramped from 0 to 4.5 V in 10 us")
    node_axes.set_ylabel("pcas (solid), kick gate (dotted) (V)")
    save(figure, current_axes, "indwidref start-up at 4.5 V and -40 C, card's resistor TC (signoff sim startup_card)",
         "startup.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
