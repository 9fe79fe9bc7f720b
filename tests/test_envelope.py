"""Fits of the envelope model"""

import numpy as np
import pytest

from measure import MeasureError
from measure.envelope import (bandpass_fit, bandpass_response, detector_fit, first_order,
                              keyed_step, limit_fit, locked_pull, ratio_db, recovery_time,
                              resonance, soft_limit, source_emf, threshold_power)


def test_recovery_time_of_known_decay():
    time = np.linspace(0, 30e-9, 61)
    value = 0.5 + 0.04 * np.exp(-time / 3e-9)
    assert recovery_time(time, value, 0, 30e-9) == pytest.approx(3e-9, rel=1e-3)


def test_recovery_time_of_rise_has_same_sign():
    time = np.linspace(0, 30e-9, 61)
    value = 0.5 - 0.04 * np.exp(-time / 6e-9)
    assert recovery_time(time, value, 0, 30e-9) == pytest.approx(6e-9, rel=1e-3)


def test_recovery_time_needs_points_and_decay():
    time = np.linspace(0, 30e-9, 61)
    with pytest.raises(MeasureError):
        recovery_time(time, np.ones_like(time), 0, 30e-9)
    with pytest.raises(MeasureError):
        recovery_time(time, np.exp(-time / 3e-9), 40e-9, 50e-9)
    with pytest.raises(MeasureError):
        recovery_time(time[:10], np.ones(11), 0, 30e-9)


def test_first_order_step():
    time = np.linspace(0, 1e-6, 1001)
    target = np.where(time > 0.1e-6, 1.0, 0.0)
    out = first_order(time, target, 50e-9)
    assert out[np.searchsorted(time, 0.15e-6)] == pytest.approx(1 - np.exp(-1), abs=0.01)
    assert out[-1] == pytest.approx(1.0, abs=1e-6)


def test_first_order_needs_positive_time_constant():
    with pytest.raises(MeasureError):
        first_order([0, 1], [0, 1], 0)


def test_detector_fit_recovers_curve_and_pole():
    time = np.linspace(0, 1e-6, 2001)
    amplitude = 0.5 + 0.02 * (time > 0.2e-6) + 0.03 * (time > 0.5e-6) - 0.05 * (time > 0.8e-6)
    curve = 0.6 + 0.3 * (amplitude - 0.5) + 2.0 * (amplitude - 0.5) ** 2
    det = first_order(time, curve, 40e-9)
    d0, d1, d2, tau = detector_fit(time, amplitude, det, 0.5)
    assert d0 == pytest.approx(0.6, abs=1e-5)
    assert d1 == pytest.approx(0.3, rel=1e-3)
    assert d2 == pytest.approx(2.0, rel=1e-2)
    assert tau == pytest.approx(40e-9, rel=1e-3)


def test_detector_fit_of_falling_curve():
    time = np.linspace(0, 1e-6, 2001)
    amplitude = 0.5 + 0.05 * (time > 0.3e-6) - 0.08 * (time > 0.6e-6)
    det = first_order(time, 0.6 - 0.2 * (amplitude - 0.5), 20e-9)
    d0, d1, d2, tau = detector_fit(time, amplitude, det, 0.5)
    assert d1 == pytest.approx(-0.2, rel=1e-2)
    assert tau == pytest.approx(20e-9, rel=1e-2)


def test_detector_fit_needs_moving_amplitude():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        detector_fit(time, np.full_like(time, 0.5), np.full_like(time, 0.6), 0.5)
    with pytest.raises(MeasureError):
        detector_fit(time, np.full_like(time, np.nan), np.full_like(time, 0.6), 0.5)


def test_bandpass_fit_recovers_corners():
    freq = np.logspace(1, 8, 281)
    gain = bandpass_response(freq, 31.6, 1.5e3, 2.5e3, 30e6)
    midband, low1, low2, high = bandpass_fit(freq, gain)
    assert midband == pytest.approx(31.6, rel=1e-3)
    assert low1 == pytest.approx(1.5e3, rel=1e-2)
    assert low2 == pytest.approx(2.5e3, rel=1e-2)
    assert high == pytest.approx(30e6, rel=1e-3)


def test_bandpass_fit_orders_corners():
    freq = np.logspace(1, 8, 281)
    gain = bandpass_response(freq, 10, 4e3, 1e3, 1e6)
    _, low1, low2, _ = bandpass_fit(freq, gain)
    assert (low1, low2) == pytest.approx((1e3, 4e3), rel=1e-2)


def test_bandpass_fit_needs_a_peak_inside():
    freq = np.logspace(1, 8, 281)
    with pytest.raises(MeasureError):
        bandpass_fit(freq, freq)
    with pytest.raises(MeasureError):
        bandpass_fit(freq[:5], np.ones(6))


def test_limit_fit_recovers_levels():
    linear = np.array([-2, -1, -0.5, -0.1, 0.1, 0.5, 1.0, 2.0])
    output = soft_limit(linear, 0.6, 1.0, 0.05)
    high, low = limit_fit(linear, output, 0.6)
    assert high == pytest.approx(1.0, rel=1e-4)
    assert low == pytest.approx(0.05, abs=1e-4)


