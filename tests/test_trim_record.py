import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design"))
import trim_record  # noqa: E402

RECORD = """| figure | least | greatest | sigma |
|---|---|---|---|
| untrimmed_ua | 4.6347 | 5.3919 | 0.125 |
| step_pct | 3.5131 | 3.5833 | 0.0142857 |
"""


def test_sigmas_from_the_record_and_the_model():
    sigmas = trim_record.spread_of(RECORD)
    assert sigmas == {"untrimmed_ua": 0.125, "step_pct": 0.0142857}
    parameters = {"TT_CURRENT_UA": 5.0, **{f"TT_WEIGHT_{bit}": 2.0**bit for bit in range(5)}}
    current, step = trim_record.draw_sigmas(sigmas, parameters)
    assert current == pytest.approx(2.5)
    assert step == pytest.approx(100 * 0.0142857 / (100 * 31 / 31 / 28))


def test_record_without_a_sigma_fails():
    with pytest.raises(ValueError):
        trim_record.spread_of(RECORD.replace("step_pct", "span_ratio"))
    with pytest.raises(ValueError):
        trim_record.draw_sigmas({"untrimmed_ua": 0.1, "step_pct": 0.01}, {"TT_CURRENT_UA": 5.0})


def test_summary_of_known_dies():
    dies = [(1, 4.8, 17, 5.05), (2, 5.3, 14, 4.85), (3, 5.0, 16, 5.0)]
    figures = trim_record.summary(dies)
    assert figures["least"] == pytest.approx(-3.0)
    assert figures["greatest"] == pytest.approx(1.0)
    assert figures["mean"] == pytest.approx(-2.0 / 3)
    assert figures["outside"] == 1
    assert figures["codes"] == (14, 17)
    assert figures["untrimmed"] == (4.8, 5.3)


def test_missing_die_fails():
    output = "die 1 untrimmed_ua 4.9 code 16 trimmed_ua 5.01\n"
    assert trim_record.read_dies(output, 1) == [(1, 4.9, 16, 5.01)]
    with pytest.raises(ValueError):
        trim_record.read_dies(output, 2)
    with pytest.raises(ValueError):
        trim_record.read_dies("die 1 untrimmed_ua 4.9 code x trimmed_ua 5.01\n", 1)
