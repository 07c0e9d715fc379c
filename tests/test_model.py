import math
from dataclasses import replace

import numpy as np
import pytest

from tick import closed_loop, model, model_bench

BIN = 30e-12
TAU = 80e-12
T0 = 1.5e-9


def ideal(**changes):
    values = dict(lsb_v=0.4e-3, point=127.5, tau_s=TAU, bin_s=BIN, noise_v=0.0, t0_s=T0,
                  origin_units=-4.6, range_s=20e-9)
    values.update(changes)
    return model.uniform(**values)


# LOG LAW

def test_dead_time_at_one_millivolt():
    assert model.resolution_s(ideal(), 1e-3) == pytest.approx(T0)
    assert model.resolution_s(ideal(), -1e-3) == pytest.approx(T0)


def test_doubling_tau_doubles_the_log_slope():
    def slope(p):
        return (model.resolution_s(p, 0.1e-3) - model.resolution_s(p, 10e-3)) / math.log(100)

    assert slope(ideal()) == pytest.approx(TAU)
    assert slope(ideal(tau_s=2 * TAU)) == pytest.approx(2 * TAU)


def test_smaller_input_resolves_later_on_both_sides():
    p = ideal()
    for sign in (1, -1):
        assert model.resolution_s(p, sign * 0.2e-3) > model.resolution_s(p, sign * 2e-3)


def test_balance_never_resolves():
    assert model.resolution_s(ideal(), 0.0) == math.inf
    assert model.tdc_code(ideal(), math.inf) is None


# BIT

def test_sign_swap_flips_the_bit():
    p = ideal(point=127.5)
    assert model.sample(p, 130)[1] == 1
    assert model.sample(p, 125)[1] == 0
    assert model.sample(p, 128, noise_v=-1e-3)[1] == 0
    assert model.sample(p, 127, noise_v=1e-3)[1] == 1


def test_input_follows_the_staircase_and_offset():
    p = ideal(point=100.0)
    assert model.input_v(p, 110) == pytest.approx(10 * 0.4e-3)
    assert model.input_v(p, 90) == pytest.approx(-10 * 0.4e-3)
    assert model.balance_code(p) == pytest.approx(100.0)


def test_staircase_keeps_its_steps():
    steps = 0.4e-3 * (np.arange(model.CODES) - 127.5)
    steps[128:] += 0.2e-3
    p = replace(ideal(), steps_v=steps, offset_v=0.0)
    assert model.input_v(p, 128) - model.input_v(p, 127) == pytest.approx(0.6e-3)
    assert model.step_at_point(p) == pytest.approx(0.6e-3)


def test_codes_outside_the_measured_part_extend_at_its_lsb():
    full = ideal()
    part = replace(full, first_code=47, steps_v=full.steps_v[47:208])
    for code in (0, 20, 46, 47, 127, 207, 208, 255):
        assert model.input_v(part, code) == pytest.approx(model.input_v(full, code))


# TDC

def test_uniform_bins_reproduce_floor():
    p = ideal()
    for delay in np.linspace(0.5e-9, 3e-9, 97):
        assert model.tdc_code(p, delay) == math.floor(delay / BIN - 4.6)


def test_edges_count_inside_and_continue_outside():
    edges = 1e-9 + BIN * np.arange(5) + np.array([0, 3, -2, 4, 0]) * 1e-12
    p = replace(ideal(), edges_s=edges, edge_code=30)
    assert model.tdc_code(p, edges[0] - 1e-12) == 30
    assert model.tdc_code(p, edges[0]) == 31
    assert model.tdc_code(p, edges[2] - 1e-12) == 32
    assert model.tdc_code(p, edges[2] + 1e-12) == 33
    assert model.tdc_code(p, edges[-1] + 1e-12) == 35
    assert model.tdc_code(p, edges[-1] + 2.5 * BIN) == 37
    assert model.tdc_code(p, edges[0] - 1.5 * BIN) == 29


def test_code_past_the_range_times_out():
    p = ideal(range_s=2e-9)
    assert model.sample(p, 128)[0] is not None
    # 1.5 ns + 80 ps ln(1 mV / 1 nV) is 2.6 ns
    far = replace(p, offset_v=model.array_v(p, 128) - 1e-9)
    assert model.sample(far, 128)[0] is None
    assert model.tdc_code(p, 2e-9) is None


def test_loop_sees_the_rise_at_the_point():
    p = ideal(point=127.3)
    near = model.sample(p, 127)[0]
    far = model.sample(p, 177)[0]
    expected = TAU / BIN * math.log(50 / 0.3)
    assert near - far == pytest.approx(expected, abs=1.01)


# PLANT

def test_plant_is_repeatable_and_noisy():
    p = ideal(noise_v=0.35e-3)
    plants = [model.Plant(p, seed=7), model.Plant(p, seed=7), model.Plant(p, seed=8)]
    runs = [[plant.sample(128) for _ in range(200)] for plant in plants]
    assert runs[0] == runs[1]
    assert runs[0] != runs[2]
    bits = [bit for _, bit in runs[0]]
    assert 40 < sum(bits) < 160


def test_plant_noise_off_and_shift():
    plant = model.Plant(ideal(), seed=1, noise=False)
    assert plant.sample(128) == plant.sample(128)
    plant.shift_v = -1e-3
    assert plant.sample(128)[1] == 0


def test_plant_swaps_parameters():
    plant = model.Plant(ideal(point=127.5), seed=1, noise=False)
    assert plant.sample(127)[1] == 0
    plant.parameters = ideal(point=126.5)
    assert plant.sample(127)[1] == 1


