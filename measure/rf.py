"""Input match."""

import numpy as np
import skrf

from . import MeasureError


def s11(freq, z_in, z0=50.0):
    """Complex S11 of a one-port of input impedance z_in."""
    freq = np.asarray(freq, dtype=float)
    z_in = np.asarray(z_in, dtype=complex)
    if freq.size != z_in.size or freq.size < 2:
        raise MeasureError("frequency and impedance differ in length or are too short")
    network = skrf.Network(
        frequency=skrf.Frequency.from_f(freq, unit="hz"),
        z=z_in.reshape(-1, 1, 1), z0=z0)
    return network.s[:, 0, 0]


def worst_s11_db(freq, z_in, band=(2.40e9, 2.48e9), z0=50.0):
    """Highest |S11| in dB over the band, which the sweep must span."""
    freq = np.asarray(freq, dtype=float)
    if freq.min() > band[0] or freq.max() < band[1]:
        raise MeasureError(f"sweep {freq.min():.4g} to {freq.max():.4g} Hz misses the band")
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two sweep points inside the band")
    reflection = s11(freq, z_in, z0)
    return float(20 * np.log10(np.abs(reflection[inside])).max())
