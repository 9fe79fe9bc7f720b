"""Baseband settling from enable"""

import os
import shutil
import subprocess
import sys

sys.path.insert(0, os.getcwd())

from measure import MeasureError  # noqa: E402
from measure.table import read_table  # noqa: E402
from measure.waveform import settling_time, window_mean  # noqa: E402

T_ENABLE = 10e-9
TOLERANCE = 5e-3
FINAL = 0.5e-6


def main():
    root = os.getcwd()
    run = os.path.join(root, "build", "settle")
    os.makedirs(run, exist_ok=True)

    # Run ngspice with the kit's start-up file
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    shutil.copy(os.path.join(kit, "libs.tech", "ngspice", ".spiceinit"), run)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    print(f"running benches/settle.sp in {run}", flush=True)
    with open(os.path.join(run, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", os.path.join(root, "benches", "settle.sp")],
                                cwd=run, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.exit(f"ngspice failed with {result.returncode}; see {run}/run.log")

    # Find the last excursion beyond the tolerance
    tran = read_table(os.path.join(run, "settle_tran.txt"), ["time", "v(bb_out)"])
    time, out = tran["time"], tran["v(bb_out)"]
    final = window_mean(time, out, time[-1] - FINAL, time[-1])
    print(f"final bb_out {final:.4f} V, mean of the last {FINAL * 1e6:.1f} us of a "
          f"{time[-1] * 1e6:.1f} us run")
    try:
        ready = settling_time(time, out, T_ENABLE, TOLERANCE, final)
    except MeasureError as error:
        sys.exit(f"bb_out: {error}")
    print(f"bb_out within 5 mV of its final level {ready * 1e6:.2f} us after en rises")


if __name__ == "__main__":
    main()
