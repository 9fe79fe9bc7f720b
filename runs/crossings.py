"""Crossings of the corners"""

import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

CONFIG = "runs/outside.toml"
LIMITS = "signoff/rustle.limits.toml"
FOLDER = "build/runs/crossings"
DOCUMENT = "doc/crossings.rst"

# Slowest first, so that the OOK runs do not start last
BENCHES = ["ook", "startup", "tune", "bb", "s11"]

# Block that each bench stands for
BLOCKS = {
    "tune": "oscillator",
    "startup": "oscillator start",
    "s11": "injection stage and match",
    "bb": "detector, baseband and bias",
    "ook": "the whole receiver, detector and injection together",
}

# Figures that the document reads beyond the rows
NEEDED = {
    "tune": ["covered_pct", "f_min_ghz", "f_max_ghz", "switch_low_v"],
    "startup": ["t90_us", "peak_vds_v"],
    "ook": ["swing_mv", "snr", "power_mw", "peak_vds_v"],
    "bb": ["f_low_khz", "f_high_khz"],
    "s11": ["s11_db"],
}

# Crossings: name, signoff sim options, process, supply, temperature, passives
CASES = [
    ("ss_cold_1v1", ["--corner", "ss_cold", "--at", "vdd=1.1"],
     "slow and cold at 1.1 V", "ss", 1.1, -20, "wcs"),
    ("ss_hot_0v9", ["--corner", "ss_cold", "--at", "temp=85"],
     "slow and hot at 0.9 V", "ss", 0.9, 85, "wcs"),
    ("ff_hot_0v9", ["--corner", "ff_hot", "--at", "vdd=0.9"],
     "fast and hot at 0.9 V", "ff", 0.9, 85, "bcs"),
    ("ff_cold_1v1", ["--corner", "ff_hot", "--at", "temp=-20"],
     "fast and cold at 1.1 V", "ff", 1.1, -20, "bcs"),
    ("ss_passives_bcs", ["--corner", "ss_passives_bcs"],
     "ss transistors, bcs resistors and MIM", "ss", 0.9, -20, "bcs"),
    ("ff_passives_wcs", ["--corner", "ff_passives_wcs"],
     "ff transistors, wcs resistors and MIM", "ff", 1.1, 85, "wcs"),
]

SUMMARY_LINE = re.compile(r"^(\w+) (\S+(?: \S+=\S+)*): (.*)$")
ROW_LINE = re.compile(r"^row (\w+), (.+?): (.*) at (.+)$")


class CrossingError(Exception):
    """A run or a result that the crossings cannot use."""


def progress(text):
    """Print a progress line."""
    print(text, flush=True)


def run_name(bench, case):
    """Folder and log name of one run."""
    return f"{bench}-{case}"


