"""Tail noise by source"""

import os
import sys

sys.path.insert(0, os.getcwd())

import numpy as np

from measure import MeasureError
from measure.report import figure, progress, run
from measure.table import read_table
from measure.waveform import band_rms

# Band of the noise
F_LOW, F_HIGH = 1e3, 1e6


def weighted(folder, name, gain):
    """Noise at the tail diode through the baseband's gain, and without it."""
    progress(f"reading {name}")
    noise = read_table(os.path.join(folder, name), ["frequency", "onoise_spectrum"])
    freq = noise["frequency"]
    if gain["frequency"][0] > freq[0] or gain["frequency"][-1] < freq[-1]:
        raise MeasureError("the baseband's gain does not span the noise grid")
    baseband = np.exp(np.interp(np.log(freq), np.log(gain["frequency"]), np.log(gain["gain"])))
    density = noise["onoise_spectrum"]
    return (band_rms(freq, density, F_LOW, F_HIGH),
            band_rms(freq, density * baseband, F_LOW, F_HIGH))


def main():
    folder = os.environ["SIGNOFF_DIR"]
    progress("reading tail_noise_gain.txt")
    gain = read_table(os.path.join(folder, "tail_noise_gain.txt"), ["frequency", "gain"])

    # Noise at the tail diode with and without each source
    # Each share is the part of the baseband-weighted noise, and so of
    # supply.am_noise_mv, that the source named makes.
    everything, everything_weighted = weighted(folder, "tail_noise_all.txt", gain)
    no_reference, no_reference_weighted = weighted(folder, "tail_noise_reference.txt", gain)
    diode, diode_weighted = weighted(folder, "tail_noise_diode.txt", gain)
    figure("itail_noise_uv", everything * 1e6)
    figure("without_reference_uv", no_reference * 1e6)
    figure("diode_alone_uv", diode * 1e6)
    figure("reference_share", np.sqrt(max(everything_weighted ** 2 - no_reference_weighted ** 2, 0))
           / everything_weighted)
    figure("diode_share", diode_weighted / everything_weighted)


if __name__ == "__main__":
    run("tail_noise", main)
