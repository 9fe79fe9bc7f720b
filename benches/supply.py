"""Supply rejection and tail noise"""

import os
import re
import sys

sys.path.insert(0, os.getcwd())

import numpy as np

from measure import MeasureError
from measure.ac import corners
from measure.oscillation import A_MIN, cycle_amplitudes
from measure.report import figure, progress, run
from measure.table import read_table
from measure.waveform import band_rms, running_mean

# Band of the noise and of the rejection
F_LOW, F_HIGH = 1e3, 1e6

# Steps of the transient that supply.sp records
STEPS = ["t_tail_step", "tail_step", "t_supply_step", "t_supply_end"]

# Trend before each step
# The trend is fitted over BEFORE and carried on under the step, so the
# detector's and baseband's own slow settling is not read as the step's
# effect.
BEFORE = 0.1e-6

# Grid and averaging span for the transient's waveforms
GRID = 1e-9
SMOOTH = 10e-9

ITAIL, DET, BB, VDD = "v(x_dut.itail)", "v(x_dut.det_out)", "v(bb_out)", "v(vdd)"
OUTP, OUTN = "v(x_dut.outp)", "v(x_dut.outn)"
REPLICA = "v(x_dut.x_bb.replica)"


def averaged(time, value, start, stop):
    """Mean over the last SMOOTH at each point of the grid from start to stop.

    The mean comes from the trapezoid integral of the saved points, so the
    tank's ripple at x_dut.itail and det_out is averaged and not sampled.
    """
    grid = np.arange(start, stop + GRID / 2, GRID)
    return grid, running_mean(time, value, SMOOTH, grid)


def departure(time, value, t_step, t_end):
    """Running mean after t_step less the straight trend fitted over BEFORE it."""
    grid, before = averaged(time, value, t_step - BEFORE, t_step)
    slope, offset = np.polyfit(grid - t_step, before, 1)
    grid, after = averaged(time, value, t_step + SMOOTH, t_end)
    return grid, after - (offset + slope * (grid - t_step))


def step_size(time, value, t_step, t_end):
    """Departure from the trend at t_end, the step's settled size."""
    return float(departure(time, value, t_step, t_end)[1][-1])


def pulse_departure(time, value, t_start, t_end, t_stop):
    """Largest departure during a pulse from the line through the levels before it and at t_stop.

    The line carries a slow drift under the pulse, which the pulse's return
    to its old level pins at both ends.
    """
    grid, before = averaged(time, value, t_start, t_start)
    grid, after = averaged(time, value, t_stop, t_stop)
    slope = (after[-1] - before[-1]) / (t_stop - t_start)
    grid, during = averaged(time, value, t_start + SMOOTH, t_end)
    departure = during - (before[-1] + slope * (grid - t_start))
    return float(departure[np.argmax(np.abs(departure))])


