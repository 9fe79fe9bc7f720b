"""Logic bench and reset test."""

import argparse
import os
import re
import subprocess
import sys
import tomllib

import numpy as np

sys.path.insert(0, os.getcwd())

from measure import MeasureError, logic, report, table

ROOT = os.getcwd()
CASES = os.path.join(ROOT, "tests", "cases", "logic.toml")
DECK = os.path.join(ROOT, "benches", "logic.sp")
OSDI = os.path.join(ROOT, "build", "model", "mood.osdi")
BENCH_LOGIC = os.path.join(ROOT, "build", "logic", "wake_bench.vvp")
RESET_TEST = os.path.join(ROOT, "build", "logic", "wake_reset.vvp")
VDD = 1.0
VECTORS = ["v(emf)", "v(bb)", "v(mean)", "v(en)", "v(settle)", "v(listen)", "v(wake)"]

# Latest wake after the last chip, in chips
# The model's baseband, the slicer and the two synchroniser flops delay the
# match by well under a chip, so two chips leave room without hiding a
# wake on the wrong alignment, which lies a whole chip or more away.
WAKE_LATENCY_CHIPS = 2


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", default=os.path.join(ROOT, "model", "receiver_tt.spice"),
                        help="receiver parameter file")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    return parser.parse_args()


def require(path, hint):
    if not os.path.isfile(path):
        raise MeasureError(f"{path} is missing; {hint}")


def chips_of(case, settings, signature):
    """Chips that a case sends, from the start of its preamble."""
    pattern = case["pattern"]
    if pattern == "none":
        return []
    if pattern == "signature":
        preamble = logic.manchester(settings["preamble_bits"])
        return preamble + logic.flip_chips(signature, case.get("flips", []))
    if pattern == "random":
        generator = np.random.default_rng(case["seed"])
        bits = [int(bit) for bit in generator.integers(0, 2, case["bits"])]
        return logic.manchester(bits)
    raise MeasureError(f"case {case['name']}: unknown pattern {pattern!r}")


def write_case(folder, case, settings, chips, options):
    """Write the include of one case into its folder.

    benches/logic.sp reads it as case.inc from the folder that it runs in.
    """
    chip_time = 1 / settings["chip_rate"]
    level = settings["emf_v"] if chips else 0.0
    start = case.get("start_us", 10.0) * 1e-6
    points = logic.envelope(chips or [0], start, chip_time, level, settings["edge_ns"] * 1e-9)
    plusargs = [f"+period={settings['period']}", f"+on_time={settings['on_time']}",
                f"+signature={settings['signature']}", f"+allowance={settings['allowance']}"]
    parameters = {
        "offset": case.get("offset_mhz", 0.0),
        "threshold": settings["slicer_offset_mv"] * 1e-3,
        "clock_hz": settings["clock_hz"],
        "reset_release": settings["reset_release_us"] * 1e-6,
        "t_stop": case["stop_us"] * 1e-6}
    sim_args = " ".join(f'"{argument}"' for argument in [BENCH_LOGIC] + plusargs)
    envelope = "\n+ ".join(f"{time:.6e} {value:.6e}" for time, value in points)

    lines = [f"* Case {case['name']} of the logic bench, written by benches/logic.py", "",
             "* Receiver model",
             "* The parameter file is written from the model bench's run at tt, which it",
             "* names.",
             f".include {options.model}", "",
             "* Carrier offset in megahertz, slicer threshold, clock, reset and run length"]
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    lines += ["", "* Carrier envelope at the source, in volts of EMF amplitude",
              f"v_emf emf 0 pwl({envelope})", "",
              "* Logic and its settings",
              f".model wake_logic d_cosim simulation=\"ivlng\" sim_args=[{sim_args}]", ""]
    path = os.path.join(folder, "case.inc")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return path


