"""Baseband start with the tank held still"""

import os
import sys

sys.path.insert(0, os.getcwd())
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import numpy as np  # noqa: E402

from measure.report import figure, progress, run  # noqa: E402
from measure.table import read_table  # noqa: E402
from measure.waveform import movement, window_mean  # noqa: E402
from settle import BB_WINDOW, EDGE_START, FINAL, MOVEMENT_START, first_crossing  # noqa: E402

GATE1 = "v(x_dut.x_bb.gate1)"
REPLICA_GATE = "v(x_dut.x_bb.gate1_replica)"
BIAS = "v(x_dut.ib1)"
GATE2 = "v(x_dut.x_bb.gate2)"
LOAD = "v(x_dut.x_bb.load1)"
DRAIN = "v(x_dut.x_bb.drain1)"


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Read the run
    progress("reading settle_still_tran.txt")
    tran = read_table(os.path.join(folder, "settle_still_tran.txt"),
                      ["time", "v(bb_out)", "v(en)", "v(settle)", "v(x_dut.det_out)", BIAS,
                       GATE1, REPLICA_GATE, "v(x_dut.x_bb.replica)", GATE2, LOAD, DRAIN])
    time, out = tran["time"], tran["v(bb_out)"]

    # Take both edges from the saved pins
    enabled = first_crossing(time, tran["v(en)"], EDGE_START * vdd)
    released = first_crossing(time, -tran["v(settle)"], -vdd / 2)
    progress(f"en rises at {enabled * 1e6:.3f} us, settle falls at {released * 1e6:.3f} us, "
             f"the run ends at {time[-1] * 1e6:.3f} us")
    figure("settle_us", (released - enabled) * 1e6)

    # Levels over the end of the run
    def final(name):
        return window_mean(time, tran[name], time[-1] - FINAL, time[-1])

    def at_release(name):
        return float(np.interp(released, time, tran[name]))

    figure("bb_final_v", final("v(bb_out)"))

    # First gates against their bias, and against each other
    figure("gate_bias_gap_mv", (at_release(GATE1) - final(BIAS)) * 1e3)
    figure("gate_split_mv", (final(GATE1) - final(REPLICA_GATE)) * 1e3)

    # First stage's output and second gate
    figure("drain_left_mv", (at_release(DRAIN) - final(DRAIN)) * 1e3)
    figure("second_gate_gap_mv", (final(GATE2) - final(LOAD)) * 1e3)

    # Movement of bb_out from 0.5 us after settle falls
    start, stop = released + MOVEMENT_START, time[-1]
    progress(f"movement of bb_out from {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    figure("bb_move_mv", movement(time, out, start, stop, BB_WINDOW) * 1e3)


if __name__ == "__main__":
    run("settle_still", main)
