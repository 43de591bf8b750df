#==============================================================================
# wrdata.py          Reader of ngspice wrdata files
#==============================================================================
"""Read a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames set.

The first line names the columns: the scale, then each vector; a complex vector takes two
columns under the same name (real, then imaginary). An operating point has no scale of its own:
ngspice repeats its first vector as the scale column, which is read under that vector's name.
"""

import math
from pathlib import Path

import numpy as np

from . import MeasureError


def read(path):
    """{name: array} for the scale and every vector, names in lower case; complex vectors as complex."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (did the deck run its wrdata?)")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data under the header")
    header = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: a line is not all numbers ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names in the header, but rows of another length")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    columns, index = {}, 1
    columns[header[0]] = rows[:, 0]
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = rows[:, index] + 1j * rows[:, index + 1]
            index += 2
        else:
            if name in columns and index > 1:
                raise MeasureError(f"{path}: the vector {name} is written twice")
            columns[name] = rows[:, index]
            index += 1
    return columns


def need(columns, *names, path="the data"):
    """The named columns, or a MeasureError that names the missing ones."""
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}; it has {', '.join(sorted(columns))}")
    return [columns[name.lower()] for name in names]


def finite(value, what):
    """A float, or a MeasureError where it is not a finite number."""
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{what} is not finite")
    return value
