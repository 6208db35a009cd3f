import re
import sys

from measure import cli, rf
from measure.compression import compression_points
from measure.waveform import read_wrdata

# FILE CONVENTION
# One table of drive levels, one transient record per level (compression_0.txt,
# compression_1.txt, ...), or one stepped record whose source EMF a side, v(env), steps
# through the levels. A folder holds exactly one of the three. Each level of the stepped
# record is read on the last PERIODS periods of its plateau, and the record also gives the
# device stress over the whole drive.
TABLE = "compression.txt"
STEPPED = "compression_steps.txt"
TABLE_COLUMNS = ("pin_dbm", "pout_dbm")
RECORD = re.compile(r"compression_(\d+)\.txt")
RECORD_VECTORS = rf.PORT_VECTORS
ENVELOPE = "v(env)"
FREQUENCY = 3.0e9
LOAD_OHM = 50.0
PERIODS = 10


def window_powers(time, wave):
    p_in = rf.input_power(time, wave["in_p"], wave["source_p"], wave["in_n"], wave["source_n"], FREQUENCY, PERIODS)
    p_out = rf.output_power(time, wave["out_p"], wave["out_n"], FREQUENCY, LOAD_OHM, PERIODS)
    return rf.dbm(p_in), rf.dbm(p_out)


def record_powers(path):
    columns = read_wrdata(path, RECORD_VECTORS.values())
    wave = {key: columns[name] for key, name in RECORD_VECTORS.items()}
    return window_powers(columns["time"], wave)


def stepped_record(path):
    columns = read_wrdata(path, [*RECORD_VECTORS.values(), ENVELOPE, *rf.STRESS_VECTORS])
    levels = rf.drive_levels(columns["time"], columns[ENVELOPE], FREQUENCY, PERIODS)
    return columns, levels


def level_powers(columns, end):
    record = rf.until(columns, end)
    wave = {key: record[name] for key, name in RECORD_VECTORS.items()}
    return window_powers(record["time"], wave)


def stepped_powers(path):
    """Input and output power of each drive level of a stepped record."""
    columns, levels = stepped_record(path)
    return [level_powers(columns, end) for _, end, _ in levels]


def stepped_figures(columns, levels):
    """Settling and device stress of a stepped record.

    settling_db is the largest change of output power from the window before each level's
    settled window to that window.
    """
    changes = [level_powers(columns, end)[1] - level_powers(columns, end - PERIODS / FREQUENCY)[1]
               for _, end, _ in levels]
    time = columns["time"]
    onset = rf.drive_onset(time, columns[ENVELOPE])
    values = {"settling_db": max(changes, key=abs), "levels": len(levels)}
    values.update(rf.stress_peaks(columns, onset, time[-1]))
    return values


def sweep(directory):
    """Input and output powers of the sweep in a folder, and the stepped record's own figures."""
    records = sorted(
        (int(match.group(1)), path)
        for path in directory.iterdir()
        if (match := RECORD.fullmatch(path.name))
    )
    table = directory / TABLE
    stepped = directory / STEPPED
    if sum((table.exists(), stepped.exists(), bool(records))) > 1:
        raise ValueError(f"{directory} holds more than one form of compression record")

    if stepped.exists():
        columns, levels = stepped_record(stepped)
        powers = [level_powers(columns, end) for _, end, _ in levels]
        return [p[0] for p in powers], [p[1] for p in powers], stepped_figures(columns, levels)
    if records:
        levels = [record_powers(path) for _, path in records]
        return [level[0] for level in levels], [level[1] for level in levels], {}
    columns = read_wrdata(table, TABLE_COLUMNS[1:], scale=TABLE_COLUMNS[0])
    return columns[TABLE_COLUMNS[0]], columns[TABLE_COLUMNS[1]], {}


def figures(directory):
    pin, pout, extra = sweep(directory)
    values = compression_points(pin, pout)
    values.update(extra)
    return values


if __name__ == "__main__":
    sys.exit(cli.main(figures))
