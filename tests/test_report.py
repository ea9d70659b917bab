# ------------------------------------------------------------------------
# test_report.py  results table from a values.csv
# ------------------------------------------------------------------------

import pytest

from haapole import report


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + text)
    return path


def test_row_met_and_missed(tmp_path):
    path = write(tmp_path, "lowpass_pole_typical,tt,495.2,Hz,schematic\nactive_power,tt,1.62,uW,schematic\n")
    text = report.table(path, "test")
    assert "| lowpass_pole_typical | func.lp_pole_hz | 495.2 Hz | at least 450 and at most 550 | tt | schematic | met |" in text
    assert "| active_power | supply.active_uw | 1.62 uW | at most 1.5 | tt | schematic | not met |" in text


def test_bounds_both_ways():
    assert report.met(500, "at least 450 and at most 550")
    assert not report.met(449, "at least 450 and at most 550")
    assert not report.met(551, "at least 450 and at most 550")
    assert report.met(-41, "at most -40") and not report.met(-39, "at most -40")


def test_unknown_row_fails(tmp_path):
    with pytest.raises(ValueError):
        report.table(write(tmp_path, "no_such_row,tt,1,,schematic\n"), "test")


def test_empty_file_fails(tmp_path):
    with pytest.raises(ValueError):
        report.table(write(tmp_path, ""), "test")
