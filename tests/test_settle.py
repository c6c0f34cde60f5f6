import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import settle  # noqa: E402

TIME_US = np.linspace(0, 60, 6001)


def exponential_start(start_us, tau_us, final_ua):
    rise = 1 - np.exp(-np.clip(TIME_US - start_us, 0, None) / tau_us)
    return final_ua * rise


def write(path, time_us, current_ua):
    path.write_text("".join(f"{t * 1e-6:.9e} {i * 1e-6:.9e}\n" for t, i in zip(time_us, current_ua)))
    return path


def test_good_start_settles_at_the_known_time():
    current = exponential_start(5.0, 2.0, 5.0)
    settle_us, reason = settle.settle_time(TIME_US, current)
    assert reason == ""
    assert settle_us == pytest.approx(5.0 + 2.0 * math.log(100), abs=0.02)


def test_slower_start_reads_later():
    fast, _ = settle.settle_time(TIME_US, exponential_start(5.0, 1.0, 5.0))
    slow, _ = settle.settle_time(TIME_US, exponential_start(5.0, 2.0, 5.0))
    assert slow - 5.0 == pytest.approx(2 * (fast - 5.0), rel=0.01)


def test_overshoot_from_above_counts_too():
    current = 5.0 + 2.0 * np.exp(-TIME_US / 3.0)
    settle_us, reason = settle.settle_time(TIME_US, current)
    assert reason == ""
    assert settle_us == pytest.approx(3.0 * math.log(2.0 / 0.05), abs=0.02)


def test_core_that_never_starts_fails():
    current = np.full_like(TIME_US, 3e-6)
    settle_us, reason = settle.settle_time(TIME_US, current)
    assert settle_us == TIME_US[-1]
    assert "outside" in reason


def test_unsettled_tail_fails():
    current = exponential_start(5.0, 15.0, 5.0)
    settle_us, reason = settle.settle_time(TIME_US, current)
    assert settle_us == TIME_US[-1]
    assert "still moves" in reason


def test_kick_that_never_turns_off_fails():
    current = 5.0 + 0.5 * np.sin(2 * np.pi * TIME_US / 4.0)
    settle_us, reason = settle.settle_time(TIME_US, current)
    assert settle_us == TIME_US[-1]


def test_file_round_trip(tmp_path):
    path = write(tmp_path / "startup_iout.txt", TIME_US, exponential_start(5.0, 2.0, 5.0))
    time_us, current_ua = settle.read_waveform(path)
    assert time_us[-1] == pytest.approx(60.0)
    assert current_ua[-1] == pytest.approx(5.0, rel=1e-4)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(ValueError, match="no waveform"):
        settle.read_waveform(tmp_path / "startup_iout.txt")


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "startup_iout.txt"
    path.write_text("0.0 1e-6\n1e-6 nan-ish\n")
    with pytest.raises(ValueError, match="not a time and a current"):
        settle.read_waveform(path)


def test_main_exits_non_zero_without_waveform(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["settle.py", str(tmp_path)])
    assert settle.main() == 1


def test_capture_range_is_the_callers():
    current = exponential_start(5.0, 2.0, 12.0)
    settle_us, reason = settle.settle_time(TIME_US, current)
    assert "outside" in reason and settle_us == TIME_US[-1]
    settle_us, reason = settle.settle_time(TIME_US, current, (4.0, 30.0))
    assert reason == ""
    assert settle_us == pytest.approx(5.0 + 2.0 * math.log(100), abs=0.02)


def test_peak_ratio_known_answer():
    current = exponential_start(5.0, 2.0, 5.0)
    current[1000:1100] = 12.5
    assert settle.peak_ratio(current) == pytest.approx(2.5, rel=1e-9)


def test_peak_ratio_catches_a_factor_of_two():
    current = exponential_start(5.0, 2.0, 5.0)
    current[1000] = 10.0
    once = settle.peak_ratio(current)
    current[1000] = 20.0
    assert settle.peak_ratio(current) == pytest.approx(2 * once)


def test_peak_ratio_of_a_start_from_below_is_one():
    assert settle.peak_ratio(exponential_start(5.0, 2.0, 5.0)) == pytest.approx(1.0, abs=1e-4)


def test_peak_ratio_needs_a_positive_final_value():
    with pytest.raises(ValueError, match="no ratio"):
        settle.peak_ratio(-exponential_start(5.0, 2.0, 5.0))
    with pytest.raises(ValueError, match="no ratio"):
        settle.peak_ratio(np.zeros(10))


def test_peak_ratio_rejects_a_value_that_is_not_a_number():
    current = exponential_start(5.0, 2.0, 5.0)
    current[100] = np.nan
    with pytest.raises(ValueError, match="not a number"):
        settle.peak_ratio(current)


def test_report_gives_no_peak_for_a_start_that_never_settled():
    lines = settle.report(TIME_US, np.full_like(TIME_US, 3e-6))
    assert f"settle_us = {TIME_US[-1]:.6g}" in lines
    assert not any(line.startswith("peak_ratio") for line in lines)


def test_main_prints_both_figures(tmp_path, monkeypatch, capsys):
    current = exponential_start(5.0, 2.0, 5.0)
    current[1000] = 15.0
    write(tmp_path / "startup_iout.txt", TIME_US, current)
    monkeypatch.setattr(sys, "argv", ["settle.py", str(tmp_path)])
    assert settle.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["peak_ratio"]) == pytest.approx(3.0, rel=1e-4)
    assert float(figures["settle_us"]) == pytest.approx(5.0 + 2.0 * math.log(100), abs=0.02)


def test_main_fails_on_a_garbled_waveform(tmp_path, monkeypatch):
    (tmp_path / "startup_iout.txt").write_text("0.0 1e-6\n1e-6 garbage\n")
    monkeypatch.setattr(sys, "argv", ["settle.py", str(tmp_path)])
    assert settle.main() == 1


def test_main_leaves_out_the_peak_when_asked(tmp_path, monkeypatch, capsys):
    write(tmp_path / "core_current.txt", TIME_US, exponential_start(5.0, 2.0, 5.0))
    monkeypatch.setattr(sys, "argv", ["settle.py", str(tmp_path), "--waveform", "core_current.txt", "--no-peak"])
    assert settle.main() == 0
    printed = capsys.readouterr().out
    assert "settle_us = " in printed and "peak_ratio" not in printed
