from pathlib import Path

import pytest

from tick import cosim_bench
from tick.records import Record, read_records

CASES = Path(__file__).resolve().parent / "cases"


def flat(code, td, count):
    return [Record(code, 0, td, 0, 0) for _ in range(count)]


def test_rise_of_the_recorded_run():
    records = read_records(CASES / "cosim_records.txt")
    assert cosim_bench.td_rise_units(records) == pytest.approx(12.25, abs=1e-9)


def test_sets_leave_out_timeouts_and_a_partial_last_set():
    sets = cosim_bench.loop_sets(read_records(CASES / "cosim_records.txt"))
    assert len(sets) == 7
    assert all(record.td < 2047 for chunk in sets for record in chunk)
    assert [record.td for record in sets[-1]] == [50, 51, 50, 50]


def test_a_falling_run_gives_a_negative_rise():
    records = flat(120, 50, 4) + flat(0, 38, 16)
    assert cosim_bench.td_rise_units(records) == pytest.approx(-12.0)
    assert cosim_bench.td_rise_units(flat(0, 38, 4) + flat(120, 50, 16)) == pytest.approx(12.0)


def test_too_few_sets_fail():
    with pytest.raises(ValueError):
        cosim_bench.td_rise_units(flat(0, 38, 19))


def test_garbled_records_fail():
    with pytest.raises(ValueError):
        read_records(CASES / "cosim_records_garbled.txt")


def test_issued_bits_are_read():
    issued = cosim_bench.read_issued(CASES / "cosim_issued.txt")
    assert issued[0] == (0, 0)
    assert sum(kind == cosim_bench.KIND_CAL for _, kind in issued) == 2


@pytest.mark.parametrize("name", ["cosim_issued_garbled.txt", "no_such_file.txt"])
def test_bad_issue_file_fails(name):
    with pytest.raises((ValueError, FileNotFoundError)):
        cosim_bench.read_issued(CASES / name)


def test_deck_runs_the_closed_loop_logic_and_stops_on_the_end_state():
    deck = cosim_bench.cosim_deck()
    assert 'sim_args=["tick_cosim"]' in deck and "tick_main" not in deck
    assert "stop when v(xcore.code7)" in deck
    assert deck.count(".control") == 1 and deck.rstrip().endswith(".end")


def test_logic_top_builds_against_the_controller(tmp_path):
    cosim_bench.build_logic(tmp_path)
    assert (tmp_path / "tick_cosim").is_file()


def ending(t_end, end_state):
    return f"t_eq_ns = 150.36\nt_end_ns = {t_end}\nend_state = {end_state}\n"


def test_run_stops_on_the_end_state_or_at_the_last_bit():
    stop = cosim_bench.STOP_NS
    assert stop == 130 + 80 * 129.5
    assert cosim_bench.stopped_early(ending(6650.4, 1), stop) is True
    assert cosim_bench.stopped_early(ending(stop, 0), stop) is False


@pytest.mark.parametrize("text", [ending(6650.4, 0), ending(10489.9, 0), ending(10490, 0.5),
                                  "t_end_ns = 10490\n", "end_state = 1\n"])
def test_a_run_cut_short_or_unread_fails(text):
    with pytest.raises(RuntimeError):
        cosim_bench.stopped_early(text, cosim_bench.STOP_NS)


def test_deck_keeps_the_end_stop_through_the_step_windows():
    deck = cosim_bench.cosim_deck()
    control = deck[deck.index(".control"):]
    assert control.count("stop when v(xcore.code7) gt {high} when v(xcore.code_b7) gt {high}") == 3
    assert f"tran 2n {cosim_bench.STOP_NS:.0f}n" in control
    assert "{transient}" not in deck
