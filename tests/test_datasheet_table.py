import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))

import datasheet_table  # noqa: E402


def test_worst_of_samples_in_both_orders():
    spec = {"name": "comparator_offset_trimmed", "max": 1.5}
    entries = [("tt sample 1", 0.2), ("tt sample 2", -0.9), ("ss_cold sample 1", 1.1)]
    assert datasheet_table.corner_value(entries, "tt", spec) == "-0.9"
    assert datasheet_table.corner_value(list(reversed(entries)), "tt", spec) == "-0.9"
    assert datasheet_table.corner_value(entries, "ff_hot", spec) == ""


def test_least_for_a_lower_limit():
    spec = {"name": "ota_dc_gain", "min": 60}
    entries = [("tt", 63.0), ("tt", 61.5)]
    assert datasheet_table.corner_value(entries, "tt", spec) == "61.5"
    assert datasheet_table.corner_value(list(reversed(entries)), "tt", spec) == "61.5"


def test_garbled_or_missing_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nactive_power,tt,abc,uW,schematic\n")
    with pytest.raises(SystemExit):
        datasheet_table.read_values(path)
    path.write_text("row,where,value,unit,netlist\nactive_power,tt,380,uW,schematic\n")
    with pytest.raises(SystemExit):
        datasheet_table.table(datasheet_table.read_values(path), "a test run")
