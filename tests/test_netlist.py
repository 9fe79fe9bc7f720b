"""Extracted capacitance"""

import pytest

from measure import MeasureError
from measure.netlist import capacitors, differential, value

NETLIST = """* core
.subckt core outp outn vss
X0 outp outn tail vss sg13_lv_nmos w=5u l=0.13u
C0 outp vss 40f
C1 vss outp 2e-15
C2 outn vss 30f
C3 outn outp 10f
C4 outp switch 0.006p
C5 tail vss 99f
.ends
"""


def test_values_with_and_without_suffix():
    assert value("12.5f") == pytest.approx(12.5e-15)
    assert value("3e-15") == pytest.approx(3e-15)
    assert value("0.5p") == pytest.approx(0.5e-12)


def test_pairs_add_in_either_order():
    found = capacitors(NETLIST)
    assert found[("outp", "vss")] == pytest.approx(42e-15)
    assert found[("outn", "outp")] == pytest.approx(10e-15)


@pytest.mark.parametrize("plus, minus", [("outp", "outn"), ("outn", "outp")])
def test_differential_load_in_either_order(plus, minus):
    ground_plus, ground_minus, coupling, load = differential(capacitors(NETLIST), plus, minus)
    grounds = {"outp": 48e-15, "outn": 30e-15}
    assert ground_plus == pytest.approx(grounds[plus])
    assert ground_minus == pytest.approx(grounds[minus])
    assert coupling == pytest.approx(10e-15)
    # (48 + 30) / 4 + 10 = 29.5 fF
    assert load == pytest.approx(29.5e-15)


@pytest.mark.parametrize("line", ["C9 outp vss", "C9 outp vss twelve"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(MeasureError):
        capacitors(NETLIST.replace("C5 tail vss 99f", line))


def test_missing_node_fails():
    with pytest.raises(MeasureError):
        differential(capacitors(NETLIST), "outp", "tank")


def test_netlist_without_capacitors_fails():
    with pytest.raises(MeasureError):
        capacitors(".subckt core a b\n.ends\n")
