import importlib.util
from pathlib import Path

import pytest

from tick.tdc import (RECORD, STEPS_PER_STAGE, TIMING_LOG, decode, decode_origin, figures, main, monotonic_error,
                      read_sweep, read_timing)

N = 9
VDD = 1.8


def bits(text):
    return [int(character) for character in text]


# DECODE, ONE LAP BY HAND
# The second lap of a 9-stage ring: A stepped at positions 1 and 19, B at 10 and 28.
SECOND_LAP = [
    (19, "100000000", 2, 1),
    (20, "110000000", 2, 1),
    (21, "111000000", 2, 1),
    (22, "111100000", 2, 1),
    (23, "111110000", 2, 1),
    (24, "111111000", 2, 1),
    (25, "111111100", 2, 1),
    (26, "111111110", 2, 1),
    (27, "111111111", 2, 1),
    (28, "011111111", 2, 2),
    (29, "001111111", 2, 2),
    (30, "000111111", 2, 2),
    (31, "000011111", 2, 2),
    (32, "000001111", 2, 2),
    (33, "000000111", 2, 2),
    (34, "000000011", 2, 2),
    (35, "000000001", 2, 2),
    (36, "000000000", 2, 2),
]


@pytest.mark.parametrize("position, fine, a, b", SECOND_LAP)
def test_every_position_of_a_lap(position, fine, a, b):
    assert decode(bits(fine), a, b, N) == position


def test_first_positions_and_rest():
    assert decode(bits("000000000"), 0, 0, N) == 0
    assert decode(bits("100000000"), 1, 0, N) == 1
    assert decode(bits("111000000"), 1, 0, N) == 3
    assert decode(bits("111111111"), 1, 0, N) == 9
    assert decode(bits("011111111"), 1, 1, N) == 10
    assert decode(bits("000000000"), 1, 1, N) == 18


def test_counter_at_its_own_step_is_not_used():
    # At position 19 A may or may not have counted yet, and at 28 B; either reading decodes the same.
    assert decode(bits("100000000"), 1, 1, N) == 19
    assert decode(bits("100000000"), 2, 1, N) == 19
    assert decode(bits("011111111"), 2, 1, N) == 28
    assert decode(bits("011111111"), 2, 2, N) == 28


def test_swapped_counts_decode_wrong():
    # One case on each counter, with A and B unequal, so a swapped connection cannot pass.
    assert decode(bits("111111100"), 1, 0, N) == 7
    assert decode(bits("111111100"), 0, 1, N) == -11
    assert decode(bits("111110000"), 2, 1, N) == 23
    assert decode(bits("111110000"), 1, 2, N) == 41


def test_bubble_costs_one_bin():
    assert decode(bits("111011000"), 2, 1, N) == 23


def test_bad_arguments_raise():
    with pytest.raises(ValueError):
        decode(bits("11100000"), 1, 0, N)
    with pytest.raises(ValueError):
        decode([1, 2, 0, 0, 0, 0, 0, 0, 0], 1, 0, N)
    with pytest.raises(ValueError):
        decode(bits("1110000000"), 1, 0, 10)
    with pytest.raises(ValueError):
        decode(bits("111000000"), 64, 0, N)


# MONOTONIC ERROR

def test_monotonic_error_picks_the_largest_drop_in_either_order():
    assert monotonic_error([0, 1, 1, 2, 3]) == 0
    assert monotonic_error([0, 5, 2, 9, 1]) == 8
    assert monotonic_error([0, 9, 1, 10, 7]) == 8
    assert monotonic_error([4, 3]) == 1


# SWEEP RECORD

def ideal_state(position, n=N):
    """Fine bits and both counts of an ideal ring after the given number of edges."""
    phase = position % (2 * n)
    if position == 0 or phase == 0:
        fine = [0] * n
    elif phase <= n:
        fine = [1] * phase + [0] * (n - phase)
    else:
        fine = [0] * (phase - n) + [1] * (2 * n - phase)
    return fine, (position + 2 * n - 1) // (2 * n), (position + n - 1) // (2 * n)


def level(bit):
    return VDD if bit else 0.0


