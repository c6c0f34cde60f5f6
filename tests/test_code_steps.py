import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(code_step_\w+) = (\S+)$", re.MULTILINE)


def measure(tmp_path, steps, times):
    """Run the code-step measure on a current made of settled levels and dips written as PWL points."""
    points = " ".join(f"{t}u {level}" for t, level in steps)
    deck = f"""code step measure on a known waveform
isignal 0 signal pwl({points})
rsignal signal 0 1
vbias bias 0 pwl({points})
.control
set num_threads=1
tran 10n {steps[-1][0]}u 0 10n
let step_signal = v(signal)
let step_bias = 2 - v(bias)
let step_times = vector({len(times)})
{chr(10).join(f"let step_times[{i}] = {t}u" for i, t in enumerate(times))}
.include {ROOT}/benches/code_steps.inc
print code_step_dip_pct code_step_settle_us code_step_bias_mv
.endc
.end
"""
    (tmp_path / "steps.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "steps.sp"], cwd=tmp_path, capture_output=True, text=True)
    errors = re.findall(r"(?m)^Error:.*$", run.stdout + run.stderr)
    return {name: float(value) for name, value in FIGURE.findall(run.stdout)}, errors


def dip(start, before, after, lowest, recovered):
    """A step at start that falls to lowest at once and recovers linearly to after by recovered."""
    return [(start, before), (start + 0.01, lowest), (start + recovered, after)]


def test_known_dip_and_settling(tmp_path):
    steps = [(0, 5.0), *dip(10, 5.0, 6.0, 1.0, 2.0), (30, 6.0), (30.01, 6.01), (60, 6.01)]
    figures, errors = measure(tmp_path, steps, [10, 30])
    assert not errors
    assert figures["code_step_dip_pct"] == pytest.approx(80.0, abs=0.5)
    # the linear recovery from 1.0 to 6.0 enters the 1% band 0.06 before its end
    assert figures["code_step_settle_us"] == pytest.approx(2.0 - 1.99 * 0.06 / 5.0, abs=0.02)
    assert figures["code_step_bias_mv"] == pytest.approx(4000.0, rel=0.01)


def test_worst_step_is_found_in_either_order(tmp_path):
    deep_first = [(0, 5.0), *dip(10, 5.0, 5.0, 2.0, 1.0), *dip(30, 5.0, 5.0, 4.0, 3.0), (60, 5.0)]
    deep_last = [(0, 5.0), *dip(10, 5.0, 5.0, 4.0, 3.0), *dip(30, 5.0, 5.0, 2.0, 1.0), (60, 5.0)]
    first, errors_first = measure(tmp_path, deep_first, [10, 30])
    last, errors_last = measure(tmp_path, deep_last, [10, 30])
    assert not errors_first and not errors_last
    for figures in (first, last):
        assert figures["code_step_dip_pct"] == pytest.approx(60.0, abs=0.5)
        # the shallow dip recovers from 4.0 to 5.0 and enters the 1% band 95% of the way up
        assert figures["code_step_settle_us"] == pytest.approx(0.01 + 2.99 * 0.95, abs=0.02)


def test_a_step_down_without_a_dip_reads_no_dip(tmp_path):
    steps = [(0, 6.0), (10, 6.0), (10.01, 5.0), (30, 5.0), (30.01, 4.0), (60, 4.0)]
    figures, errors = measure(tmp_path, steps, [10, 30])
    assert not errors
    assert abs(figures["code_step_dip_pct"]) < 0.5
    assert figures["code_step_settle_us"] < 0.05


def test_a_step_outside_the_run_fails(tmp_path):
    steps = [(0, 5.0), *dip(10, 5.0, 5.0, 2.0, 1.0), (40, 5.0)]
    _, errors = measure(tmp_path, steps, [10, 30])
    assert any("too near the ends" in error for error in errors)


def test_a_single_step_fails(tmp_path):
    steps = [(0, 5.0), *dip(10, 5.0, 5.0, 2.0, 1.0), (40, 5.0)]
    _, errors = measure(tmp_path, steps, [10])
    assert any("at least two" in error for error in errors)


def test_no_output_fails(tmp_path):
    steps = [(0, 0.0), (60, 0.0)]
    _, errors = measure(tmp_path, steps, [10, 30])
    assert any("no output" in error for error in errors)
