"""Small-signal responses."""

import numpy as np

from . import MeasureError


def _crossing(f_a, g_a, f_b, g_b, level):
    """Frequency where the gain passes level, interpolated in log f and dB."""
    x_a, x_b = np.log10(f_a), np.log10(f_b)
    y_a, y_b = 20 * np.log10(g_a), 20 * np.log10(g_b)
    y = 20 * np.log10(level)
    return 10 ** (x_a + (y - y_a) * (x_b - x_a) / (y_b - y_a))


def corners(freq, gain):
    """Lower and upper -3 dB frequencies and the midband (peak) gain.

    `gain` is the magnitude of a band-pass response on an ascending
    frequency grid. A corner that lies outside the sweep raises MeasureError.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.abs(np.asarray(gain))
    if freq.size != gain.size or freq.size < 3:
        raise MeasureError("frequency and gain differ in length or are too short")
    if np.any(np.diff(freq) <= 0) or np.any(freq <= 0):
        raise MeasureError("frequency grid is not ascending and positive")
    if np.any(gain <= 0):
        raise MeasureError("gain of zero in the response")

    peak = int(np.argmax(gain))
    midband = gain[peak]
    level = midband / np.sqrt(2)

    # Lower corner, searching down from the peak
    below = np.nonzero(gain[:peak] < level)[0]
    if below.size == 0:
        raise MeasureError("no lower -3 dB point in the sweep")
    i = below[-1]
    f_low = _crossing(freq[i], gain[i], freq[i + 1], gain[i + 1], level)

    # Upper corner, searching up from the peak
    above = np.nonzero(gain[peak:] < level)[0]
    if above.size == 0:
        raise MeasureError("no upper -3 dB point in the sweep")
    j = peak + above[0]
    f_high = _crossing(freq[j - 1], gain[j - 1], freq[j], gain[j], level)
    return f_low, f_high, midband
