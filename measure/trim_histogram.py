import argparse
import json
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.decks import ROOT, printed

TARGET_MA = 20.0
WINDOW_MA = (18.8, 21.2)                        # the specification's trimmed-current window
CODES = 32
START_CODE = 16
TOP = "trim_histogram_tb"
SOURCES = ("logic/trim_sar.sv", "model/eskel_model.sv", "model/trim_histogram_tb.sv")
PARAMETER_NAMES = {"iq_code0_ma": "IQ_CODE0_MA", "iq_lsb_ma": "IQ_LSB_MA"}
GENERATOR = "measure/trim_histogram.py (make trim-histogram)"


@dataclass
class Sample:
    pretrim_ma: float
    trimmed_ma: float
    code: int


@dataclass
class Die:
    factor: float
    offset_ma: float
    code: int
    round_on: int
    out_of_range: int
    trimmed_ma: float
    pretrim_ma: float


# TRANSISTOR SAMPLES
def read_sample(text):
    """Current before trim, trimmed current and code that one trim run printed."""
    values = {name: printed(text, name) for name in ("iq_pretrim_ma", "iq_ma", "trim_code", "trim_done")}
    for name, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} = {value} is not finite")
    if values["trim_done"] != 1:
        raise ValueError(f"trim_done = {values['trim_done']:g}, the trim did not finish")
    code = values["trim_code"]
    if code != int(code) or not 0 <= code < CODES:
        raise ValueError(f"trim_code = {code:g} is not a code")
    if values["iq_pretrim_ma"] <= 0 or values["iq_ma"] <= 0:
        raise ValueError("a core current is not positive")
    return Sample(values["iq_pretrim_ma"], values["iq_ma"], int(code))


def read_samples(folder, count, corner="tt"):
    """Every sample's figures from the run folders CORNER_sample_1 to _COUNT of one bench."""
    folder = Path(folder)
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    found = sorted(int(match[1]) for path in folder.glob(f"{corner}_sample_*")
                   if (match := pattern.match(path.name)))
    if found != list(range(1, count + 1)):
        missing = sorted(set(range(1, count + 1)) - set(found))
        extra = sorted(set(found) - set(range(1, count + 1)))
        raise ValueError(f"{folder}: samples missing {missing}, unexpected {extra}")
    samples = []
    for index in found:
        log = folder / f"{corner}_sample_{index}" / "run.log"
        try:
            samples.append(read_sample(log.read_text()))
        except ValueError as error:
            raise ValueError(f"{log}: {error}") from None
    return samples


# MODEL PARAMETERS
def load_record(paths):
    """Trim parameters of the first model bench record found, or None for the model's defaults."""
    for path in map(Path, paths):
        if not path.is_file():
            continue
        parameters = json.loads(path.read_text())["parameters"]
        try:
            values = {name: float(parameters[name]) for name in PARAMETER_NAMES}
        except (TypeError, ValueError):
            raise ValueError(f"{path}: garbled trim parameters") from None
        if not all(math.isfinite(value) and value > 0 for value in values.values()):
            raise ValueError(f"{path}: trim parameters {values} are not positive numbers")
        return values, str(path)
    return None, None


def model_define(parameters):
    if parameters is None:
        return []
    overrides = ",".join(f".{PARAMETER_NAMES[name]}({value:.12g})" for name, value in parameters.items())
    return [f"-DMODEL_PARAMETERS={overrides}"]


