"""ngspice raw files."""

import numpy as np


class RawFileError(ValueError):
    pass


def read_raw(path):
    """Return {name: array} from a binary or ASCII ngspice raw file of one real plot."""
    with open(path, "rb") as handle:
        data = handle.read()
    if not data:
        raise RawFileError(f"{path}: empty file")

    # parse the header
    names = []
    points = None
    count = None
    position = 0
    body_kind = None
    while position < len(data):
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header without a data section")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "no. variables":
            count = int(line.split(":", 1)[1])
        elif key == "no. points":
            points = int(line.split(":", 1)[1])
        elif key == "flags" and "complex" in line.lower():
            raise RawFileError(f"{path}: complex data is not read here")
        elif key == "variables":
            if count is None:
                raise RawFileError(f"{path}: variables before their count")
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawFileError(f"{path}: garbled variable line")
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            body_kind = key
            break
    if body_kind is None or count is None or points is None or len(names) != count:
        raise RawFileError(f"{path}: incomplete header")

    # read the values
    if body_kind == "binary":
        values = np.frombuffer(data[position:], dtype="<f8")
        if values.size < points * count:
            raise RawFileError(f"{path}: {values.size} values for {points} points of {count}")
        table = values[: points * count].reshape(points, count)
    else:
        fields = data[position:].decode("latin-1").split()
        table = np.empty((points, count))
        index = 0
        try:
            for point in range(points):
                index += 1
                for column in range(count):
                    table[point, column] = float(fields[index])
                    index += 1
        except (IndexError, ValueError) as error:
            raise RawFileError(f"{path}: garbled values ({error})") from None
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def signal(waves, name):
    """Look up a saved vector by its ngspice name, with or without v()."""
    key = name.lower()
    for candidate in (key, f"v({key})"):
        if candidate in waves:
            return waves[candidate]
    raise RawFileError(f"vector {name} is missing from the raw file")
