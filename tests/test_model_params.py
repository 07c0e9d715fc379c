import math
import re

import numpy as np
import pytest

from tick import closed_loop, model, model_params
from tick.meta import parse_steps
from tick.tau import parse_points

LSB = 0.39e-3
TAU = 80e-12
T0 = 1.55e-9
BIN = 30e-12


def held(code):
    return (code - 127.5) * LSB


def latch_log(offset, tau=TAU):
    """Log of an ideal latch: the two ends, eight halvings and the four fit points of latch_tau."""
    def bit(code):
        return int(held(code) > offset)

    lines = [f"step 0 {held(0)} {bit(0)}", f"step 255 {held(255)} {bit(255)}"]
    low, high = 0, 255
    for _ in range(8):
        code = (low + high) // 2
        lines.append(f"step {code} {held(code)} {bit(code)}")
        low, high = (low, code) if bit(code) else (code, high)
    for code in (low - 2, high + 2, low - 24, high + 24):
        delay = T0 - tau * math.log(abs(held(code) - offset) / model.V1)
        lines.append(f"point {code} {held(code)} {delay} 0.8 {bit(code)}")
    text = "\n".join(lines)
    return parse_steps(text), parse_points(text)


# LATCH

@pytest.mark.parametrize("offset", [1.0e-3, -2.3e-3])
def test_latch_fit_known_answer(offset):
    latch = model_params.latch_fit(*latch_log(offset))
    assert latch.tau_s == pytest.approx(TAU, rel=0.01)
    assert latch.t0_s == pytest.approx(T0, abs=2e-12)
    assert latch.offset_v == pytest.approx(offset, abs=2e-6)
    assert latch.point == pytest.approx(127.5 + offset / LSB, abs=0.02)
    assert latch.lsb_v == pytest.approx(LSB, rel=1e-6)


def test_latch_fit_follows_tau():
    assert model_params.latch_fit(*latch_log(1e-3, tau=2 * TAU)).tau_s == pytest.approx(2 * TAU, rel=0.01)


# DECK TEXT

def test_substitute_needs_the_exact_count():
    assert model_params.substitute("a b a", "a", "c", count=2) == "c b c"
    with pytest.raises(RuntimeError):
        model_params.substitute("a b a", "a", "c")
    with pytest.raises(RuntimeError):
        model_params.substitute("a b", "x", "c")


def test_deck_body_drops_title_includes_and_comments():
    body = model_params.deck_body("latch_tau")
    assert ".include" not in body.lower()
    assert "regeneration time constant" not in body
    assert not any(line.startswith("*") for line in body.splitlines())
    assert ".control" in body


def test_supply_is_set_in_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* run at tt\n.temp 27\n.param vdd=1.8\n")
    env = {"SIGNOFF_HEADER": str(header), "SIGNOFF_VDD": "1.8"}
    changed, folder = model_params.at_supply(env, tmp_path, 1.75)
    text = open(changed["SIGNOFF_HEADER"]).read()
    assert ".param vdd=1.7500" in text and "vdd=1.8" not in text
    assert folder.name == "vdd_1.750" and changed["SIGNOFF_VDD"] == "1.7500"
    assert env["SIGNOFF_HEADER"] == str(header)


def test_header_without_supply_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* run at tt\n.temp 27\n")
    with pytest.raises(RuntimeError):
        model_params.at_supply({"SIGNOFF_HEADER": str(header), "SIGNOFF_VDD": "1.8"}, tmp_path, 1.75)


# STAIRCASE

def wave_level(points, at_ns):
    """Level of a pwl point list at a time, as 0 or 1."""
    pairs = [(float(time.rstrip("n")), value) for time, value in zip(points[::2], points[1::2])]
    level = pairs[0][1]
    for time, value in pairs:
        if time <= at_ns:
            level = value
    return int(level == "{vdd}")


def test_code_sources_step_through_the_list():
    codes = [47, 48, 49, 50, 51, 52, 53, 54, 55, 56, 57, 58, 59, 60, 61, 62, 63, 64]
    lines = model_params.code_sources(codes).splitlines()
    assert len(lines) == 16
    waves = {}
    for line in lines:
        name = line.split()[0]
        waves[name] = re.search(r"pwl\((.*)\)", line).group(1).split()
    for index, code in enumerate(codes):
        at = (index + 1) * model_params.STAIR_PERIOD_NS + 30.0
        read = sum(wave_level(waves[f"Vc{bit}"], at) << bit for bit in range(8))
        inverse = sum(wave_level(waves[f"Vcb{bit}"], at) << bit for bit in range(8))
        assert (read, inverse) == (code, 255 - code)


