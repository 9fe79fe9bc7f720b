"""Envelope model bench"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time

sys.path.insert(0, os.getcwd())

import numpy as np  # noqa: E402

from measure import MeasureError  # noqa: E402
from measure.envelope import (bandpass_fit, detector_fit, limit_fit,  # noqa: E402
                              locked_pull, ratio_db, recovery_time, resonance, source_emf)
from measure.oscillation import cycle_amplitudes, frequency  # noqa: E402
from measure.report import figure, progress, run  # noqa: E402
from measure.table import read_table  # noqa: E402
from measure.waveform import window_mean  # noqa: E402

ROOT = os.getcwd()
OSDI = os.path.join(ROOT, "build", "model", "mood.osdi")
SPICEINIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                         "libs.tech", "ngspice", ".spiceinit")
JOBS = 3

# OOK stimulus of the ook bench
EMF_30DBM = 20e-3
SPACE = (0.8e-6, 1.0e-6)
MARK = (1.3e-6, 1.5e-6)

# Core run: free-running, the test current of -30 dBm, a larger one, recovery
FREE = (0.35e-6, 0.45e-6)
TEST_STEPS = [(0.45e-6, 20e-6), (0.7e-6, 60e-6), (0.82e-6, 0.0)]
CORE_STOP = 0.9e-6
LEVEL_WINDOW = 0.04e-6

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


def spice_environment():
    """Environment in which the kit's .spiceinit finds its models."""
    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    environment["PDK"] = "ihp-sg13g2"
    return environment


class Runner:
    """Decks in one folder, run with at most JOBS ngspice processes at once."""

    def __init__(self, folder):
        self.folder = folder
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        if not os.path.isfile(self.netlist):
            raise MeasureError(f"{self.netlist}: no such netlist")
        if not os.path.isfile(SPICEINIT):
            raise MeasureError(f"{SPICEINIT}: the kit's .spiceinit is missing")
        self.running = {}

    def place(self, name, text, subfolder=None):
        """Write a deck and the kit's .spiceinit beside it."""
        folder = os.path.join(self.folder, subfolder) if subfolder else self.folder
        os.makedirs(folder, exist_ok=True)

        # Copy the .spiceinit once, because a run may be reading it
        spiceinit = os.path.join(folder, ".spiceinit")
        if not os.path.isfile(spiceinit):
            shutil.copy(SPICEINIT, spiceinit)
        path = os.path.join(folder, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def start(self, path):
        """Start ngspice on a deck, waiting for a free slot."""
        while len(self.running) >= JOBS:
            self.poll()
            time.sleep(1)
        folder, name = os.path.split(path)
        log = open(os.path.join(folder, name.replace(".sp", ".log")), "w")
        process = subprocess.Popen(["ngspice", "-b", name], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=spice_environment())
        self.running[path] = (process, log, time.time())
        progress(f"started {os.path.relpath(path, self.folder)}")

    def poll(self):
        """Collect finished runs, failing on any error."""
        for path, (process, log, started) in list(self.running.items()):
            if process.poll() is None:
                continue
            log.close()
            del self.running[path]
            check_log(path.replace(".sp", ".log"), process.returncode)
            progress(f"finished {os.path.relpath(path, self.folder)} "
                     f"in {time.time() - started:.0f} s")

    def wait(self, path=None):
        """Wait for one deck, or for every deck."""
        while (path in self.running) if path else self.running:
            self.poll()
            time.sleep(1)

    def run(self, path):
        """Run one deck to its end."""
        self.start(path)
        self.wait(path)


def check_log(path, returncode):
    """Fail on a non-zero exit or an error line in an ngspice log."""
    with open(path) as handle:
        text = handle.read()
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|failed|singular matrix|timestep too small", line, re.I)]
    if returncode != 0 or bad:
        raise MeasureError(f"{path}: ngspice exit {returncode}; " + "; ".join(bad[:5]))


def echoed(path, name):
    """A value that a deck echoed as 'name = number' into its log."""
    with open(path) as handle:
        found = re.findall(rf"^{name} = (\S+)$", handle.read(), re.M)
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} lines give {name}")
    return float(found[0])