def read_steps(path):
    """Times and size of the steps, as the deck recorded them."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    steps = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) != 2 or words[0] not in STEPS:
                raise MeasureError(f"{path}: not a step: {line.strip()}")
            try:
                steps[words[0]] = float(words[1])
            except ValueError:
                raise MeasureError(f"{path}: not a number: {line.strip()}")
    missing = [name for name in STEPS if name not in steps]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return steps


def on_grid(freq, table_freq, table_value):
    """A positive response interpolated in log f and log magnitude."""
    if table_freq[0] > freq[0] or table_freq[-1] < freq[-1]:
        raise MeasureError(
            f"response {table_freq[0]:.4g} to {table_freq[-1]:.4g} Hz does not span "
            f"{freq[0]:.4g} to {freq[-1]:.4g} Hz")
    return np.exp(np.interp(np.log(freq), np.log(table_freq), np.log(table_value)))


def tail_noise(folder):
    """Figures of the noise and of the tail step, and the transient they came from.

    The model bench calls this on its own short run of the deck.
    """
    found = {}

    # Baseband gain from det_out
    progress("reading supply_gain.txt")
    gain = read_table(os.path.join(folder, "supply_gain.txt"), ["frequency", "gain"])
    _, f_high, midband = corners(gain["frequency"], gain["gain"])
    found.update(gain=gain, f_high=f_high, midband=midband)

    # Specification's noise estimate
    progress("reading supply_noise.txt")
    noise = read_table(os.path.join(folder, "supply_noise.txt"), ["frequency", "onoise_spectrum"])
    noise_rms = band_rms(noise["frequency"], noise["onoise_spectrum"], F_LOW, F_HIGH)
    found["noise"] = noise_rms

    # Transient with the tank running
    steps = read_steps(os.path.join(folder, "supply_steps.txt"))
    t_tail_step, tail_step = steps["t_tail_step"], steps["tail_step"]
    t_supply_step, t_supply_end = steps["t_supply_step"], steps["t_supply_end"]
    progress("reading supply_tran.txt")
    tran = read_table(os.path.join(folder, "supply_tran.txt"),
                      ["time", ITAIL, DET, BB, VDD, OUTP, OUTN, REPLICA])
    time = tran["time"]
    # Read the tail step one grid point before the run's last point
    t_stop = time[-1] - GRID
    if not t_supply_end < t_tail_step < t_stop:
        raise MeasureError(f"the supply pulse ends at {t_supply_end * 1e6:.3f} us and the tail steps at "
                           f"{t_tail_step * 1e6:.3f} us in a run to {t_stop * 1e6:.3f} us: not in that order")
    centres, amplitudes = cycle_amplitudes(time, tran[OUTP] - tran[OUTN])
    running = (centres > t_supply_step - BEFORE) & (centres < t_supply_step)
    if not np.any(running) or amplitudes[running].mean() < A_MIN:
        raise MeasureError("the tank is not running before the supply pulse")
    progress(f"tank amplitude {amplitudes[running].mean() * 1e3:.1f} mV before the supply pulse")
    found.update(steps=steps, tran=tran)

    # Amplitude gain of the tail
    # The step's gain from the voltage at x_dut.itail to det_out is taken at
    # its settled value, and det_out's own filter is left out of it, so the
    # figure errs high above that filter's corner.
    itail_step = step_size(time, tran[ITAIL], t_tail_step, t_stop)
    det_step = step_size(time, tran[DET], t_tail_step, t_stop)
    amplitude_step = step_size(centres, amplitudes, t_tail_step, t_stop)
    if abs(itail_step) < 1e-5:
        raise MeasureError(f"the tail step moved x_dut.itail by only {itail_step * 1e6:.2f} uV")
    det_gain = det_step / itail_step
    found.update(itail_step=itail_step, det_step=det_step,
                 amplitude_per_ua=amplitude_step / tail_step * 1e-6, det_gain=det_gain)

    # Tail noise and its share of bb_out
    # The noise voltage at x_dut.itail holds every noise source of the tail
    # branch: the reference, the fold, the diodes, the tail branch device and
    # the core's tail diode. The core's tail device adds its own noise after
    # the mirror, which no figure here counts.
    progress("reading supply_itail_noise.txt")
    itail_noise = read_table(os.path.join(folder, "supply_itail_noise.txt"),
                             ["frequency", "onoise_spectrum"])
    freq = itail_noise["frequency"]
    density = itail_noise["onoise_spectrum"]
    impedance = itail_step / tail_step
    baseband = on_grid(freq, gain["frequency"], gain["gain"])
    found["tail_noise"] = band_rms(freq, density / impedance, F_LOW, F_HIGH)
    found["am_noise"] = band_rms(freq, density * abs(det_gain) * baseband, F_LOW, F_HIGH)
    found["total"] = np.hypot(noise_rms, found["am_noise"])
    return found


def main():
    folder = os.environ["SIGNOFF_DIR"]

    # Noise and tail step
    found = tail_noise(folder)
    gain, f_high, midband = found["gain"], found["f_high"], found["midband"]
    figure("gain_db", 20 * np.log10(midband))
    figure("noise_mv", found["noise"] * 1e3)
    figure("itail_step_mv", found["itail_step"] * 1e3)
    figure("det_step_mv", found["det_step"] * 1e3)
    figure("amplitude_mv_per_ua", found["amplitude_per_ua"] * 1e3)
    figure("det_per_itail", found["det_gain"])
    figure("tail_noise_na", found["tail_noise"] * 1e9)
    figure("am_noise_mv", found["am_noise"] * 1e3)
    figure("am_noise_ratio", found["am_noise"] / found["noise"])
    figure("noise_total_mv", found["total"] * 1e3)
    tran, steps = found["tran"], found["steps"]
    time = tran["time"]
    t_supply_step, t_supply_end = steps["t_supply_step"], steps["t_supply_end"]
    t_tail_step = steps["t_tail_step"]

    # Supply rejection with the tank at rest
    progress("reading supply_ac.txt")
    supply = read_table(os.path.join(folder, "supply_ac.txt"), ["frequency", "supply_gain"])
    band = (supply["frequency"] >= F_LOW) & (supply["frequency"] <= F_HIGH)
    band_freq = supply["frequency"][band]
    ratio = on_grid(band_freq, gain["frequency"], gain["gain"]) / supply["supply_gain"][band]
    worst = int(np.argmin(ratio))
    progress(f"least rejection with the tank at rest at {band_freq[worst] / 1e3:.3g} kHz")
    rejection_ac = 20 * np.log10(ratio[worst])
    figure("supply_rejection_ac_db", rejection_ac)

    # Supply rejection with the tank running
    # The pulse is read as the largest departure of bb_out from the line
    # under it, which reaches the midband level only if the pulse and the
    # run after it each last three time constants of the baseband's upper
    # corner.
    settling = 3 / (2 * np.pi * f_high)
    if t_supply_end - t_supply_step < settling or t_tail_step - t_supply_end < settling:
        raise MeasureError(
            f"the supply pulse and the run after it last {(t_supply_end - t_supply_step) * 1e9:.0f} and "
            f"{(t_tail_step - t_supply_end) * 1e9:.0f} ns, under three time constants "
            f"of the {f_high / 1e3:.0f} kHz upper corner")
    grid, bb_level = averaged(time, tran[BB], t_supply_step, t_supply_step)
    supply_step = pulse_departure(time, tran[VDD], t_supply_step, t_supply_end, t_tail_step)
    bb_departure = pulse_departure(time, tran[BB], t_supply_step, t_supply_end, t_tail_step)
    figure("bb_level_v", bb_level[-1])
    figure("supply_step_mv", supply_step * 1e3)
    figure("bb_step_mv", bb_departure * 1e3)
    rejection_step = 20 * np.log10(midband * abs(supply_step / bb_departure))

    # Detector against its replica during the pulse
    # The first stage amplifies their difference, so this share of the pulse
    # reaches bb_out as signal. Both settle in tens of nanoseconds, so it is
    # free of bb_out's own drift.
    difference = tran[DET] - tran[REPLICA]
    mismatch = pulse_departure(time, difference, t_supply_step, t_supply_end, t_tail_step)
    figure("detector_mismatch", abs(mismatch / supply_step))
    figure("supply_rejection_step_db", rejection_step)
    figure("supply_rejection_db", min(rejection_ac, rejection_step))

    # CPU time of the transient
    path = os.path.join(folder, "supply_cpu.txt")
    with open(path) as handle:
        match = re.search(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", handle.read())
    if not match:
        raise MeasureError(f"no transient analysis time in {path}")
    figure("tran_cpu_s", float(match.group(1)))


if __name__ == "__main__":
    run("supply", main)
