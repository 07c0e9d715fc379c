import math
import re
from dataclasses import replace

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


def test_wire_line_reads_the_wire_load():
    assert model_params.wire_line("Cw_stop").split()[1:] == ["stop", "vss", "5f"]
    with pytest.raises(RuntimeError):
        model_params.wire_line("Cw_nowhere")


def test_latch_body_drives_the_phases_straight():
    body = model_params.latch_body()
    for phase in ("bias", "eq", "inj", "start"):
        assert f"V{phase} {phase} 0 pwl(" in body
        assert f"Xb{phase} " not in body
    assert ".options reltol=1e-4 klu" in body
    assert "sky130_fd_sc_hd__buf_1" in body


# FREE-RUNNING LAP AND PROBES

def test_lap_body_stops_after_the_lap():
    body = model_params.lap_body(240e-12)
    assert [line for line in body.splitlines() if line.startswith("tran ")] == ["tran 10p 8.5n 0 10p"]
    assert "meas tran detector_delay" in body
    assert 'echo "lap $&period $&detector_delay"' in body
    assert "alterparam" not in body and "wrdata" not in body
    assert body.endswith(".endc\n.end\n")


def test_read_lap():
    lap = model_params.read_lap("noise\nlap 5.36319e-10 4.1116e-10\n")
    assert lap.period_s == pytest.approx(5.36319e-10) and lap.detector_s == pytest.approx(4.1116e-10)
    assert lap.cycle_s == pytest.approx(7 * 5.36319e-10 + 3.5e-9)
    assert lap.start_s == pytest.approx(2 * 5.36319e-10 + 2.5e-9)
    assert lap.range_s == pytest.approx(64 * 5.36319e-10)


@pytest.mark.parametrize("text", ["", "lap 5e-10\n", "lap x 4e-10\n", "lap 5e-10 4e-10\nlap 5e-10 4e-10\n",
                                  "lap -5e-10 4e-10\n", "lap 5e-10 nan\n"])
def test_garbled_lap_fails(text):
    with pytest.raises(ValueError):
        model_params.read_lap(text)


LAP = model_params.Lap(period_s=540e-12, detector_s=400e-12)


def test_probe_wave_places_each_stop():
    ramp = 240e-12
    delays = [1.3e-9, 1.55e-9]
    points = model_params.probe_wave(delays, ramp, LAP).split()
    times = [float(value) for value in points[0::2]]
    assert times == sorted(times)
    for index, delay in enumerate(delays):
        rise = times[1 + 4 * index]
        # start crosses half-way 50 ps into its edge; stop one detector delay after the ramp's middle
        start_half = index * LAP.cycle_s + LAP.start_s + 50e-12
        assert rise + ramp / 2 + LAP.detector_s - start_half == pytest.approx(delay)
        fall = times[3 + 4 * index]
        assert index * LAP.cycle_s + LAP.start_s + 4 * LAP.period_s < fall < (index + 1) * LAP.cycle_s + 2 * LAP.period_s + 1e-9
    assert points[1::2] == ["0", "0", "{vdd}", "{vdd}", "0", "0", "{vdd}", "{vdd}", "0"]


def test_probe_wave_rejects_a_stop_outside_the_cycle():
    with pytest.raises(ValueError):
        model_params.probe_wave([1.3e-9, 2.5e-9], 240e-12, LAP)
    with pytest.raises(ValueError):
        model_params.probe_wave([0.2e-9], 240e-12, LAP)


def test_probe_body_runs_one_cycle_a_stop():
    body = model_params.probe_body([1.3e-9, 1.4e-9, 1.5e-9], 240e-12, LAP)
    assert ".param lap=5.4e-10" in body
    assert "Vstop stop_in 0 pwl(" in body and "pulse(0 {vdd} {t_start+stop_first}" not in body
    assert f"tran {LAP.cycle_s!r} {3 * LAP.cycle_s + 0.05e-9!r}" in body
    assert body.count("meas tran pin_delay") == 3 and 'echo "probe 3 $&pin_delay"' in body
    assert "wrdata tdc_probe.txt v(vdd) v(done) v(fine0)" in body
    assert "Xdetect vdd 0 q qb stop bit tick_detect" in body and "Xbstop" not in body


