"""Block runs of the model bench and their fits"""

import os
import sys

sys.path.insert(0, os.getcwd())
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import numpy as np  # noqa: E402

from measure import MeasureError  # noqa: E402
from measure.envelope import (bandpass_fit, detector_fit, limit_fit, locked_pull,  # noqa: E402
                              recovery_time, resonance)
from measure.oscillation import cycle_amplitudes, frequency  # noqa: E402
from measure.report import figure, progress  # noqa: E402
from measure.table import read_table  # noqa: E402
from measure.waveform import window_mean  # noqa: E402
from runner import echoed, number  # noqa: E402

# Core run: free-running, the test current of -30 dBm, a larger one, recovery
FREE = (0.35e-6, 0.45e-6)
TEST_STEPS = [(0.45e-6, 20e-6), (0.7e-6, 60e-6), (0.82e-6, 0.0)]
CORE_STOP = 0.9e-6
LEVEL_WINDOW = 0.04e-6


def start_core(runner):
    """Core with its bias, free-running and then pulled by a test current."""
    (pull, i_pull), (strong, i_strong), (release, _) = TEST_STEPS
    parameters = {
        "t_pull": number(pull, 6), "t_pull_end": number(pull + 1e-9, 6),
        "i_pull": number(i_pull, 6),
        "t_strong": number(strong, 6), "t_strong_end": number(strong + 1e-9, 6),
        "i_strong": number(i_strong, 6),
        "t_release": number(release, 6), "t_release_end": number(release + 1e-9, 6),
        "t_stop": number(CORE_STOP, 6)}
    return runner.start("core", "model_core.sp", parameters)


# Steps of the detector's supply side for the large-signal baseband run
BB_STEPS_MV = [5, -5, 10, -10, 20, -20, 40, -40, 80, -80]
BB_STEP = 0.3e-6


def start_bb_tran(runner):
    """Baseband driven by the detector through steps of the tank level."""
    parameters = {}
    for i, step in enumerate(BB_STEPS_MV):
        on = (2 * i + 1) * BB_STEP
        off = on + BB_STEP
        n = i + 1
        parameters.update({f"on_{n}": number(on, 6), f"up_{n}": number(on + 1e-9, 6),
                           f"off_{n}": number(off, 6), f"down_{n}": number(off + 1e-9, 6),
                           f"level_{n}": number(step * 1e-3, 6)})
    parameters["t_stop"] = number((2 * len(BB_STEPS_MV) + 1) * BB_STEP, 6)
    return runner.start("bb_tran", "model_bb_tran.sp", parameters)


def start_blocks(runner):
    """Start the block runs, the core's first, as the longest."""
    return {"core": start_core(runner), "tank": runner.start("tank", "model_tank.sp"),
            "bb_ac": runner.start("bb_ac", "model_bb_ac.sp"), "bb_tran": start_bb_tran(runner)}


# Fits

def fit_core(folder, f_test):
    """A0, free-running frequency, pull per test current, recovery, detector."""
    tran = read_table(os.path.join(folder, "core_tran.txt"),
                      ["time", "v(x_dut.outp)", "v(x_dut.outn)", "v(x_dut.det_out)"])
    diff = tran["v(x_dut.outp)"] - tran["v(x_dut.outn)"]
    centres, single = cycle_amplitudes(tran["time"], diff)
    amplitude = 2 * single

    # Average the amplitude at the end of a step
    def level(stop):
        inside = (centres >= stop - LEVEL_WINDOW) & (centres <= stop)
        if not np.any(inside):
            raise MeasureError(f"no whole cycle before {stop:.4g} s")
        return amplitude[inside].mean()

    # Measure the free-running amplitude, frequency and tank level
    a0 = level(FREE[1])
    inside = (tran["time"] >= FREE[0]) & (tran["time"] <= FREE[1])
    f0 = frequency(tran["time"][inside], diff[inside], cycles=200)
    tank_level = window_mean(tran["time"], (tran["v(x_dut.outp)"] + tran["v(x_dut.outn)"]) / 2,
                             *FREE)

    # Measure the step of the first test current
    current = TEST_STEPS[0][1]
    a_pulled = level(TEST_STEPS[1][0])
    step = a_pulled - a0

    # Fit the recovery after the last step
    # Only the cycles within 1.5 steps of A0 are fitted, where R I1(A) - A is
    # still straight.
    off = TEST_STEPS[-1][0]
    late = (centres > off) & (np.abs(amplitude - a0) <= 1.5 * abs(step))
    if np.count_nonzero(late) < 6:
        raise MeasureError("too few cycles in the recovery")
    first = centres[late][0]
    recovery = recovery_time(centres, amplitude, first, first + 30e-9)

    # Take out the phase that the test offset leaves
    # The test current sits at the 50 ns frequency of the ook bench, off the
    # settled f0, so the pulled tank locks at sin phi = dw A / (w0/2Q R I).
    pull = locked_pull(step, current, 2 * np.pi * (f_test - f0), a_pulled, recovery)
    progress(f"test current {current * 1e6:.0f} uA lifts the differential amplitude by "
             f"{step * 1e3:.2f} mV at {(f_test - f0) / 1e6:+.2f} MHz from f0")

    # Fit the detector on the tank from the free-running window on
    chosen = centres >= FREE[0]
    det = np.interp(centres[chosen], tran["time"], tran["v(x_dut.det_out)"])
    d0, d1, d2, tau_d = detector_fit(centres[chosen], amplitude[chosen], det, a0)
    return dict(f0=f0, a0=a0, tank_level=tank_level, pull=pull, recovery=recovery,
                d0=d0, d1=d1, d2=d2, tau_d=tau_d, test_offset=f_test - f0)


