"""ngspice wrdata tables."""

import os

import numpy as np

from . import MeasureError


def read_table(path, names=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to array. Every name in `names` must be
    present. A missing or empty file, a short or non-numeric line, or fewer
    than two rows raises MeasureError.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")

    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # Header of vector names
    header = lines[0].split()
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated column in header {header}")

    # Rows of numbers
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not finite")
    table = {name: data[:, i] for i, name in enumerate(header)}

    # Columns asked for
    for name in names or []:
        if name not in table:
            raise MeasureError(f"{path}: no column {name}; it has {header}")
    return table
