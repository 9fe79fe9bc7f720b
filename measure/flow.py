"""OpenROAD flow results."""

import json
import math
import os
import re

from . import MeasureError

SLACK_LINE = re.compile(r"^flow slack (\S+) (setup|hold) (\S+)$")


def slacks(text, corners):
    """Slack of each corner and check, from the lines that flow/slack.tcl prints.

    Every corner needs one setup and one hold line. A line that starts like
    a slack line but does not parse, a repeated line or a missing one
    raises MeasureError.
    """
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("flow slack "):
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise MeasureError(f"slack line not understood: {line}")
        corner, check, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"slack is not a number: {line}")
        if not math.isfinite(number):
            raise MeasureError(f"slack is not finite: {line}")
        if (corner, check) in found:
            raise MeasureError(f"slack of {check} at {corner} given twice")
        found[(corner, check)] = number

    # Every corner and check
    missing = [f"{check} at {corner}" for corner in corners for check in ("setup", "hold")
               if (corner, check) not in found]
    if missing:
        raise MeasureError(f"no slack for {', '.join(missing)}")
    return found


def worst(found, check):
    """Least slack of one check over the corners, and its corner."""
    values = [(value, corner) for (corner, kind), value in found.items() if kind == check]
    if not values:
        raise MeasureError(f"no {check} slack")
    return min(values)


def route_violations(path):
    """Violations left after detailed routing, from the flow's route metrics."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error})")
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise MeasureError(f"{path}: no count of violations after detailed routing, found {value!r}")
    return value


def design_metrics(path):
    """Cell count, cell area and die area of the final block."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        metrics = json.load(handle)
    keys = {"cells": "finish__design__instance__count__stdcell",
            "cell_area_um2": "finish__design__instance__area__stdcell",
            "die_area_um2": "finish__design__die__area"}
    missing = [key for key in keys.values() if key not in metrics]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return {name: metrics[key] for name, key in keys.items()}
