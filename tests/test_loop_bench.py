import math
import re
from dataclasses import replace

import pytest

from tick import loop_bench, model
from tick.closed_loop import Cycle


def cycle(kind="upper", tracking=True, code=100, keep=0, valid=1, bit_out=0, taken=True):
    return Cycle(code=code, kind=kind, tracking=tracking, spot=float(code), td=30, bit=bit_out,
                 taken=taken, valid=valid, bit_out=bit_out, keep=keep)


# MEASURES
def test_tracker_starts_marks_each_take_over():
    cycles = [cycle(tracking=flag) for flag in (False, True, True, False, False, True)]
    assert loop_bench.tracker_starts(cycles) == [1, 5]
    assert loop_bench.tracker_starts([cycle(tracking=True)] * 3) == [0]
    assert loop_bench.tracker_starts([cycle(tracking=False)] * 3) == []


def test_probe_codes_leave_out_climb_and_calibration_bits():
    cycles = [cycle("climb", code=10), cycle("upper", code=101), cycle("cal", code=160),
              cycle("lower", code=99), cycle("none", code=3)]
    assert list(loop_bench.probe_codes(cycles, 0)) == [101, 99]


def test_kept_bits_need_valid_and_keep():
    cycles = [cycle(keep=1, bit_out=1), cycle(keep=1, valid=0, bit_out=1), cycle(keep=0, bit_out=1),
              cycle(keep=1, bit_out=0)]
    assert loop_bench.kept_bits(cycles) == [1, 0]
    assert loop_bench.ones_fraction([1, 1, 1, 0]) == 0.75
    assert math.isnan(loop_bench.ones_fraction([]))


def test_hidden_calibration_counts_calibration_bits_with_valid():
    cycles = [cycle("cal", valid=0), cycle("cal", valid=1), cycle("upper", valid=1), cycle("cal", valid=1, taken=False)]
    assert loop_bench.hidden_calibration(cycles) == 1


def test_expected_threshold_is_far_mean_plus_margin_times_slope():
    # one TDC unit a ln unit and almost no dead time, so t_d = floor(ln(V1 / dVi) + 10.5)
    parameters = replace(model.uniform(point=127.5, tau_s=10e-12, bin_s=10e-12, t0_s=1e-15, origin_units=10.5),
                         noise_v=0.0)
    far = [40, 44, 48, 52, 57, 62, 68, 74]
    lsb = parameters.lsb_v
    expected_far = sum(math.floor(math.log(1e-3 / (lsb * (d - 0.5))) + 10.5) +
                       math.floor(math.log(1e-3 / (lsb * (d + 0.5))) + 10.5) for d in far) / 16
    value = loop_bench.expected_threshold(parameters, 127, margin=2.0)
    assert value == pytest.approx(expected_far + 2.0)
    assert loop_bench.expected_threshold(parameters, 127, margin=4.0) - value == pytest.approx(2.0)


def test_expected_threshold_fails_when_a_calibration_bit_times_out():
    parameters = model.uniform(range_s=0.5e-9)
    with pytest.raises(ValueError):
        loop_bench.expected_threshold(parameters, 127, margin=4.0)


# FIGURES AND EXIT
def test_failed_checks_are_counted():
    bench = loop_bench.Bench()
    bench.check("a", True, "")
    bench.check("b", False, "")
    bench.check("c", False, "")
    assert bench.failures == 2


def test_a_case_that_cannot_run_fails_and_exits_non_zero(monkeypatch, capsys):
    def broken(*args, **kwargs):
        raise RuntimeError("harness missing")

    monkeypatch.setattr(loop_bench.closed_loop, "run", broken)
    assert loop_bench.main() == 1
    output = capsys.readouterr().out
    failures = int(re.search(r"^failures = (\d+)$", output, re.MULTILINE).group(1))
    assert failures >= 10
    assert re.search(r"^unknown_outputs = 0$", output, re.MULTILINE)
