"""Datasheet from a signoff run"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from datasheet import fragments, plots, rows  # noqa: E402
from datasheet.rows import DatasheetError  # noqa: E402
from measure import MeasureError  # noqa: E402

SCRIPT = "datasheet/build.py"
WIDTHS = [30, 12, 12, 12, 12, 6, 16, 12]


def locate(run):
    """Clone and configuration that made a run in build/signoff/NAME."""
    run = os.path.abspath(run)
    signoff, name = os.path.split(run.rstrip("/"))
    build, folder = os.path.split(signoff)
    root, top = os.path.split(build)
    if (folder, top) != ("signoff", "build"):
        raise DatasheetError(f"{run} is not a run folder build/signoff/NAME of a clone")
    return root, name, f"signoff/{name}.toml"


def model_records(run):
    """Model records, each of which must exist."""
    missing = [name for name, _, _ in (plots.MODEL_POWER, plots.MODEL_OFFSET)
               if not os.path.isfile(os.path.join(run, "spec", "model", "tt", name))]
    if missing:
        raise DatasheetError(
            f"the model bench's records {', '.join(missing)} are not in {run}/spec/model/tt; "
            "run the model bench first, or skip the model's plots with make datasheet SKIP_MODEL=1")


def fill_apart(configuration, values, apart):
    """Rows of the benches run apart, where the run gave them no value."""
    # signoff gives no value for a row with a run that gave none, so such a
    # row's figures come from the record of the bench's runs apart.
    for spec in configuration["spec"]:
        bench, figure_name = spec["figure"].split(".", 1)
        if bench in apart and spec["name"] not in values:
            corners_of_row = spec.get("corners", [corner["name"] for corner in configuration["corner"]])
            values[spec["name"]] = [(corner, apart[bench].get(bench, corner, figure_name), spec.get("unit", ""))
                                    for corner in corners_of_row]


paragraph = rows.paragraph_text


def main():
    parser = argparse.ArgumentParser(description="Datasheet tables and plots from a signoff run")
    parser.add_argument("run", help="folder of the signoff run, build/signoff/NAME of a clone")
    parser.add_argument("--out", default="doc/datasheet", help="folder for the fragments and plots")
    parser.add_argument("--revision", help="revision of the run, where the clone's own is not it")
    parser.add_argument("--skip-model", action="store_true", help="leave out the model's plots")
    parser.add_argument("--document", default="doc/datasheet.rst", help="document that includes the fragments")
    parser.add_argument("--core", help="signoff run of the core's configuration (default: the one beside the run)")
    parser.add_argument("--before", default="doc/datasheet/before_cut.txt", help="record of the runs before the power cut")
    parser.add_argument("--model-check", default="doc/datasheet/model_check.txt", help="record of make model-check")
    parser.add_argument("--settle", default="doc/datasheet/settle.txt", help="record of make settle")
    parser.add_argument("--settle-still", default="doc/datasheet/settle_still.txt",
                        help="record of make settle-still")
    parser.add_argument("--readme", default="README.md", help="front page whose results block is generated")
    parser.add_argument("--apart", action="append", default=[],
                        help="BENCH=RECORD for a bench that the run did not run, taken from a record")
    arguments = parser.parse_args()

    # Find the run's clone and configuration
    root, name, configuration_path = locate(arguments.run)
    run = os.path.join(root, "build", "signoff", name)
    print(f"reading the run in {run}", flush=True)
    configuration = rows.load_configuration(root, configuration_path)
    values = rows.read_values(os.path.join(run, "spec", "values.csv"))

    # Take the rows of a bench run apart from its record
    apart = {bench: fragments.Record(path) for bench, path in
             (item.split("=", 1) for item in arguments.apart)}
    fill_apart(configuration, values, apart)
    verdict, statuses = rows.read_statuses(os.path.join(run, "report.json"))
    pending = rows.read_pending(os.path.join(root, "signoff", "pending"), name)
    if arguments.revision:
        revision, changed = arguments.revision, False
    else:
        revision, changed = rows.run_revision(root)
    if changed:
        print(f"warning: {root} has changes that are not committed", flush=True)
    if not arguments.skip_model:
        model_records(run)

    # Name the run
    where = f"build/signoff/{name}"
    clone = f"a clone at revision {revision}" + (" with changes not committed" if changed else "")
    stamp = f"{SCRIPT}, signoff run {where} of revision {revision}" + (" with changes" if changed else "")

    # Build the table
    corners, table = rows.table_rows(configuration, values, statuses, pending)
    header = ["row", "limit"] + corners + ["unit", "source", "status"]
    os.makedirs(arguments.out, exist_ok=True)
    fragment = os.path.join(arguments.out, "rows.rst")
    with open(fragment, "w") as handle:
        handle.write(paragraph(f"""
            This table and the plots in this section were generated by ``{SCRIPT}``
            from ``spec/values.csv``, ``report.json`` and the benches' records of the
            signoff run in ``{where}`` of {clone}, whose verdict was SIGNOFF {verdict}.
            Do not edit them by hand. The source column is taken from the
            configuration ``{configuration_path}``."""))
        handle.write("\n")
        handle.write(rows.list_table(header, table, WIDTHS[:2] + [12] * len(corners) + WIDTHS[-3:]))
    print(f"wrote {fragment}", flush=True)

    # Draw the plots of the transistors
    receiver = corners
    typical = corners[0]
    plots.tuning(run, receiver, stamp, os.path.join(arguments.out, "tuning.png"))
    plots.start(run, receiver, stamp, os.path.join(arguments.out, "startup.png"))
    plots.space_mark(run, typical, stamp, os.path.join(arguments.out, "space_mark.png"))
    plots.match(run, receiver, stamp, os.path.join(arguments.out, "s11.png"))
    plots.baseband(run, receiver, stamp, os.path.join(arguments.out, "baseband.png"))

    # Draw the plots of the model, or mark their place
    model = os.path.join(arguments.out, "model.rst")
    with open(model, "w") as handle:
        if arguments.skip_model:
            for picture in ("swing_power.png", "swing_offset.png"):
                stale = os.path.join(arguments.out, picture)
                if os.path.exists(stale):
                    os.remove(stale)
            handle.write(paragraph(f"""
                **Not yet generated.** The plots of swing against input power and
                against carrier offset come from the model bench's records, and
                ``{SCRIPT}`` was run without them on the run in ``{where}``."""))
        else:
            plots.model_sweep(run, plots.MODEL_POWER, "carrier power at rf_in (dBm)",
                              "Swing against input power", stamp,
                              os.path.join(arguments.out, "swing_power.png"), logarithmic=True)
            plots.model_sweep(run, plots.MODEL_OFFSET, "carrier offset from the free-running frequency (MHz)",
                              "Swing against carrier offset", stamp,
                              os.path.join(arguments.out, "swing_offset.png"))
            handle.write(paragraph(f"""
                These two plots come from the model bench's records in the same run,
                written by ``{SCRIPT}``."""))

            # Give the baseband's output range from the power sweep
            output = plots.baseband_output(run)
            if output["compression_dbm"] is None:
                compressed = "above -20 dBm, the top of the sweep"
            else:
                compressed = f"{output['compression_dbm']:.1f} dBm"
            handle.write("\n")
            handle.write(paragraph("""
                In the model's power sweep, bb_out is averaged over the last 0.2 us
                of space and of mark, as the swing is. Its step stops following the
                detector step times the midband gain where the output stage reaches
                the top of its range. The compression point is the input power at
                which the step falls 1 dB under that product."""))
            handle.write("\n")
            handle.write(rows.list_table(
                ["figure", "value at tt"],
                [["lowest and highest bb_out over the sweep",
                  f"{output['low']:.3f} to {output['high']:.3f} V"],
                 ["input power at 1 dB compression of the bb_out step", compressed]],
                [60, 40]))
            # Give the pictures' paths from the including document
            captions = {
                "swing_power.png": "Swing against the carrier power at rf_in, with the carrier "
                                   "at the free-running frequency.",
                "swing_offset.png": "Swing at -30 dBm against the carrier's offset from the "
                                    "free-running frequency.",
            }
            for picture, caption in captions.items():
                path = os.path.relpath(os.path.join(arguments.out, picture), os.path.dirname(arguments.document))
                handle.write(f"\n.. figure:: {path}\n\n   {caption}\n")
    print(f"wrote {model}", flush=True)

    # Write the tables of the other documents
    figures_of_run = fragments.Run(run, apart)
    where = f"``{where}`` of {clone}"
    core_root, core_name, _ = locate(arguments.core or os.path.join(root, "build", "signoff", "core"))
    core_folder = os.path.join(core_root, "build", "signoff", core_name)
    before = fragments.Record(arguments.before)
    if arguments.core:
        core_revision, core_changed = rows.run_revision(core_root)
        core_clone = f"a clone at revision {core_revision}" + (" with changes not committed" if core_changed else "")
    else:
        core_clone = clone
    core_where = f"``build/signoff/{core_name}`` of {core_clone}"
    # Take the model check's record, which a run outside CI writes
    check = fragments.Record(arguments.model_check) if os.path.isfile(arguments.model_check) else None
    if check is None:
        print(f"warning: no {arguments.model_check}; the documents say that make model-check has no record",
              flush=True)
    written = {
        "supporting.rst": fragments.supporting(figures_of_run, where),
        "power.rst": fragments.power(figures_of_run, before, where),
        "model_fit.rst": fragments.model_fit(figures_of_run, where),
        "model_check.rst": fragments.model_check(check),
        "settle.rst": fragments.settle(fragments.Record(arguments.settle)),
        "settle_still.rst": fragments.settle_still(fragments.Record(arguments.settle_still)),
        "logic.rst": fragments.logic(figures_of_run, where),
        "core.rst": fragments.core(core_folder, core_where),
    }
    for fragment_name, text in written.items():
        path = os.path.join(arguments.out, fragment_name)
        with open(path, "w") as handle:
            handle.write(text)
        print(f"wrote {path}", flush=True)

    # Write the README's results
    core_verdict, _ = rows.read_statuses(os.path.join(core_folder, "report.json"))
    verdicts = f"{name} SIGNOFF {verdict}, {core_name} SIGNOFF {core_verdict}"
    block = fragments.readme(figures_of_run, values, configuration, verdicts,
                             where.replace("``", "`"), pending, before, check)
    fragments.replace_block(arguments.readme, block)
    print(f"wrote the results of {arguments.readme}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, MeasureError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
