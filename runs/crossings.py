"""Crossings of the corners"""

import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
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

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^([A-Za-z_]\w*) = ({NUMBER})$")
SUMMARY_LINE = re.compile(r"^(\w+) (\S+(?: \S+=\S+)*): (.*)$")
ROW_LINE = re.compile(r"^row (\w+), (.+?): (.*) at (.+)$")


class CrossingError(Exception):
    """A run or a result that the crossings cannot use."""


def progress(text):
    """Print a progress line."""
    print(text, flush=True)


def run_name(bench, case):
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
    with open(os.path.join(FOLDER, name + ".json"), "w") as handle:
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

def read_figures(path):
    """Every 'name = number' line of a log, as signoff reads figures."""
    if not os.path.isfile(path):
        raise CrossingError(f"{path}: no such file")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE_LINE.match(line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def read_run(bench, case):
    """Figures and row verdicts of one run, each checked against signoff's summary."""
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
    bench_folder = os.path.join(spec, bench)
    if not os.path.isdir(bench_folder):
        raise CrossingError(f"{name}: no folder {bench_folder}")
    where_folders = sorted(os.listdir(bench_folder))
    if len(where_folders) != 1:
        raise CrossingError(f"{name}: expected one run in {bench_folder}, found {where_folders}")
    run_folder = os.path.join(bench_folder, where_folders[0])

    # Figures printed by the deck and by the post script
    figures = read_figures(os.path.join(run_folder, "run.log"))
    figures.update(read_figures(os.path.join(run_folder, "post.log")))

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

    # Every figure that signoff printed must be read here, and agree
    printed = {}
    for item in summary["figures"].split(", "):
        key, _, value = item.partition("=")
        try:
            printed[key] = float(value)
        except ValueError:
            raise CrossingError(f"{name}: unparsed figure '{item}' in signoff's summary")
    if set(printed) != set(figures):
        raise CrossingError(f"{name}: signoff printed {sorted(printed)}, "
                            f"the logs hold {sorted(figures)}")
    for key, value in printed.items():
        if not math.isclose(value, figures[key], rel_tol=1e-3, abs_tol=1e-9):
            raise CrossingError(f"{name}: {key} is {value} in signoff's summary "
                                f"and {figures[key]} in the logs")

    # Rows in values.csv must match the figures too
    with open(os.path.join(spec, "values.csv")) as handle:
        for line in csv.DictReader(handle):
            verdict = verdicts.get(line["row"])
            if verdict is None:
                raise CrossingError(f"{name}: row {line['row']} in values.csv has no verdict")
            verdict["value"] = float(line["value"])
            verdict["netlist"] = line["netlist"]
    if netlist is None or "Schematic of" not in netlist:
        raise CrossingError(f"{name}: signoff did not say which netlists it ran")
    return {"figures": figures, "verdicts": verdicts, "record": record,
            "where": summary["where"]}


# Writing the document

def rows_at_every_corner():
    """Rows of the locked limits that hold at every corner, by bench."""
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    every, typical = {}, []
    for row in limits["spec"]:
        if "corners" in row:
            typical.append(row["name"])
            continue
        every.setdefault(row["figure"].split(".")[0], []).append(row)
    return every, typical


def limit_text(row):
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
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{digits}f}"


def table(header, lines, widths=None):
    """An RST list-table."""
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append("   :widths: " + " ".join(str(width) for width in widths))
    text.append("")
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
                value = number(verdict["value"]) if "value" in verdict else "none"
                met = verdict["status"].startswith("met")
                cells.append(value if met else f"**{value} missed**")
                if not met:
                    misses.append(f"``{row['name']}`` ({row['figure']}) at "
                                  f"{case}: {verdict['status']}, {verdict['text']}")
            verdict_lines.append(cells)

    # Slowest run
    records = [result["record"] for result in results.values()]
    slowest = max(records, key=lambda record: record["cpu_s"])

    # Write the document
    case_names = [case[0] for case in CASES]
    text = ["Crossings of the corners", "========================", ""]
    text += [
        f"This file is written by ``runs/crossings.py report`` from the "
        f"{len(results)} runs that ``runs/crossings.py run`` made on revision "
        f"{', '.join(sorted(revisions))}, on the schematic netlists of every block "
        f"with the lumped coil, match inductor and estimated wire loads. "
        f"``make crossings`` runs both. Do not edit it by hand.",
        "",
        "The locked corners tt, ss_cold and ff_hot move process, supply, temperature "
        "and passives together. The specification's ranges also allow their "
        "crossings, so each block's shortest bench is run once at each crossing, "
        "outside CI, by ``signoff sim`` on ``runs/outside.toml`` with "
        "``--samples 0``. signoff judges each figure against the locked rows, "
        "and the tables below copy its verdicts.",
        "",
        "Cases",
        "-----",
        "",
    ]
    text += table(
        ["case", "crossing", "process", "supply", "temperature", "resistors and MIM",
         "signoff sim options"],
        [[f"``{name}``", label, process, f"{vdd:g} V", f"{temp:g} C", passives,
          "``" + " ".join(options) + "``"]
         for name, options, label, process, vdd, temp, passives in CASES])
    text += [
        "Each case runs the benches tune (oscillator), startup (oscillator start), "
        "s11 (injection stage and match), bb (detector, baseband and bias) and ook "
        "(the main function, the only run of detector and injection together).",
        "",
        "Rows",
        "----",
        "",
        "Every row of the specification that holds at every corner is judged at "
        "each case. A missed row is printed in bold. The rows set at the typical "
        f"corner only ({', '.join(f'``{name}``' for name in typical)}) are not "
        "judged at the crossings, and the mismatch samples are left out.",
        "",
    ]
    text += table(["row", "limit"] + [f"``{name}``" for name in case_names], verdict_lines)

    text += ["Misses", "------", ""]
    if misses:
        text += [f"* {miss}" for miss in misses] + [""]
    else:
        text += ["No row is missed at any case.", ""]

    # Lowest off switch voltage
    text += [
        "Off bank switches",
        "-----------------",
        "",
        "The switch nodes of a bank bit that is off swing below ground with the "
        "tank, which forward-biases their junctions toward the substrate. The tune "
        "bench prints the lowest voltage reached on any off switch node, over every "
        "code and both ends of ``vtune``, as ``switch_low_v``.",
        "",
    ]
    text += table([""] + [f"``{name}``" for name in case_names],
                  [["lowest off switch node"]
                   + [f"{results['tune', name]['figures']['switch_low_v']:.3f} V"
                      for name in case_names]])

    # Every figure, a table a bench
    text += ["Figures", "-------", ""]
    for bench in BENCHES:
        names = list(results[bench, case_names[0]]["figures"])
        for case in case_names[1:]:
            if list(results[bench, case]["figures"]) != names:
                raise CrossingError(f"{bench}: the cases print different figures")
        text += [f"``{bench}``, {BLOCKS[bench]}", "~" * (len(bench) + 6 + len(BLOCKS[bench])), ""]
        text += table(["figure"] + [f"``{name}``" for name in case_names],
                      [[f"``{figure}``"] + [number(results[bench, case]["figures"][figure])
                                            for case in case_names]
                       for figure in names])

    text += [
        "Run time",
        "--------",
        "",
        f"The slowest run was ``{slowest['bench']}`` at ``{slowest['case']}``, with "
        f"{slowest['cpu_s'] / 60:.1f} CPU-minutes. The {len(records)} runs took "
        f"{sum(record['cpu_s'] for record in records) / 60:.0f} CPU-minutes in all.",
        "",
    ]
    with open(DOCUMENT, "w") as handle:
        handle.write("\n".join(text))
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
