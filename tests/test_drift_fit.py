import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def fit(tmp_path, curve):
    """tilt_pct and bow_pct of the drift bench's fit for a curve given as an expression of x."""
    deck = tmp_path / "fit.sp"
    deck.write_text(
        "drift fit on a known curve\n"
        ".control\n"
        "set num_threads=1\n"
        "let celsius = vector(34)*5 - 40\n"
        "let xs = (celsius - 42.5)/82.5\n"
        f"let output = 5e-6*({curve.replace('x', 'xs')})\n"
        f".include {ROOT}/benches/drift_fit.inc\n"
        "print tilt_pct bow_pct\n"
        ".endc\n"
        ".end\n"
    )
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    values = dict(re.findall(r"^(tilt_pct|bow_pct)\s*=\s*(\S+)", run.stdout, re.MULTILINE))
    if set(values) != {"tilt_pct", "bow_pct"}:
        raise ValueError(f"the fit printed no figures:\n{run.stdout}{run.stderr}")
    return float(values["tilt_pct"]), float(values["bow_pct"])


def test_known_tilt_and_bow(tmp_path):
    tilt, bow = fit(tmp_path, "1 + 0.015*x - 0.02*x*x")
    assert tilt == pytest.approx(3.0, rel=1e-3)
    assert bow == pytest.approx(2.0, rel=1e-3)


def test_signs_follow_the_curve(tmp_path):
    tilt, bow = fit(tmp_path, "1 - 0.015*x + 0.01*x*x")
    assert tilt == pytest.approx(-3.0, rel=1e-3)
    assert bow == pytest.approx(-1.0, rel=1e-3)


def test_straight_line_has_no_bow(tmp_path):
    tilt, bow = fit(tmp_path, "1 + 0.04*x")
    assert tilt == pytest.approx(8.0, rel=1e-3)
    assert abs(bow) < 1e-6


def test_missing_output_fails(tmp_path):
    with pytest.raises(ValueError):
        fit(tmp_path, "undefined_vector")
