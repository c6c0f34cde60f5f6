"""Output through a supply step, 4.5 to 5.5 V and back with 1 us edges, on the resistor with the
model card's body coefficient (a 125 C start on the kit's flat resistor ends outside the capture
range). Each edge's settled value is the output at the end of its hold; the excursion is the
largest distance from it after the edge, and the settling time the time after the edge until the
output stays within 1% of it."""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))
sys.path.insert(0, str(ROOT / "benches"))
import card_deck  # noqa: E402
import card_header  # noqa: E402
import settle  # noqa: E402

DECK = ROOT / "benches" / "line_step.sp"
LEVELS_V = (4.5, 5.5)
# pcas counts as settled when it moves less than this over the window before the first edge
PCAS_WINDOW_US = 10.0
PCAS_SETTLED_MV = 1.0


class StepError(Exception):
    pass


def movement(time_us, values, start_us, end_us):
    """Largest minus smallest value between two times."""
    inside = values[(time_us >= start_us) & (time_us <= end_us)]
    if inside.size < 2:
        raise StepError(f"fewer than two points between {start_us:g} and {end_us:g} us")
    return float(inside.max() - inside.min())


def step_response(time_us, current_ua, edge_us, end_us):
    """Excursion in percent of the settled value and settling time to 1% after one edge, with the
    reason why it never settled (empty if it did)."""
    after = (time_us >= edge_us) & (time_us <= end_us)
    if np.count_nonzero(after) < 10:
        raise StepError(f"fewer than ten points between {edge_us:g} and {end_us:g} us")
    time, current = time_us[after] - edge_us, current_ua[after]
    final = current[-1]
    if not (np.all(np.isfinite(current)) and final > 0):
        raise StepError(f"the output after the edge at {edge_us:g} us is not a positive current")
    excursion = 100 * float(np.max(np.abs(current - final)) / final)
    settle_us, reason = settle.settle_time(time, current)
    return excursion, float(settle_us), reason


def supply_levels_hold(time_us, vdd, rise_us, fall_us):
    """The reasons why vdd does not sit at its levels just before each edge; empty if it does."""
    reasons = []
    for edge, level in ((rise_us, LEVELS_V[0]), (fall_us, LEVELS_V[1])):
        before = vdd[(time_us > edge - 1.0) & (time_us < edge)]
        if before.size == 0 or np.max(np.abs(before - level)) > 0.01:
            reasons.append(f"vdd is not at {level} V in the microsecond before the edge at {edge:g} us")
    return reasons


def main():
    try:
        _, netlist, folder = card_deck.environment()
        edges = dict(card_header.figures_of(card_deck.run(DECK, netlist, "line_step")))
        if not {"rise_at_us", "fall_at_us"} <= edges.keys():
            raise StepError("the deck printed no rise_at_us or no fall_at_us")
        rise_us, fall_us = float(edges["rise_at_us"]), float(edges["fall_at_us"])
        time_s, (iout, vdd, pcas, _) = card_deck.read_wrdata(folder / "line_step.txt", 4, rows=10)
        time_us = 1e6 * time_s
        reasons = supply_levels_hold(time_us, vdd, rise_us, fall_us)
        pcas_mv = 1e3 * movement(time_us, pcas, rise_us - PCAS_WINDOW_US, rise_us)
        if pcas_mv >= PCAS_SETTLED_MV:
            reasons.append(f"pcas moves {pcas_mv:.3g} mV in the {PCAS_WINDOW_US:g} us before the first edge")
        rise = step_response(time_us, 1e6 * iout, rise_us, fall_us)
        fall = step_response(time_us, 1e6 * iout, fall_us, time_us[-1])
    except KeyError as missing:
        print(f"line_step: {missing.args[0]}", file=sys.stderr)
        return 2
    except (StepError, *card_deck.ERRORS) as error:
        print(f"line_step: {error}", file=sys.stderr)
        return 1

    print(f"pcas_move_mv = {pcas_mv:.4g}")
    if reasons:
        print("line_step: " + "; ".join(reasons), file=sys.stderr)
        return 1
    for name, (excursion, settle_us, reason) in (("rise", rise), ("fall", fall)):
        if reason:
            print(f"line_step: the {name} edge never settled: {reason}")
        print(f"excursion_{name}_pct = {excursion:.4g}")
        print(f"settle_{name}_us = {settle_us:.4g}")
    print(f"excursion_pct = {max(rise[0], fall[0]):.4g}")
    print(f"settle_us = {max(rise[1], fall[1]):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
