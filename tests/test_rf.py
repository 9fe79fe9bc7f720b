"""Input match"""

import numpy as np
import pytest

from measure import MeasureError
from measure.rf import s11, worst_s11_db


def test_known_reflections():
    freq = np.array([2.4e9, 2.5e9])
    reflection = s11(freq, np.array([100.0, 25.0]))
    assert reflection[0] == pytest.approx(1 / 3)
    assert reflection[1] == pytest.approx(-1 / 3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_band_in_either_order(order):
    freq = np.array([2.3e9, 2.40e9, 2.44e9, 2.48e9, 2.6e9])
    # 100 ohm gives -9.54 dB, 60 ohm gives -20.8 dB; out of band an open.
    z_band = np.array([100.0, 60.0, 55.0])[::order]
    z_in = np.concatenate(([1e6], z_band, [1e6]))
    assert worst_s11_db(freq, z_in) == pytest.approx(20 * np.log10(1 / 3), abs=0.01)


def test_sweep_missing_band_fails():
    with pytest.raises(MeasureError):
        worst_s11_db(np.array([2.3e9, 2.44e9]), np.array([50.0, 50.0]))
