"""OOK figures"""

import os
import sys

sys.path.insert(0, os.getcwd())

import numpy as np

from measure import MeasureError
from measure.ac import corners
from measure.oscillation import A_MIN, cycle_amplitudes
from measure.report import figure, progress, run
from measure.table import read_table
from measure.vds import peak_vds
from measure.waveform import band_rms, window_mean

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
import tank  # noqa: E402

# Windows of the run
SPACE = (0.8e-6, 1.0e-6)
MARK = (1.3e-6, 1.5e-6)
LISTEN = (0.5e-6, 1.5e-6)

OUTP, OUTN, DET = "v(x_dut.outp)", "v(x_dut.outn)", "v(x_dut.det_out)"

# Coil halves, injection device and baseband stages
BRANCHES = ["i(l.x_dut.x_coil.l_plus)", "i(l.x_dut.x_coil.l_minus)",
            "@n.x_dut.x_inj.xm_injection.nsg13_lv_nmos[ids]",
            "@n.x_dut.x_bb.xmstage1.nsg13_lv_nmos[ids]",
            "@n.x_dut.x_bb.xmstage2.nsg13_lv_pmos[ids]"]


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Transient of space and mark
    progress("reading ook_tran.txt")
    tran = read_table(os.path.join(folder, "ook_tran.txt"),
                      ["time", OUTP, OUTN, DET, "i(v_supply)", "i(v_reference)"])
    time = tran["time"]
    centres, amplitudes = cycle_amplitudes(time, tran[OUTP] - tran[OUTN])

    # Tank amplitude in space and mark
    def mean_amplitude(window):
        inside = (centres >= window[0]) & (centres <= window[1])
        if not np.any(inside):
            raise MeasureError(f"no whole cycle in {window}")
        return amplitudes[inside].mean()

    space_amplitude = mean_amplitude(SPACE)
    mark_amplitude = mean_amplitude(MARK)
    figure("space_amp_mv", space_amplitude * 1e3)
    figure("mark_amp_mv", mark_amplitude * 1e3)
    if space_amplitude < A_MIN:
        raise MeasureError(
            f"tank amplitude {space_amplitude * 1e3:.1f} mV in space is under "
            f"A_min {A_MIN * 1e3:.0f} mV: the oscillator is not running, so no swing is given")

    # Detector step
    det_step = window_mean(time, tran[DET], *MARK) - window_mean(time, tran[DET], *SPACE)
    figure("det_step_mv", det_step * 1e3)

    # Baseband midband gain
    progress("reading ook_gain.txt")
    gain = read_table(os.path.join(folder, "ook_gain.txt"), ["frequency", "gain"])
    f_low, f_high, midband = corners(gain["frequency"], gain["gain"])
    figure("gain_db", 20 * np.log10(midband))

    # Swing and noise
    swing = abs(det_step) * midband
    figure("swing_mv", swing * 1e3)
    progress("reading ook_noise.txt")
    noise = read_table(os.path.join(folder, "ook_noise.txt"), ["frequency", "onoise_spectrum"])
    noise_rms = band_rms(noise["frequency"], noise["onoise_spectrum"], 1e3, 1e6)
    figure("noise_mv", noise_rms * 1e3)
    figure("snr", swing / noise_rms)

    # Supply power, reference included
    current = -(window_mean(time, tran["i(v_supply)"], *LISTEN)
                + window_mean(time, tran["i(v_reference)"], *LISTEN))
    figure("power_mw", vdd * current * 1e3)

    # Supply power in space, before the carrier
    idle = -(window_mean(time, tran["i(v_supply)"], *SPACE)
             + window_mean(time, tran["i(v_reference)"], *SPACE))
    figure("idle_power_mw", vdd * idle * 1e3)

    # Supply current by branch
    # The coil's centre tap carries the oscillator tail and the injection
    # device's current, which its own drain current takes out again. The
    # supply current left after the coil and the two baseband stages is the
    # detector's and the bias branches'.
    progress("reading ook_branches.txt")
    branches = read_table(os.path.join(folder, "ook_branches.txt"),
                          ["time", "i(v_supply)", "i(v_reference)"] + BRANCHES)
    mean = {name: window_mean(branches["time"], branches[name], *LISTEN) * 1e6
            for name in ["i(v_supply)", "i(v_reference)"] + BRANCHES}
    coil = -(mean[BRANCHES[0]] + mean[BRANCHES[1]])
    injection, stage1, stage2 = mean[BRANCHES[2]], mean[BRANCHES[3]], mean[BRANCHES[4]]
    figure("tail_ua", coil - injection)
    figure("stage1_ua", stage1)
    figure("stage2_ua", stage2)
    figure("detector_bias_ua", -mean["i(v_supply)"] - coil - stage1 - stage2)
    figure("reference_ua", -mean["i(v_reference)"])

    # Device voltage on the tank
    listen = (time >= LISTEN[0]) & (time <= LISTEN[1])
    window = {name: values[listen] for name, values in tran.items()}
    volts, device = peak_vds(window, tank.pairs())
    progress(f"highest Vds {volts:.3f} V on {device}")
    figure("peak_vds_v", volts)


if __name__ == "__main__":
    run("ook", main)
