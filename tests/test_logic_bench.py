import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import cli, logic_bench  # noqa: E402
from measure.logic_bench import read_counts  # noqa: E402

NAMES = ["failures", "known_misses"]


# PARSING
def test_counts_known_answer_in_either_order():
    text = "targets: 32 target codes\nknown_misses = 2\nfailures = 17\n"
    assert read_counts(text, NAMES) == {"failures": 17, "known_misses": 2}
    text = "failures = 2\nknown_misses = 17\n"
    assert read_counts(text, NAMES) == {"failures": 2, "known_misses": 17}


def test_count_line_missing():
    with pytest.raises(ValueError, match="known_misses"):
        read_counts("failures = 0\n", NAMES)


@pytest.mark.parametrize("line", ["failures = three", "failures = -1", "failures = 2.5",
                                  "failures = 0 (of 12)", "failures ="])
def test_count_line_garbled(line):
    with pytest.raises(ValueError, match="garbled"):
        read_counts(f"{line}\nknown_misses = 0\n", NAMES)


def test_count_line_repeated():
    with pytest.raises(ValueError, match="2 times"):
        read_counts("failures = 0\nfailures = 0\nknown_misses = 0\n", NAMES)


# COMMAND
def one_bench(monkeypatch, top, names=NAMES):
    monkeypatch.setattr(logic_bench, "BENCHES", {top: ([f"tests/cases/{top}.sv"], names)})


@pytest.mark.parametrize("top", ["logic_missing_line", "logic_fatal", "logic_syntax_error"])
def test_bench_that_fails_prints_no_figure(monkeypatch, tmp_path, capsys, top):
    one_bench(monkeypatch, top)
    assert cli.main(logic_bench.figures, [str(tmp_path)]) == 1
    assert "failures =" not in capsys.readouterr().out


def test_missing_source_fails(monkeypatch, tmp_path):
    one_bench(monkeypatch, "logic_no_such_bench")
    with pytest.raises(ValueError, match="iverilog failed"):
        logic_bench.figures(tmp_path)


# INPUT CHECKS OF THE BENCH
# The bench-only define makes the comparator give an unknown decision at one sampling edge
# and drives OVERRIDE_EN unknown for one edge. Both must be counted, and nothing else.
def test_unknown_inputs_are_counted(tmp_path):
    logic_bench.compile_bench(tmp_path, "trim_sar_tb", defines=["BENCH_UNKNOWN_INPUTS"])
    output = logic_bench.run_bench(tmp_path, "trim_sar_tb")
    counts = read_counts(output, ["failures", "known_misses"])
    assert counts == {"failures": 2, "known_misses": 2}
    failed = [line for line in output.splitlines() if line.startswith("FAIL ")]
    assert len(failed) == 2
    assert "unknown DECISION at a sampling edge" in failed[0]
    assert "unknown OVERRIDE_EN at a CLK edge" in failed[1]
    assert all(line.startswith("FAIL unknown inputs ") for line in failed)
