"""Finger merging of the extracted core"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))

from merge_fingers import NetlistError, merge  # noqa: E402

HEAD = ".subckt core outp outn tail vss\n"
TAIL = "C0 outp vss 1f\n.ends\n"


def lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_equal_fingers_join():
    text = HEAD + ("X0 outp outn tail vss sg13_lv_nmos ad=1p as=2p w=5u l=0.13u\n"
                   "X1 outp outn tail vss sg13_lv_nmos ad=1p as=2p w=5u l=0.13u\n") + TAIL
    merged, fingers, devices = merge(text)
    assert (fingers, devices) == (2, 1)
    assert lines(merged)[0].endswith("m=2")
    assert "C0 outp vss 1f" in merged


def test_mirrored_finger_joins_with_its_sides_swapped():
    text = HEAD + ("X0 outp outn tail vss sg13_lv_nmos ad=1p as=2p pd=3u ps=4u w=5u l=0.13u\n"
                   "X1 tail outn outp vss sg13_lv_nmos ad=2p as=1p pd=4u ps=3u w=5u l=0.13u\n") + TAIL
    merged, fingers, devices = merge(text)
    assert (fingers, devices) == (2, 1)


def test_swap_without_mirrored_sides_stays_apart():
    text = HEAD + ("X0 outp outn tail vss sg13_lv_nmos ad=1p as=2p w=5u l=0.13u\n"
                   "X1 tail outn outp vss sg13_lv_nmos ad=1p as=2p w=5u l=0.13u\n") + TAIL
    assert merge(text)[1:] == (2, 2)


def test_other_widths_stay_apart_and_multipliers_add():
    text = HEAD + ("X0 outp outn tail vss sg13_lv_nmos w=5u l=0.13u m=3\n"
                   "X1 outp outn tail vss sg13_lv_nmos w=2u l=0.13u\n"
                   "X2 outp outn tail vss sg13_lv_nmos w=5u l=0.13u\n") + TAIL
    merged, fingers, devices = merge(text)
    assert (fingers, devices) == (5, 2)
    assert lines(merged)[0].endswith("m=4")


@pytest.mark.parametrize("line", [
    "X0 outp outn tail sg13_lv_nmos w=5u l=0.13u",
    "X0 outp outn tail vss sg13_lv_nmos w=5u l",
    "X0 outp outn tail vss sg13_lv_nmos w=5u m=1.5",
    "X0 outp outn tail vss sg13_lv_nmos w=5u m=two",
])
def test_garbled_transistor_fails(line):
    with pytest.raises(NetlistError):
        merge(HEAD + line + "\n" + TAIL)


def test_netlist_without_subcircuit_fails():
    with pytest.raises(NetlistError):
        merge("X0 outp outn tail vss sg13_lv_nmos w=5u l=0.13u\n")
