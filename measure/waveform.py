"""Window averages and integrals."""

import numpy as np

from . import MeasureError


def window_mean(time, value, start, stop):
    """Time average of a waveform over [start, stop], by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if stop <= start:
        raise MeasureError("window has no length")
    if time[0] > start or time[-1] < stop:
        raise MeasureError(
            f"window {start:.4g} to {stop:.4g} s lies outside the data {time[0]:.4g} to {time[-1]:.4g} s")

    # Interpolate the window's ends
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside],
                        [np.interp(stop, time, value)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def band_rms(freq, density, f_low, f_high):
    """Root of the integral of density squared from f_low to f_high.

    `density` is a spectral density in units per root hertz on an ascending
    grid that spans the band. Between grid points the power density is taken
    as a power law of frequency, which is exact for white and 1/f noise.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.size != density.size or freq.size < 2:
        raise MeasureError("frequency and density differ in length or are too short")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("frequency grid is not ascending and positive")
    if freq[0] > f_low or freq[-1] < f_high:
        raise MeasureError(
            f"grid {freq[0]:.4g} to {freq[-1]:.4g} Hz does not span {f_low:.4g} to {f_high:.4g} Hz")
    if np.any(density <= 0):
        raise MeasureError("density of zero or less in the grid")

    # Clip the grid to the band
    log_power = np.log(density ** 2)
    inside = (freq > f_low) & (freq < f_high)
    f = np.concatenate(([f_low], freq[inside], [f_high]))
    p = np.exp(np.interp(np.log(f), np.log(freq), log_power))

    # Integrate each segment as a power law
    ratio = f[1:] / f[:-1]
    slope = np.log(p[1:] / p[:-1]) / np.log(ratio)
    flat = np.abs(slope + 1) < 1e-9
    exponent = np.where(flat, 1.0, slope + 1)
    segment = np.where(flat, p[:-1] * f[:-1] * np.log(ratio),
                       p[:-1] * f[:-1] * (ratio ** exponent - 1) / exponent)
    return float(np.sqrt(np.sum(segment)))


def settling_time(time, value, t_start, tolerance, final=None):
    """Time from t_start until the waveform stays within tolerance of its final level.

    `tolerance` is absolute, in the waveform's unit. The final level is the
    last value unless `final` gives it. A waveform that never leaves its final
    level after t_start, or comes within the tolerance only at its last point,
    raises MeasureError.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size != value.size or time.size < 2:
        raise MeasureError("time and waveform differ in length or are too short")
    if final is None:
        final = value[-1]
    outside = np.nonzero(np.abs(value - final) > tolerance)[0]
    if outside.size == 0 or time[outside[-1]] < t_start:
        raise MeasureError("the waveform never leaves its end value after the start")
    if outside[-1] >= time.size - 2:
        raise MeasureError("the waveform has not settled by the end of the run")
    return time[outside[-1] + 1] - t_start



def running_mean(time, value, window, at):
    """Mean of a waveform over the `window` before each of the times `at`."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    at = np.asarray(at, dtype=float)
    if time.size != value.size or time.size < 2:
        raise MeasureError("time and waveform differ in length or are too short")
    if window <= 0:
        raise MeasureError("window has no length")
    if time[0] > at.min() - window or time[-1] < at.max():
        raise MeasureError(
            f"{at.min() - window:.4g} to {at.max():.4g} s lies outside the data "
            f"{time[0]:.4g} to {time[-1]:.4g} s")

    # Integrate once, then difference the integral over each window
    area = np.concatenate(([0.0], np.cumsum((value[1:] + value[:-1]) * np.diff(time) / 2)))
    return (np.interp(at, time, area) - np.interp(at - window, time, area)) / window



def twice_averaged(time, value, window, at):
    """Mean over the `window` before each of the times `at`, taken twice.

    The two passes make a triangular window of twice the length, under which
    a ripple whose period P is much shorter than the window falls by about
    (P / pi window) squared. The data must begin two windows before `at`.
    """
    time = np.asarray(time, dtype=float)
    at = np.asarray(at, dtype=float)
    first_at = time[:np.searchsorted(time, at.max()) + 1]
    first_at = first_at[first_at >= time[0] + window]
    if first_at.size < 2:
        raise MeasureError("the data are shorter than one window")
    return running_mean(first_at, running_mean(time, value, window, first_at), window, at)


def movement(time, value, start, stop, window, points=2000):
    """Largest less smallest of a waveform's average over [start, stop].

    The average at each time is twice_averaged over `window`, so the data must
    begin two windows before `start`. It is read at `points` times spread
    evenly over [start, stop].
    """
    if stop <= start:
        raise MeasureError("window has no length")
    means = twice_averaged(time, value, window, np.linspace(start, stop, points))
    return float(means.max() - means.min())
