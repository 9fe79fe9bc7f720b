"""Tuning coverage of the bank codes."""

import os
import sys

sys.path.insert(0, os.getcwd())
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError, band, oscillation, report, table, vds
import tank

CODES = range(16)
LEVELS = (0, 1)
BAND = (2.40e9, 2.48e9)


def point(folder, code, level):
    """Frequency, sustain and switch node voltages of one code and vtune end."""
    path = os.path.join(folder, f"tune-{code}-{level}.txt")
    data = table.read_table(path, ["time", "v(x_dut.outp)", "v(x_dut.outn)"]
                            + tank.switch_vectors())
    time = data["time"]
    diff = data["v(x_dut.outp)"] - data["v(x_dut.outn)"]
    _, amplitudes = oscillation.cycle_amplitudes(time, diff)
    frequency = oscillation.frequency(time, diff)
    sustains = oscillation.sustains(amplitudes)
    return frequency, amplitudes, sustains, data


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")

    # Measure every point
    intervals = []
    reached = []
    switch_low = None
    for code in CODES:
        ends = []
        for level in LEVELS:
            frequency, amplitudes, sustains, data = point(folder, code, level)
            report.progress(
                f"code {code:2d} vtune {'vdd' if level else '0  '}: "
                f"{frequency / 1e9:.4f} GHz, amplitude {amplitudes[:10].mean():.3f} V "
                f"to {amplitudes[-10:].mean():.3f} V, "
                f"{'sustains' if sustains else 'does not sustain'}")
            if sustains:
                ends.append(frequency)
                reached.append(frequency)

            # Lowest node of the switches left off
            off = tank.off_switch_vectors(code)
            if off:
                low, node = vds.lowest(data, off)
                report.progress(f"code {code:2d} vtune {'vdd' if level else '0  '}: "
                                f"off switch node {node} reaches {low:.3f} V")
                switch_low = low if switch_low is None else min(switch_low, low)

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
    if switch_low is None:
        raise MeasureError("no code leaves a bank bit off")
    report.figure("switch_low_v", switch_low)


if __name__ == "__main__":
    report.run("tune", main)