def revision():
    """Commit of the work tree, marked where it has uncommitted changes."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, check=True).stdout.strip()
    changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                             capture_output=True, text=True, check=True).stdout.strip()
    return commit + (" with uncommitted changes" if changes else "")


# Running

def simulate(bench, case, options, lock, counter):
    """Run one bench at one crossing and keep its exit, CPU time and revision."""
    name = run_name(bench, case)
    out = os.path.join(FOLDER, name)
    command = ["signoff", "sim", CONFIG, bench, *options, "--samples", "0", "-j", "1",
               "--out", out]
    with lock:
        counter["started"] += 1
        progress(f"start {name} ({counter['started']} of {counter['total']}): {' '.join(command)}")

    # Drop the record of an earlier run before this one can fail
    record_path = os.path.join(FOLDER, name + ".json")
    if os.path.exists(record_path):
        os.remove(record_path)

    # Take CPU time from wait4, which counts ngspice and the post scripts too
    started = time.monotonic()
    with open(os.path.join(FOLDER, name + ".log"), "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    record = {
        "bench": bench,
        "case": case,
        "command": command,
        "exit": process.returncode,
        "cpu_s": usage.ru_utime + usage.ru_stime,
        "wall_s": time.monotonic() - started,
        "revision": counter["revision"],
    }
    with open(record_path, "w") as handle:
        json.dump(record, handle, indent=1)

    with lock:
        counter["ended"] += 1
        state = "ok" if record["exit"] == 0 else f"FAILED with exit {record['exit']}"
        progress(f"end {name} ({counter['ended']} of {counter['total']}): {state}, "
                 f"{record['cpu_s']:.0f} s CPU, {record['wall_s']:.0f} s wall")
    return record


def run(arguments):
    if arguments.jobs < 1:
        raise CrossingError("at least one run at once is needed")
    os.makedirs(FOLDER, exist_ok=True)

    # Choose the runs
    benches = arguments.bench or BENCHES
    cases = [case for case in CASES if not arguments.case or case[0] in arguments.case]
    for bench in benches:
        if bench not in BENCHES:
            raise CrossingError(f"unknown bench {bench}")
    for name in arguments.case or []:
        if name not in [case[0] for case in CASES]:
            raise CrossingError(f"unknown case {name}")
    runs = [(bench, case[0], case[1]) for bench in benches for case in cases]

    # Run them, a few at once
    lock = threading.Lock()
    counter = {"started": 0, "ended": 0, "total": len(runs), "revision": revision()}
    progress(f"{len(runs)} runs on revision {counter['revision']}, "
             f"at most {arguments.jobs} at once")
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        records = list(pool.map(lambda item: simulate(*item, lock, counter), runs))

    # Fail on any failed run
    failed = [run_name(record["bench"], record["case"]) for record in records if record["exit"]]
    slowest = max(records, key=lambda record: record["cpu_s"])
    progress(f"slowest run {run_name(slowest['bench'], slowest['case'])}, "
             f"{slowest['cpu_s']:.0f} s CPU")
    if failed:
        raise CrossingError(f"{len(failed)} of {len(records)} runs failed: {', '.join(failed)}")
    progress(f"{len(records)} runs ended without error")


# Reading what each run left

def check_where(name, case, where):
    """Check that signoff ran the corner and setting that the case asks for."""
    flags = next(options for case_name, options, *_ in CASES if case_name == case)
    options = dict(zip(flags[::2], flags[1::2]))
    corner, *settings = where.split()
    if corner != options["--corner"]:
        raise CrossingError(f"{name}: ran at {where}, not at corner {options['--corner']}")
    if "--at" in options:
        key, value = options["--at"].split("=")
        found = dict(setting.split("=") for setting in settings)
        if key not in found or float(found[key]) != float(value):
            raise CrossingError(f"{name}: ran at {where}, not at {options['--at']}")
    elif settings:
        raise CrossingError(f"{name}: ran at {where}, with settings the case does not have")


def read_run(bench, case):
    """Figures and row verdicts of one run, as signoff printed them."""
    name = run_name(bench, case)
    record_path = os.path.join(FOLDER, name + ".json")
    if not os.path.isfile(record_path):
        raise CrossingError(f"{name}: not run ({record_path} is missing)")
    with open(record_path) as handle:
        record = json.load(handle)
    if record["exit"] != 0:
        raise CrossingError(f"{name}: signoff sim exited with {record['exit']}")

    # Find the run's own folder
    spec = os.path.join(FOLDER, name, "spec")
    if not os.path.isdir(spec):
        raise CrossingError(f"{name}: no folder {spec}")

    # Summary and verdicts that signoff printed
    summary, verdicts, netlist = None, {}, None
    with open(os.path.join(FOLDER, name + ".log")) as handle:
        for line in handle:
            line = line.rstrip("\n")
            row = ROW_LINE.match(line)
            if row:
                verdicts[row.group(1)] = {"status": row.group(2), "text": row.group(3),
                                          "where": row.group(4)}
                continue
            match = SUMMARY_LINE.match(line)
            if match and match.group(1) == bench and summary is None:
                summary = {"where": match.group(2), "figures": match.group(3)}
            if line.startswith("Not a sign-off."):
                netlist = line
    if summary is None:
        raise CrossingError(f"{name}: signoff printed no figures")
    check_where(name, case, summary["where"])

    # Figures as signoff read them
    figures = {}
    for item in summary["figures"].split(", "):
        key, _, value = item.partition("=")
        try:
            figures[key] = float(value)
        except ValueError:
            raise CrossingError(f"{name}: unparsed figure '{item}' in signoff's summary")
    for figure in NEEDED[bench]:
        if figure not in figures:
            raise CrossingError(f"{name}: no figure {figure}")

    # Values of the rows
    with open(os.path.join(spec, "values.csv")) as handle:
        for line in csv.DictReader(handle):
            verdict = verdicts.get(line["row"])
            if verdict is None:
                raise CrossingError(f"{name}: row {line['row']} in values.csv has no verdict")
            verdict["value"] = float(line["value"])
    if netlist is None or "Schematic of" not in netlist:
        raise CrossingError(f"{name}: signoff did not say which netlists it ran")
    return {"figures": figures, "verdicts": verdicts, "record": record,
            "where": summary["where"]}


# Writing the document

def rows_at_every_corner():
    """Rows of the locked limits on these benches, by bench, and those set at tt alone."""
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    every, typical = {}, []
    for row in limits["spec"]:
        bench = row["figure"].split(".")[0]
        if bench not in BENCHES:
            continue
        if "corners" in row:
            typical.append(row)
            continue
        every.setdefault(bench, []).append(row)
    return every, typical


def limit_text(row):
    """A row's limit in words."""
    unit = f" {row['unit']}" if "unit" in row else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    return " and ".join(parts)


