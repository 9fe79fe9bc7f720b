"""Printed figures and records"""

import pytest

from datasheet import figures, fragments
from datasheet.rows import DatasheetError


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
