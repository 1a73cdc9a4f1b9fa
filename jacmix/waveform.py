import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read(path, names):
    """Read a file written by ngspice's wrdata with wr_singlescale and wr_vecnames set.

    Returns (scale, vectors), where vectors maps each requested name to its
    array. A vector held in two adjacent columns of the same name (an AC
    result) comes back complex, real part first. Names match without regard
    to case, because ngspice writes them in lower case.
    """
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise WaveformError(f"{path}: cannot read waveform file ({error.strerror})") from error

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: waveform file is empty")

    header_number, header = lines[0]
    if _is_number(header[0]):
        raise WaveformError(f"{path}:{header_number}: no header of vector names (set wr_vecnames before wrdata)")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) < len(header):
            raise WaveformError(f"{path}:{number}: short row, {len(fields)} fields where the header names {len(header)}")
        if len(fields) > len(header):
            raise WaveformError(f"{path}:{number}: long row, {len(fields)} fields where the header names {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise WaveformError(f"{path}:{number}: non-numeric field {bad!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}:{number}: NaN or infinite value")
        rows.append(row)
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data rows, at least 2 are needed")

    data = np.array(rows)
    scale = data[:, 0]
    steps = np.diff(scale)
    if not np.all(steps > 0):
        row_index = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(
            f"{path}:{lines[row_index + 1][0]}: scale {header[0]} does not increase "
            f"({scale[row_index - 1]:.9g} then {scale[row_index]:.9g})"
        )

    vectors = {}
    for name in names:
        columns = [index for index in range(1, len(header)) if header[index].lower() == name.lower()]
        if not columns:
            raise WaveformError(f"{path}: no vector {name!r} (the file holds {' '.join(header[1:])})")
        if len(columns) == 1:
            vectors[name] = data[:, columns[0]]
        elif len(columns) == 2 and columns[1] == columns[0] + 1:
            vectors[name] = data[:, columns[0]] + 1j * data[:, columns[1]]
        else:
            raise WaveformError(f"{path}: vector {name!r} sits in columns {columns}, neither one column nor a real and imaginary pair")
    return scale, vectors


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True



def read_raw(path):
    """Read an ngspice raw file written with filetype=ascii.

    Returns (scale, vectors) for a sweep of two or more points, with vectors
    keyed by their lower-case names as ngspice lists them (v(xdut.outp),
    i(vdd)). A complex plot gives complex arrays and a real scale.
    """
    scale, vectors = _parse_raw(Path(path))
    if len(scale) < 2 or not np.all(np.diff(scale) > 0):
        raise WaveformError(f"{path}: scale does not increase over {len(scale)} points")
    return scale, vectors


def read_raw_point(path):
    """Read an ascii raw file of one point (an operating point or a single-frequency run)."""
    scale, vectors = _parse_raw(Path(path))
    if len(scale) != 1:
        raise WaveformError(f"{path}: {len(scale)} points where one is expected")
    return scale, vectors


def _parse_raw(path):
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read raw file ({error.strerror})") from error
    if not lines:
        raise WaveformError(f"{path}: raw file is empty")

    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip().lower()] = value.strip()
        index += 1
    if index == len(lines):
        raise WaveformError(f"{path}: no ascii variable list (set filetype=ascii before write)")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
        flags = header["flags"].split()
    except (KeyError, ValueError):
        raise WaveformError(f"{path}: raw header lacks its flags, variable count or point count") from None
    is_complex = "complex" in flags

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 3:
            raise WaveformError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1].lower())
    values_at = index + 1 + count
    if values_at >= len(lines) or not lines[values_at].startswith("Values:"):
        raise WaveformError(f"{path}: no Values section after {count} variables")

    numbers = []
    for number, line in enumerate(lines[values_at + 1:], values_at + 2):
        fields = line.split()
        if not fields:
            continue
        text = fields[-1]
        try:
            if is_complex:
                real, imaginary = text.split(",")
                value = complex(float(real), float(imaginary))
            else:
                value = float(text)
        except ValueError:
            raise WaveformError(f"{path}:{number}: non-numeric value {text!r}") from None
        numbers.append(value)
    if points < 1 or len(numbers) != count * points:
        raise WaveformError(f"{path}: {len(numbers)} values where {count} variables at {points} points need {count * points}")

    data = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: NaN or infinite value")
    vectors = {name: (data[:, column] if is_complex else data[:, column].real) for column, name in enumerate(names)}
    return data[:, 0].real, vectors
