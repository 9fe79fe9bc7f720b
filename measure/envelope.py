"""Fits of the envelope model"""

import numpy as np
from scipy.optimize import least_squares

from . import MeasureError
from .waveform import window_mean


def _check_series(time, *values, least=3):
    """Arrays of equal length, ascending time, finite values."""
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(value, dtype=float) for value in values]
    if any(array.shape != time.shape for array in arrays) or time.size < least:
        raise MeasureError("series differ in length or are too short")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not ascending")
    if not all(np.all(np.isfinite(array)) for array in [time] + arrays):
        raise MeasureError("series holds a value that is not finite")
    return [time] + arrays


def recovery_time(time, value, start, stop):
    """Time constant of an exponential settling between start and stop.

    Fits value = final + (first - final) exp(-(t - start) / tau) to the
    points inside the window and returns tau. A window with fewer than four
    points, or a settling that does not decay, raises MeasureError.
    """
    time, value = _check_series(time, value)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 4:
        raise MeasureError(f"fewer than four points from {start:.4g} to {stop:.4g} s")
    t = time[inside] - start
    v = value[inside]
    span = t[-1]

    # Fit final level, step and rate
    def residual(p):
        final, step, rate = p
        return final + step * np.exp(-rate * t / span) - v

    guess = [v[-1], v[0] - v[-1], 5.0]
    fit = least_squares(residual, guess, bounds=([-np.inf, -np.inf, 0.01], [np.inf, np.inf, 1e4]))
    final, step, rate = fit.x
    if not fit.success or abs(step) == 0 or rate <= 0.011 or rate >= 0.99e4:
        raise MeasureError("no exponential settling in the window")
    return span / rate


def first_order(time, target, tau, start=None):
    """Response of tau dy/dt = target - y, exact for a target linear between points.

    The output starts at the first target value unless `start` gives it.
    """
    time, target = _check_series(time, target, least=2)
    if tau <= 0:
        raise MeasureError("time constant of zero or less")
    out = np.empty_like(target)
    out[0] = target[0] if start is None else start
    for i in range(1, time.size):
        step = time[i] - time[i - 1]
        decay = np.exp(-step / tau)
        slope = (target[i] - target[i - 1]) / step
        out[i] = (target[i] - slope * tau
                  + (out[i - 1] - target[i - 1] + slope * tau) * decay)
    return out


def detector_fit(time, amplitude, det, centre, tau_guess=40e-9):
    """Static curve and pole of a detector from its input and output.

    Fits det = first_order(D(amplitude), tau) with
    D(A) = d0 + d1 (A - centre) + d2 (A - centre)^2, starting from the
    first detector value. Returns (d0, d1, d2, tau).
    """
    time, amplitude, det = _check_series(time, amplitude, det, least=8)
    if np.ptp(amplitude) <= 0:
        raise MeasureError("amplitude never changes, so no curve can be fitted")
    offset = amplitude - centre
    scale = np.ptp(amplitude)

    # Fit the curve and the log of the pole
    def residual(p):
        d0, d1, d2, log_tau = p
        curve = d0 + d1 * offset + d2 * offset ** 2
        return first_order(time, curve, np.exp(log_tau), start=det[0]) - det

    slope = np.polyfit(offset, det, 1)[0]
    guess = [np.median(det), slope, 0.0, np.log(tau_guess)]
    fit = least_squares(residual, guess, x_scale=[1e-3, 1e-3 / scale, 1e-3 / scale ** 2, 0.1])
    if not fit.success:
        raise MeasureError(f"detector fit failed: {fit.message}")
    d0, d1, d2, log_tau = fit.x
    return d0, d1, d2, float(np.exp(log_tau))


