import math
from typing import NamedTuple

import numpy as np

from measure import rf
from measure.waveform import read_wrdata

# RECORD CONVENTION
# One record of the whole transient, written by benches/large_signal.sp. v(env) is the source
# EMF of each side, stepped through the drive levels, and every level is read on the last
# PERIODS periods of its plateau.
FILE = "large_signal.txt"
FREQUENCY = 3.0e9
LOAD_OHM = 50.0
PERIODS = 10
VECTORS = {
    **rf.PORT_VECTORS,
    "vdd_pa": "v(vdd_pa)",
    "supply_pa": "i(vvdd_pa)",
    "vdd": "v(vdd)",
    "supply": "i(vvdd)",
    "envelope": "v(env)",
}


class Level(NamedTuple):
    drive_v: float                      # source EMF a side
    pin_w: float                        # fundamental power into both input pins
    pout_w: float                       # fundamental power into the 50 ohm load
    p_pa_w: float                       # VDD_PA (core rail) DC power
    p_vdd_w: float                      # VDD DC power
    phase_deg: float                    # differential output against differential input
    settling_db: float                  # output change from the window before
    i_pa_a: float                       # VDD_PA DC current
    i_vdd_a: float                      # VDD DC current


def read(path, extra=()):
    """Columns of a stepped record: the vectors of VECTORS and any extra ones."""
    return read_wrdata(path, [*VECTORS.values(), *extra])


def _window(columns, end):
    record = rf.until(columns, end)
    time = record["time"]
    wave = {key: record[name] for key, name in VECTORS.items()}
    pout = rf.output_power(time, wave["out_p"], wave["out_n"], FREQUENCY, LOAD_OHM, PERIODS)
    pin = rf.input_power(time, wave["in_p"], wave["source_p"], wave["in_n"], wave["source_n"],
                         FREQUENCY, PERIODS)
    p_pa = rf.supply_power(time, wave["vdd_pa"], wave["supply_pa"], FREQUENCY, PERIODS)
    p_vdd = rf.supply_power(time, wave["vdd"], wave["supply"], FREQUENCY, PERIODS)
    i_pa = rf.supply_current(time, wave["supply_pa"], FREQUENCY, PERIODS)
    i_vdd = rf.supply_current(time, wave["supply"], FREQUENCY, PERIODS)
    output = rf.phasor(time, wave["out_p"] - wave["out_n"], FREQUENCY, PERIODS)
    drive = rf.phasor(time, wave["in_p"] - wave["in_n"], FREQUENCY, PERIODS)
    if output == 0 or drive == 0:
        raise ValueError(f"no fundamental at the input or output in the window ending at {end:.6g} s")
    phase = math.degrees(np.angle(output / drive))
    return pin, pout, p_pa, p_vdd, phase, float(wave["envelope"][-1]), i_pa, i_vdd


def window(columns, end):
    """Level figures on the PERIODS periods that end at time end."""
    pin, pout, p_pa, p_vdd, phase, drive, i_pa, i_vdd = _window(columns, end)
    before = _window(columns, end - PERIODS / FREQUENCY)[1]
    return Level(drive, pin, pout, p_pa, p_vdd, phase, rf.dbm(pout) - rf.dbm(before), i_pa, i_vdd)


def levels_of(columns):
    """Every drive level of a stepped record, in time order.

    The phase is unwrapped from level to level, so AM-PM is the change of phase_deg over the
    sweep even where the phase passes 180 degrees.
    """
    plateaus = rf.drive_levels(columns["time"], columns[VECTORS["envelope"]], FREQUENCY, PERIODS)
    found = [window(columns, end)._replace(drive_v=level) for _, end, level in plateaus]
    phases = np.degrees(np.unwrap(np.radians([level.phase_deg for level in found])))
    return [level._replace(phase_deg=float(phase)) for level, phase in zip(found, phases)]


def levels(path):
    """Every drive level of the stepped record at path, in time order."""
    return levels_of(read(path))
