import sys

from measure import cli, rf
from measure.waveform import read_wrdata

# FILE CONVENTION
FILE = "large_signal.txt"
VECTORS = {
    **rf.PORT_VECTORS,
    "vdd_pa": "v(vdd_pa)",
    "supply_pa": "i(vvdd_pa)",
    "vdd": "v(vdd)",
    "supply": "i(vvdd)",
}
FREQUENCY = 3.0e9
LOAD_OHM = 50.0
PERIODS = 10


def figures(directory):
    columns = read_wrdata(directory / FILE, VECTORS.values())
    wave = {key: columns[name] for key, name in VECTORS.items()}
    time = columns["time"]

    p_out = rf.output_power(time, wave["out_p"], wave["out_n"], FREQUENCY, LOAD_OHM, PERIODS)
    p_in = rf.input_power(time, wave["in_p"], wave["source_p"], wave["in_n"], wave["source_n"], FREQUENCY, PERIODS)
    p_pa = rf.supply_power(time, wave["vdd_pa"], wave["supply_pa"], FREQUENCY, PERIODS)
    p_vdd = rf.supply_power(time, wave["vdd"], wave["supply"], FREQUENCY, PERIODS)
    return {
        "psat_dbm": rf.dbm(p_out),
        "drain_eff_pct": 100.0 * rf.drain_efficiency(p_out, p_pa),
        "pae_pct": 100.0 * rf.power_added_efficiency(p_out, p_in, p_pa + p_vdd),
        "pin_dbm": rf.dbm(p_in),
    }


if __name__ == "__main__":
    sys.exit(cli.main(figures))