def bandpass_response(freq, gain, f_low1, f_low2, f_high):
    """Magnitude of G s^2 / ((s + wl1)(s + wl2)) / (1 + s/wh)."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    wl1, wl2, wh = (2 * np.pi * f for f in (f_low1, f_low2, f_high))
    return np.abs(gain * s ** 2 / ((s + wl1) * (s + wl2)) / (1 + s / wh))


def bandpass_fit(freq, gain):
    """Midband gain, two high-pass corners and one low-pass corner.

    Fits bandpass_response to a measured magnitude in dB over the whole
    sweep. Returns (gain, f_low1, f_low2, f_high) with f_low1 <= f_low2.
    """
    freq, gain = _check_series(freq, np.abs(np.asarray(gain, dtype=float)), least=8)
    if np.any(freq <= 0) or np.any(gain <= 0):
        raise MeasureError("frequency or gain of zero or less")
    peak = int(np.argmax(gain))
    if peak in (0, freq.size - 1):
        raise MeasureError("gain peaks at the end of the sweep, not a band-pass")

    # Fit in dB, corners in log frequency
    def residual(p):
        midband, low1, low2, high = np.exp(p)
        return 20 * np.log10(bandpass_response(freq, midband, low1, low2, high) / gain)

    level = gain[peak] / np.sqrt(2)
    low = freq[:peak][gain[:peak] < level]
    high = freq[peak:][gain[peak:] < level]
    f_low = low[-1] if low.size else freq[0]
    f_high = high[0] if high.size else freq[-1]
    guess = np.log([gain[peak], f_low / 1.5, f_low / 1.5, f_high])
    fit = least_squares(residual, guess)
    if not fit.success:
        raise MeasureError(f"baseband fit failed: {fit.message}")
    midband, low1, low2, high = np.exp(fit.x)
    low1, low2 = sorted((low1, low2))
    return float(midband), float(low1), float(low2), float(high)


def soft_limit(linear, quiescent, high, low):
    """Output held smoothly between low and high, slope one at the quiescent level."""
    linear = np.asarray(linear, dtype=float)
    up = (high - quiescent) * np.tanh(linear / (high - quiescent))
    down = (quiescent - low) * np.tanh(linear / (quiescent - low))
    return quiescent + np.where(linear > 0, up, down)


def limit_fit(linear, output, quiescent):
    """Levels high and low of soft_limit that fit output against linear.

    `linear` is the output that gain alone would give, as a step from the
    quiescent level, and `output` the level reached. Each side needs at
    least two points.
    """
    linear = np.asarray(linear, dtype=float)
    output = np.asarray(output, dtype=float)
    if linear.shape != output.shape:
        raise MeasureError("linear and output differ in length")
    levels = []
    for side in (1, -1):
        chosen = side * linear > 0
        if np.count_nonzero(chosen) < 2:
            raise MeasureError("fewer than two points on one side of the quiescent level")
        x = side * linear[chosen]
        y = side * (output[chosen] - quiescent)
        if np.any(y <= 0):
            raise MeasureError("an output moved against its linear step")

        # Fit the headroom on this side
        def residual(p):
            return np.exp(p[0]) * np.tanh(x / np.exp(p[0])) - y

        fit = least_squares(residual, [np.log(2 * y.max())])
        levels.append(quiescent + side * float(np.exp(fit.x[0])))
    return levels[0], levels[1]


def ratio_db(value, reference):
    """Magnitude of the ratio of two positive figures, in dB."""
    if value <= 0 or reference <= 0:
        raise MeasureError(f"ratio of {value:.4g} to {reference:.4g}: both must be positive")
    return abs(20 * np.log10(value / reference))


def resonance(freq, impedance):
    """Peak, quality and frequency of a resonance.

    Returns (peak impedance, Q, peak frequency), Q from the -3 dB points,
    each interpolated linearly. A peak or a -3 dB point outside the sweep
    raises MeasureError.
    """
    freq, impedance = _check_series(freq, np.abs(np.asarray(impedance, dtype=float)))
    peak = int(np.argmax(impedance))
    if peak in (0, freq.size - 1):
        raise MeasureError("impedance peaks at the end of the sweep")

    # Find the half-power points
    level = impedance[peak] / np.sqrt(2)
    below = np.nonzero(impedance[:peak] < level)[0]
    above = peak + np.nonzero(impedance[peak:] < level)[0]
    if below.size == 0 or above.size == 0:
        raise MeasureError("a half-power point lies outside the sweep")
    i, j = below[-1], above[0]
    low = np.interp(level, [impedance[i], impedance[i + 1]], [freq[i], freq[i + 1]])
    high = np.interp(level, [impedance[j], impedance[j - 1]], [freq[j], freq[j - 1]])
    return float(impedance[peak]), float(freq[peak] / (high - low)), float(freq[peak])


def locked_pull(step, current, offset, amplitude, recovery):
    """Amplitude step per injected current on the oscillator's own frequency.

    A current `current` at `offset` (rad/s) from the free-running frequency
    locks at sin phi = offset A / ((w0/2Q) R I) and lifts the amplitude by
    (R/k) I cos phi, where (w0/2Q) R = (R/k) / recovery. Given the measured
    `step` and the pulled `amplitude`, returns R/k.
    """
    if current <= 0 or recovery <= 0 or step <= 0:
        raise MeasureError("step, current and recovery time must be positive")
    pull = step / current
    for _ in range(100):
        sine = offset * amplitude * recovery / (pull * current)
        if abs(sine) >= 1:
            raise MeasureError("the current is outside its lock range")
        updated = step / (current * np.sqrt(1 - sine ** 2))
        if abs(updated - pull) <= 1e-12 * pull:
            return float(updated)
        pull = updated
    raise MeasureError("the locked pull does not converge")


def source_emf(dbm):
    """Peak EMF of a 50 ohm source with this available power in dBm."""
    return float(np.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10)))


def keyed_step(time, value, key, stop, window=0.2e-6):
    """Step of a waveform at the end of a mark against the space before it.

    The space is the `window` before `key`, where the mark starts, and the
    mark the `window` before `stop`, where it ends.
    """
    if window <= 0 or stop - window < key:
        raise MeasureError(f"a mark from {key:.4g} to {stop:.4g} s is shorter than its window")
    return (window_mean(time, value, stop - window, stop)
            - window_mean(time, value, key - window, key))


def threshold_power(swing_at, target, low, high, resolution):
    """Lowest input power, to within `resolution` dB, whose swing reaches `target`.

    `swing_at(power)` returns the swing at a power in dBm and must rise with
    it. Bisects between `low` and `high`, which must bracket the target, until
    the bracket is no wider than `resolution`. Returns (power, swing, width,
    steps): the bracket's upper end, the swing there, the bracket's width and
    every (power, swing) tried, in order.
    """
    if not low < high or resolution <= 0:
        raise MeasureError(f"no bracket from {low} to {high} dBm at {resolution} dB")
    steps = []

    # Try a power and keep its swing
    def swing(power):
        value = swing_at(power)
        if not np.isfinite(value):
            raise MeasureError(f"swing at {power:.3f} dBm is not finite")
        steps.append((power, value))
        return value

    # Check the bracket
    swing_low, swing_high = swing(low), swing(high)
    if swing_low >= target:
        raise MeasureError(f"swing {swing_low:.4g} at {low} dBm already reaches {target:.4g}")
    if swing_high < target:
        raise MeasureError(f"swing {swing_high:.4g} at {high} dBm stays under {target:.4g}")

    # Halve the bracket
    while high - low > resolution:
        middle = (low + high) / 2
        value = swing(middle)
        if value >= target:
            high, swing_high = middle, value
        else:
            low = middle

    # Refuse a swing that falls anywhere with rising power
    ordered = [value for _, value in sorted(steps)]
    if any(later < earlier for earlier, later in zip(ordered, ordered[1:])):
        raise MeasureError("the swing does not rise with power over the powers tried")
    return high, swing_high, high - low, steps
