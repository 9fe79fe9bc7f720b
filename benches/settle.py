"""Baseband settling from enable"""

import os
import sys

sys.path.insert(0, os.getcwd())

import numpy as np  # noqa: E402

from measure import MeasureError  # noqa: E402
from measure.oscillation import rising_crossings  # noqa: E402
from measure.report import figure, progress, run  # noqa: E402
from measure.table import read_table  # noqa: E402
from measure.waveform import settling_time, window_mean  # noqa: E402

TOLERANCE = 5e-3
DETECTOR_TOLERANCE = 0.2e-3
FINAL = 0.5e-6


def first_crossing(time, value, level):
    """Time at which a waveform first rises through a level."""
    crossings = rising_crossings(time, value - level)
    if crossings.size == 0:
        raise MeasureError(f"no crossing of {level:.3g} V")
    return crossings[0]


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Read the run
    progress("reading settle_tran.txt")
    tran = read_table(os.path.join(folder, "settle_tran.txt"),
                      ["time", "v(bb_out)", "v(x_dut.det_out)", "v(en)", "v(settle)"])
    time, out, detector = tran["time"], tran["v(bb_out)"], tran["v(x_dut.det_out)"]

    # Take both edges from the saved pins
    enabled = first_crossing(time, tran["v(en)"], vdd / 2)
    released = first_crossing(time, -tran["v(settle)"], -vdd / 2)
    progress(f"en rises at {enabled * 1e6:.3f} us, settle falls at {released * 1e6:.3f} us")

    # Final levels over the end of the run
    final = window_mean(time, out, time[-1] - FINAL, time[-1])
    detector_final = window_mean(time, detector, time[-1] - FINAL, time[-1])
    figure("bb_final_v", final)
    figure("det_final_v", detector_final)

    # Detector left over when settle falls
    figure("det_left_mv", (np.interp(released, time, detector) - detector_final) * 1e3)
    figure("det_ready_us", settling_time(time, detector, enabled, DETECTOR_TOLERANCE,
                                         detector_final) * 1e6)

    # Baseband ready after settle falls
    figure("ready_us", settling_time(time, out, released, TOLERANCE, final) * 1e6)


if __name__ == "__main__":
    run("settle", main)
