import sys

from measure import cli, rf, stepped

WINDOW_ENDS_NS = (10, 100, 300, 600)              # after the drive onset


def figures(directory):
    columns = stepped.read(directory / stepped.FILE)
    time = columns["time"]
    onset = rf.drive_onset(time, columns[stepped.VECTORS["envelope"]])
    values = {}
    for end_ns in WINDOW_ENDS_NS:
        end = onset + 1e-9 * end_ns
        if end > time[-1] * (1 + 1e-12):
            raise ValueError(f"record ends {1e9 * (time[-1] - onset):.1f} ns after the onset, before {end_ns} ns")
        level = stepped.window(columns, end)
        values[f"psat_{end_ns}ns_dbm"] = rf.dbm(level.pout_w)
        values[f"drain_eff_{end_ns}ns_pct"] = 100.0 * rf.drain_efficiency(level.pout_w, level.p_pa_w)
    return values


if __name__ == "__main__":
    sys.exit(cli.main(figures))