def test_limit_fit_needs_both_sides():
    with pytest.raises(MeasureError):
        limit_fit([0.1, 0.2, -0.1], [0.7, 0.8, 0.5], 0.6)
    with pytest.raises(MeasureError):
        limit_fit([0.1, 0.2, -0.1, -0.2], [0.5, 0.8, 0.5, 0.4], 0.6)


def test_ratio_db_either_order():
    assert ratio_db(2.0, 1.0) == pytest.approx(6.0206, rel=1e-4)
    assert ratio_db(1.0, 2.0) == pytest.approx(6.0206, rel=1e-4)
    with pytest.raises(MeasureError):
        ratio_db(0.0, 1.0)


def parallel_tank(freq, resistance, centre, quality):
    detune = freq / centre - centre / freq
    return resistance / np.abs(1 + 1j * quality * detune)


@pytest.mark.parametrize("centre", [2.3e9, 2.6e9])
def test_resonance_of_parallel_tank(centre):
    freq = np.linspace(2.0e9, 2.9e9, 9001)
    peak, quality, frequency = resonance(freq, parallel_tank(freq, 1300, centre, 10))
    assert peak == pytest.approx(1300, rel=1e-4)
    assert quality == pytest.approx(10, rel=1e-3)
    assert frequency == pytest.approx(centre, rel=1e-4)


def test_resonance_needs_whole_peak():
    freq = np.linspace(2.0e9, 2.9e9, 901)
    with pytest.raises(MeasureError):
        resonance(freq, parallel_tank(freq, 1300, 3.0e9, 10))
    with pytest.raises(MeasureError):
        resonance(freq, parallel_tank(freq, 1300, 2.45e9, 0.5))
    with pytest.raises(MeasureError):
        resonance(freq[:10], np.ones(11))


def test_locked_pull_on_and_off_frequency():
    assert locked_pull(0.03, 20e-6, 0.0, 0.5, 1.3e-9) == pytest.approx(1500)
    pull = 1500.0
    sine = 0.5
    offset = sine * pull * 20e-6 / (0.5 * 1.3e-9)
    step = pull * 20e-6 * np.sqrt(1 - sine ** 2)
    assert locked_pull(step, 20e-6, offset, 0.5, 1.3e-9) == pytest.approx(pull, rel=1e-9)
    assert locked_pull(step, 20e-6, -offset, 0.5, 1.3e-9) == pytest.approx(pull, rel=1e-9)


def test_locked_pull_out_of_lock_fails():
    with pytest.raises(MeasureError):
        locked_pull(0.03, 20e-6, 1e9, 0.5, 1.3e-9)
    with pytest.raises(MeasureError):
        locked_pull(-0.03, 20e-6, 0.0, 0.5, 1.3e-9)


def test_source_emf_at_minus_30_dbm():
    assert source_emf(-30) == pytest.approx(20e-3, rel=1e-9)
    assert source_emf(-45) == pytest.approx(20e-3 / 10 ** 0.75, rel=1e-9)


def test_keyed_step_reads_end_of_mark_against_space():
    time = np.linspace(0, 6e-6, 6001)
    value = 0.8 + np.where(time > 1e-6, 0.01 * (1 - np.exp(-(time - 1e-6) / 1e-6)), 0.0)
    step = keyed_step(time, value, 1e-6, 6e-6)
    assert step == pytest.approx(0.01 * (1 - np.exp(-4.9)), rel=1e-2)


def test_keyed_step_needs_a_mark_longer_than_its_window():
    time = np.linspace(0, 2e-6, 201)
    with pytest.raises(MeasureError):
        keyed_step(time, np.ones_like(time), 1e-6, 1.1e-6)
    with pytest.raises(MeasureError):
        keyed_step(time, np.ones_like(time), 1e-6, 1.5e-6, window=0)


def test_threshold_power_of_linear_swing():
    # Swing of 1 mV at -60 dBm, rising 20 dB a decade of EMF
    def swing(power):
        return 1e-3 * 10 ** ((power + 60) / 20)

    power, value, width, steps = threshold_power(swing, 4e-3, -100, -20, 0.01)
    exact = -60 + 20 * np.log10(4)
    assert width <= 0.01
    assert exact <= power <= exact + 0.01
    assert value >= 4e-3
    assert steps[0][0] == -100 and steps[1][0] == -20
    assert len(steps) == 2 + int(np.ceil(np.log2(80 / 0.01)))


def test_threshold_power_needs_a_bracket():
    def swing(power):
        return 1e-3 * 10 ** ((power + 60) / 20)

    with pytest.raises(MeasureError):
        threshold_power(swing, 4e-3, -40, -20, 0.01)
    with pytest.raises(MeasureError):
        threshold_power(swing, 4e-3, -100, -80, 0.01)
    with pytest.raises(MeasureError):
        threshold_power(swing, 4e-3, -20, -100, 0.01)


def test_threshold_power_refuses_a_falling_swing():
    # A dip between the ends that the bisection lands on
    def swing(power):
        base = 1e-3 * 10 ** ((power + 60) / 20)
        return base / 100 if -45 < power < -35 else base

    with pytest.raises(MeasureError):
        threshold_power(swing, 30e-3, -100, -20, 0.01)
