"""Start-up time and device voltage from enable."""

import os
import sys

sys.path.insert(0, os.getcwd())
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError, oscillation, report, table, vds
import tank

# Run length after the enable edge
RUN_AFTER_ENABLE = 2.5e-6


def enable_edge(data):
    """First rise of the saved en pin through half the supply."""
    half = data["v(vdd)"].mean() / 2
    edges = oscillation.rising_crossings(data["time"], data["v(en)"] - half)
    if edges.size == 0:
        raise MeasureError(f"en never rises through {half:.3f} V")
    return edges[0], half


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")

    # Read the run
    path = os.path.join(folder, "startup.txt")
    data = table.read_table(path, tank.vectors() + ["v(en)"])
    time = data["time"]
    t_stop = time[-1]
    report.progress(f"read {time.size} points to {t_stop * 1e6:.3f} us")

    # Enable edge from the saved pin
    t_enable, half = enable_edge(data)
    report.progress(f"en rises through {half:.3f} V at {t_enable * 1e9:.2f} ns")
    if t_stop - t_enable < RUN_AFTER_ENABLE:
        raise MeasureError(
            f"the run ends {(t_stop - t_enable) * 1e6:.3f} us after en, "
            f"under {RUN_AFTER_ENABLE * 1e6:.1f} us")

    # Amplitude of each cycle
    diff = data["v(x_dut.outp)"] - data["v(x_dut.outn)"]
    centres, amplitudes = oscillation.cycle_amplitudes(time, diff)
    t90, final = oscillation.t90(centres, amplitudes, t_enable, t_stop)
    report.progress(f"final amplitude {final:.3f} V single-ended")
    if final < oscillation.A_MIN:
        report.progress(f"final amplitude under {oscillation.A_MIN} V: no oscillation")

    # Device voltage from enable to the end
    after = time >= t_enable
    window = {name: column[after] for name, column in data.items()}
    peak, device = vds.peak_vds(window, tank.pairs())
    report.progress(f"highest drain-source voltage on {device}")

    report.figure("t90_us", t90 * 1e6)
    report.figure("peak_vds_v", peak)


if __name__ == "__main__":
    report.run("startup", main)
