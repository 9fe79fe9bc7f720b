"""Datasheet rows"""

import csv
import fnmatch
import json
import math
import os
import subprocess
import textwrap
import tomllib


class DatasheetError(Exception):
    """A record of the run that is missing or cannot be read."""


# Benches whose figures come from neither transistors nor their layout
SOURCE_OF_BENCH = {
    "model": "Verilog-A model",
    "logic": "RTL in Icarus and ngspice",
    "flow": "routed logic in OpenROAD",
}


def load_configuration(root, path, merged=None):
    """Read a signoff configuration, after the files that it includes."""
    if merged is None:
        merged = {"corner": [], "spec": [], "bench": [], "cell": [], "library": {}, "name": None}
    full = os.path.join(root, path)
    if not os.path.isfile(full):
        raise DatasheetError(f"{full}: no such configuration")
    with open(full, "rb") as handle:
        data = tomllib.load(handle)

    # Take included files first, so locked rows lead
    include = data.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        load_configuration(root, name, merged)

    # Add up tables and lists
    for key in ("corner", "spec", "bench", "cell"):
        merged[key].extend(data.get(key, []))
    merged["library"].update(data.get("library", {}))
    merged["name"] = data.get("name", merged["name"])
    if not merged["corner"]:
        raise DatasheetError(f"{path}: no corners")
    return merged


def row_source(spec, configuration):
    """Netlist or model that a row's figure comes from."""
    bench = spec["figure"].split(".")[0]
    benches = {entry["name"]: entry for entry in configuration["bench"]}
    if bench in SOURCE_OF_BENCH:
        return SOURCE_OF_BENCH[bench]
    if bench not in benches:
        return f"no bench {bench}"

    # Split the cells into extracted and schematic
    entry = benches[bench]
    cells = entry.get("cell", configuration["library"].get("cells", []))
    cells = [cells] if isinstance(cells, str) else list(cells)
    if not cells:
        raise DatasheetError(f"bench {bench} names no cells, and no source is known for it")
    drawn = {cell["name"] for cell in configuration["cell"] if cell.get("extracted")}
    if configuration["library"].get("extracted"):
        drawn.update(cells)
    extracted = [cell for cell in cells if cell in drawn]
    schematic = [cell for cell in cells if cell not in drawn]
    parts = []
    if extracted:
        parts.append("extracted " + join_words(extracted))
    if schematic:
        parts.append("schematic " + join_words(schematic))
    return ", ".join(parts)


def join_words(words):
    """Join names as 'a, b and c'."""
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def read_values(path):
    """Rows of signoff's values.csv, as a dict of row to [(where, value, unit)]."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        expected = {"row", "where", "value", "unit"}
        if reader.fieldnames is None or not expected <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: header {reader.fieldnames} lacks {sorted(expected)}")
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{number}: value is not a number: {line['value']}")
            if not math.isfinite(value) or not line["row"] or not line["where"]:
                raise DatasheetError(f"{path}:{number}: incomplete row {dict(line)}")
            values.setdefault(line["row"], []).append((line["where"], value, line["unit"]))
    if not values:
        raise DatasheetError(f"{path}: no rows")
    return values


def read_statuses(path):
    """Verdict of each row in signoff's report.json, as met, not met or not measured."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    with open(path) as handle:
        report = json.load(handle)
    try:
        check = report["checks"]["spec"]
        items = check["items"]
        notes = check["notes"]
    except KeyError as error:
        raise DatasheetError(f"{path}: no spec check ({error})")

    # Rows that gate
    statuses = {}
    for item in items:
        statuses[item["name"]] = {"pass": "met", "fail": "not met"}.get(item["status"], item["status"])

    # Stretch rows, which signoff reports in its notes
    for note in notes:
        if not note.startswith("stretch row "):
            continue
        name, _, rest = note[len("stretch row "):].partition(", ")
        words = rest.split(":")[0].split()
        if words[:1] == ["met"]:
            statuses[name] = "met, stretch"
        elif words[:2] == ["not", "measured"]:
            statuses[name] = "not measured, stretch"
        else:
            statuses[name] = "not met, stretch"
    return report.get("verdict"), statuses


def read_pending(path, configuration_name):
    """Patterns of the rows that signoff/pending lists as open."""
    if not os.path.isfile(path):
        return []
    patterns = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            parts = fields[0].split(":")
            if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatch(configuration_name, parts[0]):
                patterns.append(parts[2])
    return patterns


def format_number(value):
    """Four significant digits, without an exponent."""
    if value == 0:
        return "0"
    decimals = max(0, 3 - math.floor(math.log10(abs(value))))
    return f"{value:,.{decimals}f}"


def limit_text(spec):
    """Limit of a row in words."""
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    if not parts:
        raise DatasheetError(f"row {spec['name']} has no limit")
    return " and ".join(parts)


def corner_cell(spec, corner, values):
    """Value of a row at one corner, or the worst of its mismatch samples there."""
    exact = [value for where, value, _ in values if where == corner]
    samples = [value for where, value, _ in values if where.startswith(f"{corner} sample ")]
    if exact and samples:
        raise DatasheetError(f"row {spec['name']} has both a value and samples at {corner}")
    if len(exact) > 1:
        raise DatasheetError(f"row {spec['name']} has {len(exact)} values at {corner}")
    if exact:
        return format_number(exact[0])
    if samples:
        if "min" in spec:
            return f"{format_number(min(samples))}, least of {len(samples)} samples"
        return f"{format_number(max(samples))}, greatest of {len(samples)} samples"
    return ""


def run_revision(root):
    """Short revision of the clone that holds the run, and whether it had changes."""
    try:
        revision = subprocess.run(["git", "-C", root, "rev-parse", "--short", "HEAD"],
                                  capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "-C", root, "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"{root}: no git revision ({error}); give the run's revision instead")
    return revision, bool(changes)


def table_rows(configuration, values, statuses, pending):
    """Cells of the table, one list for each row of the configuration."""
    corners = [corner["name"] for corner in configuration["corner"]]
    rows = []
    for spec in configuration["spec"]:
        name = spec["name"]
        found = values.get(name, [])
        units = {unit for _, _, unit in found} or {spec.get("unit", "")}
        if len(units) > 1:
            raise DatasheetError(f"row {name} has more than one unit: {sorted(units)}")

        # Say what the row is
        label = f"``{name}``, {spec['about']}" if spec.get('about') else f"``{name}`` (``{spec['figure']}``)"
        status = statuses.get(name)
        if status is None:
            raise DatasheetError(f"row {name} has no verdict in report.json")
        if status == "not met" and not found:
            status = "not measured"
        if any(fnmatch.fnmatch(name, pattern) for pattern in pending):
            status += ", pending"

        cells = [label, limit_text(spec)]
        cells += [corner_cell(spec, corner, found) for corner in corners]
        cells += [units.pop(), row_source(spec, configuration), status]
        rows.append(cells)
    return corners, rows


def paragraph_text(text):
    """A paragraph filled to 78 columns."""
    return textwrap.fill(" ".join(text.split()), 78) + "\n"


def list_table(header, rows, widths):
    """A reST list-table."""
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            marker = "   * - " if index == 0 else "     - "
            lines.append((marker + cell).rstrip())
    return "\n".join(lines) + "\n"