def write_sweep(path, steps, header=None, extra=None):
    names = ["vdd", "done"] + [f"fine{k}" for k in range(N)]
    names += [f"coarse_{side}{k}" for side in "ab" for k in range(6)]
    header = header or " time " + " ".join(f"v({name})" for name in names)
    rows = [header]
    for number, (fine, a, b, done) in enumerate([([0] * N, 0, 0, 0)] + steps):
        values = [number * 6.5e-9, VDD, level(done)] + [level(bit) for bit in fine]
        values += [level(a >> k & 1) for k in range(6)] + [level(b >> k & 1) for k in range(6)]
        rows.append(" " + "  ".join(f"{value:.8e}" for value in values))
    if extra:
        rows.append(extra)
    path.write_text("\n".join(rows) + "\n")
    return path


def ideal_steps(start=22):
    """Stop from 1.25 laps after start in quarter bins, as the bench sweeps it."""
    return [(*ideal_state(start + k // 4), 1) for k in range(STEPS_PER_STAGE * N)]


def test_ideal_sweep_never_goes_back(tmp_path):
    steps = read_sweep(write_sweep(tmp_path / RECORD, ideal_steps()))
    assert len(steps) == STEPS_PER_STAGE * N
    assert figures(steps) == {"monotonic_error_units": 0, "decoded_steps": STEPS_PER_STAGE * N}


def test_planted_period_slip_shows_as_two_n(tmp_path):
    steps = ideal_steps()
    fine, a, b, done = steps[70]
    assert decode(fine, a, b + 1, N) - decode(fine, a, b, N) == 2 * N
    steps[70] = (fine, a, b + 1, done)
    result = figures(read_sweep(write_sweep(tmp_path / RECORD, steps)))
    assert 2 * N - 1 <= result["monotonic_error_units"] <= 2 * N


def test_stuck_code_fails(tmp_path):
    steps = [(*ideal_state(40), 1)] * (STEPS_PER_STAGE * N)
    with pytest.raises(ValueError, match="span"):
        figures(read_sweep(write_sweep(tmp_path / RECORD, steps)))


def test_done_low_fails(tmp_path):
    steps = ideal_steps()
    steps[5] = (*steps[5][:3], 0)
    with pytest.raises(ValueError, match="done is low"):
        figures(read_sweep(write_sweep(tmp_path / RECORD, steps)))
    assert main([str(tmp_path / RECORD)]) == 1


def test_missing_record_fails(tmp_path, monkeypatch):
    with pytest.raises(FileNotFoundError):
        read_sweep(tmp_path / RECORD)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert main([]) == 2


def test_short_record_fails(tmp_path):
    with pytest.raises(ValueError, match="steps"):
        read_sweep(write_sweep(tmp_path / RECORD, ideal_steps()[:-1]))


def test_garbled_records_fail(tmp_path):
    path = tmp_path / RECORD
    with pytest.raises(ValueError, match="numeric"):
        read_sweep(write_sweep(path, ideal_steps()[:-1], extra=" 1.0e-6  1.8  x" + "  0.0" * 21))
    with pytest.raises(ValueError, match="columns"):
        read_sweep(write_sweep(path, ideal_steps(), header=" time v(vdd) v(done) v(fine0)"))
    with pytest.raises(ValueError):
        read_sweep(write_sweep(path, ideal_steps()[:-1], extra=" 1.0e-6  1.8"))
    path.write_text("")
    with pytest.raises(ValueError):
        read_sweep(path)


def set_level(path, row, column, share):
    lines = path.read_text().splitlines()
    fields = lines[row].split()
    fields[column] = f"{share * VDD:.8e}"
    lines[row] = " " + "  ".join(fields)
    path.write_text("\n".join(lines) + "\n")


FINE0, COARSE_A0, COARSE_B0 = 3, 3 + N, 3 + N + 6


def test_unresolved_level_fails(tmp_path):
    path = write_sweep(tmp_path / RECORD, ideal_steps())
    set_level(path, 3, FINE0, 0.5)
    with pytest.raises(ValueError, match="neither low nor high"):
        read_sweep(path)


def test_unresolved_counter_is_allowed_only_where_unused(tmp_path):
    # The first step sits at position 22, 4 in its lap, where A is used; at 34, 16 in its lap, B is.
    path = write_sweep(tmp_path / RECORD, ideal_steps(start=34))
    set_level(path, 2, COARSE_A0, 0.5)
    fine, a, b, done = read_sweep(path)[0]
    assert a == 0 and decode(fine, a, b, N) == 34
    set_level(path, 2, COARSE_B0, 0.5)
    with pytest.raises(ValueError, match="coarse_b0"):
        read_sweep(path)


PERIOD = 0.54e-9
BIN = PERIOD / (2 * N)
STEPS = STEPS_PER_STAGE * N
FLOOR_LOSS = sum(k % 4 for k in range(STEPS)) / 4 / STEPS  # 0.371 bin for 126 quarter-bin steps


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path / RECORD, ideal_steps())
    (tmp_path / TIMING_LOG).write_text(f"noise\ntiming {PERIOD} {22 * BIN}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 0
    assert capsys.readouterr().out.split("\n")[:3] == [
        "monotonic_error_units = 0", f"decoded_steps = {STEPS_PER_STAGE * N}", "decode_origin_units = -0.371"]


# DECODE ORIGIN

@pytest.mark.parametrize("origin", [3, -2])
def test_origin_of_a_shifted_tdc(origin):
    # codes floor(t / bin) + origin over quarter-bin steps lose FLOOR_LOSS on average to the floor
    codes = [22 + k // 4 + origin for k in range(STEPS)]
    assert decode_origin(codes, PERIOD, 22 * BIN, N) == pytest.approx(origin - FLOOR_LOSS)


def test_origin_follows_the_pin_delay_and_the_bin():
    codes = [22 + k // 4 for k in range(STEPS)]
    assert decode_origin(codes, PERIOD, 24 * BIN, N) == pytest.approx(-2 - FLOOR_LOSS)
    doubled = decode_origin(codes, 2 * PERIOD, 22 * BIN, N)
    assert doubled - decode_origin(codes, PERIOD, 22 * BIN, N) == pytest.approx(11.0)


@pytest.mark.parametrize("text", ["", "timing 0.54e-9\n", "timing x 1e-9\n", "timing 0.54e-9 -1e-9\n",
                                  "timing 0.54e-9 1e-9\ntiming 0.54e-9 1e-9\n"])
def test_missing_or_garbled_timing_fails(text, tmp_path):
    path = tmp_path / TIMING_LOG
    path.write_text(text)
    with pytest.raises(ValueError):
        read_timing(path)
    with pytest.raises(FileNotFoundError):
        read_timing(tmp_path / "absent.log")


# DELAY TABLE LOG

def plot_delay():
    path = Path(__file__).resolve().parent.parent / "benches" / "plot_delay.py"
    spec = importlib.util.spec_from_file_location("plot_delay", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def table_text(module, skip=None):
    lines = [f"row {name} 40.0 41.0 39.0" for name in module.CHAINS if name != skip]
    lines += [f"nand {name} 45.0 42.0" for name in module.NANDS if name != skip]
    return "\n".join(["Doing analysis at TEMP = 27"] + lines)


def test_delay_table_parses():
    module = plot_delay()
    rows, nands = module.parse_table(table_text(module))
    assert rows["s3l1"] == [40.0, 41.0, 39.0]
    assert nands["n2"] == [45.0, 42.0]


def test_delay_table_missing_or_garbled_fails():
    module = plot_delay()
    with pytest.raises(ValueError, match="lacks"):
        module.parse_table(table_text(module, skip="s2l3"))
    with pytest.raises(ValueError, match="garbled"):
        module.parse_table(table_text(module) + "\nrow s1l1 40.0")
    with pytest.raises(ValueError, match="range"):
        module.parse_table(table_text(module) + "\nrow s1l1 -4.0 1.0 1.0")


def test_corner_deck_sets_section_temperature_and_supply():
    module = plot_delay()
    deck = "title\n.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=1.8\n"
    text = module.corner_deck(deck, "ss", -40, 1.62)
    assert "sky130.lib.spice ss\n" in text and ".temp -40\n" in text and ".param vdd=1.62\n" in text
    with pytest.raises(ValueError):
        module.corner_deck("title\n.temp 27\n", "ss", -40, 1.62)
