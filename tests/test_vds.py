"""Device voltage"""

import numpy as np
import pytest

from measure import MeasureError
from measure.vds import lowest, peak_vds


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


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_in_either_order(order):
    table = {"v(a)": np.array([0.1, -0.21, 0.3]), "v(b)": np.array([-0.05, 0.2, -0.12])}
    volts, column = lowest(table, ["v(a)", "v(b)"][::order])
    assert volts == pytest.approx(-0.21)
    assert column == "v(a)"


def test_lowest_of_swinging_node():
    time = np.linspace(0, 2e-9, 2001)
    table = {"v(switch)": -0.02 + 0.19 * np.sin(2 * np.pi * 2.44e9 * time)}
    volts, _ = lowest(table, ["v(switch)"])
    assert volts == pytest.approx(-0.21, abs=1e-4)


def test_lowest_garbled_input_fails():
    with pytest.raises(MeasureError):
        lowest(TABLE, ["v(d3)"])
    with pytest.raises(MeasureError):
        lowest(TABLE, [])
    with pytest.raises(MeasureError):
        lowest({"v(a)": np.array([0.1, np.nan])}, ["v(a)"])
