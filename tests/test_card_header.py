import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import card_header  # noqa: E402


def test_figures_with_and_without_a_plot_prefix():
    output = "best = 1.6e+01\ntran68.drift_pct = 5.75e+00\nconst.settled_points = 3\n"
    assert card_header.figures_of(output) == [("best", "1.6e+01"), ("drift_pct", "5.75e+00"),
                                              ("settled_points", "3")]


def test_other_lines_are_not_figures():
    output = "Note: vsupply: dc value used\nIndex   celsius   output\n0\t-40\t4.9e-06\n"
    assert card_header.figures_of(output) == []
