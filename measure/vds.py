"""Device voltage."""

import numpy as np

from . import MeasureError


def peak_vds(table, pairs):
    """Highest drain-to-source voltage over the listed devices.

    `pairs` holds (name, drain column, source column); a column may also be
    a number, for a terminal on a fixed level. Returns (volts, name).
    """
    if not pairs:
        raise MeasureError("no devices listed")

    def column(key):
        if isinstance(key, (int, float)):
            return float(key)
        if key not in table:
            raise MeasureError(f"no column {key} for the device voltage")
        return np.asarray(table[key])

    worst, worst_name = -np.inf, None
    for name, drain, source in pairs:
        vds = np.abs(column(drain) - column(source))
        peak = float(np.max(vds))
        if peak > worst:
            worst, worst_name = peak, name
    return worst, worst_name


def lowest(table, columns):
    """Lowest voltage reached on any of the listed columns.

    Returns (volts, column). An empty list or a missing column raises
    MeasureError.
    """
    if not columns:
        raise MeasureError("no nodes listed")

    worst, worst_column = np.inf, None
    for key in columns:
        if key not in table:
            raise MeasureError(f"no column {key} for the lowest voltage")
        values = np.asarray(table[key], dtype=float)
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise MeasureError(f"column {key} is empty or not finite")
        low = float(values.min())
        if low < worst:
            worst, worst_column = low, key
    return worst, worst_column