def simulate(folder, settings):
    """Run ngspice on a case and return its table."""
    log = os.path.join(folder, "ngspice.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", DECK], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}; see {log}")
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise MeasureError(f"ngspice reported: {line.strip()} (in {log})")

    # Check that the logic took its settings
    wanted = (f"wake_bench: period {settings['period']}, on time {settings['on_time']}, "
              f"signature {settings['signature']}, allowance {settings['allowance']}")
    if wanted not in text:
        raise MeasureError(f"the logic did not report its settings as '{wanted}'; see {log}")
    return table.read_table(os.path.join(folder, "logic.txt"), ["time"] + VECTORS)


def judge(case, settings, chips, data):
    """Problems of one case."""
    time = data["time"]
    stop = case["stop_us"] * 1e-6
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"case {case['name']}: run ends at {time[-1]:.4g} s, before {stop:.4g} s")

    intervals = {name: logic.high_intervals(time, data[f"v({name})"], VDD / 2)
                 for name in ("en", "settle", "listen", "wake")}

    # Wake against its expectation
    chip_time = 1 / settings["chip_rate"]
    end = case.get("start_us", 0) * 1e-6 + len(chips) * chip_time
    window = (end - chip_time, end + WAKE_LATENCY_CHIPS * chip_time)
    if len(intervals["wake"]):
        report.progress(f"case {case['name']}: wake at {intervals['wake'][0][0] * 1e6:.2f} us, "
                        f"last chip ends at {end * 1e6:.2f} us")
    problems = logic.check_wake(intervals["wake"], intervals["listen"], case["wake"], window)

    # Duty cycle
    if case.get("duty_cycle"):
        clock_period = 1 / settings["clock_hz"]
        release = settings["reset_release_us"] * 1e-6
        first_edge = np.ceil(release / clock_period) * clock_period
        problems += logic.check_duty_cycle(
            intervals["en"], intervals["settle"], intervals["listen"], first_edge,
            clock_period, settings["period"], settings["on_time"], settings["settle_cycles"],
            time[-1], tolerance=20e-9)
    return problems


def reset_test(folder):
    """Run the reset test in Icarus and return its count of unknown outputs."""
    log = os.path.join(folder, "reset.log")
    with open(log, "w") as handle:
        result = subprocess.run(["vvp", "-n", RESET_TEST], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    for line in text.splitlines():
        if line.startswith("reset from") or line.startswith("unknown output"):
            report.progress(f"reset test: {line}")
    if result.returncode != 0:
        raise MeasureError(f"vvp exited with {result.returncode}; see {log}")
    found = re.findall(r"^reset_unknowns = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"the reset test printed no single count; see {log}")
    return int(found[0])


def main():
    options = arguments()
    if not options.out:
        raise MeasureError("no run folder: give --out or set SIGNOFF_DIR")
    options.out = os.path.abspath(options.out)
    options.model = os.path.abspath(options.model)
    os.makedirs(options.out, exist_ok=True)

    # Check the inputs
    require(options.model, "the model bench's make target writes it")
    require(OSDI, "run make model")
    require(BENCH_LOGIC, "run make logic")
    require(RESET_TEST, "run make logic")
    with open(CASES, "rb") as handle:
        cases = tomllib.load(handle)
    settings = cases["settings"]
    signature = logic.signature_chips(settings["signature"])

    # Run each case
    failed = []
    for case in cases["case"]:
        name = case["name"]
        folder = os.path.join(options.out, name)
        os.makedirs(folder, exist_ok=True)
        chips = chips_of(case, settings, signature)
        write_case(folder, case, settings, chips, options)
        report.progress(f"case {name}: {len(chips)} chips, running to {case['stop_us']} us")
        problems = judge(case, settings, chips, simulate(folder, settings))
        for problem in problems:
            report.progress(f"case {name}: {problem}")
        if problems:
            failed.append(name)
        report.progress(f"case {name}: {'failed' if problems else 'passed'}")

    # Reset test
    report.progress("reset test")
    unknowns = reset_test(options.out)

    for name in failed:
        report.progress(f"failed case: {name}")
    report.progress(f"cases: {len(cases['case']) - len(failed)} of {len(cases['case'])} met")
    report.figure("failures", len(failed))
    report.figure("reset_unknowns", unknowns)


if __name__ == "__main__":
    report.run("logic", main)
