"""Tuning coverage."""

from . import MeasureError


def covered_pct(intervals, band=(2.40e9, 2.48e9)):
    """Share of the band, in percent, inside the union of the intervals.

    Each interval is a pair of frequencies in either order.
    """
    low, high = band
    if high <= low:
        raise MeasureError("band has no width")

    # Clip and merge
    pieces = sorted((max(min(a, b), low), min(max(a, b), high)) for a, b in intervals)
    covered = 0.0
    reach = low
    for start, stop in pieces:
        start = max(start, reach)
        if stop > start:
            covered += stop - start
            reach = stop
    return 100.0 * covered / (high - low)