def receiver_top(extra=(), replace=None):
    """The rustle subcircuit without its cell netlists, with added lines."""
    with open(os.path.join(ROOT, "spice", "rustle.spice")) as handle:
        lines = handle.read().splitlines()
    start = lines.index(next(line for line in lines if line.startswith(".subckt rustle ")))
    stop = lines.index(".ends rustle")
    body = lines[start:stop]
    for old, new in (replace or {}).items():
        matches = [i for i, line in enumerate(body) if line.startswith(old)]
        if len(matches) != 1:
            raise MeasureError(f"spice/rustle.spice: {len(matches)} lines start with {old!r}")
        body[matches[0]] = new
    lumped = os.path.join(ROOT, "spice", "lumped.spice")
    return "\n".join([f".include {lumped}", ""] + body + list(extra) + [".ends rustle", ""])


def cells(runner, top):
    """Include lines of the corner, the cells and a receiver top."""
    return (f".include {runner.header}\n.include {runner.netlist}\n"
            f".include {top}\n")


# Transistor OOK

def ook_deck(runner, offset_hz=0.0, emf=EMF_30DBM, subfolder="ook"):
    """benches/ook.sp with signoff's cells, at a carrier offset and EMF."""
    with open(os.path.join(ROOT, "benches", "ook.sp")) as handle:
        text = handle.read()
    folder = os.path.join(runner.folder, subfolder)
    top = runner.place("top.spice", receiver_top(), subfolder)
    edits = [
        (".include ../spice/rustle.spice\n", cells(runner, top)),
        (".include harness.inc\n", f".include {ROOT}/benches/harness.inc\n"),
        (".include enable.inc\n", f".include {ROOT}/benches/enable.inc\n"),
        (".include baseband_chain.inc\n", f".include {ROOT}/benches/baseband_chain.inc\n"),
        ("alterparam f_carrier=$&f0\n",
         f"let f_shifted = f0 + {offset_hz:.6g}\nalterparam f_carrier=$&f_shifted\n"),
        ("alterparam emf=20m\n", f"alterparam emf={emf:.6g}\n"),
    ]
    for old, new in edits:
        if text.count(old) != 1:
            raise MeasureError(f"benches/ook.sp: {text.count(old)} copies of {old.strip()!r}")
        text = text.replace(old, new)
    return runner.place("ook.sp", text, subfolder), folder


def ook_carrier(log, runner):
    """Carrier frequency that a running transistor OOK deck echoed."""
    while True:
        if os.path.isfile(log):
            with open(log) as handle:
                found = re.findall(r"^f0_ghz = (\S+)$", handle.read(), re.M)
            if found:
                return float(found[0]) * 1e9
        if not any(path.startswith(os.path.dirname(log)) for path in runner.running):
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


# Block runs

def core_deck(runner):
    """Core with its bias, free-running and then pulled by a test current."""
    points = ["0", "0"]
    level = 0.0
    for at, current in TEST_STEPS:
        points += [f"{at:.6g}", f"{level:.6g}", f"{at + 1e-9:.6g}", f"{current:.6g}"]
        level = current
    top = runner.place("core_top.spice", receiver_top(extra=[
        "* Test current across the tank, into outp and out of outn",
        "b_test outn outp i = v(test_level) * sin(2 * pi * f_test * time)"]))
    text = f"""rustle core pulled by a test current

.global test_level
{cells(runner, top)}.include {ROOT}/benches/harness.inc
.include {ROOT}/benches/enable.inc

* Test current amplitude in amperes, as a voltage
v_test_level test_level 0 pwl({' '.join(points)})

.param code=7 vtune={{vdd/2}} t_enable=0 t_settle_end=0.2u
.param f_test=2.44g

* No carrier, only the kick that starts the oscillator near its amplitude
v_rf rf_source 0 pwl(0 0 1n 0 1.1n 0.3 1.3n 0.3 1.4n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Free-running frequency and tank level
save v(x_dut.outp) v(x_dut.outn)
tran 5p 50n
meas tran t_early when v(x_dut.outp)=v(x_dut.outn) rise=80
meas tran t_late when v(x_dut.outp)=v(x_dut.outn) rise=100
let f0 = 20 / (t_late - t_early)
echo "f0 = $&f0"

* Test currents at f0
alterparam f_test=$&f0
reset
save v(x_dut.outp) v(x_dut.outn) v(x_dut.det_out)
tran 5p {CORE_STOP:.6g} 0 5p
wrdata core_tran.txt v(x_dut.outp) v(x_dut.outn) v(x_dut.det_out)
.endc

.end
"""
    return runner.place("core.sp", text)


