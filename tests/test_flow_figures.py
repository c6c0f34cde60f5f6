import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import figures  # noqa: E402

# Two entries in the form that the detailed router's check wrote on this machine
TWO_VIOLATIONS = (
    "violation type: Short\n"
    "\tsrcs: net:_019_ inst:bit_count\\[0\\]$_DFFE_PN0P_\n"
    "\tbbox = (24.4650, 15.0600) - (24.7550, 15.2000) on Layer met1\n"
    "violation type: Min Area\n"
    "\tsrcs: net:_020_\n"
    "\tbbox = (18.0850, 11.9850) - (18.2550, 12.1550) on Layer li1\n"
)


def timing_text(corner, setup, hold):
    return f"corner {corner}\nsetup_slack_ns {setup}\nhold_slack_ns {hold}\n"


def write_reports(folder, slow, fast, route="", final=""):
    (folder / "7_timing_slow.txt").write_text(timing_text("slow", *slow))
    (folder / "7_timing_fast.txt").write_text(timing_text("fast", *fast))
    (folder / "5_route_drc.rpt").write_text(route)
    (folder / "7_final_drc.rpt").write_text(final)


def test_violations_are_counted():
    assert figures.count_violations(TWO_VIOLATIONS, "report") == 2
    assert figures.count_violations("", "report") == 0


def test_worst_slack_is_taken_from_either_corner():
    slow = {"setup_slack_ns": 1.5, "hold_slack_ns": 0.6}
    fast = {"setup_slack_ns": 4.0, "hold_slack_ns": -0.2}
    for order in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert figures.worst_slacks(order) == {"setup_slack_ns": 1.5, "hold_slack_ns": -0.2}


def test_larger_violation_count_wins_in_both_orders(tmp_path):
    write_reports(tmp_path, (3, 1), (5, 2), route=TWO_VIOLATIONS, final="")
    assert figures.figures(tmp_path, ["slow", "fast"])["route_violations"] == 2
    write_reports(tmp_path, (3, 1), (5, 2), route="", final=TWO_VIOLATIONS)
    assert figures.figures(tmp_path, ["slow", "fast"])["route_violations"] == 2


def test_printed_figures(tmp_path, capsys):
    write_reports(tmp_path, ("22.9158", "0.6166"), ("24.2130", "0.1141"), final=TWO_VIOLATIONS)
    assert figures.main([str(tmp_path), "slow", "fast"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 22.916",
        "hold_slack_ns = 0.114",
        "route_violations = 2",
    ]


@pytest.mark.parametrize(
    "report",
    [
        TWO_VIOLATIONS + "Error: the check stopped\n",
        TWO_VIOLATIONS.rsplit("\t", 1)[0],
        TWO_VIOLATIONS.replace("violation type:", "violation:", 1),
    ],
)
def test_garbled_report_fails(report):
    with pytest.raises(figures.FigureError):
        figures.count_violations(report, "report")


@pytest.mark.parametrize(
    "text",
    [
        timing_text("slow", "nan", 0.5),
        timing_text("slow", 1e30, 0.5),
        timing_text("slow", 2.0, "-"),
        timing_text("fast", 2.0, 0.5),
        "corner slow\nsetup_slack_ns 2.0\n",
        timing_text("slow", 2.0, 0.5) + "hold_slack_ns 0.4\n",
    ],
)
def test_garbled_timing_fails(text):
    with pytest.raises(figures.FigureError):
        figures.read_slacks(text, "slow", "timing")


def test_missing_report_fails_and_prints_no_figure(tmp_path, capsys):
    write_reports(tmp_path, (3, 1), (5, 2))
    (tmp_path / "7_final_drc.rpt").unlink()
    assert figures.main([str(tmp_path), "slow", "fast"]) == 1
    assert capsys.readouterr().out == ""
