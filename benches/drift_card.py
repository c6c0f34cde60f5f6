"""The drift deck on the signoff header, with res_xhigh_po's body coefficient restored from the kit's model card."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))
import card_resistor  # noqa: E402

DECK = ROOT / "benches" / "drift.sp"
FIGURES = ("best", "drift_pct", "drift_0_100_pct", "cold_ua", "hot_ua")


def inline(path, seen=()):
    """The deck's lines with the project's .include files read in, as signoff reads a plain deck."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.IGNORECASE)
        if not match:
            lines.append(line)
            continue
        name = match[1].replace("$ROOT", str(ROOT))
        other = (ROOT / name) if not Path(name).is_absolute() else Path(name)
        if other in seen:
            raise SystemExit(f"drift_card: {path} includes {other} again")
        lines += inline(other, (*seen, path))
    return lines


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"drift_card: {missing} is not set; signoff runs this bench", file=sys.stderr)
        return 2

    try:
        restored = card_resistor.restore_header(header, folder)
    except card_resistor.CardError as error:
        print(f"drift_card: {error}", file=sys.stderr)
        return 1

    body = inline(DECK)
    deck = [f"* drift with the card's resistor coefficient ({os.environ.get('SIGNOFF_CORNER', '')})",
            f".include {restored}", f".include {netlist}", *body[1:]]
    if not any(line.strip().lower() == ".end" for line in deck):
        deck.append(".end")
    (folder / "drift_card.sp").write_text("\n".join(deck) + "\n")

    run = subprocess.run(["ngspice", "-b", "drift_card.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "drift_card.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b", run.stdout + run.stderr):
        print(f"drift_card: ngspice failed (exit {run.returncode}); see {folder / 'drift_card.log'}", file=sys.stderr)
        return 1

    found = {}
    for line in run.stdout.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match[1] in FIGURES:
            found[match[1]] = match[2]
    missing = [name for name in FIGURES if name not in found]
    if missing:
        print(f"drift_card: the deck printed no {', '.join(missing)}; see {folder / 'drift_card.log'}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {found[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
