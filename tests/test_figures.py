"""Printed figures and records"""

import os

import pytest

from datasheet import figures, fragments
from datasheet.rows import DatasheetError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def test_reads_bench_and_measure_lines(tmp_path):
    (tmp_path / "run.log").write_text("Doing analysis\nsupply_off          =  -1.5e-06\n"
                                      "off_uw = 2.47\nnot = a number\n")
    (tmp_path / "post.log").write_text("progress line\nswing_mv = 12\n")
    found = figures.read_figures(str(tmp_path))
    assert found == {"supply_off": -1.5e-06, "off_uw": 2.47, "swing_mv": 12.0}


def test_folder_without_logs_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no run.log"):
        figures.read_figures(str(tmp_path))


def test_record_round_trip(tmp_path):
    path = tmp_path / "record.txt"
    figures.write_record(str(path), ["made by a test", "Do not edit by hand."],
                         [("ook", "tt", "power_mw", 0.599548)])
    values, header = figures.read_record(str(path))
    assert values == {("ook", "tt", "power_mw"): pytest.approx(0.599548)}
    assert header[0] == "made by a test"


def test_record_with_garbled_line_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("ook tt power_mw\n")
    with pytest.raises(DatasheetError, match="not 'bench corner name value'"):
        figures.read_record(str(path))


def test_missing_figure_is_named():
    with pytest.raises(DatasheetError, match="printed no swing_mv"):
        figures.figure({}, "swing_mv", "bench ook at tt")


def test_readme_block_replaced_between_markers(tmp_path):
    path = tmp_path / "README.md"
    path.write_text(f"# title\n\n{fragments.README_START}\nold\n{fragments.README_END}\n\nrest\n")
    fragments.replace_block(str(path), f"{fragments.README_START}\nnew\n{fragments.README_END}")
    assert path.read_text() == f"# title\n\n{fragments.README_START}\nnew\n{fragments.README_END}\n\nrest\n"


def test_readme_without_markers_fails(tmp_path):
    path = tmp_path / "README.md"
    path.write_text("# title\n")
    with pytest.raises(DatasheetError, match="no markers"):
        fragments.replace_block(str(path), "block")


def test_shortest_settle_is_the_longest_corner_needs():
    record = fragments.Record(os.path.join(CASES, "settle_record.txt"))
    print("shortest settle of the case record")
    shortest, by_corner = fragments.shortest_settle(record)
    assert by_corner == {"tt": 1.25, "ss_cold": 2.5, "ff_hot": 1.25}
    assert shortest == 2.5


def test_settle_table_gives_every_run_and_the_shortest():
    record = fragments.Record(os.path.join(CASES, "settle_record.txt"))
    print("settle table of the case record")
    text = fragments.settle(record)
    assert "tt, ss_cold and ff_hot is 2.5 us" in text
    assert text.count("   * - ss_cold\n") == 2
    assert "   * - ss_cold, 100 ns en edge\n" in text


def test_settle_that_never_holds_is_said(tmp_path):
    path = tmp_path / "settle.txt"
    lines = open(os.path.join(CASES, "settle_record.txt")).read().splitlines()
    path.write_text("\n".join(line.replace("ss_cold_settle_us_2.5 holds 1", "ss_cold_settle_us_2.5 holds 0")
                              for line in lines) + "\n")
    print("settle table of a record in which ss_cold never holds")
    record = fragments.Record(str(path))
    assert fragments.shortest_settle(record) == (None, {"tt": 1.25, "ss_cold": None, "ff_hot": 1.25})
    assert "No settle that was run holds at ss_cold" in fragments.settle(record)


def test_settle_record_of_the_ideal_supply_fails(tmp_path):
    path = tmp_path / "settle.txt"
    path.write_text("settle tt ready_us 0.12\nsettle tt bb_final_v 0.537\n")
    print("settle table of a record without settle lengths")
    with pytest.raises(DatasheetError, match="run make settle"):
        fragments.settle(fragments.Record(str(path)))


def test_settle_still_table_gives_every_run():
    record = fragments.Record(os.path.join(CASES, "settle_still_record.txt"))
    print("settle_still table of the case record")
    text = fragments.settle_still(record)
    assert "   * - tt\n     - 1.250 us\n     - 39.10 mV\n" in text
    assert "   * - ss_cold\n     - 3.125 us\n" in text
    assert text.index("   * - tt\n") < text.index("   * - ss_cold\n")


def test_settle_still_record_without_runs_fails(tmp_path):
    path = tmp_path / "settle_still.txt"
    path.write_text("settle tt_settle_us_1.25 holds 0\n")
    print("settle_still table of a record without its runs")
    with pytest.raises(DatasheetError, match="no settle_still runs"):
        fragments.settle_still(fragments.Record(str(path)))
