"""Figure output."""

import math

from . import MeasureError


def figure(name, value):
    """Print a figure as the line 'name = value' that signoff reads."""
    if value is None or not math.isfinite(value):
        raise MeasureError(f"figure {name} has no finite value: {value}")
    print(f"{name} = {value:.6g}", flush=True)
    return value


def progress(text):
    """Print a progress line."""
    print(text, flush=True)
