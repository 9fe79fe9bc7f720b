"""Record of a run's figures"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from datasheet import figures, rows  # noqa: E402
from datasheet.rows import DatasheetError  # noqa: E402

SCRIPT = "datasheet/record.py"


def runs_in(folder):
    """(bench, corner, path) of every bench run under a signoff output folder."""
    spec = os.path.join(folder, "spec")
    if not os.path.isdir(spec):
        raise DatasheetError(f"{folder}: no spec folder of a signoff run")
    found = []
    for bench in sorted(os.listdir(spec)):
        if not os.path.isdir(os.path.join(spec, bench)):
            continue
        for corner in sorted(os.listdir(os.path.join(spec, bench))):
            path = os.path.join(spec, bench, corner)
            if os.path.isdir(path):
                found.append((bench, corner, path))
    if not found:
        raise DatasheetError(f"{folder}: no bench runs")
    return found


def main():
    parser = argparse.ArgumentParser(description="Record the printed figures of signoff runs")
    parser.add_argument("runs", nargs="+",
                        help="output folders of signoff sim or signoff run, each as FOLDER or FOLDER@REVISION")
    parser.add_argument("--out", required=True, help="record to write")
    parser.add_argument("--about", required=True, help="what the runs were, for the record's header")
    arguments = parser.parse_args()

    # Read every bench run
    entries = []
    origins = []
    for given in arguments.runs:
        # Take the revision from the clone, or from FOLDER@REVISION for a run
        # made before the clone moved on
        folder, _, revision = given.partition("@")
        root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(folder))))
        if not revision:
            revision, changed = rows.run_revision(root)
            if changed:
                raise DatasheetError(f"{root} has changes that are not committed; "
                                     "record a committed revision, or name it as FOLDER@REVISION")
        origins.append(f"{os.path.relpath(os.path.abspath(folder), root)} on revision {revision}")
        for bench, corner, path in runs_in(folder):
            printed = figures.read_figures(path)
            print(f"{bench} at {corner}: {len(printed)} figures from {path}", flush=True)
            entries += [(bench, corner, name, value) for name, value in sorted(printed.items())]

    # Write the record
    header = [f"Written by {SCRIPT} from the printed figures of {arguments.about},",
              "run in " + ", ".join(origins) + ".",
              "Do not edit by hand."]
    figures.write_record(arguments.out, header, entries)
    print(f"wrote {arguments.out} with {len(entries)} figures", flush=True)


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        print(f"record: {error}", file=sys.stderr)
        sys.exit(1)
