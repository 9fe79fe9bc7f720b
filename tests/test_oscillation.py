"""Tank oscillation measurements"""

import numpy as np
import pytest

from measure import MeasureError
from measure.oscillation import (A_MIN, cycle_amplitudes, frequency, rising_crossings,
                                 sustains, t90, window_frequency)

F0 = 2.44e9


def tank(amplitude, duration=15e-9, step=2e-12, phase=0.3):
    """Differential tank voltage for a single-ended envelope amplitude(t)."""
    time = np.arange(0, duration, step)
    return time, 2 * amplitude(time) * np.sin(2 * np.pi * F0 * time + phase)


def test_amplitude_is_single_ended_peak():
    time, diff = tank(lambda t: 0.15 + 0 * t)
    _, amplitudes = cycle_amplitudes(time, diff)
    assert amplitudes == pytest.approx(0.15, rel=0.005)


def test_frequency_of_sine():
    time, diff = tank(lambda t: 0.15 + 0 * t)
    assert frequency(time, diff) == pytest.approx(F0, rel=1e-4)


def test_window_frequency_of_rising_frequency():
    # The frequency rises by 10 MHz over 20 ns, so 10 to 19 ns averages F0 + 7.25 MHz.
    slope = 10e6 / 20e-9
    time = np.arange(0, 20e-9, 1e-12)
    diff = np.sin(2 * np.pi * (F0 * time + slope * time ** 2 / 2))
    print("window frequency of a chirp over its second half")
    assert window_frequency(time, diff, 10e-9, 19e-9) == pytest.approx(F0 + 7.25e6, abs=0.2e6)


def test_window_frequency_outside_data_or_short_fails():
    time, diff = tank(lambda t: 0.15 + 0 * t)
    print("window frequency beyond the data and over less than a period")
    with pytest.raises(MeasureError, match="outside the data"):
        window_frequency(time, diff, 10e-9, 20e-9)
    with pytest.raises(MeasureError, match="no whole period"):
        window_frequency(time, diff, 5e-9, 5.3e-9)


def test_rising_crossing_is_not_falling():
    time = np.arange(0, 1e-9, 1e-12)
    diff = np.sin(2 * np.pi * 2e9 * time)
    crossings = rising_crossings(time, diff)
    assert crossings[0] == pytest.approx(0.5e-9, abs=1e-12)
    assert rising_crossings(time, -diff)[0] == pytest.approx(0.25e-9, abs=1e-12)


def test_steady_oscillation_sustains():
    time, diff = tank(lambda t: 0.15 - 0.05 * np.exp(-t / 3e-9))
    _, amplitudes = cycle_amplitudes(time, diff)
    assert sustains(amplitudes)


def test_decaying_ring_does_not_count():
    # A tank of loop gain 0.9 and Q 10 rings down with tau = 2Q / (0.1 w0).
    tau = 2 * 10 / (0.1 * 2 * np.pi * F0)
    time, diff = tank(lambda t: 0.12 * np.exp(-t / tau))
    _, amplitudes = cycle_amplitudes(time, diff)
    assert not sustains(amplitudes)


def test_small_oscillation_does_not_count():
    time, diff = tank(lambda t: 0.9 * A_MIN + 0 * t)
    _, amplitudes = cycle_amplitudes(time, diff)
    assert not sustains(amplitudes)


def test_too_few_cycles_fails():
    time, diff = tank(lambda t: 0.15 + 0 * t, duration=1e-9)
    with pytest.raises(MeasureError):
        frequency(time, diff)
    with pytest.raises(MeasureError):
        cycle_amplitudes(np.arange(10.0), np.ones(10))


def test_t90_of_exponential_start():
    # Envelope 1 - exp(-(t - t_start)/tau) reaches 90% at tau ln 10.
    t_start, tau = 10e-9, 40e-9
    envelope = lambda t: 0.15 * np.clip(1 - np.exp(-(t - t_start) / tau), 0, None)
    time, diff = tank(envelope, duration=600e-9, step=20e-12)
    centres, amplitudes = cycle_amplitudes(time, diff)
    rise, final = t90(centres, amplitudes, t_start, time[-1], final_window=100e-9)
    assert final == pytest.approx(0.15, rel=0.01)
    assert rise == pytest.approx(tau * np.log(10), abs=1e-9)


def test_t90_of_dead_tank_is_run_length():
    time, diff = tank(lambda t: 0.02 + 0 * t, duration=400e-9, step=20e-12)
    centres, amplitudes = cycle_amplitudes(time, diff)
    rise, final = t90(centres, amplitudes, 10e-9, 400e-9, final_window=100e-9)
    assert rise == pytest.approx(390e-9)
    assert final < A_MIN
