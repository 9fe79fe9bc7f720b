"""Baseband figures"""

import os
import sys

sys.path.insert(0, os.getcwd())

import numpy as np

from measure import MeasureError
from measure.ac import corners
from measure.report import figure, progress, run
from measure.table import read_table
from measure.waveform import band_rms, settling_time

# Start-up run
T_ENABLE = 100e-9
TOLERANCE = 0.02
BRANCHES = ["i(v_start_itail)", "i(v_start_idet)", "i(v_start_iinj)",
            "i(v_start_ib1)", "i(v_start_ib2)"]
SUPPLY = "i(v_start_supply)"


def main():
    folder = os.environ["SIGNOFF_DIR"]

    # Corners of the baseband over the detector output
    progress("reading bb_gain.txt")
    gain = read_table(os.path.join(folder, "bb_gain.txt"), ["frequency", "gain"])
    f_low, f_high, midband = corners(gain["frequency"], gain["gain"])
    figure("f_low_khz", f_low / 1e3)
    figure("f_high_khz", f_high / 1e3)
    figure("gain_db", 20 * np.log10(midband))

    # Output noise from 1 kHz to 1 MHz
    progress("reading bb_noise.txt")
    noise = read_table(os.path.join(folder, "bb_noise.txt"), ["frequency", "onoise_spectrum"])
    figure("noise_uv", band_rms(noise["frequency"], noise["onoise_spectrum"], 1e3, 1e6) * 1e6)

    # Bias start-up and leakage with en low
    progress("reading bb_start.txt")
    start = read_table(os.path.join(folder, "bb_start.txt"), ["time"] + BRANCHES + [SUPPLY])
    time = start["time"]
    off = time < T_ENABLE
    figure("bias_off_na", np.abs(start[SUPPLY][off]).max() * 1e9)
    for name in BRANCHES:
        if start[name][-1] <= 0:
            raise MeasureError(f"{name} ends at {start[name][-1]:.3g} A, not sourcing")
    settle = [settling_time(time, start[name], T_ENABLE, TOLERANCE * abs(start[name][-1]))
              for name in BRANCHES]
    figure("bias_settle_us", max(settle) * 1e6)


if __name__ == "__main__":
    run("bb", main)
