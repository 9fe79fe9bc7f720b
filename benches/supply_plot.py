"""Supply bench plot"""

import os
import sys

sys.path.insert(0, os.getcwd())

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure.oscillation import cycle_amplitudes  # noqa: E402
from measure.table import read_table  # noqa: E402
from measure.waveform import running_mean  # noqa: E402

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
from supply import read_steps  # noqa: E402

# Span drawn, and the averaging that takes out the tank's ripple
START = 0.6e-6
SMOOTH = 10e-9


def averaged(time, value):
    """Mean over the last SMOOTH on a 1 ns grid from START."""
    grid = np.arange(START, time[-1], 1e-9)
    return grid, running_mean(time, value, SMOOTH, grid)


def main(run, picture):
    print(f"plotting {run}/supply_tran.txt into {picture}", flush=True)
    tran = read_table(os.path.join(run, "supply_tran.txt"),
                      ["time", "v(x_dut.itail)", "v(x_dut.det_out)", "v(bb_out)",
                       "v(x_dut.outp)", "v(x_dut.outn)"])
    time = tran["time"]
    steps = read_steps(os.path.join(run, "supply_steps.txt"))
    edges = [steps[name] * 1e6 for name in ("t_supply_step", "t_supply_end", "t_tail_step")]
    centres, amplitudes = cycle_amplitudes(time, tran["v(x_dut.outp)"] - tran["v(x_dut.outn)"])
    shown = centres >= START

    # Draw the tail diode, the tank, the detector and the baseband
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(6, 6.4), dpi=100)
    grid, itail = averaged(time, tran["v(x_dut.itail)"])
    axes[0].plot(grid * 1e6, itail * 1e3, color="tab:blue", linewidth=0.8)
    axes[0].set_ylabel("itail (mV)")
    axes[1].plot(centres[shown] * 1e6, amplitudes[shown] * 1e3, color="tab:purple", linewidth=0.8)
    axes[1].set_ylabel("amplitude (mV)")
    grid, det = averaged(time, tran["v(x_dut.det_out)"])
    axes[2].plot(grid * 1e6, det * 1e3, color="tab:red", linewidth=0.8)
    axes[2].set_ylabel("det_out (mV)")
    grid, bb = averaged(time, tran["v(bb_out)"])
    axes[3].plot(grid * 1e6, bb * 1e3, color="tab:green", linewidth=0.8)
    axes[3].set_ylabel("bb_out (mV)")
    axes[3].set_xlabel(f"time (us); vdd up from {edges[0]:.2g} to {edges[1]:.2g} us, "
                       f"{steps['tail_step'] * 1e6:.2g} uA into itail at {edges[2]:.2g} us")
    for axis in axes:
        for edge in edges:
            axis.axvline(edge, color="0.6", linewidth=0.8)
        axis.grid(alpha=0.3)
    axes[0].set_title(f"Supply pulse and tail step (extracted core, {os.path.basename(run.rstrip('/'))})",
                      fontsize=10)
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: supply_plot.py RUN_FOLDER PICTURE")
    main(sys.argv[1], sys.argv[2])