def number(value):
    """A figure to four significant digits, as the tables print it."""
    if value == 0:
        return "0"
    if not 1e-3 <= abs(value) < 1e6:
        return f"{value:.3e}"
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{digits}f}"


def paragraph(text):
    """A paragraph wrapped for the document."""
    return textwrap.fill(text, width=78, break_on_hyphens=False).split("\n") + [""]


def table(header, lines):
    """An RST list-table."""
    text = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + lines:
        text.append(f"   * - {line[0]}")
        text.extend(f"     - {cell}" for cell in line[1:])
    return text + [""]


def report(arguments):
    every, typical = rows_at_every_corner()
    results, revisions, missing = {}, set(), []
    for bench in BENCHES:
        for case, *_ in CASES:
            progress(f"reading {run_name(bench, case)}")
            try:
                results[bench, case] = read_run(bench, case)
            except CrossingError as error:
                missing.append(str(error))
                continue
            revisions.add(results[bench, case]["record"]["revision"])
    if missing:
        raise CrossingError("runs that cannot be used:\n  " + "\n  ".join(missing))

    # Judge each row by signoff's verdict
    verdict_lines, misses = [], []
    for bench in BENCHES:
        for row in every.get(bench, []):
            cells = [f"``{row['name']}``", limit_text(row)]
            for case, *_ in CASES:
                verdict = results[bench, case]["verdicts"].get(row["name"])
                if verdict is None:
                    raise CrossingError(f"{run_name(bench, case)}: no verdict on row {row['name']}")
                figure = row["figure"].split(".", 1)[1]
                figures = results[bench, case]["figures"]
                if "value" in verdict and not math.isclose(
                        verdict["value"], figures.get(figure, math.nan), rel_tol=1e-4):
                    raise CrossingError(f"{run_name(bench, case)}: row {row['name']} judged "
                                        f"{verdict['value']}, the logs hold {figures.get(figure)}")
                value = number(verdict["value"]) if "value" in verdict else "none"
                if "value" not in verdict:
                    raise CrossingError(f"{run_name(bench, case)}: row {row['name']} "
                                        f"{verdict['status']}: {verdict['text']}")
                met = verdict["status"].startswith("met")
                cells.append(value if met else f"**{value} missed**")
                if not met:
                    misses.append(f"``{row['name']}`` ({row['figure']}) at "
                                  f"{case}: {verdict['status']}, {verdict['text']}")
            verdict_lines.append(cells)

    # Band edge margins and the slowest run
    low_edge = min(CASES, key=lambda case: 2.40 - results["tune", case[0]]["figures"]["f_min_ghz"])[0]
    high_edge = min(CASES, key=lambda case: results["tune", case[0]]["figures"]["f_max_ghz"] - 2.48)[0]
    low_margin = (2.40 - results["tune", low_edge]["figures"]["f_min_ghz"]) * 1e3
    high_margin = (results["tune", high_edge]["figures"]["f_max_ghz"] - 2.48) * 1e3
    switch_case = min(CASES, key=lambda case: results["tune", case[0]]["figures"]["switch_low_v"])[0]
    records = [result["record"] for result in results.values()]
    slowest = max(records, key=lambda record: record["cpu_s"])

    # Write the document
    case_names = [case[0] for case in CASES]
    case_header = [f"``{name}``" for name in case_names]
    typical_rows = [row for row in typical if "samples" not in row]
    sample_rows = [row for row in typical if "samples" in row]
    text = ["Crossings of the corners", "========================", ""]
    text += paragraph(
        f"This file is written by ``python3 runs/crossings.py report`` from the "
        f"{len(results)} runs that ``python3 runs/crossings.py run`` made on revision "
        f"{', '.join(sorted(revisions))}. Every figure comes from the extracted netlist of "
        f"the drawn core, with its fingers merged, and the schematic netlists of the other "
        f"blocks, with the lumped coil, match inductor and estimated routes, simulated in "
        f"ngspice by ``signoff sim``. ``make crossings`` runs both commands. "
        f"Do not edit this file by hand.")
    text += paragraph(
        "The locked corners tt, ss_cold and ff_hot move process, supply, temperature "
        "and passives together, but the specification's ranges allow them apart. "
        "Each bench of the receiver is therefore run once at each crossing below, "
        "outside CI, on ``runs/outside.toml``, which includes the locked rows, so "
        "signoff judges every figure. The tables copy its verdicts.")
    text += ["Cases", "-----", ""]
    text += table(
        ["case", "crossing", "process", "supply", "temperature", "resistors and MIM",
         "signoff sim options"],
        [[f"``{name}``", label, process, f"{vdd:g} V", f"{temp:g} C", passives,
          "``" + " ".join(options) + " --samples 0``"]
         for name, options, label, process, vdd, temp, passives in CASES])
    text += paragraph(
        "Each case runs five benches: tune (the oscillator), startup (its start), "
        "s11 (the injection stage and match), bb (the detector, baseband and bias) "
        "and ook (the main function, and the only run of the detector and the "
        "injection together).")

    text += ["Rows", "----", ""]
    text += paragraph(
        "Every row of the specification on these benches that holds at every corner "
        "is judged at each case, and a missed row is printed in bold. The rows set at the "
        "typical corner alone ("
        + ", ".join(f"``{row['name']}``" for row in typical_rows)
        + ") are not judged at the crossings, although their figures are given below. "
        "The mismatch row ("
        + ", ".join(f"``{row['name']}``" for row in sample_rows)
        + ") is left out, because the runs have no samples.")
    text += table(["row", "limit"] + case_header, verdict_lines)

    text += ["Misses", "------", ""]
    if misses:
        text += [f"* {miss}" for miss in misses] + [""]
    else:
        text += paragraph(f"No row is missed at any of the {len(CASES)} cases.")

    text += ["Band edges", "----------", ""]
    uncovered = [name for name in case_names
                 if results["tune", name]["figures"]["covered_pct"] < 100]
    text += paragraph(
        ("The bank covers 2.40 to 2.48 GHz at every case. " if not uncovered else
         f"The bank leaves part of 2.40 to 2.48 GHz uncovered at "
         f"{', '.join(f'``{name}``' for name in uncovered)}. ")
        + f"The narrowest margins are "
        f"{low_margin:.1f} MHz under the lower edge at ``{low_edge}`` and "
        f"{high_margin:.1f} MHz over the upper edge at ``{high_edge}``, taken from "
        f"``tune.f_min_ghz`` and ``tune.f_max_ghz``.")

    text += ["Off bank switches", "-----------------", ""]
    text += paragraph(
        "The switch nodes of a bank bit that is off follow the tank through their "
        "MIM and swing below ground, which biases their junctions to the substrate "
        "forward. The tune bench prints the lowest voltage reached on any off switch "
        "node, over every code and both ends of ``vtune``, as ``switch_low_v``. "
        f"The lowest is {results['tune', switch_case]['figures']['switch_low_v']:.3f} V "
        f"at ``{switch_case}``.")
    text += table(["figure"] + case_header,
                  [["``tune.switch_low_v``"]
                   + [f"{results['tune', name]['figures']['switch_low_v']:.3f} V"
                      for name in case_names]])

    text += ["Figures", "-------", ""]
    text += paragraph(
        "Every figure that signoff read from each run is given, in the unit that "
        "its name carries. ``t_early`` and ``t_late`` are the times, in seconds, "
        "between which the OOK bench counts 20 periods of the free-running "
        "oscillator.")
    for bench in BENCHES:
        names = list(results[bench, case_names[0]]["figures"])
        for case in case_names[1:]:
            if list(results[bench, case]["figures"]) != names:
                raise CrossingError(f"{bench}: the cases print different figures")
        title = f"``{bench}``, {BLOCKS[bench]}"
        text += [title, "~" * len(title), ""]
        text += table(["figure"] + case_header,
                      [[f"``{figure}``"] + [number(results[bench, case]["figures"][figure])
                                            for case in case_names]
                       for figure in names])

    text += ["Run time", "--------", ""]
    text += paragraph(
        f"Each run used one core. The slowest was ``{slowest['bench']}`` at "
        f"``{slowest['case']}``, with {slowest['cpu_s'] / 60:.1f} CPU-minutes, and the "
        f"{len(records)} runs took {sum(record['cpu_s'] for record in records) / 60:.0f} "
        f"CPU-minutes in all.")
    with open(DOCUMENT, "w") as handle:
        handle.write("\n".join(text).rstrip("\n") + "\n")
    progress(f"wrote {DOCUMENT}: {len(verdict_lines)} rows, {len(misses)} misses")


def main():
    parser = argparse.ArgumentParser(description="Run the benches at the crossings of the corners.")
    commands = parser.add_subparsers(dest="command", required=True)
    runner = commands.add_parser("run", help="run every bench at every crossing")
    runner.add_argument("--jobs", type=int, default=4, help="runs at once (default 4)")
    runner.add_argument("--bench", action="append", help="only this bench (repeatable)")
    runner.add_argument("--case", action="append", help="only this case (repeatable)")
    commands.add_parser("report", help=f"write {DOCUMENT} from the runs")
    arguments = parser.parse_args()

    try:
        {"run": run, "report": report}[arguments.command](arguments)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
