"""Print the time of each bench in the last `signoff run` of each configuration, as a markdown table.

Each run of a bench (one corner and condition, or one mismatch sample) has a folder of its own under
build/signoff/CONFIG/spec/BENCH/. Its time is taken from the folder's files: from the first file
written (the deck or the cells) to the last (the log). The table gives the number of runs, their summed
time, and the span from the first run's start to the last run's end, which is shorter where runs
overlapped. Runs of the planted faults lie elsewhere and are not counted here.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_times(bench_folder):
    """(start, end) of every run folder of a bench, from its files' modification times."""
    times = []
    for run in sorted(path for path in bench_folder.iterdir() if path.is_dir()):
        stamps = [path.stat().st_mtime for path in run.rglob("*") if path.is_file()]
        if not stamps:
            raise ValueError(f"{run} holds no file")
        times.append((min(stamps), max(stamps)))
    if not times:
        raise ValueError(f"{bench_folder} holds no run")
    return times


def table(configurations):
    lines = ["| configuration | bench | runs | summed time (s) | span (s) |", "|---|---|---|---|---|"]
    for configuration in configurations:
        spec = ROOT / "build" / "signoff" / configuration / "spec"
        if not spec.is_dir():
            raise ValueError(f"{spec}: no signoff run of {configuration}")
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            times = run_times(bench)
            summed = sum(end - start for start, end in times)
            span = max(end for _, end in times) - min(start for start, _ in times)
            lines.append(f"| {configuration} | {bench.name} | {len(times)} | {summed:.0f} | {span:.0f} |")
    return lines


def main():
    configurations = sys.argv[1:] or ["indwidref", "core", "output_array"]
    try:
        print("\n".join(table(configurations)))
    except (ValueError, OSError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
