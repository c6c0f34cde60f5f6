import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))
import search_drift  # noqa: E402

CELSIUS = np.arange(-40.0, 125.1, 5.0)
X = (CELSIUS - 42.5) / 82.5


def bowed(tilt, bow):
    return 5e-6 * (1 + 0.5 * tilt * X - bow * X ** 2)


def test_fit_known_parabola():
    result = search_drift.fit(CELSIUS, bowed(0.02, 0.01))
    mean = np.mean(bowed(0.02, 0.01)) / 5e-6
    assert result["tilt_pct"] == pytest.approx(2.0 / mean, abs=1e-6)
    assert result["bow_pct"] == pytest.approx(1.0 / mean, abs=1e-6)
    # L^2/(16B) + L/2 + B, with the peak between two grid points
    assert result["drift_pct"] == pytest.approx((0.25 + 1.0 + 1.0) / mean, abs=0.01)


def test_fit_signs_and_scale():
    falling = search_drift.fit(CELSIUS, bowed(-0.04, 0.0))
    assert falling["tilt_pct"] == pytest.approx(-4.0, abs=1e-6)
    assert falling["drift_pct"] == pytest.approx(4.0, rel=1e-6)
    convex = search_drift.fit(CELSIUS, bowed(0.0, -0.02))
    assert convex["bow_pct"] == pytest.approx(-2.0 * 5e-6 / np.mean(bowed(0.0, -0.02)), abs=1e-6)
    assert convex["tilt_pct"] == pytest.approx(0.0, abs=1e-6)


def test_fit_rejects_garbled_input():
    good = bowed(0.01, 0.01)
    with pytest.raises(search_drift.SearchError):
        search_drift.fit(CELSIUS[:-1], good)
    with pytest.raises(search_drift.SearchError):
        search_drift.fit(CELSIUS[::-1], good)
    with pytest.raises(search_drift.SearchError):
        search_drift.fit(CELSIUS, np.where(CELSIUS > 50, math.nan, good))
    with pytest.raises(search_drift.SearchError):
        search_drift.fit(CELSIUS[:3], good[:3])
    with pytest.raises(search_drift.SearchError):
        search_drift.fit(CELSIUS, -good)


def test_worst_in_both_orders():
    low = {"drift_pct": 2.5}
    high = {"drift_pct": 3.7}
    assert search_drift.worst({"ss_cold": high, "ff_hot": low}) == ("ss_cold", 3.7)
    assert search_drift.worst({"ff_hot": low, "ss_cold": high}) == ("ss_cold", 3.7)
    assert search_drift.worst({"ss_cold": low, "ff_hot": high}) == ("ff_hot", 3.7)
    # tt is reported but not judged
    assert search_drift.worst({"tt": {"drift_pct": 9.0}, "ss_cold": low, "ff_hot": high}) == ("ff_hot", 3.7)
    with pytest.raises(search_drift.SearchError):
        search_drift.worst({})
    with pytest.raises(search_drift.SearchError):
        search_drift.worst({"tt": high, "ss_cold": low})


def test_imbalance_sign():
    entry = {"results": {"ss_cold": {"drift_pct": 4.5}, "ff_hot": {"drift_pct": 3.5}}}
    assert search_drift.imbalance(entry) == pytest.approx(1.0)
    entry = {"results": {"ss_cold": {"drift_pct": 3.5}, "ff_hot": {"drift_pct": 4.5}}}
    assert search_drift.imbalance(entry) == pytest.approx(-1.0)
    with pytest.raises(search_drift.SearchError):
        search_drift.imbalance({"results": {"ss_cold": {"drift_pct": 3.5}}})


def test_read_table_rejects_garbled_file(tmp_path):
    table = tmp_path / "table.txt"
    table.write_text(" temp-sweep v(b) i(vout)\n 25 0.5 1e-7\n 30 0.49\n")
    with pytest.raises(search_drift.SearchError):
        search_drift.read_table(table)
    table.write_text(" temp-sweep v(b) i(vout)\n")
    with pytest.raises(search_drift.SearchError):
        search_drift.read_table(table)
    table.write_text(" temp-sweep v(b) i(vout)\n 25 0.5 1e-7\n 30 0.49 1.01e-7\n")
    assert list(search_drift.read_table(table)["v(b)"]) == [0.5, 0.49]


def test_sane_catches_a_false_operating_point():
    good = {"v(a)": np.array([1.7, 1.6]), "v(b)": np.array([0.5, 0.45]), "i(vout)": np.array([1e-7, 1e-7])}
    assert search_drift.sane(good, 5.0)
    assert not search_drift.sane({**good, "v(a)": np.array([1.7, 954.0])}, 5.0)
    assert not search_drift.sane({**good, "v(b)": np.array([0.5, 1e-9])}, 5.0)


def test_sane_rows_marks_only_the_false_point():
    table = {"v(a)": np.array([1.7, 1.7, 1.6]), "v(b)": np.array([0.5, 0.21, 0.45]),
             "v(xcore.s3_0)": np.array([4.9, -2628.0, 4.9]), "i(vout)": np.array([1e-7, 2.9e-6, 1e-7])}
    assert list(search_drift.sane_rows(table, 5.0)) == [True, False, True]
    assert not search_drift.sane(table, 5.0)
    dead = {**table, "v(xcore.s3_0)": np.array([4.9, 4.9, 4.9]), "i(vout)": np.array([1e-7, 1e-7, 0.0])}
    assert list(search_drift.sane_rows(dead, 5.0)) == [True, True, False]
