"""Envelope model bench"""

import argparse
import json
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.getcwd())
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import numpy as np  # noqa: E402

from fits import fit_core_run, fit_model, start_blocks  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.ac import corners  # noqa: E402
from measure.envelope import keyed_step, ratio_db, source_emf, threshold_power  # noqa: E402
from measure.oscillation import frequency, window_frequency  # noqa: E402
from measure.report import figure, progress, run  # noqa: E402
from measure.table import read_table  # noqa: E402
from measure.waveform import band_rms, window_mean  # noqa: E402
from runner import ROOT, Runner, number, run_commit  # noqa: E402
import supply  # noqa: E402

OSDI = os.path.join(ROOT, "build", "model", "mood.osdi")

# OOK stimulus of the ook bench
EMF_30DBM = 20e-3
KEY = 1e-6
MARK_START = 1.005e-6
OOK_STOP = 1.5e-6
SPACE = (0.8e-6, 1.0e-6)
MARK = (1.3e-6, 1.5e-6)

# FSK of 1 MHz deviation
# The free-running frequency is placed half a lock range at -30 dBm under the
# carrier's centre, so the inner tone locks and the outer one only pulls.
FSK_DEVIATION = 1e6

# Sweeps for the datasheet
OFFSETS_MHZ = [x / 2 for x in range(-10, 11)]
POWERS_DBM = [-60 + 2.5 * i for i in range(17)]
MANCHESTER_BITS = "1011001011100101"
BIT_TIME = 10e-6
PATTERN_LEAD = 20e-6

# Sensitivity: a mark of one chip on the settled free-running frequency
# The swing is read at the end of the mark, because the pull-in at low
# power takes about a microsecond.
CHIP = 5e-6

# Steps of the tail's noise run, as benches/supply.param names them
# The supply does not move, since its recovery would fall in the trend
# fitted before the tail step.
SUPPLY_PARAMETERS = {"t_supply_step": "1u", "supply_pulse": "50n", "supply_step": "0",
                     "tail_step": "0.1u"}
CHIP_STOP = MARK_START + CHIP
NOISE_FACTOR = 4
SEARCH_DBM = (-100.0, -20.0)
RESOLUTION_DB = 0.01

# Free run of the check's deck, whose frequency the check's carrier takes
# The free-running frequency rises by about 1.2 MHz over the first 0.6 us
# after en as det_out settles, and holds to a few kHz after that. en is high
# from the start of the OOK deck.
SETTLED = (0.6e-6, 1.0e-6)

# Record that make model-check reads, from the run of make model-params
SENSITIVITY_RECORD = os.path.join(ROOT, "build", "model", "run", "spec", "model", "tt",
                                  "model_sensitivity.txt")

OUTP, OUTN, DET = "v(x_dut.outp)", "v(x_dut.outn)", "v(x_dut.det_out)"


# Transistor OOK

def ook_parameters(offset_hz, emf, stop):
    """Parameters of benches/ook.sp that its ook.param holds."""
    return {"emf": number(emf), "carrier_offset": number(offset_hz), "t_stop": number(stop)}


def start_ook(runner, name, offset_hz, emf, stop):
    """benches/ook.sp on this run's cells, at a carrier offset, EMF and end."""
    return runner.start(name, "ook.sp", ook_parameters(offset_hz, emf, stop))


def ook_carrier(folder, runner):
    """Carrier frequency of a running transistor OOK deck, without its offset."""
    log = os.path.join(folder, "ook.log")
    name = os.path.relpath(folder, runner.folder)
    while True:
        if os.path.isfile(log):
            with open(log) as handle:
                found = re.findall(r"^f0_ghz = (\S+)$", handle.read(), re.M)
            if found:
                return float(found[0]) * 1e9
        if name not in runner.running:
            raise MeasureError(f"{log}: the OOK run gave no f0_ghz")
        runner.poll()
        time.sleep(2)