# TESTBENCH
def compile_testbench(directory, parameters):
    image = Path(directory) / f"{TOP}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(image), *model_define(parameters)]
    command += [str(ROOT / source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ValueError(f"iverilog failed on {TOP}: {result.stderr.strip()}")
    return image


def run_testbench(directory, argument, log):
    directory = Path(directory)
    result = subprocess.run(["vvp", "-n", f"{TOP}.vvp", argument], cwd=directory,
                            capture_output=True, text=True)
    (directory / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ValueError(f"vvp failed on {TOP} {argument} (exit {result.returncode}), see {directory / log}")
    return result.stdout


def read_table(text):
    """Model current of a die at factor 1 for every code, ROUND low (column 0) and high (column 1)."""
    table = np.full((CODES, 2), np.nan)
    for line in text.splitlines():
        if not line.startswith("unit "):
            continue
        match = re.fullmatch(r"unit (\d+) ([01]) (\S+)", line.strip())
        if not match:
            raise ValueError(f"garbled table line: {line!r}")
        code, half = int(match[1]), int(match[2])
        if code >= CODES or not np.isnan(table[code, half]):
            raise ValueError(f"table line out of place: {line!r}")
        table[code, half] = float(match[3])
    if not np.all(np.isfinite(table)):
        raise ValueError(f"the table holds {int(np.sum(np.isfinite(table)))} of {2 * CODES} finite currents")
    if not (table[0, 0] > 0 and np.all(np.diff(table[:, 0]) > 0) and np.all(table[:, 1] > table[:, 0])):
        raise ValueError("the model's current does not rise with the code and ROUND")
    return table


DIE_LINE = re.compile(r"die (\d+) (\S+) (\S+) (\d+) ([01]) ([01]) (\S+) (\S+)")


def read_dies(text, count):
    """The testbench's line of every die, in order, and its count line."""
    dies = {}
    for line in text.splitlines():
        if not line.startswith("die "):
            continue
        match = DIE_LINE.fullmatch(line.strip())
        if not match:
            raise ValueError(f"garbled die line: {line!r}")
        index = int(match[1])
        if index in dies:
            raise ValueError(f"die {index} printed twice")
        try:
            numbers = [float(match[group]) for group in (2, 3, 7, 8)]
        except ValueError:
            raise ValueError(f"garbled die line: {line!r}") from None
        if not all(math.isfinite(number) for number in numbers):
            raise ValueError(f"die {index}: a value is not finite")
        code = int(match[4])
        if code >= CODES:
            raise ValueError(f"die {index}: code {code} is not a code")
        dies[index] = Die(numbers[0], numbers[1], code, int(match[5]), int(match[6]), numbers[2], numbers[3])
    if sorted(dies) != list(range(count)):
        raise ValueError(f"the testbench printed {len(dies)} of {count} dies")
    if printed(text, "dies") != count:
        raise ValueError(f"the testbench read {printed(text, 'dies'):g} dies, {count} written")
    return [dies[index] for index in range(count)]


# MODEL RELATION
def model_trim(table, factor, offset_ma=0.0):
    """Code and trimmed current that the model gives a die: the highest code whose current with
    ROUND low is at or below the target shifted by the offset (code 0 if none), then ROUND high."""
    below = np.nonzero(factor * table[:, 0] <= TARGET_MA + offset_ma)[0]
    code = int(below[-1]) if below.size else 0
    return code, float(factor * table[code, 1])


def normal_fit(values):
    """Mean and sample standard deviation."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError(f"a normal fit needs at least two finite values, got {values.tolist()}")
    return float(np.mean(values)), float(np.std(values, ddof=1))


def estimate_spreads(samples, table):
    """Die factor of each sample (its current before trim over the model's at code 16, ROUND
    low) and its target offset (its trimmed current less the model's for the same die)."""
    if not samples:
        raise ValueError("no transistor samples")
    factors = np.array([sample.pretrim_ma / table[START_CODE, 0] for sample in samples])
    offsets = np.array([sample.trimmed_ma - model_trim(table, factor)[1]
                        for sample, factor in zip(samples, factors)])
    return factors, offsets


def draw_dies(factor_fit, offset_fit, count, seed):
    generator = np.random.default_rng(seed)
    factors = generator.normal(factor_fit[0], factor_fit[1], count)
    offsets = generator.normal(offset_fit[0], offset_fit[1], count)
    if np.any(factors <= 0):
        raise ValueError("a drawn die factor is not positive")
    return factors, offsets


def write_dies(path, factors, offsets):
    Path(path).write_text("".join(f"{factor:.9e} {offset:.9e}\n" for factor, offset in zip(factors, offsets)))


# SUMMARY
def summarise(dies, table):
    trimmed = np.array([die.trimmed_ma for die in dies])
    pretrim = np.array([die.pretrim_ma for die in dies])
    codes = [die.code for die in dies]
    expected = [model_trim(table, die.factor, die.offset_ma)[0] for die in dies]
    return {
        "dies": len(dies),
        "outside_window": int(np.sum((trimmed < WINDOW_MA[0]) | (trimmed > WINDOW_MA[1]))),
        "out_of_range": sum(die.out_of_range for die in dies),
        "round_low": sum(1 - die.round_on for die in dies),
        "code_min": min(codes),
        "code_max": max(codes),
        "codes_off_relation": sum(code != closed for code, closed in zip(codes, expected)),
        "trimmed_mean_ma": float(np.mean(trimmed)),
        "trimmed_sigma_ma": float(np.std(trimmed, ddof=1)),
        "trimmed_min_ma": float(np.min(trimmed)),
        "trimmed_max_ma": float(np.max(trimmed)),
        "pretrim_mean_ma": float(np.mean(pretrim)),
        "pretrim_sigma_ma": float(np.std(pretrim, ddof=1)),
    }


def draw(picture, dies, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes = [die.code for die in dies]
    trimmed = [die.trimmed_ma for die in dies]
    pretrim = [die.pretrim_ma for die in dies]
    figure, (code_axes, current_axes) = plt.subplots(1, 2, figsize=(7.5, 3.6), dpi=100)
    code_axes.hist(codes, bins=np.arange(CODES + 1) - 0.5, color="tab:blue", edgecolor="white", linewidth=0.5)
    code_axes.set_xlim(-0.5, CODES - 0.5)
    code_axes.set_xlabel("final trim code")
    code_axes.set_ylabel("dies")
    low = min(14.0, math.floor(min(pretrim + trimmed)))
    high = max(26.0, math.ceil(max(pretrim + trimmed)))
    bins = np.arange(low, high + 0.01, 0.2)
    current_axes.hist(pretrim, bins=bins, color="tab:grey", alpha=0.6, label="before trim (code 16)")
    current_axes.hist(trimmed, bins=bins, color="tab:blue", edgecolor="white", linewidth=0.3, label="after trim")
    for limit in WINDOW_MA:
        current_axes.axvline(limit, color="tab:red", linewidth=0.8)
    current_axes.set_xlabel("core quiescent current (mA)")
    current_axes.legend(fontsize=7)
    for axes in (code_axes, current_axes):
        axes.grid(True, linewidth=0.4)
    figure.suptitle(title, fontsize=7.5)
    figure.tight_layout()
    figure.savefig(picture, metadata={"Software": GENERATOR})
    plt.close(figure)


# RECORD
def record(arguments):
    work = Path(arguments.work)
    work.mkdir(parents=True, exist_ok=True)

    samples = read_samples(arguments.samples_folder, arguments.samples)
    parameters, record_path = load_record(arguments.record)
    if parameters is None:
        print("model parameters: the defaults of model/eskel_model.sv (no tt record of the model bench)")
    else:
        print(f"model parameters: tt record {record_path} ({parameters['iq_code0_ma']:.4f} mA at code 0, "
              f"{parameters['iq_lsb_ma']:.4f} mA per code)")

    compile_testbench(work, parameters)
    table = read_table(run_testbench(work, "+table", "table.log"))
    print(f"model current at factor 1: {table[0, 0]:.4f} mA at code 0, {table[START_CODE, 0]:.4f} mA at code 16, "
          f"{table[CODES - 1, 0]:.4f} mA at code 31, ROUND low")

    # SPREADS FROM THE TRANSISTOR SAMPLES
    factors, offsets = estimate_spreads(samples, table)
    factor_fit, offset_fit = normal_fit(factors), normal_fit(offsets)
    trimmed = [sample.trimmed_ma for sample in samples]
    print(f"transistor samples: {len(samples)} from {arguments.samples_folder}, trimmed {min(trimmed):.3f} to "
          f"{max(trimmed):.3f} mA (sigma {np.std(trimmed, ddof=1):.3f} mA), codes "
          f"{min(sample.code for sample in samples)} to {max(sample.code for sample in samples)}")
    print(f"die_factor_mean = {factor_fit[0]:.5f}")
    print(f"die_factor_sigma = {factor_fit[1]:.5f}")
    print(f"target_offset_mean_ma = {offset_fit[0]:.4f}")
    print(f"target_offset_sigma_ma = {offset_fit[1]:.4f}")
    print(f"correlation of die factor and target offset in the samples: {np.corrcoef(factors, offsets)[0, 1]:.3f}")

    # DIES THROUGH THE LOGIC
    dies_file = work / "dies.txt"
    drawn = draw_dies(factor_fit, offset_fit, arguments.dies, arguments.seed)
    write_dies(dies_file, *drawn)
    dies = read_dies(run_testbench(work, f"+dies={dies_file.name}", "dies.log"), arguments.dies)
    echoed = ([die.factor for die in dies], [die.offset_ma for die in dies])
    if not np.allclose(echoed, drawn, rtol=1e-8, atol=1e-9):
        raise ValueError("the testbench trimmed other dies than those drawn")
    lines = [f"{die.factor:.6f} {die.offset_ma:.5f} {die.code} {die.round_on} {die.out_of_range} "
             f"{die.trimmed_ma:.5f} {die.pretrim_ma:.5f}" for die in dies]
    (work / "trimmed.txt").write_text("factor offset_ma code round out_of_range trimmed_ma pretrim_ma\n"
                                      + "\n".join(lines) + "\n")

    summary = summarise(dies, table)
    print(f"dies drawn with seed {arguments.seed}, trimmed by trim_sar in Icarus around the model")
    for name, value in summary.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")

    relation = "its default code to current" if parameters is None else "code to current fitted at tt"
    title = (f"Eskel real-number model ({relation}) with trim_sar in Icarus, {len(dies)} dies, seed {arguments.seed}\n"
             f"die factor N({factor_fit[0]:.4f}, {factor_fit[1]:.4f}) and target offset "
             f"N({offset_fit[0]:+.3f}, {offset_fit[1]:.3f} mA)\nfitted to {arguments.source}")
    draw(arguments.picture, dies, title)
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("samples_folder", help="the trim bench's folder of signoff sim, holding tt_sample_N")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--record", action="append", default=[], help="model bench record, first found is used")
    parser.add_argument("--dies", type=int, default=300)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--work", default="build/model/trim_histogram")
    parser.add_argument("--picture", default="doc/trim_histogram.png")
    parser.add_argument("--source", default="30 transistor mismatch samples of the trim at tt")
    arguments = parser.parse_args(argv)
    try:
        record(arguments)
    except (OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