def tank_deck(runner):
    """Differential impedance of the tank with the oscillator's tail off."""
    top = runner.place("tank_top.spice", receiver_top(
        extra=["* Tail held off, test current across the tank",
               "v_tail_off tail_off vss 0", "i_test outn outp dc 0 ac 1"],
        replace={"x_core ": "x_core outp outn vtune bank3 bank2 bank1 bank0 tail_off idet "
                            "det_out vdd vss core"}))
    text = f"""rustle tank impedance, oscillator off

{cells(runner, top)}.include {ROOT}/benches/harness.inc
.include {ROOT}/benches/enable.inc

.param code=7 vtune={{vdd/2}} t_enable=0 t_settle_end=0
v_rf rf_source 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 901 2.0g 2.9g
let impedance = mag(v(x_dut.outp) - v(x_dut.outn))
wrdata tank_ac.txt impedance
.endc

.end
"""
    return runner.place("tank.sp", text)


def inj_deck(runner, f0, tank_level):
    """Injected current at f0 with both outputs held at the tank's level."""
    lumped = os.path.join(ROOT, "spice", "lumped.spice")
    text = f"""rustle injection stage at f0, outputs held

.include {runner.header}
.include {runner.netlist}
.include {lumped}

* Supply, reference and enable
v_supply vdd 0 {{vdd}}
i_reference vdd iref 10u
v_en en 0 {{vdd}}
x_bias iref en itail idet iinj ib1 ib2 det_out vdd 0 bias

* Branches of the other blocks at their diode voltages
v_itail itail 0 0.45
v_idet idet 0 0.4
v_ib1 ib1 0 0.35
v_ib2 ib2 0 0.35
v_det_out det_out 0 0.6

* Source EMF of 1 V through the match
v_rf rf_source 0 dc 0 ac 1
r_source rf_source rf_in 50
x_match rf_in gate match_coil
x_inj gate outp outn iinj vdd 0 inj

* Outputs held at the tank's level
v_outp outp 0 {tank_level:.6g}
v_outn outn 0 {tank_level:.6g}
x_wires outp outn gate det_out 0 itail idet iinj ib1 ib2 0 wire_loads

.control
set num_threads=1
ac lin 1 {f0:.9g} {f0:.9g}
let g_inj = mag(i(v_outp) - i(v_outn)) / 2
let outp_share = mag(i(v_outp)) / mag(i(v_outp) - i(v_outn))
echo "g_inj = $&g_inj"
echo "outp_share = $&outp_share"
.endc

.end
"""
    return runner.place("inj.sp", text)


def bb_ac_deck(runner):
    """Baseband gain through the drawn detector, as the ook bench takes it."""
    text = f"""rustle baseband response through the detector

.include {runner.header}
.include {runner.netlist}
.include {ROOT}/spice/lumped.spice
.include {ROOT}/benches/baseband_chain.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let quiescent = v(chain_out)
echo "bb_quiescent = $&quiescent"
ac dec 40 10 100meg
let gain = mag(v(chain_out) / v(chain_det_out))
wrdata bb_gain.txt gain
.endc

.end
"""
    return runner.place("bb_ac.sp", text)


# Steps of the detector's supply side for the large-signal baseband run
BB_STEPS_MV = [5, -5, 10, -10, 20, -20, 40, -40, 80, -80]
BB_STEP = 0.3e-6


