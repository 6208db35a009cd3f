import sys

import numpy as np

from measure import cli, rf
from measure.waveform import read_wrdata

# FILE CONVENTION
# One record of the whole transient. v(env) is the source EMF of each side, stepped through
# the drive levels, and every level is read on the last PERIODS periods of its plateau.
FILE = "large_signal.txt"
VECTORS = {
    **rf.PORT_VECTORS,
    "vdd_pa": "v(vdd_pa)",
    "supply_pa": "i(vvdd_pa)",
    "vdd": "v(vdd)",
    "supply": "i(vvdd)",
    "envelope": "v(env)",
    "vdd_pa_pad": "v(vdd_pa_pad)",
}
FREQUENCY = 3.0e9
LOAD_OHM = 50.0
PERIODS = 10


def level_figures(columns, end):
    record = rf.until(columns, end)
    wave = {key: record[name] for key, name in VECTORS.items()}
    time = record["time"]
    p_out = rf.output_power(time, wave["out_p"], wave["out_n"], FREQUENCY, LOAD_OHM, PERIODS)
    p_in = rf.input_power(time, wave["in_p"], wave["source_p"], wave["in_n"], wave["source_n"], FREQUENCY, PERIODS)
    p_pa = rf.supply_power(time, wave["vdd_pa"], wave["supply_pa"], FREQUENCY, PERIODS)
    p_vdd = rf.supply_power(time, wave["vdd"], wave["supply"], FREQUENCY, PERIODS)
    return p_out, p_in, p_pa, p_vdd


def figures(directory):
    columns = read_wrdata(directory / FILE, [*VECTORS.values(), *rf.STRESS_VECTORS])
    time = columns["time"]
    envelope = columns[VECTORS["envelope"]]
    levels = rf.drive_levels(time, envelope, FREQUENCY, PERIODS)

    # SATURATION
    # psat is the largest output of the sweep, and the efficiencies are taken at its drive.
    powers = [level_figures(columns, end) for _, end, _ in levels]
    best = int(np.argmax([p_out for p_out, *_ in powers]))
    p_out, p_in, p_pa, p_vdd = powers[best]
    _, end, drive = levels[best]
    p_before = level_figures(columns, end - PERIODS / FREQUENCY)[0]

    # STRESS AND SUPPLY OVER THE WHOLE DRIVE
    onset = rf.drive_onset(time, envelope)
    pad = columns[VECTORS["vdd_pa_pad"]][time >= onset]
    values = {
        "psat_dbm": rf.dbm(p_out),
        "drain_eff_pct": 100.0 * rf.drain_efficiency(p_out, p_pa),
        "pae_pct": 100.0 * rf.power_added_efficiency(p_out, p_in, p_pa + p_vdd),
        "pin_dbm": rf.dbm(p_in),
        "drive_v": drive,
        "settling_db": rf.dbm(p_out) - rf.dbm(p_before),
        "levels": len(levels),
    }
    values.update(rf.stress_peaks(columns, onset, time[-1]))
    values.update({
        "vdd_pa_pad_min_v": float(np.min(pad)),
        "vdd_pa_pad_max_v": float(np.max(pad)),
        "vdd_pa_pad_pp_v": float(np.max(pad) - np.min(pad)),
    })
    return values


if __name__ == "__main__":
    sys.exit(cli.main(figures))
