import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("figures", ROOT / "doc" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)

MAX_ROW = {"name": "zin", "max": 15, "unit": "ohm"}
MIN_ROW = {"name": "bandwidth", "min": 25, "unit": "MHz"}
BOTH_ROW = {"name": "energy_gain", "min": 5.4, "max": 6.6, "unit": "mV/pC"}


@pytest.mark.parametrize("measured", [[(9.8, "tt"), (11.9, "ss_hot")], [(11.9, "ss_hot"), (9.8, "tt")]])
def test_worst_of_a_max_row_in_either_order(measured):
    cells = figures.line(MAX_ROW, measured, "run")
    assert cells[2] == "11.9 ohm" and cells[3] == "ss_hot"
    assert cells[4].startswith("+3.1")


@pytest.mark.parametrize("measured", [[(56.5, "tt"), (49.1, "ss_hot")], [(49.1, "ss_hot"), (56.5, "tt")]])
def test_worst_of_a_min_row_in_either_order(measured):
    cells = figures.line(MIN_ROW, measured, "run")
    assert cells[2] == "49.1 MHz" and cells[3] == "ss_hot"
    assert cells[4].startswith("+24.1")


@pytest.mark.parametrize("measured, worst, where", [
    ([(6.0, "tt"), (5.5, "ss_cold")], "5.5 mV/pC", "ss_cold"),
    ([(6.5, "ff_cold"), (5.9, "ss_cold")], "6.5 mV/pC", "ff_cold"),
])
def test_worst_of_a_two_sided_row_is_the_one_nearest_a_bound(measured, worst, where):
    cells = figures.line(BOTH_ROW, measured, "run")
    assert cells[1] == "5.4 to 6.6 mV/pC"
    assert cells[2] == worst and cells[3] == where
    assert cells[4].startswith("+0.1")


def test_two_sided_row_missed_below_is_marked():
    cells = figures.line(BOTH_ROW, [(4.5, "ss_hot"), (6.0, "tt")], "run")
    assert cells[3] == "ss_hot, not met" and cells[4].startswith("-0.9")


def test_missed_row_is_marked():
    cells = figures.line(MAX_ROW, [(16.0, "ss_cold")], "run")
    assert cells[3] == "ss_cold, not met" and cells[4].startswith("-1")


def test_unmeasured_row_is_marked():
    assert figures.line(MIN_ROW, [], "run")[2] == "not measured"


def test_values_reject_a_garbled_file(tmp_path):
    folder = tmp_path / "kiesipm" / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\nzin,tt,oops,ohm,schematic\n")
    with pytest.raises(SystemExit):
        figures.values(tmp_path, "kiesipm")


def test_values_reject_a_missing_file(tmp_path):
    with pytest.raises(SystemExit):
        figures.values(tmp_path, "kiesipm")
