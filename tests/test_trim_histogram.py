import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import trim_histogram
from measure.trim_histogram import (Die, Sample, estimate_spreads, load_record, model_trim, normal_fit,
                                    read_dies, read_sample, read_samples, read_table, summarise)

CASES = Path(__file__).resolve().parent / "cases"


def linear_table(code0=15.5, lsb=0.3):
    codes = np.arange(32, dtype=float)
    return np.column_stack([code0 + lsb * codes, code0 + lsb * (codes + 0.5)])


def table_text(table):
    return "".join(f"unit {code} {half} {table[code, half]:.9e}\n" for code in range(32) for half in range(2))


def sample_folder(directory, names):
    for index, name in enumerate(names, start=1):
        run = directory / f"tt_sample_{index}"
        run.mkdir(parents=True)
        shutil.copy(CASES / f"trim_sample_{name}.log", run / "run.log")
    return directory


# SAMPLE LOGS
def test_sample_known_answer():
    sample = read_sample((CASES / "trim_sample_low.log").read_text())
    assert sample == Sample(pretrim_ma=18.27, trimmed_ma=19.825, code=22)


@pytest.mark.parametrize("name, message", [
    ("garbled", "not a number"),
    ("nan", "not finite"),
    ("no_pretrim", "iq_pretrim_ma printed 0 times"),
    ("unfinished", "did not finish"),
    ("half_code", "not a code"),
    ("crashed", "printed 0 times"),
])
def test_bad_sample_fails(name, message):
    with pytest.raises(ValueError, match=message):
        read_sample((CASES / f"trim_sample_{name}.log").read_text())


def test_samples_read_in_order(tmp_path):
    samples = read_samples(sample_folder(tmp_path, ["high", "low", "typical"]), 3)
    assert [sample.code for sample in samples] == [8, 22, 15]


def test_missing_sample_fails(tmp_path):
    folder = sample_folder(tmp_path, ["low", "typical", "high"])
    shutil.rmtree(folder / "tt_sample_2")
    with pytest.raises(ValueError, match=r"missing \[2\]"):
        read_samples(folder, 3)


def test_extra_sample_fails(tmp_path):
    with pytest.raises(ValueError, match=r"unexpected \[3\]"):
        read_samples(sample_folder(tmp_path, ["low", "typical", "high"]), 2)


def test_garbled_sample_in_folder_names_its_log(tmp_path):
    with pytest.raises(ValueError, match="tt_sample_2/run.log"):
        read_samples(sample_folder(tmp_path, ["low", "garbled", "high"]), 3)


# MODEL RELATION
# At factor 1 the linear relation of 15.5 mA and 0.3 mA a code crosses 20 mA at code 15 with
# ROUND low, so the die ends at code 15 and 20.15 mA.
def test_die_code_fixed_by_the_relation():
    table = linear_table()
    assert model_trim(table, 1.0) == (15, pytest.approx(20.15))
    assert model_trim(table, 1.0, 0.5) == (16, pytest.approx(20.45))
    assert model_trim(table, 1.0, -0.5) == (13, pytest.approx(19.55))
    assert model_trim(table, 1.1) == (8, pytest.approx(1.1 * 18.05))


def test_dies_beyond_the_range_end_at_either_code():
    table = linear_table()
    assert model_trim(table, 0.8) == (31, pytest.approx(0.8 * 24.95))
    assert model_trim(table, 1.35) == (0, pytest.approx(1.35 * 15.65))


def test_code_at_the_target_is_kept():
    table = linear_table()
    assert model_trim(table, 20.0 / table[15, 0])[0] == 15


# SPREADS
def test_normal_fit_known_answer():
    assert normal_fit([0.9, 1.0, 1.1]) == (pytest.approx(1.0), pytest.approx(0.1))
    assert normal_fit([3.0, -1.0, 1.0, 5.0]) == (pytest.approx(2.0), pytest.approx(np.sqrt(20 / 3)))


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")]])
def test_normal_fit_needs_two_finite_values(values):
    with pytest.raises(ValueError):
        normal_fit(values)


# The three case samples sit at factors 0.9, 1 and 1.1 of the linear relation's 20.3 mA at
# code 16, and trimmed 0.2 mA below, 0.1 mA and 0.4 mA above what the relation gives them.
def test_spreads_known_answer(tmp_path):
    samples = read_samples(sample_folder(tmp_path, ["low", "typical", "high"]), 3)
    factors, offsets = estimate_spreads(samples, linear_table())
    assert factors == pytest.approx([0.9, 1.0, 1.1])
    assert offsets == pytest.approx([-0.2, 0.1, 0.4])
    assert normal_fit(factors) == (pytest.approx(1.0), pytest.approx(0.1))
    assert normal_fit(offsets) == (pytest.approx(0.1), pytest.approx(0.3))


# MODEL RECORD
def test_first_record_found_is_used(tmp_path):
    parameters, path = load_record([tmp_path / "none.json", CASES / "model_record_fitted.json",
                                    CASES / "model_record_linear.json"])
    assert parameters == {"iq_code0_ma": 13.56, "iq_lsb_ma": 0.403}
    assert path.endswith("model_record_fitted.json")


def test_no_record_means_defaults(tmp_path):
    assert load_record([tmp_path / "none.json"]) == (None, None)


def test_garbled_record_fails():
    with pytest.raises(ValueError, match="garbled"):
        load_record([CASES / "model_record_garbled.json"])
    with pytest.raises(KeyError):
        load_record([CASES / "model_record_no_lsb.json"])


# TESTBENCH OUTPUT
def test_table_read_back():
    assert read_table(table_text(linear_table())) == pytest.approx(linear_table())


