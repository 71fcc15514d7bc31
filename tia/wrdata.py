"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import re
from pathlib import Path

import numpy as np

from .measure import MeasurementError

SCALES = ("frequency", "time", "i-sweep")
MIN_ROWS = 10

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
NUMBER_RE = re.compile(NUMBER)
FOREIGN_RE = re.compile(r"[^0-9eE.+\- \t\n]")


def read_wrdata(path, scale=None, real=(), cplx=(), min_rows=MIN_ROWS, repeated_scale=False):
    """Read a wrdata file into a dict of name -> array.

    A name written in two adjacent columns is returned as one complex array.
    The scale, the real columns and the complex columns named in the call
    must be present, of that kind. `wrdata FILE all` writes the scale once
    more as the first vector; with repeated_scale that copy must be there,
    equal to the scale, and is dropped.
    """
    path = Path(path)
    name = path.name
    if not path.is_file():
        raise MeasurementError(f"{name}: missing")
    try:
        text = path.read_text(encoding="ascii")
    except UnicodeDecodeError:
        raise MeasurementError(f"{name}: garbled (not plain text)") from None
    if not text.strip():
        raise MeasurementError(f"{name}: empty")

    # ngspice ends every row with a newline, so a missing one means a cut file
    if not text.endswith("\n"):
        raise MeasurementError(f"{name}: truncated (the last row has no line end)")
    lines = text.split("\n")[:-1]
    while lines and not lines[-1].strip():
        lines.pop()

    header = lines[0].split()
    if repeated_scale and (len(header) < 2 or header[1] != header[0]):
        raise MeasurementError(f"{name}: the scale is not repeated as the first vector")
    kept = [header[0]] + header[2:] if repeated_scale else header
    columns = _columns(name, kept)
    rows = lines[1:]
    if len(rows) < min_rows:
        raise MeasurementError(f"{name}: truncated ({len(rows)} rows, at least {min_rows} needed)")

    values = _parse_rows(name, header, rows)
    if repeated_scale:
        if not np.array_equal(values[:, 0], values[:, 1]):
            raise MeasurementError(f"{name}: the repeated {header[0]} column differs from the scale")
        values = np.delete(values, 1, axis=1)
        header = kept
    data = {}
    for column, (first, width) in columns.items():
        block = values[:, first:first + width]
        data[column] = block[:, 0] if width == 1 else block[:, 0] + 1j * block[:, 1]

    _check_scale(name, header[0], data[header[0]])
    if scale is not None and header[0] != scale:
        raise MeasurementError(f"{name}: the scale is {header[0]}, not {scale}")
    for column in real:
        _need(name, data, column, complex_wanted=False)
    for column in cplx:
        _need(name, data, column, complex_wanted=True)
    return data


def _columns(name, header):
    """Map each vector name to its first column and width (1 real, 2 complex)."""
    if not header or NUMBER_RE.fullmatch(header[0]):
        raise MeasurementError(f"{name}: no header line of vector names")
    if header[0] not in SCALES:
        raise MeasurementError(
            f"{name}: the first column is {header[0]}, not a frequency, time or current sweep")
    if header.count(header[0]) > 1:
        raise MeasurementError(f"{name}: the scale appears twice (wr_singlescale not set?)")

    columns = {header[0]: (0, 1)}
    index = 1
    while index < len(header):
        vector = header[index]
        if NUMBER_RE.fullmatch(vector):
            raise MeasurementError(f"{name}: header column {index + 1} is a number, not a name")
        if vector in columns:
            raise MeasurementError(f"{name}: column {vector} appears twice")
        width = 1
        while index + width < len(header) and header[index + width] == vector:
            width += 1
        if width > 2:
            raise MeasurementError(f"{name}: column {vector} appears {width} times in a row")
        columns[vector] = (index, width)
        index += width
    return columns


def _parse_rows(name, header, rows):
    block = "\n".join(rows) + "\n"
    counts = [len(row.split()) for row in rows]
    for number, count in enumerate(counts, start=2):
        if count != len(header):
            kind = "short" if count < len(header) else "long"
            raise MeasurementError(
                f"{name}: line {number} is {kind} ({count} values, {len(header)} columns)")

    # fast path first, the token search only to name the bad value
    try:
        if FOREIGN_RE.search(block):
            raise ValueError
        values = np.array(block.split(), dtype=float).reshape(len(rows), len(header))
    except ValueError:
        for number, row in enumerate(rows, start=2):
            for position, token in enumerate(row.split()):
                if not NUMBER_RE.fullmatch(token):
                    raise MeasurementError(
                        f"{name}: line {number}, column {header[position]}: "
                        f"{token!r} is not a number") from None
        raise MeasurementError(f"{name}: garbled rows") from None

    bad = np.argwhere(~np.isfinite(values))
    if len(bad):
        row, column = bad[0]
        raise MeasurementError(f"{name}: line {row + 2}, column {header[column]} is not finite")
    return values


def _check_scale(name, scale, values):
    step = np.diff(values)
    if scale in ("frequency", "i-sweep") and np.any(step <= 0):
        row = int(np.argmax(step <= 0)) + 3
        raise MeasurementError(f"{name}: {scale} does not strictly increase at line {row}")
    if scale == "time" and np.any(step < 0):
        row = int(np.argmax(step < 0)) + 3
        raise MeasurementError(f"{name}: time goes backwards at line {row}")


def _need(name, data, column, complex_wanted):
    if column not in data:
        raise MeasurementError(f"{name}: no column {column}")
    if np.iscomplexobj(data[column]) != complex_wanted:
        kind = "complex (two columns)" if complex_wanted else "real (one column)"
        raise MeasurementError(f"{name}: column {column} is not {kind}")
