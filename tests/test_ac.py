"""Baseband corners"""

import numpy as np
import pytest

from measure import MeasureError
from measure.ac import corners


def band_pass(freq, f_low, f_high, gain):
    s = 1j * freq
    return gain * (s / f_low) / (1 + s / f_low) / (1 + s / f_high)


def test_corners_of_band_pass():
    freq = np.logspace(1, 8, 141)
    f_low, f_high, midband = corners(freq, np.abs(band_pass(freq, 3e3, 1.2e6, 31.6)))
    assert f_low == pytest.approx(3e3, rel=0.02)
    assert f_high == pytest.approx(1.2e6, rel=0.02)
    assert midband == pytest.approx(31.6, rel=0.01)


def test_corner_outside_sweep_fails():
    freq = np.logspace(4, 8, 81)
    with pytest.raises(MeasureError, match="lower"):
        corners(freq, np.abs(band_pass(freq, 3e3, 1.2e6, 10)))
    freq = np.logspace(1, 5, 81)
    with pytest.raises(MeasureError, match="upper"):
        corners(freq, np.abs(band_pass(freq, 3e3, 1.2e6, 10)))


def test_garbled_sweep_fails():
    with pytest.raises(MeasureError):
        corners([1, 3, 2, 4], [1, 2, 2, 1])
    with pytest.raises(MeasureError):
        corners([1, 2, 3], [1, 2])
