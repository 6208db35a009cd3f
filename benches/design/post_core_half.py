import sys

import numpy as np

from measure import cli, rf
from measure.waveform import read_wrdata

FILE = "core_half.txt"
VECTORS = ["v(out_p)", "v(out_n)", "i(vdrain_p)", "i(vdrain_n)"]
FREQUENCY = 3.0e9
LOAD_OHM = 50.0
PERIODS = 10
EARLIER = 50e-9                                 # second window, to show the hold nodes have settled


def fundamentals(time, columns):
    drain_p = abs(rf.phasor(time, columns["i(vdrain_p)"], FREQUENCY, PERIODS))
    drain_n = abs(rf.phasor(time, columns["i(vdrain_n)"], FREQUENCY, PERIODS))
    p_out = rf.output_power(time, columns["v(out_p)"], columns["v(out_n)"], FREQUENCY, LOAD_OHM, PERIODS)
    return drain_p, drain_n, p_out


def mean(time, signal):
    grid = time[-1] - np.arange(PERIODS * 256) * (PERIODS / FREQUENCY / (PERIODS * 256))
    return float(np.mean(np.interp(grid, time, signal)))


def figures(directory):
    columns = read_wrdata(directory / FILE, VECTORS)
    time = columns["time"]
    drain_p, drain_n, p_out = fundamentals(time, columns)

    # Same figures 50 ns before the end
    keep = time <= time[-1] - EARLIER
    early = {name: values[keep] for name, values in columns.items()}
    drain_early, _, p_early = fundamentals(early["time"], early)

    return {
        "drain_fundamental_ma": 1e3 * drain_p,
        "drain_fundamental_n_ma": 1e3 * drain_n,
        "pout_dbm": rf.dbm(p_out),
        "drain_drift_pct": 100.0 * (drain_p - drain_early) / drain_p,
        "pout_drift_db": rf.dbm(p_out) - rf.dbm(p_early),
        "drain_dc_ma": 1e3 * mean(time, columns["i(vdrain_p)"]),
    }


if __name__ == "__main__":
    sys.exit(cli.main(figures))
