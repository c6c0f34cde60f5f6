import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import wake_up  # noqa: E402

TIME_US = np.linspace(0, 150, 15001)
EDGE_US = 90.0


def rise(tau_us, final_ua=5.0, edge_us=EDGE_US):
    return final_ua * (1 - np.exp(-np.clip(TIME_US - edge_us, 0, None) / tau_us))


def spike(peak_over_final, tau_us, final_ua=5.0, edge_us=EDGE_US):
    after = np.clip(TIME_US - edge_us, 0, None)
    current = final_ua * (1 + (peak_over_final - 1) * np.exp(-after / tau_us))
    return np.where(TIME_US >= edge_us, current, 0.0)


def test_rise_is_timed_from_the_enable_edge():
    wake_us, peak, reason = wake_up.wake_up(TIME_US, rise(2.0), EDGE_US)
    assert reason == ""
    assert wake_us == pytest.approx(2.0 * math.log(100), abs=0.02)
    assert peak == pytest.approx(1.0, abs=1e-6)


def test_later_edge_gives_the_same_time():
    early, _, _ = wake_up.wake_up(TIME_US, rise(2.0, edge_us=60.0), 60.0)
    late, _, _ = wake_up.wake_up(TIME_US, rise(2.0), EDGE_US)
    assert early == pytest.approx(late, abs=0.02)


def test_overshoot_gives_its_peak_and_its_time():
    wake_us, peak, reason = wake_up.wake_up(TIME_US, spike(3.0, 1.0), EDGE_US)
    assert reason == ""
    assert peak == pytest.approx(3.0, rel=1e-3)
    assert wake_us == pytest.approx(math.log(2.0 / 0.01), abs=0.02)


def test_current_before_the_edge_is_not_the_peak():
    current = spike(1.5, 1.0)
    current[(TIME_US > 20) & (TIME_US < 30)] = 40.0
    _, peak, _ = wake_up.wake_up(TIME_US, current, EDGE_US)
    assert peak == pytest.approx(1.5, rel=1e-3)


def test_the_larger_of_two_peaks_counts_in_either_order():
    early_high = spike(1.5, 0.5) + np.where(np.abs(TIME_US - 100.0) < 0.2, 10.0, 0.0)
    late_high = spike(3.0, 0.5) + np.where(np.abs(TIME_US - 100.0) < 0.2, 2.5, 0.0)
    _, peak_late_spike, _ = wake_up.wake_up(TIME_US, early_high, EDGE_US)
    _, peak_edge_spike, _ = wake_up.wake_up(TIME_US, late_high, EDGE_US)
    assert peak_late_spike == pytest.approx(3.0, rel=1e-3)
    assert peak_edge_spike == pytest.approx(3.0, rel=1e-3)


def test_core_that_stays_off_fails():
    wake_us, _, reason = wake_up.wake_up(TIME_US, np.full_like(TIME_US, 1e-6), EDGE_US)
    assert wake_us == pytest.approx(TIME_US[-1] - EDGE_US)
    assert "outside" in reason


def test_negative_final_current_has_no_peak():
    _, peak, reason = wake_up.wake_up(TIME_US, -rise(2.0), EDGE_US)
    assert peak == math.inf
    assert reason


def test_edge_outside_the_run_fails():
    with pytest.raises(ValueError, match="outside the run"):
        wake_up.wake_up(TIME_US, rise(2.0), 200.0)
    with pytest.raises(ValueError, match="outside the run"):
        wake_up.wake_up(TIME_US, rise(2.0), -1.0)
