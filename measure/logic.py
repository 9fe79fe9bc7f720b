"""Wake-up logic: stimulus and checks."""

import numpy as np

from . import MeasureError


def manchester(bits):
    """Chips of Manchester-coded bits, a one sent as mark then space."""
    chips = []
    for bit in bits:
        if bit not in (0, 1):
            raise MeasureError(f"bit {bit!r} is neither 0 nor 1")
        chips += [1, 0] if bit else [0, 1]
    return chips


def signature_chips(text, count=32):
    """Chips of a hexadecimal signature, the first sent from its top bit."""
    try:
        value = int(text, 16)
    except (TypeError, ValueError):
        raise MeasureError(f"signature {text!r} is not hexadecimal")
    if value >> count:
        raise MeasureError(f"signature {text} has more than {count} chips")
    return [(value >> (count - 1 - index)) & 1 for index in range(count)]


def flip_chips(chips, positions):
    """Chips with those at the given positions inverted."""
    chips = list(chips)
    for position in positions:
        if not 0 <= position < len(chips):
            raise MeasureError(f"chip {position} lies outside {len(chips)} chips")
        chips[position] ^= 1
    return chips


def envelope(chips, start, chip_time, level, edge):
    """Carrier envelope of OOK chips as (time, value) points of a PWL source.

    The envelope is zero before `start` and after the last chip, and each
    change of level takes `edge`, centred on the chip boundary.
    """
    if edge <= 0 or edge >= chip_time:
        raise MeasureError(f"edge {edge} s must lie between zero and the chip time")
    if start < edge:
        raise MeasureError(f"start {start} s leaves no room for the first edge")

    # Levels at each boundary, with silence on both sides
    levels = [0] + list(chips) + [0]
    points = [(0.0, 0.0)]
    for index in range(1, len(levels)):
        if levels[index] == levels[index - 1]:
            continue
        boundary = start + (index - 1) * chip_time
        points.append((boundary - edge / 2, level * levels[index - 1]))
        points.append((boundary + edge / 2, level * levels[index]))
    return points


def high_intervals(time, value, threshold):
    """Intervals in which a waveform lies above a threshold.

    Returns an array of (rise, fall) times, each crossing interpolated. An
    interval still high at the end falls at the last time point.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value differ in length or are too short")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")

    # Interpolate each crossing
    high = value > threshold
    change = np.nonzero(high[1:] != high[:-1])[0]
    fraction = (threshold - value[change]) / (value[change + 1] - value[change])
    crossings = time[change] + fraction * (time[change + 1] - time[change])

    # Pair rises with falls
    edges = list(crossings)
    if high[0]:
        edges.insert(0, time[0])
    if high[-1]:
        edges.append(time[-1])
    return np.array(edges).reshape(-1, 2)


def check_wake(wake, listen, expected, window):
    """Problems with a wake against its expectation and the listen window.

    `wake` and `listen` are interval arrays from high_intervals. Where
    `expected` is true, wake must first rise within `window` (start, stop);
    where it is false, wake must never rise. Wake must never be high outside
    listen.
    """
    problems = []

    # Expected rise
    if expected:
        if len(wake) == 0:
            problems.append("no wake")
        elif not window[0] <= wake[0][0] <= window[1]:
            problems.append(
                f"wake at {wake[0][0] * 1e6:.2f} us, expected from "
                f"{window[0] * 1e6:.2f} to {window[1] * 1e6:.2f} us")
    elif len(wake) > 0:
        problems.append(f"wake at {wake[0][0] * 1e6:.2f} us")

    # Wake inside listen
    for rise, fall in wake:
        if not any(start <= rise and fall <= stop for start, stop in listen):
            problems.append(
                f"wake from {rise * 1e6:.2f} to {fall * 1e6:.2f} us outside listen")
    return problems


def check_duty_cycle(en, settle, listen, first_edge, clock_period, period, on_time,
                     settle_cycles, end, tolerance):
    """Problems with en, settle and listen against the duty cycle.

    Each signal is an interval array from high_intervals of a run that ends
    at `end`. `first_edge` is the first clock edge after reset, at which en
    must rise, and every edge must lie within `tolerance` of its clock edge.
    A fall cut off by the end of the run is not checked.
    """
    problems = []
    if len(en) == 0:
        return ["en never rises"]

    def near(actual, wanted):
        return abs(actual - wanted) <= tolerance

    def compare(name, actual, wanted):
        if not near(actual, wanted):
            problems.append(f"{name} at {actual * 1e6:.3f} us, expected {wanted * 1e6:.3f} us")

    for index, (rise, fall) in enumerate(en):
        start = first_edge + index * period * clock_period
        stop = start + on_time * clock_period
        settle_end = start + settle_cycles * clock_period

        # Enable
        compare("en rise", rise, start)
        compare("en fall", fall, min(stop, end))

        # Settle at the start of the on-phase
        found = [interval for interval in settle if near(interval[0], start)]
        if len(found) != 1:
            problems.append(f"no settle pulse from {start * 1e6:.3f} us")
        else:
            compare("settle fall", found[0][1], min(settle_end, end))

        # Listen for the rest of it
        if settle_end >= end:
            continue
        found = [interval for interval in listen if near(interval[0], settle_end)]
        if len(found) != 1:
            problems.append(f"no listen window from {settle_end * 1e6:.3f} us")
        else:
            compare("listen fall", found[0][1], min(stop, end))

    # Nothing between the on-phases
    for name, intervals in (("settle", settle), ("listen", listen)):
        for rise, fall in intervals:
            if not any(start - tolerance <= rise and fall <= stop + tolerance
                       for start, stop in en):
                problems.append(f"{name} high from {rise * 1e6:.3f} us outside en")
    return problems
