"""Figure output."""

import math
import sys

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


def run(bench, main):
    """Run a post script, turning a failed measurement into exit status 1.

    A missing environment variable counts as a failed measurement, because
    the post script cannot know its run without it.
    """
    try:
        main()
    except (MeasureError, KeyError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        sys.exit(1)
