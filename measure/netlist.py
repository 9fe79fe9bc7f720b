"""Capacitors of an extracted netlist."""

import re

from . import MeasureError

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    """A SPICE value such as 12.5f or 3e-15, in farads."""
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][+-]?[0-9]+)?)([afpnum]?)[fF]?", text)
    if not match:
        raise MeasureError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def capacitors(text):
    """Capacitance between each pair of nets, keyed by the sorted pair."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise MeasureError(f"capacitor line without a value: {line}")
        pair = tuple(sorted(fields[1:3]))
        found[pair] = found.get(pair, 0.0) + value(fields[3])
    if not found:
        raise MeasureError("no capacitor in the netlist")
    return found


def differential(found, plus, minus):
    """Ground capacitance of each node and their coupling, plus the differential load.

    Every capacitor from a node to a net other than its partner counts as
    ground, because the other nets are quiet at the tank frequency in
    differential mode. The differential load is the mean ground capacitance
    over two plus the coupling in full.
    """
    ground = {}
    for node in (plus, minus):
        ground[node] = sum(c for pair, c in found.items()
                           if node in pair and set(pair) != {plus, minus})
        if ground[node] == 0.0:
            raise MeasureError(f"no capacitor on {node}")
    coupling = found.get(tuple(sorted((plus, minus))), 0.0)
    return ground[plus], ground[minus], coupling, (ground[plus] + ground[minus]) / 4 + coupling
