"""Tank oscillation: cycles, amplitude, frequency, start-up."""

import numpy as np

from . import MeasureError

# Least single-ended peak amplitude that counts as oscillation
A_MIN = 0.08


def rising_crossings(time, diff):
    """Times at which the differential tank voltage rises through zero."""
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    if time.shape != diff.shape or time.size < 2:
        raise MeasureError("time and tank voltage differ in length or are too short")

    # Interpolate each sign change from below to above
    below = diff[:-1] < 0
    above = diff[1:] >= 0
    index = np.nonzero(below & above)[0]
    fraction = -diff[index] / (diff[index + 1] - diff[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def cycle_amplitudes(time, diff):
    """Single-ended peak amplitude of each whole cycle.

    Returns (centres, amplitudes): the middle time of each cycle between two
    rising zero crossings, and a quarter of the peak-to-peak differential
    voltage in it, which is the single-ended peak for a balanced tank.
    """
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    crossings = rising_crossings(time, diff)
    if crossings.size < 2:
        raise MeasureError("fewer than two rising zero crossings: no whole cycle")

    # Peak-to-peak within each cycle
    edges = np.searchsorted(time, crossings)
    amplitudes = np.array([
        (diff[start:stop].max() - diff[start:stop].min()) / 4
        if stop > start else 0.0
        for start, stop in zip(edges[:-1], edges[1:])])
    centres = (crossings[:-1] + crossings[1:]) / 2
    return centres, amplitudes


def frequency(time, diff, cycles=10):
    """Oscillation frequency over the last `cycles` whole periods."""
    crossings = rising_crossings(time, diff)
    if crossings.size < cycles + 1:
        raise MeasureError(
            f"{crossings.size} rising crossings, {cycles + 1} needed for {cycles} periods")
    return cycles / (crossings[-1] - crossings[-1 - cycles])


def window_frequency(time, diff, start, stop):
    """Mean oscillation frequency over every whole period between start and stop."""
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    if stop <= start:
        raise MeasureError("window has no length")
    if time.size < 2 or time[0] > start or time[-1] < stop:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the data")
    crossings = rising_crossings(time, diff)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if crossings.size < 2:
        raise MeasureError(f"no whole period between {start:.4g} and {stop:.4g} s")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def sustains(amplitudes, cycles=10, ratio=0.9, a_min=A_MIN):
    """True where the tank keeps oscillating rather than ringing down.

    The mean amplitude of the last `cycles` cycles must be at least `ratio`
    of that of the first `cycles`, and at least a_min.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.size < 2 * cycles:
        return False
    first = amplitudes[:cycles].mean()
    last = amplitudes[-cycles:].mean()
    return bool(last >= ratio * first and last >= a_min)


def t90(centres, amplitudes, t_start, t_stop, final_window=0.3e-6, a_min=A_MIN):
    """Time from t_start to the first cycle at 90% of the final amplitude.

    The final amplitude is the mean over the last final_window before t_stop.
    Where it is under a_min the tank never started, and the whole run length
    t_stop - t_start is returned so that the figure fails its limit.
    Returns (t90, final amplitude).
    """
    centres = np.asarray(centres, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if t_stop <= t_start:
        raise MeasureError("run ends before it starts")

    # Final amplitude
    last = centres >= t_stop - final_window
    if not np.any(last):
        return t_stop - t_start, 0.0
    final = amplitudes[last].mean()
    if final < a_min:
        return t_stop - t_start, final

    # First cycle at 90%
    reached = np.nonzero((amplitudes >= 0.9 * final) & (centres >= t_start))[0]
    return centres[reached[0]] - t_start, final
