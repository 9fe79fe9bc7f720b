"""Device voltage"""

import numpy as np
import pytest

from measure import MeasureError
from measure.vds import peak_vds


TABLE = {
    "v(d1)": np.array([1.0, 1.2, 1.1]),
    "v(s1)": np.array([0.1, 0.1, 0.1]),
    "v(d2)": np.array([1.0, 1.05, 1.3]),
    "v(s2)": np.array([0.0, 0.0, 0.0]),
}


@pytest.mark.parametrize("order", [1, -1])
def test_picks_highest_in_either_order(order):
    pairs = [("first", "v(d1)", "v(s1)"), ("second", "v(d2)", "v(s2)")][::order]
    volts, name = peak_vds(TABLE, pairs)
    assert volts == pytest.approx(1.3)
    assert name == "second"


def test_fixed_level_terminal():
    volts, _ = peak_vds(TABLE, [("to rail", 1.5, "v(d1)")])
    assert volts == pytest.approx(0.5)


def test_missing_node_fails():
    with pytest.raises(MeasureError):
        peak_vds(TABLE, [("absent", "v(d3)", "v(s1)")])
    with pytest.raises(MeasureError):
        peak_vds(TABLE, [])
