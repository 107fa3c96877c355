# ==============================================================================
# raw.py    ngspice raw file reader
# ==============================================================================

from pathlib import Path

import numpy as np

REQUIRED = ("plotname", "flags", "no. variables", "no. points")


class RawError(ValueError):
    """A raw file that is missing, truncated, garbled or not real data."""


def read(path):
    """Return the first plot of an ngspice raw file as {lower-case name: array}."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: cannot read raw file ({error.strerror})") from None

    fields, names, body, kind = _header(path, data)
    variables, points = _counts(path, fields, names)

    if kind == "Binary:":
        values = _binary(path, body, variables, points)
    else:
        values = _ascii(path, body, variables, points)

    bad = [name for name, column in zip(names, values.T) if not np.all(np.isfinite(column))]
    if bad:
        raise RawError(f"{path}: NaN or infinite values in {', '.join(bad)}")

    return {name: np.ascontiguousarray(column) for name, column in zip(names, values.T)}


# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------

def _header(path, data):
    fields = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header has no Binary: or Values: line")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1

        if line.strip() in ("Binary:", "Values:"):
            return fields, names, data[position:], line.strip()

        # variable lines are indented: index, name, type
        if "variables" in fields and line[:1] in ("\t", " "):
            names.append(_variable(path, line, len(names)))
            continue

        key, colon, value = line.partition(":")
        if not colon or not key.strip():
            raise RawError(f"{path}: garbled header line {line!r}")
        key = key.strip().lower()
        fields[key] = value.strip()
        if key == "variables" and value.strip():
            names.append(_variable(path, value, 0))


def _variable(path, line, index):
    parts = line.split()
    if len(parts) < 3 or parts[0] != str(index):
        raise RawError(f"{path}: garbled variable line {line.strip()!r}, expected index {index}")
    return parts[1].lower()


def _counts(path, fields, names):
    missing = [key for key in REQUIRED if key not in fields]
    if missing:
        raise RawError(f"{path}: header lacks {', '.join(missing)}")

    flags = fields["flags"].lower().split()
    if "real" not in flags or "complex" in flags:
        raise RawError(f"{path}: flags {fields['flags']!r}, only real data can be read")

    try:
        variables = int(fields["no. variables"])
        points = int(fields["no. points"])
    except ValueError:
        raise RawError(f"{path}: garbled variable or point count in header") from None
    if variables < 1 or points < 1:
        raise RawError(f"{path}: {variables} variables and {points} points, no data")

    if len(names) != variables:
        raise RawError(f"{path}: header lists {len(names)} variables, expected {variables}")
    if len(set(names)) != len(names):
        raise RawError(f"{path}: duplicate variable names")

    return variables, points


# ------------------------------------------------------------------------------
# Data
# ------------------------------------------------------------------------------

def _binary(path, body, variables, points):
    size = variables * points * 8
    if len(body) < size:
        raise RawError(f"{path}: truncated, {len(body)} data bytes of {size} "
                       f"({points} points x {variables} variables x 8)")

    # Another plot may follow, anything else means a wrong point count.
    rest = body[size:]
    if rest.strip() and not rest.startswith(b"Title:"):
        raise RawError(f"{path}: {len(rest)} bytes after the last point, not a new plot")

    return np.frombuffer(body, dtype="<f8", count=variables * points).reshape(points, variables)


def _ascii(path, body, variables, points):
    text = body.decode("latin-1")
    following = text.find("\nTitle:")
    if following >= 0:
        text = text[:following]

    tokens = text.split()
    size = (variables + 1) * points
    if len(tokens) < size:
        raise RawError(f"{path}: truncated, {len(tokens)} values of {size}")
    if len(tokens) > size:
        raise RawError(f"{path}: {len(tokens) - size} values after the last point")

    try:
        table = np.array(tokens, dtype=float).reshape(points, variables + 1)
    except ValueError:
        raise RawError(f"{path}: garbled number in Values: section") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise RawError(f"{path}: point indices out of sequence in Values: section")

    return table[:, 1:]
