import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402

BOTH = "logic bench: 12 checks\nfailures = 3\nreset_unknowns = 0\n"


def bench(tmp_path, body):
    source = tmp_path / "bench.sv"
    source.write_text(f"module bench;\n  initial begin\n{body}\n    $finish;\n  end\nendmodule\n")
    return [source]


def test_counts_read_from_the_output():
    assert logic.figures(BOTH) == {"failures": 3, "reset_unknowns": 0}


def test_counts_in_either_order():
    assert logic.figures("reset_unknowns = 2\nfailures = 0\n") == {"failures": 0, "reset_unknowns": 2}


def test_failure_messages_are_not_counts():
    output = "FAIL at 50.0 ns: key: test_mode 0, expected 1\n" + BOTH
    assert logic.figures(output)["failures"] == 3


@pytest.mark.parametrize("missing", ["failures", "reset_unknowns"])
def test_a_missing_count_fails(missing):
    output = "".join(line + "\n" for line in BOTH.splitlines() if not line.startswith(missing))
    with pytest.raises(logic.BenchError, match=missing):
        logic.figures(output)


def test_a_count_printed_twice_fails():
    with pytest.raises(logic.BenchError, match="twice"):
        logic.figures(BOTH + "failures = 0\n")


@pytest.mark.parametrize("value", ["x", "-1", "1.5", "nan"])
def test_a_garbled_count_fails(value):
    with pytest.raises(logic.BenchError, match="not a count"):
        logic.figures(f"failures = {value}\nreset_unknowns = 0\n")


def test_run_passes_on_a_bench_that_prints_both(tmp_path):
    sources = bench(tmp_path, '    $display("failures = 0");\n    $display("reset_unknowns = 1");')
    output = logic.run(tmp_path / "run", sources=sources, includes=[])
    assert logic.figures(output) == {"failures": 0, "reset_unknowns": 1}
    assert (tmp_path / "run" / "logic.log").is_file()


def test_run_fails_when_compilation_fails(tmp_path):
    sources = bench(tmp_path, '    $display("failures = 0")\n    $display("reset_unknowns = 0");')
    with pytest.raises(logic.BenchError, match="iverilog failed"):
        logic.run(tmp_path / "run", sources=sources, includes=[])


def test_run_fails_when_the_simulation_fails(tmp_path):
    sources = bench(tmp_path, '    $display("failures = 0");\n    $display("reset_unknowns = 0");\n    $fatal(1, "broken");')
    with pytest.raises(logic.BenchError, match="vvp failed"):
        logic.run(tmp_path / "run", sources=sources, includes=[])


def test_run_fails_when_a_count_is_not_printed(tmp_path):
    sources = bench(tmp_path, '    $display("failures = 0");')
    with pytest.raises(logic.BenchError, match="reset_unknowns"):
        logic.run(tmp_path / "run", sources=sources, includes=[])


def test_command_exits_non_zero_on_a_broken_source(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "SOURCES", bench(tmp_path, "    broken"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main() == 1
    assert "iverilog failed" in capsys.readouterr().err


def test_command_prints_the_counts_in_the_signoff_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "SOURCES", bench(tmp_path, '    $display("failures = 0");\n    $display("reset_unknowns = 0");'))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main() == 0
    assert logic.figures(capsys.readouterr().out) == {"failures": 0, "reset_unknowns": 0}
    assert (tmp_path / "run" / "logic_tb.vvp").is_file()
