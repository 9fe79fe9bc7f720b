"""Datasheet rows"""

import json

import numpy as np
import pytest

from datasheet import plots
from datasheet.rows import (DatasheetError, corner_cell, read_statuses, read_values,
                            row_source, table_rows)

CONFIGURATION = {
    "corner": [{"name": "tt"}, {"name": "ss_cold"}],
    "library": {"cells": ["core", "inj", "bb"]},
    "cell": [{"name": "core", "extracted": "build/extracted/core.spice"}],
    "bench": [{"name": "ook", "deck": "benches/ook.sp"},
              {"name": "model", "command": "python3 benches/model.py", "cell": ["core", "inj"]}],
    "spec": [{"name": "swing", "figure": "ook.swing_mv", "min": 4, "unit": "mV"},
             {"name": "agreement", "figure": "model.ook_error_db", "max": 2, "unit": "dB"}],
}


def test_reads_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nswing,tt,352.2,mV,schematic\nswing,ss_cold,480.5,mV,schematic\n")
    assert read_values(str(path))["swing"] == [("tt", 352.2, "mV"), ("ss_cold", 480.5, "mV")]


@pytest.mark.parametrize("text", [
    "",
    "row,where,unit\nswing,tt,mV\n",
    "row,where,value,unit,netlist\nswing,tt,many,mV,schematic\n",
    "row,where,value,unit,netlist\nswing,tt,nan,mV,schematic\n",
    "row,where,value,unit,netlist\n",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        read_values(str(path))


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError, match="no such file"):
        read_values(str(tmp_path / "values.csv"))


@pytest.mark.parametrize("samples", [[5.0, 3.0], [3.0, 5.0]])
def test_worst_sample_in_either_order(samples):
    values = [(f"tt sample {index}", value, "mV") for index, value in enumerate(samples, start=1)]
    assert corner_cell({"name": "swing", "min": 4}, "tt", values).startswith("3.000, least of 2")
    assert corner_cell({"name": "swing", "max": 4}, "tt", values).startswith("5.000, greatest of 2")


def test_source_follows_configuration():
    assert row_source(CONFIGURATION["spec"][0], CONFIGURATION) == "extracted core, schematic inj and bb"
    assert row_source(CONFIGURATION["spec"][1], CONFIGURATION) == "Verilog-A model"


def test_statuses_and_table(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "OPEN", "checks": {"spec": {
        "items": [{"name": "swing", "status": "pass"}, {"name": "agreement", "status": "fail"}],
        "notes": ["stretch row fsk, not measured: there is no [[bench]] named model yet"]}}}))
    verdict, statuses = read_statuses(str(path))
    assert verdict == "OPEN"
    assert statuses == {"swing": "met", "agreement": "not met", "fsk": "not measured, stretch"}

    # Row with no value and a pending entry
    values = {"swing": [("tt", 352.2, "mV"), ("ss_cold", 480.5, "mV")]}
    corners, rows = table_rows(CONFIGURATION, values, statuses, ["agreement"])
    assert corners == ["tt", "ss_cold"]
    assert rows[0][2:5] == ["352.2", "480.5", "mV"]
    assert rows[1][-1] == "not measured, pending"


def test_report_without_spec_check_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "OPEN", "checks": {}}))
    with pytest.raises(DatasheetError, match="no spec check"):
        read_statuses(str(path))


def test_row_without_verdict_fails():
    with pytest.raises(DatasheetError, match="no verdict"):
        table_rows(CONFIGURATION, {}, {"swing": "met"}, [])


# Compression of the baseband step

def test_compression_of_a_clipped_step():
    power = np.arange(-40.0, -19.0, 2.0)
    linear = 10 ** (power / 20)
    step = np.minimum(linear, 10 ** (-30 / 20))
    assert plots.compression(power, linear, step) == pytest.approx(-29.0, abs=0.05)


def test_compression_not_reached():
    power = np.array([-60.0, -50.0, -40.0])
    linear = np.array([1.0, 2.0, 3.0])
    assert plots.compression(power, linear, linear * 0.95) is None


def test_compression_of_a_halved_step_starts_at_once():
    power = np.array([-60.0, -50.0])
    linear = np.array([2.0, 4.0])
    assert plots.compression(power, linear, linear / 2) == -60.0


@pytest.mark.parametrize("power", [[-20.0, -40.0, -60.0], [-30.0]])
def test_compression_needs_a_rising_sweep(power):
    values = np.ones(len(power))
    with pytest.raises(DatasheetError):
        plots.compression(power, values, values)


def test_compression_of_a_zero_step_fails():
    with pytest.raises(DatasheetError):
        plots.compression([-40.0, -30.0], [1.0, 2.0], [1.0, 0.0])


def test_baseband_output_without_record_fails(tmp_path):
    with pytest.raises(DatasheetError):
        plots.baseband_output(str(tmp_path))


class RecordStandIn:
    """Figures of a record, keyed as a committed record's are."""

    def __init__(self, values):
        self.values = values

    def get(self, bench, corner, name):
        return self.values[(bench, corner, name)]


def test_rows_apart_fill_only_missing_rows():
    from datasheet.build import fill_apart
    values = {"swing": [("tt", 500.0, "mV"), ("ss_cold", 700.0, "mV")]}
    apart = {"ook": RecordStandIn({("ook", "tt", "swing_mv"): 1.0, ("ook", "ss_cold", "swing_mv"): 2.0}),
             "model": RecordStandIn({("model", "tt", "ook_error_db"): 0.1,
                                     ("model", "ss_cold", "ook_error_db"): 0.2})}
    fill_apart(CONFIGURATION, values, apart)
    assert values["swing"] == [("tt", 500.0, "mV"), ("ss_cold", 700.0, "mV")]
    assert values["agreement"] == [("tt", 0.1, "dB"), ("ss_cold", 0.2, "dB")]
