"""Settling plot"""

import os
import sys

sys.path.insert(0, os.getcwd())
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure.table import read_table  # noqa: E402
from measure.waveform import twice_averaged  # noqa: E402
from settle import COIL, INJECTION, MOVEMENT_START, TAIL_WINDOW, first_crossing  # noqa: E402


def main(run, picture):
    print(f"plotting {run}/settle_tran.txt into {picture}", flush=True)
    tran = read_table(os.path.join(run, "settle_tran.txt"),
                      ["time", "v(bb_out)", "v(x_dut.det_out)", "v(en)", "v(settle)"] + COIL
                      + [INJECTION])
    time = tran["time"]
    vdd = tran["v(en)"].max()
    enabled = first_crossing(time, tran["v(en)"], vdd / 2)
    released = first_crossing(time, -tran["v(settle)"], -vdd / 2)
    tail_time = np.linspace(time[0] + 2 * TAIL_WINDOW, time[-1], 2000)
    tail = twice_averaged(time, -(tran[COIL[0]] + tran[COIL[1]]) - tran[INJECTION], TAIL_WINDOW,
                          tail_time)

    # Draw detector, baseband and tail
    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(6, 5.4), dpi=100)
    top.plot(time * 1e6, tran["v(x_dut.det_out)"] * 1e3, color="tab:red", linewidth=0.8)
    top.set_ylabel("det_out (mV)")
    middle.plot(time * 1e6, tran["v(bb_out)"] * 1e3, color="tab:green", linewidth=0.8)
    middle.set_ylabel("bb_out (mV)")
    bottom.plot(tail_time * 1e6, tail * 1e6, color="tab:blue", linewidth=0.8)
    bottom.set_ylabel("tail, averaged (uA)")

    # Centre the baseband axis on its final level
    final = tran["v(bb_out)"][-1] * 1e3
    middle.set_ylim(final - 50, final + 50)
    bottom.set_xlabel(f"time after start (us); en rises at {enabled * 1e6:.2f} us, "
                      f"settle falls at {released * 1e6:.2f} us")
    for axis in (top, middle, bottom):
        axis.axvline(released * 1e6, color="0.6", linewidth=0.8)
        axis.axvline((released + MOVEMENT_START) * 1e6, color="0.6", linewidth=0.8, linestyle=":")
        axis.grid(alpha=0.3)
    top.set_title(f"Settling from enable on the real supply ({os.path.basename(run.rstrip('/'))})",
                  fontsize=10)
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: settle_plot.py RUN_FOLDER PICTURE")
    main(sys.argv[1], sys.argv[2])