def bb_tran_deck(runner):
    """Baseband driven by the detector through steps of the tank level."""
    points = ["0", "{vdd}"]
    for i, step in enumerate(BB_STEPS_MV):
        on = (2 * i + 1) * BB_STEP
        off = on + BB_STEP
        level = f"{{vdd + {step * 1e-3:.6g}}}"
        points += [f"{on:.6g}", "{vdd}", f"{on + 1e-9:.6g}", level,
                   f"{off:.6g}", level, f"{off + 1e-9:.6g}", "{vdd}"]
    stop = (2 * len(BB_STEPS_MV) + 1) * BB_STEP
    text = f"""rustle baseband output range

.include {runner.header}
.include {runner.netlist}
.include {ROOT}/spice/lumped.spice

* Supply, reference and enable
v_supply vdd 0 {{vdd}}
i_reference vdd iref 10u
v_en en 0 {{vdd}}
x_bias iref en itail idet iinj ib1 ib2 det_out vdd 0 bias
v_itail itail 0 0.45
v_iinj iinj 0 0.45

* Detector with its oscillator off, its gates stepped through the coil
v_centre centre 0 pwl({' '.join(points)})
x_coil outp outn centre coil
x_core outp outn 0 0 0 0 0 0 idet det_out vdd 0 core

* Baseband with settle low and the slicer load
r_settle settle 0 1k
x_bb det_out bb_out ib1 ib2 settle vdd 0 bb
c_slicer bb_out 0 1p
x_wires outp outn 0 det_out bb_out itail idet iinj ib1 ib2 0 wire_loads

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(det_out) v(bb_out)
tran 1n {stop:.6g} 0 1n
wrdata bb_tran.txt v(det_out) v(bb_out)
.endc

.end
"""
    return runner.place("bb_tran.sp", text)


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


def fit_bb(folder):
    """Baseband poles, gain and output range."""
    table = read_table(os.path.join(folder, "bb_gain.txt"), ["frequency", "gain"])
    gain, f_low1, f_low2, f_high = bandpass_fit(table["frequency"], table["gain"])
    quiescent = echoed(os.path.join(folder, "bb_ac.log"), "bb_quiescent")

    # Compare the levels reached with the linear steps
    tran = read_table(os.path.join(folder, "bb_tran.txt"), ["time", "v(det_out)", "v(bb_out)"])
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


def model_deck(runner, name, receiver, emf, offset, stop, step=1e-9):
    """One model run with pwl EMF and offset sources."""
    def pwl(points):
        return "pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"

    text = f"""rustle model {name}

.include {runner.header}
.include {receiver}

v_emf emf 0 {pwl(emf)}
v_offset offset 0 {pwl(offset)}
x_model emf offset det bb receiver_model

.control
pre_osdi {OSDI}
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(emf) v(offset) v(x_model.amplitude) v(x_model.phase) v(det) v(bb)
tran {step:.6g} {stop:.6g} 0 {step:.6g}
wrdata {name}.txt v(emf) v(offset) v(x_model.amplitude) v(x_model.phase) v(det) v(bb)
.endc

.end
"""
    return runner.place(f"{name}.sp", text, "model")


MODEL_COLUMNS = ["time", "v(emf)", "v(offset)", "v(x_model.amplitude)",
                 "v(x_model.phase)", "v(det)", "v(bb)"]


def keyed(emf):
    """EMF of the ook bench: space until 1 us, mark from 1.005 us."""
    return [(0, 0), (1e-6, 0), (1.005e-6, emf), (1.5e-6, emf)]


def steady(value):
    """A constant input over the OOK run."""
    return [(0, value), (1.5e-6, value)]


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


