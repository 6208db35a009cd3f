import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def _parse(path):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    header = [name.lower() for name in lines[0].split()]
    if len(header) < 2:
        raise WaveformError(f"{path}: header names fewer than two vectors")
    for name in header:
        if _is_number(name):
            raise WaveformError(f"{path}: first line is data, not vector names (set wr_vecnames)")
    if len(lines) < 2:
        raise WaveformError(f"{path}: no data rows")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} values where the header names {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: non-numeric value") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: value is not finite")
        rows.append(values)
    return header, np.array(rows)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, vectors, scale="time", complex_values=False):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Keys are lower-case vector names and the scale. A complex vector takes two
    adjacent columns of one name (real, then imaginary).
    """
    header, table = _parse(path)
    if header[0] != scale:
        raise WaveformError(f"{path}: first column is {header[0]}, expected {scale}")
    columns = {scale: table[:, 0]}

    # VECTOR COLUMNS
    for vector in vectors:
        name = vector.lower()
        if name == scale:
            continue
        positions = [index for index, column in enumerate(header) if column == name and index > 0]
        if not positions:
            raise WaveformError(f"{path}: vector {vector} not in the file")
        if complex_values:
            if len(positions) != 2 or positions[1] != positions[0] + 1:
                raise WaveformError(f"{path}: {vector} is not one complex column pair")
            columns[name] = table[:, positions[0]] + 1j * table[:, positions[1]]
        else:
            if len(positions) != 1:
                raise WaveformError(f"{path}: {vector} appears in {len(positions)} columns")
            columns[name] = table[:, positions[0]]
    return columns
