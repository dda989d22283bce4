"""Reader for ngspice raw files, binary or ASCII, real data."""

from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def read_raw(path):
    """Return a dict of vector name (lower case) to array, from the file's first plot."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such file")
    blob = path.read_bytes()
    header = {}
    names = []
    offset = 0
    while True:
        end = blob.find(b"\n", offset)
        if end < 0:
            raise RawError(f"{path}: header ends early")
        line = blob[offset:end].decode("latin-1").strip()
        offset = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", 0))
            for _ in range(count):
                end = blob.find(b"\n", offset)
                fields = blob[offset:end].decode("latin-1").split()
                offset = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: bad variable line")
                names.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            kind = line[:-1].lower()
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()
    if "complex" in header.get("flags", "").lower():
        raise RawError(f"{path}: complex data is not read here")
    count = len(names)
    points = int(header.get("no. points", 0))
    if count == 0 or points == 0:
        raise RawError(f"{path}: no data")
    if kind == "binary":
        data = np.frombuffer(blob, dtype="<f8", count=count * points, offset=offset)
    else:
        tokens = blob[offset:].decode("latin-1").split()
        values = []
        position = 0
        for _ in range(points):
            position += 1  # point index
            values.extend(float(token) for token in tokens[position:position + count])
            position += count
        data = np.array(values)
    if data.size != count * points:
        raise RawError(f"{path}: {data.size} values, expected {count * points}")
    data = data.reshape(points, count)
    return {name: data[:, index] for index, name in enumerate(names)}
