"""OOK waveform plot"""

import os
import sys

sys.path.insert(0, os.getcwd())

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure.oscillation import cycle_amplitudes  # noqa: E402
from measure.table import read_table  # noqa: E402

OUTP, OUTN, DET = "v(x_dut.outp)", "v(x_dut.outn)", "v(x_dut.det_out)"


def main(run, picture):
    print(f"plotting {run}/ook_tran.txt into {picture}", flush=True)
    tran = read_table(os.path.join(run, "ook_tran.txt"), ["time", OUTP, OUTN, DET])
    time = tran["time"]
    centres, amplitudes = cycle_amplitudes(time, tran[OUTP] - tran[OUTN])

    # Draw envelope over detector output
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    top.plot(centres * 1e6, amplitudes * 1e3, color="tab:blue", linewidth=0.8)
    top.set_ylabel("tank amplitude (mV)")
    top.grid(alpha=0.3)
    bottom.plot(time * 1e6, tran[DET] * 1e3, color="tab:red", linewidth=0.8)
    bottom.set_ylabel("det_out (mV)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    for axis in (top, bottom):
        axis.axvspan(0.8, 1.0, color="0.9")
        axis.axvspan(1.3, 1.5, color="0.9")
    top.set_title("OOK at -30 dBm, space then mark (extracted core, tt)", fontsize=10)
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: ook_plot.py RUN_FOLDER PICTURE")
    main(sys.argv[1], sys.argv[2])