def test_staircase_body_runs_only_the_codes_asked():
    body = model_params.staircase_body(list(range(40, 201)))
    assert "tran 0.5n 6480n" in body
    assert body.count("vector(161)") == 4 and "while k < 161" in body
    assert len(re.findall(r"^Vcb?\d ", body, re.MULTILINE)) == 16


def write_staircase(path, rows):
    path.write_text("code vd tap_start tap_final\n" + "\n".join(" ".join(row) for row in rows) + "\n")


def test_read_staircase(tmp_path):
    path = tmp_path / "inject_staircase.txt"
    write_staircase(path, [(str(index), f"{held(code):.6e}", "0.1", "0.1") for index, code in enumerate((60, 61, 62))])
    assert model_params.read_staircase(path, [60, 61, 62]) == pytest.approx([held(60), held(61), held(62)])
    with pytest.raises(ValueError):
        model_params.read_staircase(path, [60, 61, 62, 63])


@pytest.mark.parametrize("rows", [
    [("0", "1e-3", "0.1", "0.1"), ("1", "oops", "0.1", "0.1")],
    [("0", "1e-3", "0.1", "0.1"), ("2", "2e-3", "0.1", "0.1")],
    [("0", "1e-3", "0.1", "0.1"), ("1", "nan", "0.1", "0.1")],
])
def test_garbled_staircase_fails(tmp_path, rows):
    path = tmp_path / "inject_staircase.txt"
    write_staircase(path, rows)
    with pytest.raises(ValueError):
        model_params.read_staircase(path, [10, 11])


def test_missing_staircase_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model_params.read_staircase(tmp_path / "inject_staircase.txt", [10, 11])


def test_stair_codes_stay_in_the_span():
    assert model_params.stair_codes(127.4) == list(range(47, 208))
    assert model_params.stair_codes(30.2) == list(range(0, 111))
    assert model_params.stair_codes(240.0) == list(range(160, 256))


# TDC

def levels(td, vdd=1.8):
    fine, a, b = closed_loop.encode(td, 9)
    bits = [1] + fine + [(a >> k) & 1 for k in range(6)] + [(b >> k) & 1 for k in range(6)]
    return [vdd * bit for bit in bits]


def test_decode_levels_round_trip():
    for td in range(20, 80):
        assert model_params.decode_levels(np.array(levels(td)) / 1.8, "test") == td


def test_decode_levels_rejects_unclear_outputs():
    shares = np.array(levels(40)) / 1.8
    for index in (0, 3):
        unclear = shares.copy()
        unclear[index] = 0.5
        with pytest.raises(ValueError):
            model_params.decode_levels(unclear, "test")
    low_done = shares.copy()
    low_done[0] = 0.0
    with pytest.raises(ValueError):
        model_params.decode_levels(low_done, "test")
    with pytest.raises(ValueError):
        model_params.decode_levels(shares[:-1], "test")


def write_sweep(path, codes):
    names = ["time", "v(vdd)"] + [f"v({name})" for name in model_params.output_names()]
    rows = [" ".join(names), " ".join(["0"] + ["1.8"] + ["0"] * 22)]
    rows += [" ".join([f"{(k + 1) * 7e-9:.4e}", "1.8"] + [f"{value:g}" for value in levels(code)])
             for k, code in enumerate(codes)]
    path.write_text("\n".join(rows) + "\n")


def test_sweep_codes_read_back(tmp_path):
    codes = [40, 40, 41, 41, 42, 43, 43]
    write_sweep(tmp_path / "tdc_sweep.txt", codes)
    assert model_params.sweep_codes(tmp_path / "tdc_sweep.txt", len(codes)) == codes


def test_short_or_garbled_sweep_fails(tmp_path):
    path = tmp_path / "tdc_sweep.txt"
    write_sweep(path, [40, 41, 42])
    with pytest.raises(ValueError):
        model_params.sweep_codes(path, 4)
    path.write_text(path.read_text().replace("1.8", "x", 3))
    with pytest.raises(ValueError):
        model_params.sweep_codes(path, 3)
    with pytest.raises(FileNotFoundError):
        model_params.sweep_codes(tmp_path / "none.txt", 3)


def uniform_codes(delay, step, origin, count):
    return [math.floor((delay + k * step) / BIN + origin) for k in range(count)]


