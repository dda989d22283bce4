"""Readers for ngspice wrdata files."""

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the time axis and one array per requested name.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two samples")
    header = [name.lower() for name in lines[0].split()]
    if not header or header[0] != "time":
        raise WaveformError(f"{path}: the first column is not time")
    columns = {}
    for name in names:
        key = name.lower()
        if key not in header:
            raise WaveformError(f"{path}: no column {name}")
        columns[name] = header.index(key)
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: not finite")
        rows.append(values)
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return time, {name: data[:, index] for name, index in columns.items()}
