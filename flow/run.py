"""Wake-up logic through the stock flow"""

import argparse
import os
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import MeasureError  # noqa: E402
from measure import flow  # noqa: E402
from measure.report import figure, progress, run  # noqa: E402

CONFIG = os.path.join(ROOT, "flow", "config.mk")
SLACK = os.path.join(ROOT, "flow", "slack.tcl")
CORNERS = ["slow", "fast"]
FOLDERS = ("results", "logs", "reports", "objects")


def stock_make(out, *targets):
    """Run the stock flow's Makefile in the output folder, logging every line."""
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    makefile = os.path.join(flow_home, "Makefile")
    if not os.path.isfile(makefile):
        raise MeasureError(f"{makefile}: no such file; set FLOW_HOME to the stock flow")
    command = ["make", "-f", makefile, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={out}", *targets]
    log_path = os.path.join(out, f"{targets[0] if targets else 'flow'}.log")
    lines = []
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=out, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            lines.append(line)

            # Show each step as it starts
            fields = line.split()
            if len(fields) >= 3 and fields[0].endswith("scripts/synth.sh"):
                progress(f"flow: {os.path.basename(fields[2]).removesuffix('.log')}")
            elif len(fields) >= 2 and fields[0].endswith("scripts/flow.sh"):
                progress(f"flow: {fields[1]}")
        status = process.wait()
    if status:
        sys.stderr.write("".join(lines[-30:]))
        raise MeasureError(f"the stock flow failed with status {status}; see {log_path}")
    return "".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Run the stock flow on wake_top and print its results")
    default = os.path.join(os.environ["SIGNOFF_DIR"], "flow") if os.environ.get("SIGNOFF_DIR") \
        else os.path.join(ROOT, "build", "flow")
    parser.add_argument("--out", default=default, help="folder of the flow's run")
    arguments = parser.parse_args()
    out = os.path.abspath(arguments.out)

    # Start from an empty run
    os.makedirs(out, exist_ok=True)
    for folder in FOLDERS:
        shutil.rmtree(os.path.join(out, folder), ignore_errors=True)
    progress(f"flow: wake_top on ihp-sg13g2 into {out}")

    # Run the flow to the final block
    started = time.time()
    stock_make(out, "finish")
    progress(f"flow: finished in {time.time() - started:.0f} s of wall time")

    # Measure slack on the routed block
    text = stock_make(out, "run", f"RUN_SCRIPT={SLACK}", "RUN_LOG_NAME_STEM=slack")
    slacks = flow.slacks(text, CORNERS)
    for (corner, check), value in sorted(slacks.items()):
        progress(f"{check} slack at {corner}: {value:.4f} ns")
    logs = os.path.join(out, "logs", "ihp-sg13g2", "wake_top", "base")
    design = flow.design_metrics(os.path.join(logs, "6_report.json"))
    progress(f"{design['cells']} cells of {design['cell_area_um2']:.0f} um2 "
             f"on a die of {design['die_area_um2']:.0f} um2")

    # Print the figures
    figure("route_violations", flow.route_violations(os.path.join(logs, "5_2_route.json")))
    figure("setup_slack_ns", flow.worst(slacks, "setup")[0])
    figure("hold_slack_ns", flow.worst(slacks, "hold")[0])
    figure("cells", design["cells"])
    figure("cell_area_um2", design["cell_area_um2"])
    figure("die_area_um2", design["die_area_um2"])


if __name__ == "__main__":
    run("flow", main)
