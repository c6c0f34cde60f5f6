"""Start-up settling time and peak of the output current, from the waveform the startup deck writes."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

CAPTURE_UA = (3.8, 7.8)
BAND = 0.01
TAIL_US = 10.0
TAIL_MOVE = 0.001


def read_waveform(path):
    """Time in us and current in uA from ngspice wrdata columns (time, current)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no waveform; the startup deck did not write it")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append((float(words[0]), float(words[1])))
        except (ValueError, IndexError):
            raise ValueError(f"{path}:{number}: not a time and a current: {line.strip()[:60]!r}") from None
    if len(rows) < 10:
        raise ValueError(f"{path}: {len(rows)} points, too few for a settling time")
    waveform = np.array(rows)
    return waveform[:, 0] * 1e6, waveform[:, 1] * 1e6


def settle_time(time_us, current_ua, capture_ua=CAPTURE_UA):
    """Time after which the current stays within 1% of its final value, and why it may not count.

    A start that ends outside the capture range or still moves in its last 10 us never settled,
    so the whole run length is returned with the reason.
    """
    end = time_us[-1]
    final = current_ua[-1]
    if not capture_ua[0] <= final <= capture_ua[1]:
        return end, f"final current {final:.4g} uA lies outside {capture_ua[0]} to {capture_ua[1]} uA"
    if end - time_us[0] < 2 * TAIL_US:
        return end, f"the run lasts {end - time_us[0]:.3g} us, too short to judge its last {TAIL_US:g} us"
    tail = current_ua[time_us >= end - TAIL_US]
    move = (tail.max() - tail.min()) / final
    if move >= TAIL_MOVE:
        return end, f"the current still moves {100 * move:.3g}% over the last {TAIL_US:g} us"
    outside = np.nonzero(np.abs(current_ua - final) > BAND * final)[0]
    if outside.size == 0:
        return time_us[0], ""
    last = outside[-1]
    if last + 1 >= len(time_us):
        return end, "the current leaves the 1% band at the last point"
    # interpolate the last crossing into the band
    t0, t1 = time_us[last], time_us[last + 1]
    e0, e1 = abs(current_ua[last] - final), abs(current_ua[last + 1] - final)
    limit = BAND * final
    crossing = t0 + (t1 - t0) * (e0 - limit) / (e0 - e1) if e0 != e1 else t1
    return crossing, ""


def peak_ratio(current_ua):
    """Highest output over the final value."""
    final = current_ua[-1]
    if not (np.isfinite(final) and final > 0):
        raise ValueError(f"final current {final:.4g} uA, so no ratio to it")
    if not np.all(np.isfinite(current_ua)):
        raise ValueError("the waveform holds a value that is not a number")
    return float(current_ua.max() / final)


def report(time_us, current_ua, capture_ua=CAPTURE_UA, peak=True):
    """The figure lines of a start-up. A start that never settled gives no peak ratio, so its row fails."""
    settle_us, reason = settle_time(time_us, current_ua, capture_ua)
    if reason:
        return [f"settle: never settled: {reason}", f"settle_us = {settle_us:.6g}", "settle: no peak_ratio for a start that never settled"]
    lines = [f"settle_us = {settle_us:.6g}"]
    if peak:
        lines.append(f"peak_ratio = {peak_ratio(current_ua):.6g}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--waveform", default="startup_iout.txt")
    parser.add_argument("--capture", nargs=2, type=float, metavar=("LOW_UA", "HIGH_UA"), default=CAPTURE_UA)
    parser.add_argument("--no-peak", action="store_true", help="a supply current, whose first steps charge the wells")
    arguments = parser.parse_args()
    try:
        time_us, current_ua = read_waveform(Path(arguments.folder) / arguments.waveform)
        lines = report(time_us, current_ua, tuple(arguments.capture), not arguments.no_peak)
    except ValueError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    print(f"final_ua = {current_ua[-1]:.6g}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
