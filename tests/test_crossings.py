import pytest

from tick.crossings import main, read_values, table

ROWS = {"inject_lsb": ("inject.lsb_mv", "mV"), "tau": ("latch_tau.tau_ps", "ps")}
CROSSINGS = ["ff_hot_low", "ss_cold_low"]


def values_file(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


def test_each_row_and_crossing_in_file_order(tmp_path):
    path = values_file(tmp_path / "values.csv", [
        "tau,ss_cold_low,115.5,ps,schematic", "inject_lsb,ff_hot_low,0.308,mV,schematic",
        "inject_lsb,ss_cold_low,0.3245,mV,schematic", "tau,ff_hot_low,87.99,ps,schematic"])
    lines = table(CROSSINGS, ROWS, read_values(path), "runs")
    assert [line[:4] for line in lines] == [
        ("inject", "inject_lsb", "ff_hot_low", "0.308 mV"), ("inject", "inject_lsb", "ss_cold_low", "0.3245 mV"),
        ("latch_tau", "tau", "ff_hot_low", "87.99 ps"), ("latch_tau", "tau", "ss_cold_low", "115.5 ps")]
    assert lines[0][4] == "runs/spec/inject/ff_hot_low"


def test_missing_figure_fails(tmp_path):
    path = values_file(tmp_path / "values.csv", ["inject_lsb,ff_hot_low,0.308,mV,schematic"])
    with pytest.raises(ValueError, match="no figure"):
        table(CROSSINGS, ROWS, read_values(path), "runs")


def test_garbled_or_absent_values_fail(tmp_path):
    with pytest.raises(ValueError):
        read_values(values_file(tmp_path / "values.csv", ["inject_lsb,ff_hot_low,x,mV,schematic"]))
    with pytest.raises(FileNotFoundError):
        read_values(tmp_path / "absent.csv")
    assert main(["--runs", str(tmp_path / "nothing")]) == 1
