import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design"))
import record_samples  # noqa: E402

GOOD = ("trim tt temp=27 vdd=5.0: best=16, trimmed_error_pct=-0.23958\n"
        "trim tt temp=27 vdd=5.0 mismatch: best=14..18(sigma 1.1), "
        "trimmed_error_pct=-1.14..1.01(sigma 0.52), untrimmed_ua=4.837..5.4079(sigma 0.13)\n")
FAILED = ("trim tt temp=27 vdd=5.0 mismatch: 1 of 100 runs failed: ngspice: Error: uneven trim steps; "
          "see build/run.log\n")


def test_spread_is_read_with_signs():
    spread, failures = record_samples.parse(GOOD, "trim")
    assert spread["trimmed_error_pct"] == (-1.14, 1.01, 0.52)
    assert spread["untrimmed_ua"] == (4.837, 5.4079, 0.13)
    assert failures == []


def test_failed_samples_are_kept():
    spread, failures = record_samples.parse(FAILED, "trim")
    assert failures == ["ngspice: Error: uneven trim steps; see build/run.log"]
    text = record_samples.table("trim", 100, "signoff sim", spread, failures)
    assert "gave no value" in text and "uneven trim steps" in text


def test_other_bench_or_garbled_line_fails():
    with pytest.raises(ValueError):
        record_samples.parse(GOOD, "drift")
    with pytest.raises(ValueError):
        record_samples.parse("trim tt temp=27 vdd=5.0 mismatch: nothing here\n", "trim")


def test_a_named_corner_is_read_and_titled():
    line = ("drift_card sf_hot vdd=5.0 mismatch: drift_pct=5.61..6.02(sigma 0.11), tilt_pct=-5.0..-4.6(sigma 0.1)\n")
    spread, failures = record_samples.parse(line, "drift_card", "sf_hot")
    assert spread["tilt_pct"] == (-5.0, -4.6, 0.1) and failures == []
    with pytest.raises(ValueError):
        record_samples.parse(line, "drift_card")
    text = record_samples.table("drift_card", 20, "signoff sim", spread, failures, corner="sf_hot")
    assert text.startswith("# drift_card over 20 mismatch samples at sf_hot")
