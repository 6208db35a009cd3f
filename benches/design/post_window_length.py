import sys

from measure import cli, rf
from measure.post_large_signal import FILE, PERIODS, VECTORS, level_figures
from measure.waveform import read_wrdata

WINDOW_ENDS_NS = (10, 100, 300, 600)              # after the drive onset


def figures(directory):
    columns = read_wrdata(directory / FILE, VECTORS.values())
    time = columns["time"]
    onset = rf.drive_onset(time, columns[VECTORS["envelope"]])
    values = {}
    for end_ns in WINDOW_ENDS_NS:
        end = onset + 1e-9 * end_ns
        if end > time[-1] * (1 + 1e-12):
            raise ValueError(f"record ends {1e9 * (time[-1] - onset):.1f} ns after the onset, before {end_ns} ns")
        p_out, p_in, p_pa, p_vdd = level_figures(columns, end)
        values[f"psat_{end_ns}ns_dbm"] = rf.dbm(p_out)
        values[f"drain_eff_{end_ns}ns_pct"] = 100.0 * rf.drain_efficiency(p_out, p_pa)
    return values


if __name__ == "__main__":
    sys.exit(cli.main(figures))
