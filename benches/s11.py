"""Input match figures"""

import os
import sys

sys.path.insert(0, os.getcwd())

import numpy as np

from measure.report import figure, progress, run
from measure.rf import worst_s11_db
from measure.table import read_table

BAND = (2.40e9, 2.48e9)


def main():
    run = os.environ["SIGNOFF_DIR"]

    # Read the input impedance
    progress("reading s11_z.txt")
    table = read_table(os.path.join(run, "s11_z.txt"), ["frequency", "z_in_real", "z_in_imag"])
    frequency = table["frequency"]
    z_in = table["z_in_real"] + 1j * table["z_in_imag"]

    # Show the band edges and centre
    for edge in (BAND[0], sum(BAND) / 2, BAND[1]):
        point = np.argmin(np.abs(frequency - edge))
        progress(f"z_in {z_in[point].real:.1f} {z_in[point].imag:+.1f}j ohm "
                 f"at {frequency[point] / 1e9:.3f} GHz")

    # Take the worst reflection in the band
    figure("s11_db", worst_s11_db(frequency, z_in, BAND))


if __name__ == "__main__":
    run("s11", main)
