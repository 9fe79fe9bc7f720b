"""Device terminal voltages"""

import numpy as np
import pytest

from measure import MeasureError
from measure import devices

NETLIST = """
.subckt block a b vdd vss
XM1 a b inner vss sg13_lv_nmos w=1u
+ l=0.13u
XM2 inner b vdd vdd sg13_lv_pmos w=1u l=0.13u
XC1 a vss cap_cmim w=1u l=1u
.ends
.subckt top in out vdd vss
x_block in mid vdd vss block
.ends
"""
PLACED = "x_dut pin pout vdd 0 top"


def listed():
    cells = devices.subcircuits(NETLIST)
    return devices.receiver_devices(cells, PLACED, ["x_block"])


def test_maps_ports_and_inner_nets():
    assert listed() == [
        ("x_block.XM1", "v(pin)", "v(x_dut.mid)", "v(x_dut.x_block.inner)"),
        ("x_block.XM2", "v(x_dut.x_block.inner)", "v(x_dut.mid)", "v(vdd)"),
    ]


def test_ground_is_none():
    cells = devices.subcircuits(NETLIST)
    found = devices.receiver_devices(cells, "x_dut pin pout vdd 0 top", ["x_block"])
    assert all(terminal != "v(0)" for device in found for terminal in device[1:])


def test_worst_pair_and_device():
    data = {
        "v(pin)": np.array([0.2, 1.25]),
        "v(x_dut.mid)": np.array([1.0, 1.0]),
        "v(x_dut.x_block.inner)": np.array([0.1, -0.3]),
        "v(vdd)": np.array([1.0, 1.0]),
    }
    volts, device, pair = devices.worst_voltage(data, listed())
    assert volts == pytest.approx(1.55)
    assert device == "x_block.XM1"
    assert pair == "ds"


def test_missing_vector_fails():
    with pytest.raises(MeasureError, match="saved no"):
        devices.worst_voltage({"v(pin)": np.zeros(2)}, listed())


def test_unknown_block_fails():
    cells = devices.subcircuits(NETLIST)
    with pytest.raises(MeasureError, match="no instance"):
        devices.receiver_devices(cells, PLACED, ["x_other"])


def test_unclosed_subcircuit_fails():
    with pytest.raises(MeasureError, match="no .ends"):
        devices.subcircuits(".subckt open a b\nR1 a b 1k\n")
