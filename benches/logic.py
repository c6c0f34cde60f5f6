"""Compile the logic testbench in Icarus Verilog, run it, and pass on what it prints."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "test_access.sv", ROOT / "model" / "indwidref_model.sv", ROOT / "benches" / "logic_tb.sv"]
INCLUDES = [ROOT / "model"]
FIGURES = ("failures", "reset_unknowns")
FIGURE = re.compile(r"\s*([a-z_]+)\s*=\s*(\S+)\s*$")
TIMEOUT_S = 300


class BenchError(Exception):
    pass


def figures(output):
    """The bench's counts by name; each must be printed exactly once as a whole number."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in FIGURES:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not value.isdigit():
            raise BenchError(f"{name} = {value} is not a count")
        found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError("the bench printed no " + " and no ".join(missing))
    return found


def run(folder, sources=None, includes=None):
    """Compile and simulate in folder; the simulation's output once both counts are in it."""
    sources = SOURCES if sources is None else sources
    includes = INCLUDES if includes is None else includes
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "logic_tb.vvp"
    program.unlink(missing_ok=True)

    command = ["iverilog", "-g2012", *(f"-I{path}" for path in includes), "-o", str(program), *map(str, sources)]
    compiled = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    if compiled.returncode != 0 or not program.is_file():
        raise BenchError(f"iverilog failed (exit {compiled.returncode})\n{compiled.stdout}{compiled.stderr}")

    simulated = subprocess.run(["vvp", "-n", program.name], cwd=folder, capture_output=True, text=True,
                               timeout=TIMEOUT_S)
    log = folder / "logic.log"
    log.write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"vvp failed (exit {simulated.returncode}); see {log}")
    figures(simulated.stdout)
    return simulated.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        output = run(folder)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(output, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
