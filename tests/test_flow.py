import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow/run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def test_slack_is_the_worst_check_of_each_corner():
    assert flow_run.corner_slacks(CASES / "flow_timing.rpt") == {"slow": 0.21, "fast": 0.0812}


def test_slack_picks_setup_when_setup_is_worse():
    assert flow_run.corner_slacks(CASES / "flow_timing_setup_worst.rpt") == {"slow": -0.5, "fast": 0.04}


@pytest.mark.parametrize("name", ["flow_timing_garbled.rpt", "flow_timing_short.rpt",
                                  "flow_timing_unconstrained.rpt", "no_such_report.rpt"])
def test_bad_timing_report_fails(name):
    with pytest.raises(flow_run.FlowError):
        flow_run.corner_slacks(CASES / name)


def test_unparsed_line_fails(tmp_path):
    report = tmp_path / "timing.rpt"
    report.write_text((CASES / "flow_timing.rpt").read_text() + "worst slack max 3.2\n")
    with pytest.raises(flow_run.FlowError):
        flow_run.corner_slacks(report)


def test_route_violations_are_counted():
    assert flow_run.route_violations(CASES / "flow_route_drc.rpt") == 3
    assert flow_run.route_violations(CASES / "flow_route_drc_clean.rpt") == 0


@pytest.mark.parametrize("name", ["flow_route_drc_garbled.rpt", "no_such_report.rpt"])
def test_bad_route_report_fails(name):
    with pytest.raises(flow_run.FlowError):
        flow_run.route_violations(CASES / name)


def test_drc_count_is_read():
    assert flow_run.drc_violations(CASES / "flow_drc_count.rpt") == 2


@pytest.mark.parametrize("name", ["flow_drc_count_garbled.rpt", "no_such_report.rpt"])
def test_bad_drc_count_fails(name):
    with pytest.raises(flow_run.FlowError):
        flow_run.drc_violations(CASES / name)


def test_ring_stages_from_the_makefile(tmp_path):
    makefile = tmp_path / "rtl.mk"
    makefile.write_text("RTL_SOURCES := rtl/tick_ctrl.sv\nRING_STAGES ?= 13\n")
    assert flow_run.ring_stages(makefile) == 13
    makefile.write_text("RTL_SOURCES := rtl/tick_ctrl.sv\n")
    with pytest.raises(flow_run.FlowError):
        flow_run.ring_stages(makefile)


def test_drc_deck_runs_flat_on_one_thread(tmp_path):
    deck = tmp_path / "deck.lydrc"
    flow_run.flat_one_thread_deck(CASES / "flow_deck.lydrc", deck)
    lines = deck.read_text().splitlines()
    assert "threads(1)" in lines and "flat" in lines
    assert "threads(4)" not in lines and "deep" not in lines
    assert "# threads(8) in a comment is left alone" in lines
    assert len(lines) == len((CASES / "flow_deck.lydrc").read_text().splitlines())


@pytest.mark.parametrize("name", ["flow_deck_no_threads.lydrc", "flow_deck_two_modes.lydrc", "no_such_deck.lydrc"])
def test_bad_drc_deck_fails(tmp_path, name):
    with pytest.raises(flow_run.FlowError):
        flow_run.flat_one_thread_deck(CASES / name, tmp_path / "deck.lydrc")


def test_step_cpu_takes_the_last_time_line_of_each_log():
    assert flow_run.step_cpu(CASES / "flow_logs") == {"2_1_floorplan": 45.33, "5_2_route": 1846.37}


def test_tree_cpu_counts_a_finished_child():
    burn = "import resource\nwhile resource.getrusage(resource.RUSAGE_SELF).ru_utime < 0.6:\n    pass\n"
    before = flow_run.tree_cpu_minutes()
    subprocess.run([sys.executable, "-c", burn], check=True)
    seconds = (flow_run.tree_cpu_minutes() - before) * 60
    assert 0.6 <= seconds < 1.0
