"""Wake-up logic stimulus and checks"""

import numpy as np
import pytest

from measure import MeasureError
from measure.logic import (check_duty_cycle, check_wake, envelope, flip_chips,
                           high_intervals, manchester, signature_chips)

CLOCK = 1 / 1.6e6


def test_manchester_sends_mark_first_for_one():
    assert manchester([1, 0, 1]) == [1, 0, 0, 1, 1, 0]


def test_manchester_refuses_other_bits():
    with pytest.raises(MeasureError):
        manchester([1, 2])


def test_signature_starts_from_top_bit():
    chips = signature_chips("96666a56")
    assert len(chips) == 32
    assert chips[:8] == [1, 0, 0, 1, 0, 1, 1, 0]
    assert chips[-4:] == [0, 1, 1, 0]


def test_signature_keeps_leading_zeros():
    assert signature_chips("1", count=4) == [0, 0, 0, 1]


@pytest.mark.parametrize("text", ["96666a5g", "", None, "1ffffffff"])
def test_garbled_signature_fails(text):
    with pytest.raises(MeasureError):
        signature_chips(text)


def test_flips_invert_only_their_chips():
    assert flip_chips([1, 0, 1, 0], [0, 3]) == [0, 0, 1, 1]


def test_flip_outside_the_chips_fails():
    with pytest.raises(MeasureError):
        flip_chips([1, 0], [2])


def test_envelope_edges_centre_on_boundaries():
    points = envelope([1, 1, 0, 1], start=10e-6, chip_time=5e-6, level=0.02, edge=20e-9)
    expected = [(0, 0),
                (10e-6 - 10e-9, 0), (10e-6 + 10e-9, 0.02),
                (20e-6 - 10e-9, 0.02), (20e-6 + 10e-9, 0),
                (25e-6 - 10e-9, 0), (25e-6 + 10e-9, 0.02),
                (30e-6 - 10e-9, 0.02), (30e-6 + 10e-9, 0)]
    assert np.allclose(points, expected, rtol=0, atol=1e-15)


def test_envelope_needs_an_edge_shorter_than_a_chip():
    with pytest.raises(MeasureError):
        envelope([1], start=10e-6, chip_time=5e-6, level=0.02, edge=6e-6)


def test_high_intervals_interpolate_crossings():
    time = np.array([0, 1, 2, 3, 4, 5.0])
    value = np.array([0, 0, 1, 1, 0, 0.0])
    assert np.allclose(high_intervals(time, value, 0.25), [[1.25, 3.75]])


def test_high_intervals_keep_open_ends():
    time = np.array([0, 1, 2, 3.0])
    value = np.array([1, 0, 0, 1.0])
    assert np.allclose(high_intervals(time, value, 0.5), [[0, 0.5], [2.5, 3]])


def test_low_waveform_has_no_interval():
    assert high_intervals([0, 1, 2], [0, 0.2, 0.1], 0.5).shape == (0, 2)


@pytest.mark.parametrize("time, value", [([0, 1, 2], [0, 1]), ([0, 2, 1], [0, 1, 0]), ([0], [1])])
def test_garbled_waveform_fails(time, value):
    with pytest.raises(MeasureError):
        high_intervals(time, value, 0.5)


LISTEN = np.array([[4e-6, 300e-6]])
WINDOW = (265e-6, 280e-6)


def test_wake_in_its_window_passes():
    assert check_wake(np.array([[270e-6, 300e-6]]), LISTEN, True, WINDOW) == []


@pytest.mark.parametrize("rise", [250e-6, 290e-6])
def test_wake_outside_its_window_fails(rise):
    assert check_wake(np.array([[rise, 300e-6]]), LISTEN, True, WINDOW)


def test_missing_wake_fails():
    assert check_wake(np.zeros((0, 2)), LISTEN, True, WINDOW) == ["no wake"]


def test_unexpected_wake_fails():
    assert check_wake(np.array([[270e-6, 300e-6]]), LISTEN, False, WINDOW)


def test_first_wake_is_judged():
    early_then_right = np.array([[100e-6, 101e-6], [270e-6, 300e-6]])
    right_then_late = np.array([[270e-6, 271e-6], [290e-6, 300e-6]])
    assert check_wake(early_then_right, LISTEN, True, WINDOW)
    assert check_wake(right_then_late, LISTEN, True, WINDOW) == []


def test_wake_after_listen_fails():
    problems = check_wake(np.array([[270e-6, 300.5e-6]]), LISTEN, True, WINDOW)
    assert len(problems) == 1 and "outside listen" in problems[0]


def duty_cycle(first=1.25e-6, period=64, on_time=30, settle_cycles=5, phases=2, end=None):
    """Ideal en, settle and listen intervals."""
    en, settle, listen = [], [], []
    for index in range(phases):
        start = first + index * period * CLOCK
        en.append([start, start + on_time * CLOCK])
        settle.append([start, start + settle_cycles * CLOCK])
        listen.append([start + settle_cycles * CLOCK, start + on_time * CLOCK])
    end = end or first + phases * period * CLOCK
    return [np.clip(np.array(intervals), 0, end) for intervals in (en, settle, listen)] + [end]


def judge(en, settle, listen, end, first=1.25e-6):
    return check_duty_cycle(en, settle, listen, first, CLOCK, 64, 30, 5, end, 20e-9)


def test_ideal_duty_cycle_passes():
    assert judge(*duty_cycle()) == []


def test_run_ending_inside_an_on_phase_passes():
    assert judge(*duty_cycle(end=1.25e-6 + 66 * CLOCK)) == []


def test_long_settle_fails():
    en, settle, listen, end = duty_cycle()
    settle[0][1] += CLOCK
    listen[0][0] += CLOCK
    assert judge(en, settle, listen, end)


def test_late_enable_fails():
    assert judge(*duty_cycle(first=1.25e-6 + CLOCK))


def test_short_on_time_fails():
    assert judge(*duty_cycle(on_time=29))


def test_missing_listen_fails():
    en, settle, listen, end = duty_cycle()
    assert judge(en, settle, listen[1:], end)


def test_listen_outside_enable_fails():
    en, settle, listen, end = duty_cycle()
    listen = np.vstack([listen, [[50 * CLOCK, 52 * CLOCK]]])
    assert judge(en, settle, listen, end)


def test_no_enable_fails():
    assert judge(np.zeros((0, 2)), np.zeros((0, 2)), np.zeros((0, 2)), 1e-4) == ["en never rises"]