def test_table_with_a_line_missing_fails():
    lines = table_text(linear_table()).splitlines()
    with pytest.raises(ValueError, match="63 of 64"):
        read_table("\n".join(lines[:40] + lines[41:]))


def test_table_garbled_or_falling_fails():
    with pytest.raises(ValueError, match="garbled"):
        read_table(table_text(linear_table()).replace("unit 7 1 ", "unit 7 x "))
    falling = linear_table()
    falling[[20, 21]] = falling[[21, 20]]
    with pytest.raises(ValueError, match="does not rise"):
        read_table(table_text(falling))


def test_dies_read_back():
    dies = read_dies((CASES / "trim_dies_two.txt").read_text(), 2)
    assert dies[1] == Die(0.8, 0.0, 31, 1, 1, 19.96, 16.24)
    assert dies[0].code == 15 and dies[0].out_of_range == 0


@pytest.mark.parametrize("name, message", [
    ("unknown_code", "garbled"),
    ("unknown_round", "garbled"),
    ("cut", "garbled"),
    ("nan", "not finite"),
    ("missing", "1 of 2"),
    ("repeated", "twice"),
    ("no_count", "dies printed 0 times"),
])
def test_bad_testbench_output_fails(name, message):
    with pytest.raises(ValueError, match=message):
        read_dies((CASES / f"trim_dies_{name}.txt").read_text(), 2)


def test_die_count_must_match():
    with pytest.raises(ValueError, match="2 of 3"):
        read_dies((CASES / "trim_dies_two.txt").read_text(), 3)


# SUMMARY
def die(code, trimmed, pretrim=20.0, out_of_range=0, factor=1.0):
    return Die(factor, 0.0, code, 1, out_of_range, trimmed, pretrim)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_worst_in_either_order(order):
    dies = [die(3, 18.7, 25.0), die(25, 21.3, 15.0), die(15, 20.0, 20.0)][::order]
    summary = summarise(dies, linear_table())
    assert (summary["code_min"], summary["code_max"]) == (3, 25)
    assert (summary["trimmed_min_ma"], summary["trimmed_max_ma"]) == (18.7, 21.3)
    assert summary["outside_window"] == 2
    assert summary["trimmed_mean_ma"] == pytest.approx(20.0)
    assert summary["trimmed_sigma_ma"] == pytest.approx(1.3)
    assert summary["pretrim_mean_ma"] == pytest.approx(20.0)
    assert summary["pretrim_sigma_ma"] == pytest.approx(5.0)


def test_summary_counts_window_edges_in():
    summary = summarise([die(15, 18.8), die(15, 21.2), die(15, 18.79), die(15, 21.21)], linear_table())
    assert summary["outside_window"] == 2


def test_summary_counts_flags_and_codes_off_the_relation():
    dies = [die(31, 19.96, out_of_range=1, factor=0.8), die(15, 20.15), die(14, 19.85)]
    summary = summarise(dies, linear_table())
    assert summary["out_of_range"] == 1
    assert summary["codes_off_relation"] == 1
    assert summary["round_low"] == 0


# WHOLE RECORD
# The real logic and model in Icarus, with the relation of the linear record.
def test_record_known_spreads(tmp_path, capsys):
    folder = sample_folder(tmp_path / "trim", ["low", "typical", "high"])
    picture = tmp_path / "histogram.png"
    status = trim_histogram.main([str(folder), "--samples", "3", "--dies", "40",
                                  "--record", str(tmp_path / "none.json"),
                                  "--record", str(CASES / "model_record_linear.json"),
                                  "--work", str(tmp_path / "work"), "--picture", str(picture)])
    output = capsys.readouterr().out
    assert status == 0
    assert "die_factor_mean = 1.00000\n" in output
    assert "die_factor_sigma = 0.10000\n" in output
    assert "target_offset_mean_ma = 0.1000\n" in output
    assert "target_offset_sigma_ma = 0.3000\n" in output
    assert "model_record_linear.json" in output
    assert "dies = 40\n" in output
    assert "codes_off_relation = 0\n" in output
    assert picture.stat().st_size > 0
    assert len((tmp_path / "work" / "trimmed.txt").read_text().splitlines()) == 41


def test_testbench_table_follows_the_record(tmp_path):
    parameters, _ = load_record([CASES / "model_record_fitted.json"])
    trim_histogram.compile_testbench(tmp_path, parameters)
    table = read_table(trim_histogram.run_testbench(tmp_path, "+table", "table.log"))
    assert table[16] == pytest.approx([13.56 + 16 * 0.403, 13.56 + 16.5 * 0.403])
    assert table[0, 0] == pytest.approx(13.56)


def test_record_with_a_missing_sample_fails(tmp_path, capsys):
    folder = sample_folder(tmp_path / "trim", ["low", "typical"])
    status = trim_histogram.main([str(folder), "--samples", "3", "--work", str(tmp_path / "work"),
                                  "--picture", str(tmp_path / "histogram.png")])
    assert status == 1
    assert "missing [3]" in capsys.readouterr().err
    assert not (tmp_path / "histogram.png").exists()


def test_testbench_refuses_a_garbled_die_file(tmp_path):
    trim_histogram.compile_testbench(tmp_path, None)
    (tmp_path / "dies.txt").write_text("1.0 0.0\n0.95 x\n")
    with pytest.raises(ValueError, match="vvp failed"):
        trim_histogram.run_testbench(tmp_path, "+dies=dies.txt", "dies.log")
    assert "garbled die after 1 dies" in (tmp_path / "dies.log").read_text()
