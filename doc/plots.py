"""Draws the datasheet plots from the records of a signoff run of eskel."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from doc.run_records import CORNERS, ROOT, RUN, RecordError, Run
from measure import rf, sparam, stepped

OUT = ROOT / "doc"
SIZE = (5.2, 3.6)
WIDE = (9.0, 3.6)
DPI = 90
TRIM_WINDOW_MA = (18.8, 21.2)
CODES = 32


class NotDrawn(Exception):
    pass


def corners_of(run, bench):
    found = [corner for corner in CORNERS if (run.spec / bench / corner).is_dir()]
    if not found:
        raise NotDrawn(f"the run has no {bench} records")
    return found


def title(axes, run, bench, what, corners):
    where = ", ".join(corners) if len(corners) < len(CORNERS) else "five corners"
    axes.set_title(f"{what}, {where}\n{run.netlist_words(bench, corners[0])}, commit {run.commit()}",
                   fontsize=8)


def finish(figure, target):
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


# DRIVE SWEEP

def large_signal(run, target):
    corners = corners_of(run, "large_signal")
    figure, (power, efficiency) = plt.subplots(1, 2, figsize=WIDE)
    for corner in corners:
        levels = stepped.levels(run.corner_folder("large_signal", corner) / stepped.FILE)
        pin = np.array([rf.dbm(level.pin_w) for level in levels])
        pout = np.array([rf.dbm(level.pout_w) for level in levels])
        drain = [100 * rf.drain_efficiency(level.pout_w, level.p_pa_w) for level in levels]
        added = [100 * rf.power_added_efficiency(level.pout_w, level.pin_w, level.p_pa_w + level.p_vdd_w)
                 for level in levels]
        line, = power.plot(pin, pout, "o-", markersize=3, label=f"{corner} output")
        power.plot(pin, pout - pin, "--", color=line.get_color(), linewidth=0.9)
        efficiency.plot(pin, drain, "o-", markersize=3, color=line.get_color(), label=corner)
        efficiency.plot(pin, added, "--", color=line.get_color(), linewidth=0.9)
    power.set_xlabel("input power delivered (dBm)")
    power.set_ylabel("output power (dBm), solid; gain (dB), dashed")
    efficiency.set_xlabel("input power delivered (dBm)")
    efficiency.set_ylabel("drain efficiency, solid; PAE, dashed (%)")
    for axes in (power, efficiency):
        axes.grid(True, linewidth=0.4)
    efficiency.legend(fontsize=7)
    title(power, run, "large_signal", "Output power and gain at 3.0 GHz", corners)
    title(efficiency, run, "large_signal", "Efficiency at 3.0 GHz", corners)
    finish(figure, target)


# S-PARAMETERS

def small_signal(run, target):
    corners = corners_of(run, "small_signal")
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in corners:
        two_port = sparam.differential_mode(
            sparam.read_network(run.corner_folder("small_signal", corner) / "small_signal.txt"))
        frequency = two_port.f / 1e9
        line, = axes.plot(frequency, 20 * np.log10(np.abs(two_port.s[:, 1, 0])), label=f"{corner} S21")
        axes.plot(frequency, 20 * np.log10(np.abs(two_port.s[:, 0, 0])), "--", color=line.get_color(),
                  linewidth=0.9)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("Sdd21, solid; Sdd11, dashed (dB)")
    axes.set_xlim(0.5, 6.0)
    axes.set_ylim(-40, 30)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=7)
    title(axes, run, "small_signal", "Differential S-parameters, package included", corners)
    finish(figure, target)


# TRIM

def trim_codes(run, target):
    if "tt" not in corners_of(run, "model"):
        raise NotDrawn("the model bench has no tt record")
    printed = run.printed("model", "tt", ("codes.log",))
    missing = [code for code in range(CODES) if f"iq_ma_code{code}" not in printed]
    if missing:
        raise RecordError(f"the model bench printed no held current at codes {missing}")
    for name in ("iq_code0_ma", "iq_lsb_ma"):
        run.figure("model", "tt", name)
    current = [printed[f"iq_ma_code{code}"] for code in range(CODES)]
    fitted = run.printed("model", "tt")

    figure, axes = plt.subplots(figsize=SIZE)
    codes = np.arange(CODES)
    axes.plot(codes, current, "o", markersize=4, label="held code, ROUND low")
    axes.plot(codes, fitted["iq_code0_ma"] + fitted["iq_lsb_ma"] * codes, linewidth=0.9, label="model line")
    for bound in TRIM_WINDOW_MA:
        axes.axhline(bound, color="grey", linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("core quiescent current (mA)")
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=7)
    title(axes, run, "model", "Core current against the held code", ["tt"])
    finish(figure, target)


def mismatch(run, target, samples=None):
    run = samples or run
    try:
        trimmed = run.row_values("iq_trimmed_mismatch")
        untrimmed = run.row_values("iq_pretrim_mismatch")
    except RecordError as error:
        raise NotDrawn(f"{error} (the mismatch samples need make SAMPLES=30 or signoff run)") from None
    corners = [corner for corner in CORNERS if corner in trimmed]
    figure, axes = plt.subplots(figsize=SIZE)
    for position, corner in enumerate(corners):
        if corner not in untrimmed:
            raise RecordError(f"the mismatch samples at {corner} have no current before trim")
        spread = np.linspace(-0.15, 0.15, len(untrimmed[corner]))
        axes.plot(position + spread, untrimmed[corner], "x", color="tab:red", markersize=4,
                  label="before trim, code 16" if position == 0 else None)
        spread = np.linspace(-0.15, 0.15, len(trimmed[corner]))
        axes.plot(position + spread, trimmed[corner], "o", color="tab:blue", markersize=3,
                  label="after trim" if position == 0 else None)
    for bound in TRIM_WINDOW_MA:
        axes.axhline(bound, color="grey", linewidth=0.8)
    axes.set_xticks(range(len(corners)), corners)
    axes.set_ylabel("core quiescent current (mA)")
    axes.grid(True, axis="y", linewidth=0.4)
    axes.legend(fontsize=7)
    title(axes, run, "trim", "Mismatch samples, trim logic co-simulated", corners)
    finish(figure, target)


PLOTS = {
    "large_signal.png": large_signal,
    "small_signal.png": small_signal,
    "trim_codes.png": trim_codes,
    "trim_mismatch.png": mismatch,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=RUN, type=Path, help="eskel run folder")
    parser.add_argument("-o", "--output", default=OUT, type=Path, help="folder for the PNGs")
    parser.add_argument("--mismatch", type=Path, help="run folder of the mismatch samples, if not the same")
    parser.add_argument("--every", action="store_true", help="fail unless every plot is drawn")
    arguments = parser.parse_args(argv)
    skipped = []
    try:
        run = Run(arguments.run)
        samples = Run(arguments.mismatch) if arguments.mismatch else None
        arguments.output.mkdir(parents=True, exist_ok=True)
        for name, draw in PLOTS.items():
            try:
                if draw is mismatch:
                    draw(run, arguments.output / name, samples)
                else:
                    draw(run, arguments.output / name)
                print(f"plots: wrote {arguments.output / name}")
            except NotDrawn as reason:
                skipped.append(name)
                print(f"plots: {name} not drawn: {reason}")
    except (RecordError, OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 1 if arguments.every and skipped else 0


if __name__ == "__main__":
    sys.exit(main())