def test_read_probe_delays():
    text = "probe 1 1.3e-09\nnoise\nprobe 2 1.41e-09\n"
    assert model_params.read_probe_delays(text, 2) == pytest.approx([1.3e-9, 1.41e-9])


@pytest.mark.parametrize("text", ["probe 1 1.3e-09\n", "probe 2 1.3e-09\nprobe 1 1.4e-09\n",
                                  "probe 1 1.3e-09\nprobe 2 x\n", "probe 1 1.3e-09\nprobe 2 -1e-9\n",
                                  "probe 1 1.3e-09 7\nprobe 2 1.4e-09\n"])
def test_garbled_probe_delays_fail(text):
    with pytest.raises(ValueError):
        model_params.read_probe_delays(text, 2)


# DROOP

def droop_runs(monkeypatch, tmp_path):
    """measure_droop with its block runs replaced by an ideal latch, array and ring at 1.75 V."""
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    nominal = model.uniform(lsb_v=LSB, point=130.3, tau_s=TAU, bin_s=BIN, t0_s=T0)
    nominal = replace(nominal, edges_s=np.arange(40, 60) * BIN + 7e-12, edge_code=39)
    latch = model_params.Latch(tau_s=1.05 * TAU, t0_s=1.06 * T0, offset_v=0.97 * nominal.offset_v, point=130.3,
                               lsb_v=0.97 * LSB, rms_s=1e-12, held={130: 0.97 * held(130)})
    drooped_steps = np.array([0.97 * held(code) for code in range(50, 211)])
    monkeypatch.setattr(model_params, "measure_latch", lambda env, folder: latch)
    monkeypatch.setattr(model_params, "measure_staircase", lambda env, folder, point: (50, drooped_steps))
    monkeypatch.setattr(model_params, "measure_lap",
                        lambda env, folder, ramp: model_params.Lap(period_s=1.04 * RING_PERIOD, detector_s=4e-10))
    monkeypatch.setattr(model_params, "size_noise", lambda env, folder: (0.3e-3, 0.5))
    env = {"SIGNOFF_HEADER": str(header), "SIGNOFF_VDD": "1.8"}
    return nominal, latch, drooped_steps, lambda: model_params.measure_droop(env, tmp_path, 1.75, nominal)


def test_droop_scales_the_nominal_edges(monkeypatch, tmp_path):
    nominal, latch, drooped_steps, run = droop_runs(monkeypatch, tmp_path)
    drooped, checks = run()
    assert drooped.tau_s == latch.tau_s and drooped.t0_s == latch.t0_s and drooped.offset_v == latch.offset_v
    assert drooped.first_code == 50 and drooped.steps_v == pytest.approx(drooped_steps)
    assert drooped.bin_s == pytest.approx(1.04 * BIN)
    assert drooped.edges_s == pytest.approx(1.04 * nominal.edges_s)
    assert drooped.range_s == pytest.approx(64 * 1.04 * RING_PERIOD)
    assert drooped.origin_units == nominal.origin_units and drooped.edge_code == nominal.edge_code
    assert drooped.noise_v == pytest.approx(0.3e-3)
    assert checks["lap_scale"] == pytest.approx(1.04)
    assert checks["held_mismatch_mv"] == pytest.approx(0.0, abs=1e-9)


def test_probe_body_fails_on_changed_cycle_timing(monkeypatch):
    original = model_params.deck_body

    def changed(name):
        return original(name).replace(".param settle={lap+1n}", ".param settle={lap+2n}")

    monkeypatch.setattr(model_params, "deck_body", changed)
    with pytest.raises(RuntimeError):
        model_params.probe_body([1.3e-9], 240e-12, LAP)
