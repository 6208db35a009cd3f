import sys

import numpy as np

from measure import cli, rf, stepped
from measure.compression import compression_points

PAD = "v(vdd_pa_pad)"


def figures(directory):
    columns = stepped.read(directory / stepped.FILE, [PAD, *rf.STRESS_VECTORS])
    levels = stepped.levels_of(columns)

    # SATURATION
    # psat is the largest output of the sweep, and the efficiencies are taken at its drive.
    top = max(levels, key=lambda level: level.pout_w)
    values = {
        "psat_dbm": rf.dbm(top.pout_w),
        "drain_eff_pct": 100.0 * rf.drain_efficiency(top.pout_w, top.p_pa_w),
        "pae_pct": 100.0 * rf.power_added_efficiency(top.pout_w, top.pin_w, top.p_pa_w + top.p_vdd_w),
        "pin_dbm": rf.dbm(top.pin_w),
        "drive_v": top.drive_v,
        "vdd_pa_psat_ma": 1e3 * top.i_pa_a,
        "vdd_psat_ma": 1e3 * top.i_vdd_a,
        "settling_db": top.settling_db,
        "settling_max_db": max((level.settling_db for level in levels), key=abs),
        "levels": len(levels),
    }

    # COMPRESSION
    values.update(compression_points([rf.dbm(level.pin_w) for level in levels],
                                     [rf.dbm(level.pout_w) for level in levels]))

    # STRESS AND SUPPLY OVER THE WHOLE DRIVE
    time = columns["time"]
    onset = rf.drive_onset(time, columns[stepped.VECTORS["envelope"]])
    pad = columns[PAD][time >= onset]
    values.update(rf.stress_peaks(columns, onset, time[-1]))
    values.update({
        "vdd_pa_pad_min_v": float(np.min(pad)),
        "vdd_pa_pad_max_v": float(np.max(pad)),
        "vdd_pa_pad_pp_v": float(np.max(pad) - np.min(pad)),
    })
    return values


if __name__ == "__main__":
    sys.exit(cli.main(figures))
