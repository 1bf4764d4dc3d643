"""The datasheet's table of figures: least, typical and largest value of each row."""

import importlib.util
import os

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
SPEC = importlib.util.spec_from_file_location("datasheet_table", os.path.join(ROOT, "doc", "datasheet_table.py"))
datasheet_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet_table)


def test_corner_row_least_typical_largest():
    line = datasheet_table.row_line("follows", "<= 25", "mV", {"max": 25},
                                    [("tt", "5.0", "configured"), ("ff_hot", "30.0", "configured"),
                                     ("ss_cold", "1.0", "configured")])
    cells = [cell.strip() for cell in line.split("|")[1:-1]]
    assert cells[2:5] == ["1", "5", "30"]
    assert cells[7:] == ["extracted", "missed"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_sample_row_typical_is_the_mean_in_either_order(order):
    found = [("ss_cold sample 1", "10.0", "configured"), ("ss_cold sample 2", "30.0", "configured")]
    found = [found[index] for index in order]
    line = datasheet_table.row_line("stability_mismatch", "<= 20", "%", {"max": 20, "samples": 2}, found)
    cells = [cell.strip() for cell in line.split("|")[1:-1]]
    assert cells[2:5] == ["10", "20", "30"]
    assert cells[-1] == "missed"


def test_row_without_figure_says_so():
    line = datasheet_table.row_line("thd", "<= 2", "%", {"max": 2}, [])
    assert line.endswith("no figure in the run |")


def test_schematic_source_kept():
    line = datasheet_table.row_line("lut_logic", "<= 0", "", {"max": 0}, [("tt", "0", "schematic")])
    assert "| schematic | met |" in line


def test_missing_values_file_fails():
    with pytest.raises(OSError):
        datasheet_table.main(["datasheet_table.py", os.path.join(CASES, "no_such_values.csv")])


def test_empty_values_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n")
    assert datasheet_table.main(["datasheet_table.py", str(path)]) == 1


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        datasheet_table.row_line("follows", "<= 25", "mV", {"max": 25}, [("tt", "five", "configured")])


def test_model_figure_marked_model():
    line = datasheet_table.row_line("thd", "<= 2", "%", {"max": 2, "figure": "model.thd_pct"},
                                    [("ss_cold", "1.5", "configured")])
    assert "| model | met |" in line