def test_plant_stuck_times_out():
    plant = model.Plant(ideal(), seed=1)
    plant.stuck = True
    assert plant.sample(128) == (None, 0)


def test_with_point_moves_the_balance():
    p = model.with_point(ideal(), 90.25)
    assert model.balance_code(p) == pytest.approx(90.25)


# BAD PARAMETERS

@pytest.mark.parametrize("change", [
    {"tau_s": 0.0}, {"tau_s": -80e-12}, {"t0_s": math.nan}, {"bin_s": 0.0}, {"range_s": -1.0},
    {"noise_v": -1e-4}, {"offset_v": math.inf}, {"origin_units": math.nan},
    {"steps_v": np.zeros(model.CODES)}, {"steps_v": np.array([1e-3])},
    {"first_code": 200}, {"first_code": -1},
    {"edges_s": np.array([2e-9, 1e-9])}, {"edges_s": np.array([1e-9, math.nan])},
])
def test_bad_parameters_fail(change):
    with pytest.raises(ValueError):
        replace(ideal(), **change)


def test_code_outside_the_span_fails():
    plant = model.Plant(ideal(), seed=1)
    for code in (-1, model.CODES):
        with pytest.raises(ValueError):
            plant.sample(code)


# MODEL BENCH

def cycle(code=128, kind="upper", td=45, tracking=True, keep=0, bit_out=0):
    return closed_loop.Cycle(code=code, kind=kind, tracking=tracking, spot=float(code), td=td, bit=bit_out,
                             valid=1, keep=keep, bit_out=bit_out)


def test_stream_figures_count_every_cycle():
    bits = np.random.default_rng(5).integers(0, 2, 15000)
    cycles = [cycle(keep=1, bit_out=int(bit)) for bit in bits] + [cycle() for _ in range(5000)]
    figures = model_bench.stream_figures(cycles)
    assert figures["kept_fraction"] == pytest.approx(0.75)
    assert figures["nist_proportion"] >= 0.9


def test_stream_figures_fail_a_biased_stream():
    cycles = [cycle(keep=1, bit_out=int(index % 7 != 0)) for index in range(13000)]
    assert model_bench.stream_figures(cycles)["nist_proportion"] < 0.5


def test_stream_figures_need_enough_kept_bits():
    with pytest.raises(RuntimeError):
        model_bench.stream_figures([cycle(keep=1, bit_out=index % 2) for index in range(12799)])


def probes(count, code, td):
    kinds = ["upper", "upper", "lower", "lower"]
    return [cycle(code=code, kind=kinds[index % 4], td=td) for index in range(4 * count)]


def droop_run(late_td_sets, late_code_sets):
    before = [cycle(kind="climb", tracking=False)] + probes(100, 127, 45)
    after = [cycle(kind="cal", td=30)] + probes(late_td_sets, 127, 40)
    after += probes(late_code_sets - late_td_sets, 127, 45) + probes(40, 128, 45)
    return before + after, len(before)


def test_droop_figures_known_answer():
    cycles, at = droop_run(20, 30)
    drooped = model.with_point(ideal(), 128.0)
    figures = model_bench.droop_figures(cycles, at, drooped)
    assert figures["droop_iterations"] == 19
    assert figures["droop_settle_sets"] == 28
    assert figures["droop_level_units"] == pytest.approx(45)


def test_droop_figures_never_regained():
    before = probes(100, 127, 45)
    cycles = before + probes(30, 127, 40)
    figures = model_bench.droop_figures(cycles, len(before), model.with_point(ideal(), 128.0))
    assert figures["droop_iterations"] == 30
    assert figures["droop_settle_sets"] == 30


def test_droop_figures_need_a_settled_tracker():
    cycles = probes(10, 127, 45) + probes(30, 127, 40)
    with pytest.raises(RuntimeError):
        model_bench.droop_figures(cycles, 40, model.with_point(ideal(), 128.0))


def test_droop_figures_regain_the_drooped_level():
    # the droop lifts t_d about the point; the loop holds 47 to 48 once the code has settled
    before = [cycle(kind="climb", tracking=False)] + probes(100, 127, 45)
    after = probes(12, 127, 40) + probes(18, 128, 47) + probes(50, 128, 48)
    figures = model_bench.droop_figures(before + after, len(before), model.with_point(ideal(), 128.0))
    assert figures["droop_settle_sets"] == 10
    assert figures["droop_level_units"] == pytest.approx((12 * 47 + 50 * 48) / 62)
    assert figures["droop_iterations"] == 12
    assert figures["droop_before_units"] == pytest.approx(45)


def test_droop_figures_regain_a_lower_level_too():
    before = probes(100, 127, 45)
    after = probes(20, 127, 49) + probes(60, 126, 42)
    figures = model_bench.droop_figures(before + after, len(before), model.with_point(ideal(), 126.0))
    assert figures["droop_settle_sets"] == 18
    assert figures["droop_level_units"] == pytest.approx(42)
    assert figures["droop_iterations"] == 19


@pytest.mark.parametrize("after, settle", [(probes(8, 126, 45) + probes(8, 125, 45), 16),
                                           (probes(20, 126, 45) + probes(10, 128, 45), 19)])
def test_droop_figures_without_a_settled_code_read_the_whole_window(after, settle):
    before = probes(100, 127, 45)
    figures = model_bench.droop_figures(before + after, len(before), model.with_point(ideal(), 128.0))
    assert figures["droop_iterations"] == len(after) // 4 and figures["droop_settle_sets"] == settle
    assert "droop_level_units" not in figures
