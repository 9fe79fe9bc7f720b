"""Settle runs of one corner"""

import argparse
import glob
import os
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from datasheet import figures  # noqa: E402
from datasheet.rows import DatasheetError  # noqa: E402

CONFIG = "runs/outside.toml"
FOLDER = "build/runs"

# Settle lengths in us: two, four and five cycles of the 1.6 MHz logic clock
SETTLES_US = [1.25, 2.5, 3.125]


def progress(text):
    """Print a progress line."""
    print(text, flush=True)


def settle_run(folder, corner, settle_us, extra):
    """Run the settle bench at one corner and settle, and return its figures."""
    out = os.path.join(folder, f"settle-{corner}-{settle_us:g}")
    command = ["signoff", "sim", CONFIG, "settle", "--corner", corner, "--samples", "0",
               "--at", f"settle_us={settle_us:g}", *extra, "--out", out]
    progress(f"settle {corner}: {' '.join(command)}")
    done = subprocess.run(command)
    if done.returncode != 0:
        raise DatasheetError(f"signoff sim exited with {done.returncode} at {corner}, "
                             f"settle of {settle_us:g} us; see {out}")

    # Read the one run folder that signoff made
    spec = os.path.join(out, "spec", "settle")
    runs = sorted(os.listdir(spec)) if os.path.isdir(spec) else []
    if len(runs) != 1:
        raise DatasheetError(f"{spec}: {len(runs)} run folders, one expected")
    printed = figures.read_figures(os.path.join(spec, runs[0]))
    for name in ("settle_us", "bb_move_mv", "tail_move_pct", "holds"):
        figures.figure(printed, name, f"the settle run in {spec}")
    if abs(printed["settle_us"] - settle_us) > 0.01:
        raise DatasheetError(f"{spec}: settle of {printed['settle_us']:.3f} us between the "
                             f"saved edges, not {settle_us:g} us")
    return printed


def main():
    parser = argparse.ArgumentParser(description="Run the settle bench at one corner, from the "
                                     "shortest settle up until one holds")
    parser.add_argument("corner")
    parser.add_argument("--first-only", action="store_true",
                        help="run the shortest settle alone, whether it holds or not")
    parser.add_argument("--folder", default=FOLDER, help="folder that holds a folder for each run")
    parser.add_argument("--at", action="append", default=[],
                        help="a further parameter for signoff sim, such as after_us=1 for a short check")
    arguments = parser.parse_args()
    extra = [word for setting in arguments.at for word in ("--at", setting)]

    # Drop this corner's runs of an earlier ladder
    for old in glob.glob(os.path.join(arguments.folder, f"settle-{arguments.corner}-[0-9]*")):
        shutil.rmtree(old)

    # Lengthen settle until the movement holds
    settles = SETTLES_US[:1] if arguments.first_only else SETTLES_US
    for settle_us in settles:
        printed = settle_run(arguments.folder, arguments.corner, settle_us, extra)
        verdict = "holds" if printed["holds"] == 1 else "does not hold"
        progress(f"settle {arguments.corner}: {settle_us:g} us {verdict}, bb_out moves "
                 f"{printed['bb_move_mv']:.3f} mV and the tail {printed['tail_move_pct']:.4f}%")
        if printed["holds"] == 1:
            return
    progress(f"settle {arguments.corner}: no settle up to {settles[-1]:g} us holds")


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        print(f"settle: {error}", file=sys.stderr)
        sys.exit(1)
