import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design"))
import crossings  # noqa: E402

SUPPLY_RUN = """supply ss_cold temp=-40.0 vdd=4.5: settled=4.9653e-06..5.0334e-06, line_ppm_per_v=13617, low_ua=4.9653
row supply_regulation, missed on the schematic: 13617.3 ppm/V (at most 5000) at ss_cold temp=-40.0 vdd=4.5
row supply_regulation_stretch, missed on the schematic: 13617.3 ppm/V (at most 2500) at ss_cold temp=-40.0 vdd=4.5
Not a sign-off.
"""

FAILED_RUN = """trim ss_cold temp=-40.0 vdd=4.5: the deck ran at 27 C, not -40 C: take out its own temperature (a row can say at = {temp = 27}); see run.log
row trimmed_current, not measured: 1 of 1 runs gave no value
"""


def test_rows_and_verdict_of_a_run():
    result = crossings.parse_output(SUPPLY_RUN, "supply", "ss_cold")
    assert not result.problem
    assert result.rows["supply_regulation"] == "missed"
    bench = next(bench for bench in crossings.BENCHES if bench.name == "supply")
    assert crossings.verdict(bench, result) == "supply_regulation missed"


def test_a_run_without_figures_names_its_problem():
    result = crossings.parse_output(FAILED_RUN, "trim", "ss_cold")
    assert result.problem.startswith("the deck ran at 27 C")
    bench = next(bench for bench in crossings.BENCHES if bench.name == "trim")
    assert crossings.verdict(bench, result) == "failed to run"


def test_output_of_another_bench_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_output(SUPPLY_RUN, "load", "ss_cold")
    with pytest.raises(crossings.CrossingError):
        crossings.parse_output("garbled\n", "supply", "ss_cold")


def test_printed_figures_are_read_and_other_lines_skipped():
    log = "line_ppm_per_v = 1.3617e+04\nop32.span_ratio = 2.1\nsettled             =  4.9e-06 from=  2.3e-05 to=  2.5e-05\nbest = 10\nnote = none\n"
    assert crossings.read_figures(log) == {"line_ppm_per_v": 13617.0, "span_ratio": 2.1, "best": 10.0}


def test_a_missing_figure_is_named():
    bench = next(bench for bench in crossings.BENCHES if bench.name == "load")
    result = crossings.Result(figures={"low_ua": 5.0})
    assert crossings.describe(bench, result) == "no load_ppm_per_v"


def test_sweep_benches_run_once_for_each_pairing():
    drift = next(bench for bench in crossings.BENCHES if bench.name == "drift_card")
    at = {crossing.name: crossings.conditions(crossing, drift) for crossing in crossings.CROSSINGS}
    assert at["ss_res_low"] == (5.0, 27)
    assert at["ff_hot_low_supply"] == (4.5, 27)
    assert at["ss_res_low_cold"] is None and at["ff_res_high_hot"] is None


def test_every_pairing_has_trim_and_drift_at_5_volts():
    trim = next(bench for bench in crossings.BENCHES if bench.name == "trim")
    drift = next(bench for bench in crossings.BENCHES if bench.name == "drift_card")
    pairs = {(crossing.process, crossing.spread) for crossing in crossings.CROSSINGS
             if crossings.conditions(crossing, drift) == (5.0, 27) and crossings.conditions(crossing, trim) == (5.0, 27)}
    assert pairs == {(process, spread) for process in ("tt", "ss", "ff", "sf", "fs") for spread in ("nom", "high", "low")}
    names = [crossing.name for crossing in crossings.CROSSINGS]
    assert len(names) == len(set(names))


def test_nominal_spread_writes_no_resistor_keys():
    nominal = next(crossing for crossing in crossings.CROSSINGS if crossing.name == "sf_res_nom")
    block = crossings.corner_block(nominal)
    assert 'process = "sf"' in block and "res =" not in block and "cap =" not in block
    high = next(crossing for crossing in crossings.CROSSINGS if crossing.name == "fs_res_high")
    assert 'res = "high"' in crossings.corner_block(high)


def test_locked_corners_are_not_written_again(tmp_path):
    text = crossings.write_config(tmp_path).read_text()
    assert 'name = "tt"' not in text
    assert 'name = "sf_res_low"' in text


def test_pairing_table_shows_a_missing_figure():
    results = {("sf_res_low", "trim"): crossings.Result(figures={"untrimmed_ua": 6.1, "best": 11.0}),
               ("sf_res_low", "drift_card"): crossings.Result(problem="the deck failed")}
    rows = [line for line in crossings.pairing_table(results) if line.startswith("| sf, res low")]
    assert rows == ["| sf, res low | 6.100 uA | 11 | no figure | no figure | no figure |"]
