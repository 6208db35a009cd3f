"""Draws the datasheet plots from the records of a signoff run at tt."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import rf, stepped
from measure.compression import compression_points
from measure.waveform import read_wrdata

RUN = Path("build/signoff/eskel")
OUT = Path("doc")
WINDOW = 2e-9                                   # last six periods of the saturated record


def compression(record, target):
    levels = stepped.levels(record)
    pin = np.array([rf.dbm(level.pin_w) for level in levels])
    pout = np.array([rf.dbm(level.pout_w) for level in levels])
    points = compression_points(pin, pout)

    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    axes.plot(pin, pout, "o-", label="output power")
    axes.plot(pin, pout - pin, "s--", label="gain")
    if "op1db_dbm" in points:
        axes.axhline(points["op1db_dbm"], color="grey", linewidth=0.8, label="output 1 dB compression")
    axes.set_xlabel("input power (dBm)")
    axes.set_ylabel("dBm, dB")
    axes.set_title("Eskel at 3.0 GHz, tt, extracted core")
    axes.grid(True, linewidth=0.4)
    axes.legend()
    figure.tight_layout()
    figure.savefig(target)


def waveform(record, target):
    columns = read_wrdata(record, ["v(rfout_p)", "v(rfout_n)"])
    time = columns["time"]
    keep = time >= time[-1] - WINDOW
    differential = columns["v(rfout_p)"][keep] - columns["v(rfout_n)"][keep]

    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    axes.plot(1e9 * (time[keep] - time[keep][0]), differential)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("RFOUT_P - RFOUT_N (V)")
    axes.set_title("Saturated output into 50 ohm, tt, extracted core")
    axes.grid(True, linewidth=0.4)
    figure.tight_layout()
    figure.savefig(target)


def main(arguments):
    run = Path(arguments[0]) if arguments else RUN
    folder = run / "spec/large_signal/tt"
    if not folder.is_dir():
        print(f"run make first: there is no {folder}", file=sys.stderr)
        return 1
    record = folder / stepped.FILE
    compression(record, OUT / "compression.png")
    waveform(record, OUT / "output_waveform.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