def run_commit():
    """Commit of the clone, marked when tracked files have changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 cwd=ROOT, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (no git)"
    return head + (" with uncommitted changes" if changed else "")


def write_record(path, header, rows):
    """A record of plain columns under a header of names."""
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6g}" for value in row) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--check", action="store_true",
                        help="transistor OOK at +2 MHz and at -45 dBm beside the model")
    options = parser.parse_args()
    folder = os.environ["SIGNOFF_DIR"]
    commit = run_commit()
    if not os.path.isfile(OSDI):
        raise MeasureError(f"{OSDI}: no compiled model; run make model")
    runner = Runner(folder)
    progress(f"model bench at corner {os.environ['SIGNOFF_CORNER']} in {folder}, "
             f"commit {commit}")

    # Start the transistor OOK runs first, as the longest
    if options.check:
        cases = {"offset_2mhz": (2e6, EMF_30DBM), "power_45dbm": (0.0, source_emf(-45))}
    else:
        cases = {"ook": (0.0, EMF_30DBM)}
    ook_runs = {}
    for case, (offset_hz, emf) in cases.items():
        deck, ook_folder = ook_deck(runner, offset_hz, emf, subfolder=case)
        ook_runs[case] = ook_folder
        runner.start(deck)

    # Run the block runs beside them
    core = core_deck(runner)
    runner.start(core)
    for deck in (tank_deck(runner), bb_ac_deck(runner), bb_tran_deck(runner)):
        runner.start(deck)
    runner.wait(core)
    f_test = echoed(core.replace(".sp", ".log"), "f0")
    core_fit = fit_core(folder, f_test)
    f0 = core_fit["f0"]
    runner.run(inj_deck(runner, f0, core_fit["tank_level"]))
    g_inj = echoed(os.path.join(folder, "inj.log"), "g_inj")
    outp_share = echoed(os.path.join(folder, "inj.log"), "outp_share")
    for name in ("tank.sp", "bb_ac.sp", "bb_tran.sp"):
        runner.wait(os.path.join(folder, name))
    r_off, q_off, f_off = fit_tank(folder)
    bb = fit_bb(folder)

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

    # Write the receiver subcircuit
    receiver = runner.place("receiver.spice", receiver_model(parameters))
    with open(os.path.join(folder, "model_parameters.json"), "w") as handle:
        json.dump(dict(parameters, commit=commit), handle, indent=1)

    # Print the lock range at -30 dBm
    injected = g_inj * EMF_30DBM
    lock = half_bandwidth * r_off * injected / parameters["a0"] / (2 * np.pi)
    progress(f"lock range is the full width, both sides of f0, at -30 dBm; "
             f"half of it is {lock / 1e6:.2f} MHz")
    figure("lock_range_mhz", 2 * lock / 1e6)

    # Place each transistor OOK carrier against the model's f0
    # The ook bench sets its carrier from the first 50 ns, before the
    # free-running frequency settles, so the model gets that same carrier.
    carriers = {case: ook_carrier(os.path.join(path, "ook.log"), runner) + cases[case][0]
                for case, path in ook_runs.items()}
    for case, carrier in carriers.items():
        progress(f"{case}: carrier at {carrier / 1e9:.6f} GHz, "
                 f"{(carrier - f0) / 1e6:+.2f} MHz from the model's f0")

    # Run the model's OOK, FSK, check cases and sweeps
    model_folder = os.path.join(folder, "model")
    runs = {"model_ook": (keyed(EMF_30DBM), steady(0))}
    centre = lock
    progress(f"FSK centre {centre / 1e6:.2f} MHz above f0, half the lock range at -30 dBm; "
             f"the outer tone in space, the inner one in mark")
    for name, middle in (("model_fsk", centre), ("model_fsk_on_tone", FSK_DEVIATION)):
        outer = (middle + FSK_DEVIATION) / 1e6
        inner = (middle - FSK_DEVIATION) / 1e6
        runs[name] = (steady(EMF_30DBM), [(0, outer), (1e-6, outer), (1.005e-6, inner),
                                          (1.5e-6, inner)])
    for case, (_, emf) in cases.items():
        runs[f"model_{case}"] = (keyed(emf), steady((carriers[case] - f0) / 1e6))
    for offset in OFFSETS_MHZ:
        runs[f"offset_{offset:+.1f}"] = (keyed(EMF_30DBM), steady(offset))
    for power in POWERS_DBM:
        runs[f"power_{power:.1f}"] = (keyed(source_emf(power)), steady(0))
    for name, (emf, offset) in runs.items():
        runner.start(model_deck(runner, name, receiver, emf, offset, 1.5e-6))
    pattern, stop = manchester(MANCHESTER_BITS, EMF_30DBM)
    runner.start(model_deck(runner, "manchester", receiver, pattern, [(0, 0), (stop, 0)],
                            stop, step=5e-9))
    runner.wait()

    def model_run(name):
        return read_table(os.path.join(model_folder, f"{name}.txt"), MODEL_COLUMNS)

    # Compare with the transistor OOK
    runner.wait()
    transistor = {case: ook_figures(path) for case, path in ook_runs.items()}
    for case, figures in transistor.items():
        det_model, amp_model = ook_steps(model_run(f"model_{case}"))
        gain = 10 ** (figures["gain_db"] / 20)
        swing_model = abs(det_model) * gain
        suffix = "" if case == "ook" else f"_{case}"
        amp_transistor = figures["mark_amp_mv"] - figures["space_amp_mv"]
        progress(f"{case}: amplitude steps are single-ended; the model's differential "
                 "amplitude is halved")
        figure(f"swing_transistor_mv{suffix}", figures["swing_mv"])
        figure(f"swing_model_mv{suffix}", swing_model * 1e3)
        figure(f"det_step_transistor_mv{suffix}", figures["det_step_mv"])
        figure(f"det_step_model_mv{suffix}", det_model * 1e3)
        figure(f"amp_step_transistor_mv{suffix}", amp_transistor)
        figure(f"amp_step_model_mv{suffix}", amp_model * 1e3)
        figure(f"space_amp_transistor_mv{suffix}", figures["space_amp_mv"])
        figure(f"space_amp_model_mv{suffix}", parameters["a0"] / 2 * 1e3)
        figure(f"ook_error_db{suffix}", ratio_db(swing_model, figures["swing_mv"] * 1e-3))

    # Measure FSK on the model
    for name, label in (("model_fsk", "fsk_uv"), ("model_fsk_on_tone", "fsk_on_tone_uv")):
        fsk = model_run(name)
        fsk_step = (window_mean(fsk["time"], fsk["v(det)"], *MARK)
                    - window_mean(fsk["time"], fsk["v(det)"], *SPACE))
        figure(label, abs(fsk_step) * 1e6)
    progress("fsk_on_tone_uv places f0 on the inner tone instead")

    # Write the records for the datasheet
    gain = bb["gain"]
    rows = []
    for offset in OFFSETS_MHZ:
        det, amp = ook_steps(model_run(f"offset_{offset:+.1f}"))
        rows.append((offset, abs(det) * gain * 1e3, det * 1e3, amp * 1e3))
    write_record(os.path.join(folder, "model_offset.txt"),
                 ["offset_mhz", "swing_mv", "det_step_mv", "amp_step_mv"], rows)
    rows = []
    for power in POWERS_DBM:
        power_run = model_run(f"power_{power:.1f}")
        det, amp = ook_steps(power_run)
        bb_space = window_mean(power_run["time"], power_run["v(bb)"], *SPACE)
        bb_mark = window_mean(power_run["time"], power_run["v(bb)"], *MARK)
        rows.append((power, abs(det) * gain * 1e3, det * 1e3, amp * 1e3, bb_space, bb_mark))
    write_record(os.path.join(folder, "model_power.txt"),
                 ["power_dbm", "swing_mv", "det_step_mv", "amp_step_mv", "bb_space_v", "bb_mark_v"],
                 rows)
    pattern_run = model_run("manchester")
    write_record(os.path.join(folder, "model_manchester.txt"), ["time_us", "emf_mv", "det_v", "bb_v"],
                 zip(pattern_run["time"] * 1e6, pattern_run["v(emf)"] * 1e3,
                     pattern_run["v(det)"], pattern_run["v(bb)"]))
    progress("wrote model_offset.txt, model_power.txt and model_manchester.txt "
             f"(bits {MANCHESTER_BITS}, 100 kbit/s)")


if __name__ == "__main__":
    run("model", main)
