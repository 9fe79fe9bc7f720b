"""Datasheet plots"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from measure import MeasureError  # noqa: E402
from measure.oscillation import cycle_amplitudes  # noqa: E402
from measure.rf import s11  # noqa: E402
from measure.table import read_table  # noqa: E402
import ook  # noqa: E402
import startup  # noqa: E402
import tank  # noqa: E402
import tune  # noqa: E402

from datasheet.rows import DatasheetError  # noqa: E402

SIZE = (6, 3.5)
DPI = 100
BAND = (2.40, 2.48)
COLOURS = ["tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple"]

# Model records that the model bench writes at tt
MODEL_POWER = ("model_power.txt", "power_dbm", "swing_mv")
MODEL_OFFSET = ("model_offset.txt", "offset_mhz", "swing_mv")
MODEL_OUTPUT = ("model_power.txt", "power_dbm", "swing_mv", "bb_space_v", "bb_mark_v")


def progress(text):
    print(text, flush=True)


def bench_folder(run, bench, corner):
    """Records of one bench at one corner, which must exist."""
    folder = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise DatasheetError(f"{folder}: no records of bench {bench} at {corner}")
    return folder


def finish(figure, stamp, path):
    """Name the run at the foot and write the picture."""
    figure.text(0.995, 0.005, stamp, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    progress(f"wrote {path}")


def tuning(run, corners, stamp, path):
    """Frequency against code at both ends of vtune."""
    figure, axis = plt.subplots(figsize=SIZE)
    axis.axhspan(*BAND, color="0.9")
    for colour, corner in zip(COLOURS, corners):
        folder = bench_folder(run, "tune", corner)
        progress(f"tuning curves at {corner}")

        # Measure every code as the bench does
        for level, style in zip(tune.LEVELS, ("--", "-")):
            codes, frequencies, dead = [], [], []
            for code in tune.CODES:
                frequency, _, sustains, _ = tune.point(folder, code, level, tank.DUT)
                (codes if sustains else dead).append(code)
                if sustains:
                    frequencies.append(frequency / 1e9)
            name = f"{corner}, vtune {'vdd' if level else '0'}"
            axis.plot(codes, frequencies, style, marker=".", color=colour, linewidth=1, label=name)
            if dead:
                axis.plot(dead, [BAND[0]] * len(dead), "x", color=colour)
                progress(f"{name}: codes {dead} do not sustain")

    axis.set_xlabel("bank code")
    axis.set_ylabel("frequency (GHz)")
    axis.set_xticks(list(tune.CODES))
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=3)
    axis.set_title("Tuning, free-running frequency against bank code", fontsize=10)
    finish(figure, stamp, path)


def start(run, corners, stamp, path):
    """Tank amplitude from enable."""
    figure, axis = plt.subplots(figsize=SIZE)
    outp, outn = tank.vector("outp"), tank.vector("outn")
    for colour, corner in zip(COLOURS, corners):
        folder = bench_folder(run, "startup", corner)
        progress(f"start-up at {corner}")
        data = read_table(os.path.join(folder, "startup.txt"), ["time", outp, outn, "v(vdd)", "v(en)"])
        t_enable, t_disable, _ = startup.enable_edges(data)
        centres, amplitudes = cycle_amplitudes(data["time"], data[outp] - data[outn])
        axis.plot((centres - t_enable) * 1e6, amplitudes * 1e3, color=colour,
                  linewidth=1, label=corner)
        axis.axvline((t_disable - t_enable) * 1e6, color=colour, linestyle=":", linewidth=0.8)

    axis.set_xlabel("time from en rising (us); dotted, en falling")
    axis.set_ylabel("tank amplitude, single-ended (mV)")
    axis.set_xlim(left=0)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Start-up at code 15 and the largest varactor capacitance", fontsize=10)
    finish(figure, stamp, path)


def space_mark(run, corner, stamp, path):
    """Tank amplitude and detector output in space and mark.

    bb_out is left out, because the OOK bench ends settle after 0.4 us, so
    its baseband sits far from where the logic's 3.1 us of settle leaves it.
    """
    folder = bench_folder(run, "ook", corner)
    progress(f"space and mark at {corner}")
    outp, outn, detector = ook.OUTP, ook.OUTN, ook.DET
    data = read_table(os.path.join(folder, "ook_tran.txt"), ["time", outp, outn, detector])
    time = data["time"] * 1e6
    centres, amplitudes = cycle_amplitudes(data["time"], data[outp] - data[outn])

    # Draw both over the averaging windows
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    top.plot(centres * 1e6, amplitudes * 1e3, color="tab:blue", linewidth=0.8)
    top.set_ylabel("amplitude (mV)")
    bottom.plot(time, data[detector] * 1e3, color="tab:red", linewidth=0.8)
    bottom.set_ylabel("det_out (mV)")
    bottom.set_xlabel("time (us); space from 0.5 us, mark from 1.0 us")
    for axis in (top, bottom):
        for window in (ook.SPACE, ook.MARK):
            axis.axvspan(window[0] * 1e6, window[1] * 1e6, color="0.9")
        axis.grid(alpha=0.3)
        axis.set_xlim(0.4, time[-1])
    top.set_title(f"Tank amplitude and detector in space and mark at -30 dBm, {corner}", fontsize=10)
    finish(figure, stamp, path)


def match(run, corners, stamp, path):
    """S11 at the antenna port."""
    figure, axis = plt.subplots(figsize=SIZE)
    axis.axvspan(*BAND, color="0.9")
    for colour, corner in zip(COLOURS, corners):
        folder = bench_folder(run, "s11", corner)
        data = read_table(os.path.join(folder, "s11_z.txt"), ["frequency", "z_in_real", "z_in_imag"])
        frequency = data["frequency"]
        progress(f"S11 at {corner}, swept from {frequency[0] / 1e9:.3f} to {frequency[-1] / 1e9:.3f} GHz")
        reflection = s11(frequency, data["z_in_real"] + 1j * data["z_in_imag"])
        axis.plot(frequency / 1e9, 20 * np.log10(np.abs(reflection)), color=colour, linewidth=1, label=corner)

    axis.axhline(-8, color="0.3", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S11 (dB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Input match at rf_in, 50 ohm", fontsize=10)
    finish(figure, stamp, path)


def baseband(run, corners, stamp, path):
    """Baseband gain against frequency."""
    figure, axis = plt.subplots(figsize=SIZE)
    for colour, corner in zip(COLOURS, corners):
        folder = bench_folder(run, "bb", corner)
        progress(f"baseband response at {corner}")
        data = read_table(os.path.join(folder, "bb_gain.txt"), ["frequency", "gain"])
        if np.any(data["gain"] <= 0):
            raise MeasureError(f"{folder}/bb_gain.txt: gain of zero or less")
        axis.semilogx(data["frequency"], 20 * np.log10(data["gain"]), color=colour, linewidth=1, label=corner)

    for limit in (10e3, 300e3):
        axis.axvline(limit, color="0.3", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("bb_out over det_out (dB)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    axis.set_title("Baseband response", fontsize=10)
    finish(figure, stamp, path)


def model_sweep(run, record, xlabel, title, stamp, path, logarithmic=False):
    """Swing on the model against one input."""
    name, column, swing = record
    folder = os.path.join(run, "spec", "model", "tt")
    source = os.path.join(folder, name)
    if not os.path.isfile(source):
        raise DatasheetError(
            f"{source}: the model bench's record is missing, so the plot '{title}' cannot be drawn; "
            "run the model bench, or skip the model's plots (make datasheet SKIP_MODEL=1)")
    progress(f"model, {title}")
    data = read_table(source, [column, swing])

    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(data[column], data[swing], color="tab:blue", marker=".", linewidth=1)
    if logarithmic:
        axis.set_yscale("log")
    axis.set_xlabel(xlabel)
    axis.set_ylabel("detector step times midband gain (mV)", fontsize=9)
    axis.grid(alpha=0.3)
    axis.set_title(f"{title}, Verilog-A model at tt", fontsize=10)
    finish(figure, stamp, path)


def compression(power, linear, step, limit_db=1.0):
    """Input power at which a step falls limit_db under its linear value."""
    power = np.asarray(power, dtype=float)
    linear = np.asarray(linear, dtype=float)
    step = np.asarray(step, dtype=float)
    if power.size < 2 or np.any(np.diff(power) <= 0):
        raise DatasheetError("the power sweep must rise through at least two points")
    if not (np.all(np.isfinite(linear)) and np.all(np.isfinite(step))
            and np.all(linear > 0) and np.all(step > 0)):
        raise DatasheetError("the power sweep has a step of zero or a garbled value")
    shortfall = 20 * np.log10(linear / step)
    above = np.nonzero(shortfall >= limit_db)[0]
    if above.size == 0:
        return None
    i = above[0]
    if i == 0:
        return float(power[0])

    # Interpolate between the last point under the limit and the first over it
    fraction = (limit_db - shortfall[i - 1]) / (shortfall[i] - shortfall[i - 1])
    return float(power[i - 1] + fraction * (power[i] - power[i - 1]))


def baseband_output(run):
    """Range of bb_out and its compression point over the model's power sweep."""
    name, power, swing, space, mark = MODEL_OUTPUT
    source = os.path.join(run, "spec", "model", "tt", name)
    if not os.path.isfile(source):
        raise DatasheetError(f"{source}: the model bench's power record is missing")
    data = read_table(source, [power, swing, space, mark])
    step = data[mark] - data[space]
    if np.any(step <= 0):
        raise DatasheetError(f"{source}: bb_out does not rise in every mark")
    return dict(low=float(np.min(data[space])), high=float(np.max(data[mark])),
                compression_dbm=compression(data[power], data[swing] * 1e-3, step))
