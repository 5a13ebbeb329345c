"""Tests of the datasheet's table writer."""
import os
import shutil

import pytest

import scripts.datasheet_table as sheet

CASES = os.path.join(os.path.dirname(__file__), "cases", "datasheet")


def test_worst_takes_the_side_of_the_limit_in_either_order():
    assert sheet.worst({"max": 6}, [3.3, 3.6]) == "3.6"
    assert sheet.worst({"max": 6}, [3.6, 3.3]) == "3.6"
    assert sheet.worst({"min": 95}, [99.9, 97.1]) == "97.1"
    assert sheet.worst({"min": 95}, [97.1, 99.9]) == "97.1"
    assert sheet.worst({"min": 1, "max": 10}, [6.9, 6.7]) == "6.7 to 6.9"


def test_values_group_samples_under_their_corner():
    values = sheet.values_of(os.path.join(CASES, "values.csv"))
    assert values["hold"]["tt"] == [6.7, 6.9]
    assert values["peak"]["ss_cold"] == [3.6]


def test_garbled_or_missing_values_fail():
    with pytest.raises(sheet.TableError):
        sheet.values_of(os.path.join(CASES, "values_garbled.csv"))
    with pytest.raises(sheet.TableError):
        sheet.values_of(os.path.join(CASES, "absent.csv"))


def test_table_fills_only_between_the_markers(tmp_path):
    datasheet = tmp_path / "datasheet.md"
    datasheet.write_text(f"# Sheet\n\nbefore\n{sheet.BEGIN}\n{sheet.END}\nafter\n")
    config = tmp_path / "rows.toml"
    config.write_text('[[spec]]\nname = "peak"\nfigure = "hbm2kv.peak_rail_v"\nmax = 6.0\nunit = "V"\nabout = "peak rail"\n')
    pending = tmp_path / "pending"
    pending.write_text("")
    status = sheet.main([os.path.join(CASES, "values.csv"), "--run", "a test", "--config", str(config),
                         "--pending", str(pending), "--datasheet", str(datasheet)])
    text = datasheet.read_text()
    assert status == 0
    assert "| Peak rail | at most 6 | 3.3 | 3.6 |  |  | V | extracted |" in text
    assert text.startswith("# Sheet\n\nbefore\n") and text.endswith("after\n")


def test_a_sheet_without_markers_fails(tmp_path):
    datasheet = tmp_path / "datasheet.md"
    datasheet.write_text("# Sheet\n")
    status = sheet.main([os.path.join(CASES, "values.csv"), "--run", "a test", "--datasheet", str(datasheet)])
    assert status == 1


def test_a_missed_limit_is_never_rounded_onto_the_limit():
    row = {"max": 1.98}
    assert sheet.worst(row, [1.9803, 1.62]) == "1.9803"
    assert sheet.worst(row, [1.62, 1.9803]) == "1.9803"
    assert sheet.worst(row, [1.97981]) == "1.98"
    assert sheet.worst({"min": 95}, [94.999]) == "94.999"
