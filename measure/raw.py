# ----------------------------------------------------------------------------
# raw.py  reader of ngspice raw files
# ----------------------------------------------------------------------------

import numpy as np


class RawError(Exception):
    pass


def _normal(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")") and "," not in name:
        return name[2:-1]
    if name.startswith("i(@") and name.endswith(")"):
        return name[2:-1]
    return name


def read(path):
    """Return the first plot of an ngspice raw file as {name: array}.

    Voltage vectors are keyed by their bare node name (v(x.a) becomes x.a),
    device values by their save name (i(@n.x[ibe]) becomes @n.x[ibe]), other
    currents as ngspice names them (i(vbat)).
    """
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error}")

    names = []
    count = points = None
    complex_data = False
    position = 0
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends before the data")
        line = blob[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "flags":
            complex_data = "complex" in line.lower()
        elif key == "no. variables":
            count = int(line.split(":", 1)[1])
        elif key == "no. points":
            points = int(line.split(":", 1)[1])
        elif key == "variables":
            if count is None:
                raise RawError(f"{path}: variables listed before their count")
            for _ in range(count):
                end = blob.find(b"\n", position)
                fields = blob[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: garbled variable line {fields}")
                names.append(_normal(fields[1]))
        elif key in ("binary", "values"):
            break

    if count is None or points is None or len(names) != count:
        raise RawError(f"{path}: incomplete header")

    if key == "binary":
        width = 2 if complex_data else 1
        data = np.frombuffer(blob, dtype="<f8", offset=position)
        if data.size < points * count * width:
            raise RawError(f"{path}: {data.size} numbers, expected {points * count * width}")
        data = data[: points * count * width].reshape(points, count * width)
        if complex_data:
            data = data[:, 0::2] + 1j * data[:, 1::2]
    else:
        if complex_data:
            raise RawError(f"{path}: complex ascii data is not read, write binary")
        values = blob[position:].decode("ascii", "replace").split()
        step = count + 1
        if len(values) < points * step:
            raise RawError(f"{path}: {len(values)} values, expected {points * step}")
        try:
            table = np.array(values[: points * step], dtype=float).reshape(points, step)
        except ValueError as error:
            raise RawError(f"{path}: garbled value: {error}")
        data = table[:, 1:]

    if points < 1:
        raise RawError(f"{path}: no points")
    result = {name: np.array(data[:, index]) for index, name in enumerate(names)}
    if not np.all(np.isfinite(np.real(data))):
        raise RawError(f"{path}: values that are not finite")
    return result


def need(vectors, name):
    """The vector called name; a missing one is an error, never a zero."""
    key = _normal(name)
    if key not in vectors:
        raise RawError(f"vector {name} is not in the raw file")
    return vectors[key]
