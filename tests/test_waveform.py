"""Window averages and noise integrals"""

import numpy as np
import pytest

from measure import MeasureError
from measure.report import figure
from measure.waveform import (band_rms, movement, running_mean, settling_time, twice_averaged,
                              window_mean)


def test_window_mean_of_step():
    time = np.array([0, 1.0, 1.0 + 1e-9, 3.0])
    value = np.array([0, 0, 1.0, 1.0])
    assert window_mean(time, value, 0.5, 1.5) == pytest.approx(0.5, abs=1e-6)
    assert window_mean(time, value, 2.0, 3.0) == pytest.approx(1.0)


def test_window_outside_data_fails():
    with pytest.raises(MeasureError):
        window_mean([0, 1], [0, 0], 0.5, 1.5)
    with pytest.raises(MeasureError):
        window_mean([0, 1], [0, 0], 0.8, 0.2)


def test_white_and_flicker_noise():
    freq = np.logspace(2, 8, 121)
    white = band_rms(freq, np.full_like(freq, 1e-8), 1e3, 1e6)
    assert white == pytest.approx(1e-8 * np.sqrt(1e6 - 1e3), rel=1e-6)
    flicker = band_rms(freq, np.sqrt(1e-12 / freq), 1e3, 1e6)
    assert flicker == pytest.approx(np.sqrt(1e-12 * np.log(1e3)), rel=1e-6)


def test_noise_grid_short_of_band_fails():
    freq = np.logspace(4, 8, 41)
    with pytest.raises(MeasureError):
        band_rms(freq, np.ones_like(freq), 1e3, 1e6)


def test_figure_needs_finite_value(capsys):
    figure("swing_mv", 12.5)
    assert capsys.readouterr().out == "swing_mv = 12.5\n"
    with pytest.raises(MeasureError):
        figure("swing_mv", float("nan"))


def test_settling_of_exponential():
    # 1 - exp(-t/tau) is within 2% of its end after tau ln 50.
    tau, start = 20e-9, 100e-9
    time = np.linspace(0, 1e-6, 100001)
    value = np.where(time < start, 0.0, 1 - np.exp(-(time - start) / tau))
    settled = settling_time(time, value, start, 0.02 * value[-1])
    assert settled == pytest.approx(tau * np.log(50), rel=1e-3)


def test_settling_of_falling_step_is_the_same():
    tau, start = 20e-9, 100e-9
    time = np.linspace(0, 1e-6, 100001)
    value = np.where(time < start, 1.0, np.exp(-(time - start) / tau))
    assert settling_time(time, value, start, 0.02) == pytest.approx(tau * np.log(50), rel=1e-3)


def test_settling_never_switched_or_unsettled_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError, match="never leaves"):
        settling_time(time, np.ones_like(time), 100e-9, 0.02)
    with pytest.raises(MeasureError, match="not settled"):
        settling_time(time, time * 1e6, 100e-9, 1e-4)


def test_settling_to_a_given_final_level():
    # A ramp to 1.0 with 5 mV of ripple leaves 20 mV of 1.0 last between
    # 0.4875 and 0.4925 us, whatever its last point is.
    time = np.linspace(0, 1e-6, 10001)
    value = np.minimum(time / 0.5e-6, 1.0) + 0.005 * np.sin(2 * np.pi * 50e6 * time)
    assert settling_time(time, value, 0.0, 0.02, final=1.0) == pytest.approx(0.49e-6, abs=3e-9)


def test_movement_drops_fast_ripple():
    # A ramp of 1 mV/us under 100 mV of 4.88 GHz ripple moves 1.4 mV from 1.5 to 2.9 us
    time = np.arange(0, 3e-6, 20e-12)
    value = 0.5 + 1e3 * time + 0.1 * np.sin(2 * np.pi * 4.88e9 * time)
    print("movement of a ramp under a fast ripple")
    assert movement(time, value, 1.5e-6, 2.9e-6, 0.25e-6) == pytest.approx(1.4e-3, abs=1e-6)


def test_movement_of_steady_value_is_nil():
    time = np.linspace(0, 2e-6, 2001)
    print("movement of a steady value")
    assert movement(time, np.full_like(time, 0.4), 1e-6, 2e-6, 0.2e-6) == pytest.approx(0, abs=1e-12)


def test_movement_before_data_fails():
    time = np.linspace(0, 2e-6, 2001)
    print("movement whose second window reaches before the data")
    with pytest.raises(MeasureError, match="outside the data"):
        movement(time, np.zeros_like(time), 0.8e-6, 2e-6, 0.5e-6)


def test_running_mean_of_ramp_lags_half_a_window():
    time = np.linspace(0, 2e-6, 2001)
    print("running mean of a ramp")
    means = running_mean(time, time * 1e6, 0.4e-6, [1e-6, 2e-6])
    assert means == pytest.approx([0.8, 1.8], rel=1e-6)


def test_twice_averaged_ramp_lags_a_window():
    time = np.linspace(0, 2e-6, 2001)
    print("twice-averaged ramp")
    means = twice_averaged(time, time * 1e6, 0.4e-6, [1e-6, 2e-6])
    assert means == pytest.approx([0.6, 1.6], rel=1e-6)
