import math

import numpy as np
import pytest

from tick import agree, closed_loop, model, model_params

TAU = 80e-12
T0 = 1.55e-9
BIN = 30e-12
LSB = 0.4e-3


def latch(offset=1.0e-3, point=130.0):
    return model_params.Latch(tau_s=TAU, t0_s=T0, offset_v=offset, point=point, lsb_v=LSB, rms_s=0.0, held={})


def sweep(origin=-4.6):
    edges = (np.arange(40, 60) - origin) * BIN
    return model_params.Sweep(bin_s=BIN, range_s=35e-9, origin_units=origin, edges_s=edges, edge_code=39)


def line(code, held, delay, td, vdd=1.8):
    fine, a, b = closed_loop.encode(td, 9)
    outputs = [1] + fine + [(a >> k) & 1 for k in range(6)] + [(b >> k) & 1 for k in range(6)]
    return " ".join(["agree", str(code), f"{held:.6e}", f"{delay:.6e}", f"{vdd / 2:g}"]
                    + [f"{vdd * bit:g}" for bit in outputs])


# DECK

def test_analog_core_brings_the_nets_out():
    core = agree.analog_core()
    first = core.index(".subckt tick_analog")
    ports = core[first:].splitlines()[0].split()[2:]
    assert ports[:12] == "vdd vss clk q qb eq bias start inj clr stop bit".split()
    assert "done" in ports and "fine0" in ports and "coarse_b5" in ports and "code_b0" in ports
    assert len(ports) == 12 + 22 + 16
    assert not any(line.startswith(("A", ".model")) for line in core.splitlines())
    assert core.rstrip().endswith(".ends tick_analog")


def test_analog_core_fails_on_an_unknown_core(tmp_path, monkeypatch):
    changed = tmp_path / "tick_core.spice"
    changed.write_text(agree.CORE.read_text().replace("* LOGIC", "* GLUE"))
    monkeypatch.setattr(agree, "CORE", changed)
    with pytest.raises(RuntimeError):
        agree.analog_core()


def test_points_body_sets_each_code():
    body = agree.points_body([135, 120])
    sets = [line.split()[-1] for line in body.splitlines() if line.startswith("alterparam")]
    assert "".join(sets[:8]) == "10000111"
    assert "".join(sets[8:]) == "01111000"
    assert body.count('echo "agree 135 ') == 1 and body.count('echo "agree 120 ') == 1
    assert "{(1-c7)*vdd}" in body


# POINTS

def test_parse_points_decodes_the_tdc():
    text = "\n".join(["noise", line(135, 2.04e-3, 1.54e-9, 47), line(108, -8.8e-3, 1.36e-9, 41)])
    rows = agree.parse_points(text, 1.8)
    assert rows == [(135, pytest.approx(2.04e-3), pytest.approx(1.54e-9), 47),
                    (108, pytest.approx(-8.8e-3), pytest.approx(1.36e-9), 41)]


@pytest.mark.parametrize("text", [
    "agree 135 2e-3 1.5e-9 0.9 1.8",
    line(135, 2.04e-3, -1.0, 47),
    line(135, 2.04e-3, 1.5e-9, 47).replace("agree 135", "agree x"),
    line(135, 2.04e-3, 1.5e-9, 47, vdd=1.62),
])
def test_garbled_points_fail(text):
    with pytest.raises(ValueError):
        agree.parse_points(text, 1.8)


def test_point_codes_sit_on_both_sides():
    codes = agree.point_codes(latch(point=130.0))
    assert codes["plus_1mv"] == 132 and codes["minus_1mv"] == 128
    assert codes["plus_20mv"] == 180 and codes["minus_20mv"] == 80
    assert len(codes) == 10


# COMPARISON

def compare(latch, sweep, named, rows):
    """The bench's comparison with the TDC read through a known table of bins."""
    inputs = agree.model_delays(latch, named, rows)
    return agree.compare(named, rows, inputs, [model.tdc_code(sweep, model_s) for _, model_s in inputs])


def rows_for(named, shifts, offset=1.0e-3):
    rows = []
    for (name, code), shift in zip(named.items(), shifts):
        held = offset + (code - 130.0) * LSB
        delay = model.resolution_s(latch(offset), held - offset)
        rows.append((code, held, delay, model.tdc_code(sweep(), delay) + shift))
    return rows


def test_compare_agrees_with_itself():
    named = agree.point_codes(latch())
    figures, worst = compare(latch(), sweep(), named, rows_for(named, [0] * 10))
    assert worst == 0
    assert figures["plus_5mv_dvi_mv"] == pytest.approx(4.8)
    assert figures["plus_1mv_td_units"] > figures["plus_20mv_td_units"]


@pytest.mark.parametrize("shifts", [[0, 2, 0, -1, 0, 0, 0, 0, 0, 0], [0, -1, 0, 2, 0, 0, 0, 0, 0, 0]])
def test_compare_takes_the_worst_either_way(shifts):
    named = agree.point_codes(latch())
    _, worst = compare(latch(), sweep(), named, rows_for(named, shifts))
    assert worst == 2


def test_compare_catches_a_slow_model():
    named = agree.point_codes(latch())
    rows = rows_for(named, [0] * 10)
    slow = model_params.Latch(tau_s=2 * TAU, t0_s=T0, offset_v=1e-3, point=130.0, lsb_v=LSB, rms_s=0.0, held={})
    _, worst = compare(slow, sweep(), named, rows)
    assert worst >= math.log(20) * TAU / BIN - 1


def test_compare_rejects_a_point_on_the_wrong_side():
    named = agree.point_codes(latch())
    rows = rows_for(named, [0] * 10)
    code, held, delay, td = rows[0]
    rows[0] = (code, 1.0e-3 - (held - 1.0e-3), delay, td)
    with pytest.raises(ValueError):
        compare(latch(), sweep(), named, rows)


def test_compare_rejects_points_out_of_order():
    named = agree.point_codes(latch())
    rows = rows_for(named, [0] * 10)
    with pytest.raises(ValueError):
        compare(latch(), sweep(), named, rows[::-1])


def test_model_delays_follow_the_equation():
    named = agree.point_codes(latch())
    inputs = agree.model_delays(latch(), named, rows_for(named, [0] * 10))
    dvi, model_s = inputs[0]
    assert dvi == pytest.approx(0.8e-3)
    assert model_s == pytest.approx(T0 + TAU * math.log(1 / 0.8))
    assert inputs[1][0] == pytest.approx(-0.8e-3)


def test_compare_needs_a_read_for_every_point():
    named = agree.point_codes(latch())
    rows = rows_for(named, [0] * 10)
    inputs = agree.model_delays(latch(), named, rows)
    with pytest.raises(ValueError):
        agree.compare(named, rows, inputs, [45] * 9)


def test_placement_error_takes_the_worst_either_way():
    assert agree.placement_error([1.0e-9, 1.2e-9], [1.0005e-9, 1.1992e-9]) == pytest.approx(0.8e-12)
    assert agree.placement_error([1.0e-9, 1.2e-9], [0.9992e-9, 1.2005e-9]) == pytest.approx(0.8e-12)


def test_placement_error_fails_a_stray_stop():
    with pytest.raises(RuntimeError):
        agree.placement_error([1.0e-9, 1.2e-9], [1.0e-9, 1.205e-9])
    with pytest.raises(ValueError):
        agree.placement_error([1.0e-9, 1.2e-9], [1.0e-9])
