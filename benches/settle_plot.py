"""Settling plot"""

import os
import sys

sys.path.insert(0, os.getcwd())

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure.table import read_table  # noqa: E402


def main(run, picture):
    print(f"plotting {run}/settle_tran.txt into {picture}", flush=True)
    tran = read_table(os.path.join(run, "settle_tran.txt"),
                      ["time", "v(bb_out)", "v(x_dut.det_out)"])
    time = tran["time"] * 1e6

    # Draw detector and baseband outputs
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    top.plot(time, tran["v(x_dut.det_out)"] * 1e3, color="tab:red", linewidth=0.8)
    top.set_ylabel("det_out (mV)")
    bottom.plot(time, tran["v(bb_out)"] * 1e3, color="tab:green", linewidth=0.8)
    bottom.set_ylabel("bb_out (mV)")
    # Centre the baseband axis on its final level
    final = tran["v(bb_out)"][-1] * 1e3
    bottom.set_ylim(final - 50, final + 50)
    bottom.set_xlabel("time after start (us); en rises at 0.01 us, settle falls at 3.01 us")
    for axis in (top, bottom):
        axis.axvline(3.01, color="0.6", linewidth=0.8)
        axis.grid(alpha=0.3)
    top.set_title(f"Settling from enable (extracted core, {os.path.basename(run.rstrip('/'))})",
                  fontsize=10)
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: settle_plot.py RUN_FOLDER PICTURE")
    main(sys.argv[1], sys.argv[2])
