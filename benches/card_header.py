"""Run a plain deck on the signoff header with res_xhigh_po's body coefficient restored from the kit's model card."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))
sys.path.insert(0, str(ROOT / "benches"))
import card_resistor  # noqa: E402
import settle  # noqa: E402
import wake_up  # noqa: E402

# ngspice prefixes a vector of another plot with that plot's name (tran68.drift_pct)
FIGURE = re.compile(r"\s*(?:[A-Za-z]\w*\.)?([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def inline(path, seen=()):
    """The deck's lines with the project's .include files read in, as signoff reads a plain deck."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.IGNORECASE)
        if not match:
            lines.append(line.replace("$ROOT", str(ROOT)))
            continue
        name = match[1].replace("$ROOT", str(ROOT))
        other = Path(name) if Path(name).is_absolute() else ROOT / name
        if other in seen or other == path:
            raise ValueError(f"{path} includes {other} again")
        if not other.is_file():
            raise ValueError(f"{path}: no file {other} to include")
        lines += inline(other, (*seen, path))
    return lines


ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)")


def without_header_parameters(deck, header):
    """The deck less its own .param values for the names that the header sets, so that a deck may
    hold defaults for running it by hand while a corner's or an --at value rules. ngspice can lose
    a parameter that is defined twice, so none is."""
    given = set()
    for line in Path(header).read_text().splitlines():
        if line.strip().lower().startswith(".param"):
            given |= {name.lower() for name, _ in ASSIGNMENT.findall(line.strip()[6:])}
    kept = []
    for line in deck:
        if not line.strip().lower().startswith(".param"):
            kept.append(line)
            continue
        if ASSIGNMENT.sub("", line.strip()[6:]).strip():
            raise ValueError(f"cannot read the parameters of {line.strip()!r}")
        own = [f"{name}={value}" for name, value in ASSIGNMENT.findall(line.strip()[6:]) if name.lower() not in given]
        if own:
            kept.append(".param " + " ".join(own))
    return kept


class SimulationError(Exception):
    pass


def run_ngspice(folder, deck_lines, name):
    """Write the deck into folder, run ngspice on it in batch mode, keep its log beside it, and
    return what it printed. Any error line counts as a failed run."""
    (folder / f"{name}.sp").write_text("\n".join(deck_lines) + "\n")
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b", run.stdout + run.stderr):
        raise SimulationError(f"ngspice failed on {name}.sp (exit {run.returncode}); see {log}")
    return run.stdout


def figures_of(output):
    """The (name, value) pairs that a deck printed, in order."""
    return [match.groups() for match in map(FIGURE.match, output.splitlines()) if match]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("--settle", action="store_true", help="also measure the start-up settling time")
    parser.add_argument("--wake", action="store_true", help="also measure the wake-up after enable rises")
    arguments = parser.parse_args()

    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"card_header: {missing} is not set; signoff runs this bench", file=sys.stderr)
        return 2

    try:
        restored = card_resistor.restore_header(header, folder)
        body = without_header_parameters(inline(ROOT / arguments.deck), restored)
    except (card_resistor.CardError, ValueError, OSError) as error:
        print(f"card_header: {error}", file=sys.stderr)
        return 1

    name = arguments.deck.stem
    deck = [f"* {name} with the card's resistor coefficient", f".include {restored}", f".include {netlist}", *body[1:]]
    if not any(line.strip().lower() == ".end" for line in deck):
        deck.append(".end")
    try:
        output = run_ngspice(folder, deck, f"{name}_card")
    except SimulationError as error:
        print(f"card_header: {error}", file=sys.stderr)
        return 1

    figures = figures_of(output)
    if not figures:
        print(f"card_header: the deck printed no figure; see {folder / (name + '_card.log')}", file=sys.stderr)
        return 1
    for figure, value in figures:
        print(f"{figure} = {value}")

    if arguments.settle:
        try:
            time_us, current_ua = settle.read_waveform(folder / "startup_iout.txt")
            print("\n".join(settle.report(time_us, current_ua)))
        except ValueError as error:
            print(f"card_header: {error}", file=sys.stderr)
            return 1
    if arguments.wake:
        try:
            edge = dict(figures).get("enable_edge_us")
            if edge is None:
                raise ValueError("the deck printed no enable_edge_us")
            time_us, current_ua = settle.read_waveform(folder / "wake_iout.txt")
            wake_us, peak, reason = wake_up.wake_up(time_us, current_ua, float(edge))
        except ValueError as error:
            print(f"card_header: {error}", file=sys.stderr)
            return 1
        if reason:
            print(f"wake_up: never settled: {reason}")
        print(f"wake_us = {wake_us:.6g}")
        print(f"wake_peak = {peak:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
