"""ngspice raw files"""

import numpy as np


class RawFileError(ValueError):
    pass


def read(path, names=None):
    """Return the vectors of the last plot in a binary or ASCII raw file, by lower-case name."""
    data = open(path, "rb").read()
    if not data:
        raise RawFileError(f"{path}: empty raw file")
    position, plot = 0, None
    while position < len(data):
        plot, position = _plot(data, position, path)
    wanted = [name.lower() for name in names] if names else list(plot)
    missing = [name for name in wanted if name not in plot]
    if missing:
        raise RawFileError(f"{path}: no vector {', '.join(missing[:5])}")
    return {name: plot[name] for name in wanted}


def _plot(data, position, path):
    header = {}
    variables = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends early")
        line = data[position:end].decode("latin-1")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header["no. variables"])
            for _ in range(count):
                end = data.find(b"\n", position)
                words = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3:
                    raise RawFileError(f"{path}: garbled variable line")
                variables.append(words[1].lower())
            continue
        if key in ("binary", "values"):
            break
        header[key] = value.strip()
    count, points = len(variables), int(header.get("no. points", -1))
    if not variables or points < 0:
        raise RawFileError(f"{path}: header without variables or points")
    if "complex" in header.get("flags", ""):
        raise RawFileError(f"{path}: complex plots are not read")
    if key == "binary":
        size = count * points * 8
        if position + size > len(data):
            raise RawFileError(f"{path}: truncated, {points} points announced")
        table = np.frombuffer(data, dtype="<f8", count=count * points, offset=position).reshape(points, count)
        position += size
    else:
        rows = []
        for _ in range(points):
            values = []
            while len(values) < count:
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: truncated, {points} points announced")
                words = data[position:end].split()
                position = end + 1
                if words:
                    values.append(float(words[-1]))
            rows.append(values)
        table = np.array(rows, dtype=float).reshape(points, count)
    while position < len(data) and data[position:position + 1] in b"\r\n":
        position += 1
    return {name: table[:, index].copy() for index, name in enumerate(variables)}, position
