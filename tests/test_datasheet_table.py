"""Tests of the datasheet table's margins"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import datasheet_table  # noqa: E402

LOWER = {"name": "gain", "min": 66, "unit": "dB"}
UPPER = {"name": "noise", "max": 0.6, "unit": "mV"}
WINDOW = {"name": "cm", "min": 0.89, "max": 0.91, "unit": "V"}


@pytest.mark.parametrize("measured", [[80.0, 70.0, 75.0], [75.0, 70.0, 80.0], [70.0, 80.0, 75.0]])
def test_lower_limit_takes_least_value(measured):
    print("margin against a lower limit, corners in any order")
    assert datasheet_table.worst_margin(LOWER, measured) == pytest.approx(4.0)


@pytest.mark.parametrize("measured", [[0.4, 0.5], [0.5, 0.4]])
def test_upper_limit_takes_largest_value(measured):
    print("margin against an upper limit, corners in both orders")
    assert datasheet_table.worst_margin(UPPER, measured) == pytest.approx(0.1)


def test_window_and_missed_limit():
    print("margin inside a window and below a lower limit")
    assert datasheet_table.worst_margin(WINDOW, [0.902]) == pytest.approx(0.008)
    assert datasheet_table.worst_margin(LOWER, [60.0]) == pytest.approx(-6.0)
    assert datasheet_table.limit_text(WINDOW) == "0.89 to 0.91 V"


def test_no_value_fails(tmp_path):
    print("a row without values and an empty values file")
    with pytest.raises(ValueError):
        datasheet_table.worst_margin(LOWER, [])
    empty = tmp_path / "values.csv"
    empty.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(SystemExit):
        datasheet_table.values(empty)