def fit_tank(folder):
    """Resistance, quality and frequency of the tank with the tail off."""
    table = read_table(os.path.join(folder, "tank_ac.txt"), ["frequency", "impedance"])
    return resonance(table["frequency"], table["impedance"])


def fit_bb(ac_folder, tran_folder):
    """Baseband poles, gain and output range."""
    table = read_table(os.path.join(ac_folder, "bb_gain.txt"), ["frequency", "gain"])
    gain, f_low1, f_low2, f_high = bandpass_fit(table["frequency"], table["gain"])
    quiescent = echoed(os.path.join(ac_folder, "model_bb_ac.log"), "bb_quiescent")

    # Compare the levels reached with the linear steps
    tran = read_table(os.path.join(tran_folder, "bb_tran.txt"),
                      ["time", "v(det_out)", "v(bb_out)"])
    linear, reached = [], []
    for i in range(len(BB_STEPS_MV)):
        on = (2 * i + 1) * BB_STEP
        before = (on - 0.1e-6, on)
        late = (on + BB_STEP - 0.1e-6, on + BB_STEP)
        det_step = (window_mean(tran["time"], tran["v(det_out)"], *late)
                    - window_mean(tran["time"], tran["v(det_out)"], *before))
        rest = window_mean(tran["time"], tran["v(bb_out)"], *before)
        linear.append(gain * det_step)
        reached.append(window_mean(tran["time"], tran["v(bb_out)"], *late) - rest + quiescent)
    progress("baseband linear step and level reached: " + ", ".join(
        f"{a * 1e3:+.0f} mV {b:.3f} V" for a, b in zip(linear, reached)))
    high, low = limit_fit(linear, reached, quiescent)
    return dict(gain=gain, f_low1=f_low1, f_low2=f_low2, f_high=f_high,
                bb_q=quiescent, bb_high=high, bb_low=low)


# Parameters of the model

def fit_core_run(runner, blocks):
    """Frequency of the core run's test current and the fit of that run."""
    runner.wait("core")
    f_test = echoed(os.path.join(blocks["core"], "model_core.log"), "f0")
    return f_test, fit_core(blocks["core"], f_test)


def fit_model(runner, blocks, core):
    """Fit the model on the block runs; its parameters and the figures of the fit."""
    f_test, core_fit = core
    f0 = core_fit["f0"]
    inj = runner.run("inj", "model_inj.sp", {"f_inj": number(f0),
                                             "tank_level": number(core_fit["tank_level"], 6)})
    g_inj = echoed(os.path.join(inj, "model_inj.log"), "g_inj")
    outp_share = echoed(os.path.join(inj, "model_inj.log"), "outp_share")
    for name in ("tank", "bb_ac", "bb_tran"):
        runner.wait(name)
    r_off, q_off, f_off = fit_tank(blocks["tank"])
    bb = fit_bb(blocks["bb_ac"], blocks["bb_tran"])

    # Derive the oscillator parameters
    # The pulled level gives R/k and the recovery gives (w0/2Q) k, so the
    # pulled oscillator fixes only their product (w0/2Q) R. R is taken from
    # the tank with its tail off, which then sets Q and k.
    rate = 1 / core_fit["recovery"]
    half_bandwidth = rate * core_fit["pull"] / r_off
    k = r_off / core_fit["pull"]
    q = 2 * np.pi * f0 / (2 * half_bandwidth)
    parameters = dict(f0=f0, q=q, r=r_off, a0=core_fit["a0"], k=k, g_inj=g_inj,
                      d0=core_fit["d0"], d1=core_fit["d1"], d2=core_fit["d2"],
                      tau_d=core_fit["tau_d"], **bb)
    progress(f"tank with its tail off peaks at {f_off / 1e9:.4f} GHz with Q {q_off:.2f}")
    progress(f"outp carries {outp_share:.2f} of the differential injected current")

    figure("f0_ghz", f0 / 1e9)
    figure("f0_50ns_ghz", f_test / 1e9)
    figure("a0_v", parameters["a0"])
    figure("half_bandwidth_mhz", half_bandwidth / (2 * np.pi) / 1e6)
    figure("q_tank", q)
    figure("q_tank_off", q_off)
    figure("r_tank_ohm", r_off)
    figure("recovery_slope", k)
    figure("recovery_time_ns", core_fit["recovery"] * 1e9)
    figure("pull_ohm", core_fit["pull"])
    figure("g_inj_us", g_inj * 1e6)
    figure("det_level_v", parameters["d0"])
    figure("det_slope", parameters["d1"])
    figure("det_curvature_per_v", parameters["d2"])
    figure("tau_det_ns", parameters["tau_d"] * 1e9)
    figure("f_low1_khz", bb["f_low1"] / 1e3)
    figure("f_low2_khz", bb["f_low2"] / 1e3)
    figure("f_high_khz", bb["f_high"] / 1e3)
    figure("gain_db", 20 * np.log10(bb["gain"]))
    figure("bb_quiescent_v", bb["bb_q"])
    figure("bb_high_v", bb["bb_high"])
    figure("bb_low_v", bb["bb_low"])
    return parameters, half_bandwidth, f_test

