"""Printed figures of a run"""

import os
import re

from datasheet.rows import DatasheetError

# A figure line as a bench prints it, and as ngspice prints a measure
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# Logs of one bench run, in the order signoff writes them
LOGS = ("run.log", "post.log", "command.log")


def read_figures(folder):
    """Every figure printed in one bench run folder, last value of each name."""
    if not os.path.isdir(folder):
        raise DatasheetError(f"{folder}: no such run folder")
    found = {}
    read = 0
    for name in LOGS:
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            continue
        read += 1
        with open(path, errors="replace") as handle:
            for line in handle:
                match = FIGURE.match(line)
                if match:
                    found[match.group(1)] = float(match.group(2))
    if not read:
        raise DatasheetError(f"{folder}: no run.log, post.log or command.log")
    return found


def bench_figures(run, bench, corner):
    """Figures of one bench at one corner of a signoff run folder."""
    return read_figures(os.path.join(run, "spec", bench, corner))


def figure(figures, name, where):
    """One figure, which must have been printed."""
    if name not in figures:
        raise DatasheetError(f"{where} printed no {name}")
    return figures[name]


def write_record(path, header, entries):
    """Write figures as lines of 'bench corner name value' under a header."""
    with open(path, "w") as handle:
        for line in header:
            handle.write(f"# {line}\n")
        for bench, corner, name, value in entries:
            handle.write(f"{bench} {corner} {name} {value:.6g}\n")


def read_record(path):
    """Figures of a record, as (bench, corner, name) to value, and its header."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such record")
    values, header = {}, []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if line.startswith("#"):
                header.append(line[1:].strip())
                continue
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != 4:
                raise DatasheetError(f"{path}:{number}: not 'bench corner name value'")
            try:
                values[tuple(fields[:3])] = float(fields[3])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: not a number: {fields[3]}")
    return values, header