def ook_figures(folder):
    """Figures of benches/ook.py on one OOK run folder."""
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "ook.py")],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    with open(os.path.join(folder, "ook_post.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"benches/ook.py failed on {folder}: {result.stderr.strip()}")
    return {name: float(value)
            for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


# Model runs

MODEL_PARAMETERS = ["f0", "q", "r", "a0", "k", "g_inj", "d0", "d1", "d2", "tau_d",
                    "gain", "f_low1", "f_low2", "f_high", "bb_q", "bb_high", "bb_low"]


def receiver_model(parameters):
    """The receiver_model subcircuit with these parameters."""
    values = " ".join(f"{name}={parameters[name]:.8g}" for name in MODEL_PARAMETERS)
    return f""".subckt receiver_model emf offset det bb
n_mood emf offset amplitude phase det bb receiver_mood
.model receiver_mood mood {values}
.ends receiver_model
"""


MODEL_COLUMNS = ["time", "v(emf)", "v(offset)", "v(x_model.amplitude)",
                 "v(x_model.phase)", "v(det)", "v(bb)"]


def start_model(runner, name, receiver, emf, offset, stop=OOK_STOP):
    """One model run whose EMF and offset step once, from space to mark.

    `emf` and `offset` are (space, mark) pairs; each input ramps from one to
    the other between KEY and MARK_START.
    """
    parameters = {"emf_space": number(emf[0]), "emf_mark": number(emf[1]),
                  "offset_space": number(offset[0]), "offset_mark": number(offset[1]),
                  "t_key": number(KEY), "t_mark": number(MARK_START),
                  "t_stop": number(stop), "t_step": number(1e-9, 6)}
    files = {"receiver.inc": f".include {receiver}\n"}
    return runner.start(f"model/{name}", "model_ook.sp", parameters, files)


def model_run(runner, name):
    """Table of a finished model run."""
    return read_table(os.path.join(runner.folder, "model", name, "model.txt"), MODEL_COLUMNS)


def ook_steps(table):
    """Detector and single-ended amplitude steps of a model OOK run."""
    times = table["time"]
    det = (window_mean(times, table["v(det)"], *MARK)
           - window_mean(times, table["v(det)"], *SPACE))
    amplitude = (window_mean(times, table["v(x_model.amplitude)"], *MARK)
                 - window_mean(times, table["v(x_model.amplitude)"], *SPACE)) / 2
    return det, amplitude


def manchester(bits, emf):
    """EMF of a Manchester pattern (IEEE 802.3: one is space then mark)."""
    points = [(0, 0)]
    chip = BIT_TIME / 2
    at = PATTERN_LEAD
    for bit in bits:
        for on in ((False, True) if bit == "1" else (True, False)):
            level = emf if on else 0
            points += [(at, points[-1][1]), (at + 5e-9, level)]
            at += chip
    points.append((at + PATTERN_LEAD, points[-1][1]))
    return points, at + PATTERN_LEAD


def start_pattern(runner, name, receiver, points, stop):
    """One model run of a pattern, its EMF a PWL source in pattern.inc."""
    source = "v_emf emf 0 pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"
    files = {"receiver.inc": f".include {receiver}\n",
             "pattern.inc": "* EMF of the pattern, written by benches/model.py\n" + source + "\n"}
    parameters = {"t_stop": number(stop), "t_step": number(5e-9, 6)}
    return runner.start(f"model/{name}", "model_pattern.sp", parameters, files)


def write_record(path, header, rows):
    """A record of plain columns under a header of names."""
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6g}" for value in row) + "\n")


def read_sensitivity(path):
    """The one row of a sensitivity record, by column name."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such record; run make model-params, or give the power "
                           "with make model-check SENSITIVITY_DBM=...")
    with open(path) as handle:
        lines = [line.split() for line in handle.read().splitlines() if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise MeasureError(f"{path}: not a header and one row")
    try:
        return {name: float(value) for name, value in zip(*lines)}
    except ValueError:
        raise MeasureError(f"{path}: not a number in {' '.join(lines[1])}")


def check_power():
    """Input power of the check and where it came from."""
    given = os.environ.get("SIGNOFF_SENSITIVITY_DBM")
    if given:
        try:
            return float(given), "given as sensitivity_dbm"
        except ValueError:
            raise MeasureError(f"sensitivity_dbm {given!r} is not a number")
    record = read_sensitivity(SENSITIVITY_RECORD)
    if "sensitivity_dbm" not in record:
        raise MeasureError(f"{SENSITIVITY_RECORD}: no column sensitivity_dbm")
    return record["sensitivity_dbm"], f"from {os.path.relpath(SENSITIVITY_RECORD, ROOT)}"


def find_sensitivity(runner, receiver, gain, noise, label="sensitivity"):
    """Power at which the model's swing after one chip is NOISE_FACTOR times the noise."""
    target = NOISE_FACTOR * noise
    count = [0]

    # Run the model at one power and read its swing
    def swing_at(power):
        count[0] += 1
        name = f"{label}_{count[0]:02d}"
        start_model(runner, name, receiver, (0, source_emf(power)), (0, 0), stop=CHIP_STOP)
        runner.wait(f"model/{name}")
        table = model_run(runner, name)
        swing = abs(keyed_step(table["time"], table["v(det)"], KEY, CHIP_STOP)) * gain
        progress(f"sensitivity search: {power:.3f} dBm gives {swing * 1e3:.4f} mV "
                 f"against {target * 1e3:.4f} mV")
        return swing

    return threshold_power(swing_at, target, *SEARCH_DBM, RESOLUTION_DB) + (target,)


def settled_offset(runner, free_folder):
    """Carrier offset of the OOK deck that puts its carrier on the settled frequency.

    The deck sets its carrier from its own first 50 ns, to six digits, and
    adds the offset to it.
    """
    runner.wait(os.path.relpath(free_folder, runner.folder))
    tran = read_table(os.path.join(free_folder, "ook_tran.txt"), ["time", OUTP, OUTN])
    settled = window_frequency(tran["time"], tran[OUTP] - tran[OUTN], *SETTLED)
    early = ook_carrier(free_folder, runner)
    progress(f"check: free run settles at {settled / 1e9:.6f} GHz over {SETTLED[0] * 1e6:.1f} to "
             f"{SETTLED[1] * 1e6:.1f} us, {(settled - early) / 1e6:+.3f} MHz from its 50 ns "
             "frequency")
    figure("f0_settled_ghz", settled / 1e9)
    return settled - early


def check(runner, receiver, parameters, power, ook_folder, offset_hz, free_folder):
    """Transistor OOK of one chip at the check's power beside the model."""
    f0 = parameters["f0"]
    early = ook_carrier(ook_folder, runner)
    if early != ook_carrier(free_folder, runner):
        raise MeasureError(f"the check's deck gave a 50 ns frequency of {early / 1e9:.6f} GHz, "
                           "not that of its free run, so the carrier is off the settled frequency")
    carrier = early + offset_hz
    progress(f"check: carrier at {carrier / 1e9:.6f} GHz, {(carrier - f0) / 1e3:+.1f} kHz "
             "from the model's f0")
    start_model(runner, "check", receiver, (0, source_emf(power)),
                ((carrier - f0) / 1e6,) * 2, stop=CHIP_STOP)
    runner.wait()

    # Read the transistors' detector and free-running frequency in space
    progress("check: reading the transistor OOK run")
    tran = read_table(os.path.join(ook_folder, "ook_tran.txt"), ["time", OUTP, OUTN, DET])
    times = tran["time"]
    det_transistor = keyed_step(times, tran[DET], KEY, CHIP_STOP)
    space = (times >= SPACE[0]) & (times <= SPACE[1])
    f_space = frequency(times[space], (tran[OUTP] - tran[OUTN])[space], cycles=400)
    model = model_run(runner, "check")
    det_model = keyed_step(model["time"], model["v(det)"], KEY, CHIP_STOP)
    progress(f"check: {CHIP * 1e6:.0f} us mark from {MARK_START * 1e6:.3f} us, detector read "
             "over its last 0.2 us against the 0.2 us before it")

    figure("check_power_dbm", power)
    figure("carrier_offset_khz", (carrier - f0) / 1e3)
    figure("space_offset_khz", (carrier - f_space) / 1e3)
    figure("det_step_transistor_mv", det_transistor * 1e3)
    figure("det_step_model_mv", det_model * 1e3)
    figure("det_step_error_db", ratio_db(abs(det_model), abs(det_transistor)))

    # Swing over the specification's noise, from the check's own run
    gain = read_table(os.path.join(ook_folder, "ook_gain.txt"), ["frequency", "gain"])
    midband = corners(gain["frequency"], gain["gain"])[2]
    noise = read_table(os.path.join(ook_folder, "ook_noise.txt"), ["frequency", "onoise_spectrum"])
    noise_rms = band_rms(noise["frequency"], noise["onoise_spectrum"], 1e3, 1e6)
    figure("mark_us", CHIP * 1e6)
    figure("snr_transistor", abs(det_transistor) * midband / noise_rms)
    figure("snr_model", abs(det_model) * midband / noise_rms)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--check", action="store_true",
                        help="transistor OOK of one chip at the sensitivity beside the model")
    options = parser.parse_args()
    folder = os.environ["SIGNOFF_DIR"]
    commit = run_commit()
    if not os.path.isfile(OSDI):
        raise MeasureError(f"{OSDI}: no compiled model; run make model")
    runner = Runner(folder)
    progress(f"model bench at corner {os.environ['SIGNOFF_CORNER']} in {folder}, "
             f"commit {commit}")

    # Start the transistor OOK first, as the longest
    # The check starts a free run of its own deck instead, with the carrier off.
    if options.check:
        power, source = check_power()
        progress(f"check at {power:.2f} dBm, {source}")
        free_folder = start_ook(runner, "check_free", 0.0, 0.0, SETTLED[1])
    else:
        ook_folder = start_ook(runner, "ook", 0.0, EMF_30DBM, OOK_STOP)

    # Fit the model on block runs
    blocks = start_blocks(runner)

    # Start the tail's noise run for the total noise
    # A pulse of 50 ns brings the tail step to 1.1 us, since only the noise
    # and the tail step are read from this run.
    if not options.check:
        supply_folder = runner.start("supply", "supply.sp", SUPPLY_PARAMETERS)

    # Put the check's carrier on the free run's settled frequency
    if options.check:
        offset_hz = settled_offset(runner, free_folder)
        ook_folder = start_ook(runner, "check", offset_hz, source_emf(power), CHIP_STOP)
    core = fit_core_run(runner, blocks)
    parameters, half_bandwidth, f_test = fit_model(runner, blocks, core)
    f0 = parameters["f0"]

    # Write the receiver subcircuit
    receiver = os.path.join(folder, "receiver.spice")
    with open(receiver, "w") as handle:
        handle.write(receiver_model(parameters))
    with open(os.path.join(folder, "model_parameters.json"), "w") as handle:
        json.dump(dict(parameters, commit=commit), handle, indent=1)

    # Print the lock range at -30 dBm
    injected = parameters["g_inj"] * EMF_30DBM
    lock = half_bandwidth * parameters["r"] * injected / parameters["a0"] / (2 * np.pi)
    progress(f"lock range is the full width, both sides of f0, at -30 dBm; "
             f"half of it is {lock / 1e6:.2f} MHz")
    figure("lock_range_mhz", 2 * lock / 1e6)

    if options.check:
        check(runner, receiver, parameters, power, ook_folder, offset_hz, free_folder)
        return

    # Place the transistor OOK's carrier against the model's f0
    # The ook bench sets its carrier from the first 50 ns, before the
    # free-running frequency settles, so the model gets that same carrier.
    carrier = ook_carrier(ook_folder, runner)
    progress(f"ook: carrier at {carrier / 1e9:.6f} GHz, "
             f"{(carrier - f0) / 1e6:+.2f} MHz from the model's f0")

    # Run the model's OOK, FSK and sweeps
    runs = {"model_ook": ((0, EMF_30DBM), ((carrier - f0) / 1e6,) * 2)}
    centre = lock
    progress(f"FSK centre {centre / 1e6:.2f} MHz above f0, half the lock range at -30 dBm; "
             f"the outer tone in space, the inner one in mark")
    for name, middle in (("model_fsk", centre), ("model_fsk_on_tone", FSK_DEVIATION)):
        outer = (middle + FSK_DEVIATION) / 1e6
        inner = (middle - FSK_DEVIATION) / 1e6
        runs[name] = ((EMF_30DBM,) * 2, (outer, inner))
    for offset in OFFSETS_MHZ:
        runs[f"offset_{offset:+.1f}"] = ((0, EMF_30DBM), (offset,) * 2)
    for power in POWERS_DBM:
        runs[f"power_{power:.1f}"] = ((0, source_emf(power)), (0, 0))
    for name, (emf, offset) in runs.items():
        start_model(runner, name, receiver, emf, offset)
    pattern, stop = manchester(MANCHESTER_BITS, EMF_30DBM)
    start_pattern(runner, "manchester", receiver, pattern, stop)
    runner.wait()

    def table(name):
        return model_run(runner, name)

    # Compare with the transistor OOK
    figures = ook_figures(ook_folder)
    det_model, amp_model = ook_steps(table("model_ook"))
    gain = 10 ** (figures["gain_db"] / 20)
    swing_model = abs(det_model) * gain
    amp_transistor = figures["mark_amp_mv"] - figures["space_amp_mv"]
    progress("ook: amplitude steps are single-ended; the model's differential "
             "amplitude is halved")
    figure("swing_transistor_mv", figures["swing_mv"])
    figure("swing_model_mv", swing_model * 1e3)
    figure("det_step_transistor_mv", figures["det_step_mv"])
    figure("det_step_model_mv", det_model * 1e3)
    figure("amp_step_transistor_mv", amp_transistor)
    figure("amp_step_model_mv", amp_model * 1e3)
    figure("space_amp_transistor_mv", figures["space_amp_mv"])
    figure("space_amp_model_mv", parameters["a0"] / 2 * 1e3)
    figure("ook_error_db", ratio_db(swing_model, figures["swing_mv"] * 1e-3))

    # Measure FSK on the model
    for name, label in (("model_fsk", "fsk_uv"), ("model_fsk_on_tone", "fsk_on_tone_uv")):
        fsk = table(name)
        fsk_step = (window_mean(fsk["time"], fsk["v(det)"], *MARK)
                    - window_mean(fsk["time"], fsk["v(det)"], *SPACE))
        figure(label, abs(fsk_step) * 1e6)
    progress("fsk_on_tone_uv places f0 on the inner tone instead")

    # Find the sensitivity against the transistors' noise
    noise = figures["noise_mv"] * 1e-3
    progress(f"sensitivity: model swing after a {CHIP * 1e6:.0f} us mark on f0, times the "
             f"model's gain of {20 * np.log10(parameters['gain']):.2f} dB, against "
             f"{NOISE_FACTOR} times the transistors' noise")
    power, swing, width, _, target = find_sensitivity(runner, receiver, parameters["gain"], noise)
    figure("sensitivity_dbm", power)
    figure("sensitivity_noise_mv", noise * 1e3)
    figure("sensitivity_resolution_db", width)

    # Find the sensitivity against the total noise
    # The total adds the tail's amplitude noise, which the specification's
    # figure leaves out, as the supply bench takes it.
    runner.wait("supply")
    total = supply.tail_noise(supply_folder)["total"]
    progress(f"sensitivity: against {NOISE_FACTOR} times the total noise, the tail's amplitude "
             "noise included")
    power_total, _, width_total, _, _ = find_sensitivity(runner, receiver, parameters["gain"], total,
                                                          "sensitivity_total")
    figure("sensitivity_total_dbm", power_total)
    figure("sensitivity_total_noise_mv", total * 1e3)
    figure("sensitivity_total_resolution_db", width_total)

    # Write the records for the datasheet
    gain = parameters["gain"]
    rows = []
    for offset in OFFSETS_MHZ:
        det, amp = ook_steps(table(f"offset_{offset:+.1f}"))
        rows.append((offset, abs(det) * gain * 1e3, det * 1e3, amp * 1e3))
    write_record(os.path.join(folder, "model_offset.txt"),
                 ["offset_mhz", "swing_mv", "det_step_mv", "amp_step_mv"], rows)
    rows = []
    for power_dbm in POWERS_DBM:
        power_run = table(f"power_{power_dbm:.1f}")
        det, amp = ook_steps(power_run)
        bb_space = window_mean(power_run["time"], power_run["v(bb)"], *SPACE)
        bb_mark = window_mean(power_run["time"], power_run["v(bb)"], *MARK)
        rows.append((power_dbm, abs(det) * gain * 1e3, det * 1e3, amp * 1e3, bb_space, bb_mark))
    write_record(os.path.join(folder, "model_power.txt"),
                 ["power_dbm", "swing_mv", "det_step_mv", "amp_step_mv", "bb_space_v", "bb_mark_v"],
                 rows)
    pattern_run = table("manchester")
    write_record(os.path.join(folder, "model_manchester.txt"), ["time_us", "emf_mv", "det_v", "bb_v"],
                 zip(pattern_run["time"] * 1e6, pattern_run["v(emf)"] * 1e3,
                     pattern_run["v(det)"], pattern_run["v(bb)"]))
    write_record(os.path.join(folder, "model_sensitivity.txt"),
                 ["sensitivity_dbm", "noise_mv", "target_mv", "swing_mv", "resolution_db",
                  "mark_us"],
                 [(power, noise * 1e3, target * 1e3, swing * 1e3, width, CHIP * 1e6)])
    progress("wrote model_offset.txt, model_power.txt, model_manchester.txt "
             f"(bits {MANCHESTER_BITS}, 100 kbit/s) and model_sensitivity.txt")


if __name__ == "__main__":
    run("model", main)
