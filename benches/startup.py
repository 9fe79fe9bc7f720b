"""Start-up time and device voltages from enable."""

import os
import sys

sys.path.insert(0, os.getcwd())
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError, devices, oscillation, report, table, vds
import tank

# Spans of the run from the enable edges
RUN_AFTER_ENABLE = 2.5e-6
RUN_AFTER_DISABLE = 0.3e-6

# Blocks whose every device voltage is bounded
BOUNDED_BLOCKS = ["x_core", "x_bias"]


def enable_edges(data):
    """First rise and the fall after it of the saved en pin through half the supply."""
    half = data["v(vdd)"].mean() / 2
    edges = oscillation.rising_crossings(data["time"], data["v(en)"] - half)
    if edges.size == 0:
        raise MeasureError(f"en never rises through {half:.3f} V")
    falls = oscillation.rising_crossings(data["time"], half - data["v(en)"])
    falls = falls[falls > edges[0]]
    if falls.size == 0:
        raise MeasureError(f"en never falls through {half:.3f} V after it rises")
    return edges[0], falls[0], half


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")

    # Read the run
    listed = devices.from_run(folder, BOUNDED_BLOCKS)
    report.progress(f"{len(listed)} devices in the core and bias")
    path = os.path.join(folder, "startup.txt")
    names = tank.vectors() + ["v(en)"] + devices.required(listed)
    data = table.read_table(path, list(dict.fromkeys(names)))
    time = data["time"]
    t_stop = time[-1]
    report.progress(f"read {time.size} points to {t_stop * 1e6:.3f} us")

    # Enable edges from the saved pin
    t_enable, t_disable, half = enable_edges(data)
    report.progress(f"en rises through {half:.3f} V at {t_enable * 1e9:.2f} ns "
                    f"and falls at {t_disable * 1e6:.3f} us")
    if t_disable - t_enable < RUN_AFTER_ENABLE:
        raise MeasureError(
            f"en falls {(t_disable - t_enable) * 1e6:.3f} us after it rises, "
            f"under {RUN_AFTER_ENABLE * 1e6:.1f} us")
    if t_stop - t_disable < RUN_AFTER_DISABLE:
        raise MeasureError(
            f"the run ends {(t_stop - t_disable) * 1e6:.3f} us after en falls, "
            f"under {RUN_AFTER_DISABLE * 1e6:.1f} us")

    # Amplitude of each cycle while enabled
    diff = data["v(x_dut.outp)"] - data["v(x_dut.outn)"]
    centres, amplitudes = oscillation.cycle_amplitudes(time, diff)
    enabled = centres < t_disable
    t90, final = oscillation.t90(centres[enabled], amplitudes[enabled], t_enable, t_disable)
    report.progress(f"final amplitude {final:.3f} V single-ended")
    if final < oscillation.A_MIN:
        report.progress(f"final amplitude under {oscillation.A_MIN} V: no oscillation")

    # Device voltages from enable to the end
    after = time >= t_enable
    window = {name: column[after] for name, column in data.items()}
    peak, device = vds.peak_vds(window, tank.pairs())
    report.progress(f"highest drain-source voltage on the tank on {device}")
    worst, worst_device, pair = devices.worst_voltage(window, listed)
    report.progress(f"highest terminal voltage of the core and bias: V{pair} of {worst_device}")

    report.figure("t90_us", t90 * 1e6)
    report.figure("peak_vds_v", peak)
    report.figure("device_voltage_v", worst)


if __name__ == "__main__":
    report.run("startup", main)
