"""Tuning coverage of the bank codes."""

import argparse
import os
import sys

sys.path.insert(0, os.getcwd())
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError, band, devices, oscillation, report, table, vds
import tank

CODES = range(16)
LEVELS = (0, 1)
BAND = (2.40e9, 2.48e9)
LEVEL_NAMES = ("low", "vdd")


def point(folder, code, level, dut):
    """Frequency, sustain and switch node voltages of one code and vtune end."""
    path = os.path.join(folder, f"tune-{code}-{level}.txt")
    plus, minus = tank.vector("outp", dut), tank.vector("outn", dut)
    data = table.read_table(path, ["time", plus, minus] + tank.switch_vectors(dut))
    time = data["time"]
    diff = data[plus] - data[minus]
    _, amplitudes = oscillation.cycle_amplitudes(time, diff)
    frequency = oscillation.frequency(time, diff)
    sustains = oscillation.sustains(amplitudes)
    return frequency, amplitudes, sustains, data


def core_device_voltage(folder):
    """Largest terminal voltage of the core's devices in the device run."""
    listed = devices.from_run(folder, ["x_core"])
    data = table.read_table(os.path.join(folder, "tune-devices.txt"), devices.required(listed))
    return devices.worst_voltage(data, listed)


def main():
    # Read where the deck placed the core
    parser = argparse.ArgumentParser(description="Tuning coverage of the bank codes")
    parser.add_argument("--dut", default=tank.DUT,
                        help="instance path of the receiver, empty where the core is placed alone")
    parser.add_argument("--devices", action="store_true",
                        help="also bound the core's device voltages from the run at code 0")
    arguments = parser.parse_args()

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
            frequency, amplitudes, sustains, data = point(folder, code, level, arguments.dut)
            report.progress(
                f"code {code:2d} vtune {LEVEL_NAMES[level]}: "
                f"{frequency / 1e9:.4f} GHz, amplitude {amplitudes[:10].mean():.3f} V "
                f"to {amplitudes[-10:].mean():.3f} V, "
                f"{'sustains' if sustains else 'does not sustain'}")
            if sustains:
                ends.append(frequency)
                reached.append(frequency)

            # Lowest node of the switches left off
            off = tank.off_switch_vectors(code, arguments.dut)
            if off:
                low, node = vds.lowest(data, off)
                report.progress(f"code {code:2d} vtune {LEVEL_NAMES[level]}: "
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

    # Device voltages at the largest amplitude
    if arguments.devices:
        worst, device, pair = core_device_voltage(folder)
        report.progress(f"highest terminal voltage of the core at code 0 and the lowest vtune: "
                        f"V{pair} of {device}")
        report.figure("device_voltage_v", worst)


if __name__ == "__main__":
    report.run("tune", main)
