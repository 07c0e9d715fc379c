import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("datasheet_table", ROOT / "doc" / "datasheet_table.py")
datasheet_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet_table)


def test_values_by_row_and_corner():
    values = datasheet_table.read_values(CASES / "datasheet_values.csv")
    assert values["tau"] == [("tt", 80.6), ("ss_cold", 128.9)]
    assert len(values["meta_margin_mc"]) == 3


def test_worst_against_a_max_is_the_greatest_in_either_order():
    row = {"name": "tau", "max": 150}
    assert datasheet_table.worst(row, [80.6, 128.9]) == 128.9
    assert datasheet_table.worst(row, [128.9, 80.6]) == 128.9


def test_worst_against_a_min_is_the_least_in_either_order():
    row = {"name": "meta_margin_mc", "min": 10}
    assert datasheet_table.worst(row, [48.2, 37.5, 45.9]) == 37.5
    assert datasheet_table.worst(row, [37.5, 48.2]) == 37.5


def test_row_without_limit_or_values_fails():
    with pytest.raises(ValueError):
        datasheet_table.worst({"name": "x"}, [1.0])
    with pytest.raises(ValueError):
        datasheet_table.worst({"name": "x", "max": 1}, [])


def test_limit_text():
    assert datasheet_table.limit_text({"min": 0.3, "max": 0.5}) == "0.3 to 0.5"
    assert datasheet_table.limit_text({"max": 100, "stretch": True}) == "at most 100 (stretch)"


def test_table_places_each_corner_and_lists_rows_without_values():
    values = datasheet_table.read_values(CASES / "datasheet_values.csv")
    lines, missing = datasheet_table.table({"tick_latch": values})
    tau = lines.index("   * - Regeneration time constant tau, extracted latch, worst corner")
    assert lines[tau + 3:tau + 8] == ["     - 80.6", "     - 128.9", "     - ", "     - ",
                                       "     - extracted latch"]
    assert missing == ["tick_latch:tau_stretch"]


def test_missing_and_garbled_values_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet_table.read_values(tmp_path / "values.csv")
    with pytest.raises(ValueError):
        datasheet_table.read_values(CASES / "datasheet_values_garbled.csv")
    (tmp_path / "values.csv").write_text("name,value\ntau,1\n")
    with pytest.raises(ValueError):
        datasheet_table.read_values(tmp_path / "values.csv")


def test_rows_left_out_come_from_an_extra_run_that_is_named():
    extra = {"model_agree": [("tt", 1.0), ("ss_cold", 1.0)]}
    lines, missing = datasheet_table.table({"tick": {}}, [("signoff sim of the agree bench", extra)])
    row = lines.index("   * - Model against transistors, t_d for dVi from 1 to 20 mV, noise source off")
    assert lines[row + 3:row + 5] == ["     - 1", "     - 1"]
    assert lines[row + 7] == "     - whole circuit, latch and arrays extracted, signoff sim of the agree bench"
    assert "tick:model_agree" not in missing and "tick:tau" in missing


def test_supply_power_says_it_leaves_out_the_logic():
    lines, _ = datasheet_table.table({"tick": {"power": [("tt", 205.3)]}})
    row = lines.index("   * - Supply power at 12.5 Mb/s raw")
    assert lines[row + 3:row + 5] == ["     - 205.3 (analog blocks only, not met with tick_ctrl counted)", "     - "]
