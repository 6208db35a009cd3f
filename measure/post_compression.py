import re
import sys

from measure import cli, rf
from measure.compression import compression_points
from measure.waveform import read_wrdata

# FILE CONVENTION
# One table of drive levels, one transient record per level (compression_0.txt,
# compression_1.txt, ...), or one stepped record whose drive changes every DWELL seconds
# from START on. A folder holds exactly one of the three.
TABLE = "compression.txt"
STEPPED = "compression_steps.txt"
START = 5.0e-6
DWELL = 10e-9
TABLE_COLUMNS = ("pin_dbm", "pout_dbm")
RECORD = re.compile(r"compression_(\d+)\.txt")
RECORD_VECTORS = rf.PORT_VECTORS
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


def stepped_powers(path):
    """Powers of each drive level of a stepped record, from the end of each window."""
    columns = read_wrdata(path, RECORD_VECTORS.values())
    time = columns["time"]
    count = int((time[-1] - START) / DWELL + 1e-6)
    if count < 1:
        raise ValueError(f"{path} ends before its first drive level")
    levels = []
    for level in range(count):
        end = START + (level + 1) * DWELL
        keep = time <= end * (1 + 1e-12)
        wave = {key: columns[name][keep] for key, name in RECORD_VECTORS.items()}
        levels.append(window_powers(time[keep], wave))
    return levels


def sweep(directory):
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
        levels = stepped_powers(stepped)
        return [level[0] for level in levels], [level[1] for level in levels]
    if records:
        levels = [record_powers(path) for _, path in records]
        return [level[0] for level in levels], [level[1] for level in levels]
    columns = read_wrdata(table, TABLE_COLUMNS[1:], scale=TABLE_COLUMNS[0])
    return columns[TABLE_COLUMNS[0]], columns[TABLE_COLUMNS[1]]


def figures(directory):
    pin, pout = sweep(directory)
    points = compression_points(pin, pout)
    return {key: points[key] for key in ("op1db_dbm", "ip1db_dbm", "gain_ss_db")}


if __name__ == "__main__":
    sys.exit(cli.main(figures))