@pytest.mark.parametrize("origin", [-4.61, -3.2])
def test_sweep_figures_recover_uniform_bins(origin):
    delay, step_bins = 1.213e-9, 0.25
    codes = uniform_codes(delay, step_bins * BIN, origin, 60)
    sweep = model_params.sweep_figures(codes, RING_PERIOD, delay, step_bins, 35e-9)
    assert sweep.bin_s == pytest.approx(BIN)
    assert sweep.origin_units == pytest.approx(origin, abs=0.13)
    for t in np.linspace(delay, delay + 14 * BIN, 57):
        assert abs(model.tdc_code(sweep, t) - math.floor(t / BIN + origin)) <= 1
    assert len(sweep.edges_s) == codes[-1] - codes[0]


RING_PERIOD = model_params.RING_BINS * BIN


def test_bin_edges_split_a_double_step():
    edges = model_params.bin_edges([10, 10, 12, 13], 1e-9, 9e-12)
    assert edges == pytest.approx([1e-9 + 9e-12 + 3e-12, 1e-9 + 9e-12 + 6e-12, 1e-9 + 22.5e-12])


def test_bin_edges_reject_a_step_back():
    with pytest.raises(ValueError):
        model_params.bin_edges([10, 11, 10, 12], 1e-9, 9e-12)
    with pytest.raises(ValueError):
        model_params.bin_edges([10, 10, 10], 1e-9, 9e-12)


def test_sweep_body_sets_window_and_step():
    body = model_params.sweep_body(1.2e-9, 1.9e-9, 0.5, 240e-12)
    assert "let stop_at = 1.2e-09 - detector_delay" in body
    assert "{t_start+stop_first} 2.4e-10" in body
    assert ".option klu reltol=1e-4" in body
    assert "Xdetect vdd 0 q qb stop bit tick_detect" in body and "Cw_stop stop 0 5f" in body
    assert "sky130_fd_sc_hd__buf_2" in body and "Xbstop" not in body and "Xbstart" not in body
    assert "{cycle+lap/36}" in body
    assert "floor(7e-10/(period/36)) + 1" in body
    assert "126*cycle" not in body


def test_sweep_window_spans_the_inputs():
    latch = model_params.Latch(tau_s=TAU, t0_s=T0, offset_v=0.0, point=127.5, lsb_v=LSB, rms_s=0.0, held={})
    first, last = model_params.sweep_window(latch, 10e-3, 0.1e-3)
    margin = model_params.SWEEP_MARGIN_TAUS * TAU
    assert first == pytest.approx(T0 - TAU * math.log(10) - margin)
    assert last == pytest.approx(T0 + TAU * math.log(10) + margin)


# PRINTED FIGURES

def test_figures_of_known_parameters():
    p = model.uniform(lsb_v=0.4e-3, point=130.25, tau_s=TAU, bin_s=BIN, noise_v=0.33e-3, t0_s=T0)
    figures = model_params.figures(p)
    assert figures["tau_ps"] == pytest.approx(80)
    assert figures["t0_ns"] == pytest.approx(1.55)
    assert figures["lsb_mv"] == pytest.approx(0.4)
    assert figures["step_mv"] == pytest.approx(0.4)
    assert figures["noise_mv"] == pytest.approx(0.33)
    assert figures["point_code"] == pytest.approx(130.25)
    assert figures["offset_mv"] == pytest.approx(0.4 * 2.75)


def test_held_mismatch_over_shared_codes():
    latch = model_params.Latch(tau_s=TAU, t0_s=T0, offset_v=0.0, point=127.5, lsb_v=LSB, rms_s=0.0,
                               held={0: held(0), 130: held(130) + 3e-6, 140: held(140) - 5e-6})
    steps = np.array([held(code) for code in range(100, 160)])
    assert model_params.held_mismatch(latch, 100, steps) == pytest.approx(5e-6)
    with pytest.raises(ValueError):
        model_params.held_mismatch(latch, 200, steps[:10])


def test_core_line_reads_the_wire_load():
    assert model_params.core_line("Cw_stop").split()[1:] == ["stop", "vss", "5f"]
    with pytest.raises(RuntimeError):
        model_params.core_line("Cw_nowhere")


def test_latch_body_drives_the_phases_straight():
    body = model_params.latch_body()
    for phase in ("bias", "eq", "inj", "start"):
        assert f"V{phase} {phase} 0 pwl(" in body
        assert f"Xb{phase} " not in body
    assert ".options reltol=1e-4 klu" in body
    assert "sky130_fd_sc_hd__buf_1" in body
