"""Tuning coverage of the bank codes."""

import argparse
import os
import sys

sys.path.insert(0, os.getcwd())

from measure import MeasureError, band, oscillation, report, table

CODES = range(16)
LEVELS = (0, 1)
BAND = (2.40e9, 2.48e9)


def point(folder, code, level, plus, minus):
    """Frequency and sustain of one code and vtune end."""
    path = os.path.join(folder, f"tune-{code}-{level}.txt")
    data = table.read_table(path, ["time", f"v({plus})", f"v({minus})"])
    time = data["time"]
    diff = data[f"v({plus})"] - data[f"v({minus})"]
    _, amplitudes = oscillation.cycle_amplitudes(time, diff)
    frequency = oscillation.frequency(time, diff)
    sustains = oscillation.sustains(amplitudes)
    return frequency, amplitudes, sustains


def main():
    # Read the tank nodes that the deck saved
    parser = argparse.ArgumentParser(description="Tuning coverage of the bank codes")
    parser.add_argument("--plus", default="x_dut.outp", help="positive tank node")
    parser.add_argument("--minus", default="x_dut.outn", help="negative tank node")
    arguments = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")

    # Measure every point
    intervals = []
    reached = []
    for code in CODES:
        ends = []
        for level in LEVELS:
            frequency, amplitudes, sustains = point(
                folder, code, level, arguments.plus, arguments.minus)
            report.progress(
                f"code {code:2d} vtune {'vdd' if level else '0  '}: "
                f"{frequency / 1e9:.4f} GHz, amplitude {amplitudes[:10].mean():.3f} V "
                f"to {amplitudes[-10:].mean():.3f} V, "
                f"{'sustains' if sustains else 'does not sustain'}")
            if sustains:
                ends.append(frequency)
                reached.append(frequency)

        # Count a code only where both ends sustain
        if len(ends) == 2:
            intervals.append(tuple(ends))
        else:
            report.progress(f"code {code:2d}: not counted")

    # Band covered by the union
    if not reached:
        raise MeasureError("no point sustains")
    report.figure("covered_pct", band.covered_pct(intervals, BAND))
    report.figure("f_min_ghz", min(reached) / 1e9)
    report.figure("f_max_ghz", max(reached) / 1e9)


if __name__ == "__main__":
    report.run("tune", main)
