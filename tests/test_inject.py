import pytest

from tick.inject import CODES, RECORD, dnl, figures, lsb, main, middle_step, read_staircase, tap_error

LSB_V = 0.38e-3
TAP_V = 0.1


def binary(weights):
    """Differential level of every code for the given bit weights, in volts."""
    return [sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) * LSB_V for code in range(CODES)]


IDEAL = [1, 2, 4, 8, 16, 32, 64, 128]


def write(path, differential, tap_start=None, tap_final=None, header="code vd tap_start tap_final"):
    tap_start = tap_start or [TAP_V] * CODES
    tap_final = tap_final or [TAP_V] * CODES
    rows = [f" {header}"]
    for code, values in enumerate(zip(differential, tap_start, tap_final)):
        rows.append(" " + "  ".join(f"{value:.8e}" for value in (code, *values)))
    path.write_text("\n".join(rows) + "\n")
    return path


# LSB AND DNL

def test_ideal_staircase():
    differential = [level - 127.5 * LSB_V for level in binary(IDEAL)]
    assert lsb(differential) == pytest.approx(LSB_V)
    assert dnl(differential) == pytest.approx(0, abs=1e-9)


def test_scaled_staircase_doubles_the_lsb():
    differential = [2 * level for level in binary(IDEAL)]
    assert lsb(differential) == pytest.approx(2 * LSB_V)
    assert dnl(differential) == pytest.approx(0, abs=1e-9)


def test_sign_swapped_staircase_gives_a_negative_lsb():
    differential = [-level for level in binary(IDEAL)]
    assert lsb(differential) == pytest.approx(-LSB_V)
    assert dnl(differential) == pytest.approx(0, abs=1e-9)


def test_swapped_low_bits():
    # bits 0 and 1 exchanged: code 1 to 2 steps by -1 LSB
    assert dnl(binary([2, 1, 4, 8, 16, 32, 64, 128])) == pytest.approx(2)


def test_swapped_bits_5_and_6():
    # code 63 to 64 falls from 95 to 32 units, a step of -63 LSB
    differential = binary([1, 2, 4, 8, 16, 64, 32, 128])
    assert lsb(differential) == pytest.approx(LSB_V)
    assert dnl(differential) == pytest.approx(64)


@pytest.mark.parametrize("first, second", [(0.3, -0.6), (-0.6, 0.3)])
def test_worst_step_in_either_order(first, second):
    differential = binary(IDEAL)
    differential[10] += first * LSB_V
    differential[200] += second * LSB_V
    assert dnl(differential) == pytest.approx(0.6)


def test_flat_staircase_fails():
    with pytest.raises(ValueError):
        lsb([0.0] * CODES)


# TAP SETTLING

def test_tap_error_of_one_percent():
    assert tap_error([0.99 * TAP_V] * 4, [TAP_V] * 4) == pytest.approx(0.01)


@pytest.mark.parametrize("first, second", [(0.995, 1.02), (1.02, 0.995)])
def test_tap_error_in_either_order(first, second):
    tap_start = [TAP_V] * CODES
    tap_start[5] = first * TAP_V
    tap_start[200] = second * TAP_V
    assert tap_error(tap_start, [TAP_V] * CODES) == pytest.approx(0.02)


def test_tap_error_fails_on_a_dead_divider():
    with pytest.raises(ValueError):
        tap_error([TAP_V] * 4, [TAP_V, 0.0, TAP_V, TAP_V])


# RECORD

def test_middle_step_sees_the_carry_of_bit_7():
    assert middle_step(binary(IDEAL)) == pytest.approx(LSB_V)
    assert middle_step(binary([1, 2, 4, 8, 16, 32, 64, 129])) == pytest.approx(2 * LSB_V)
    assert middle_step([-level for level in binary(IDEAL)]) == pytest.approx(-LSB_V)


def test_record_round_trip(tmp_path):
    differential = [level - 127.5 * LSB_V for level in binary(IDEAL)]
    tap_start = [0.98 * TAP_V] * CODES
    results = figures(read_staircase(write(tmp_path / RECORD, differential, tap_start)))
    assert results["lsb_mv"] == pytest.approx(0.38)
    assert results["dnl_lsb"] == pytest.approx(0, abs=1e-6)
    assert results["middle_step_mv"] == pytest.approx(0.38)
    assert results["tap_error_pct"] == pytest.approx(2.0)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / RECORD, binary(IDEAL))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["lsb_mv"]) == pytest.approx(0.38)
    assert set(printed) == {"lsb_mv", "middle_step_mv", "dnl_lsb", "tap_error_pct"}


def test_missing_record_fails(tmp_path, monkeypatch):
    with pytest.raises(FileNotFoundError):
        read_staircase(tmp_path / RECORD)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) != 0


def test_main_without_a_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) != 0


def test_short_record_fails(tmp_path):
    path = write(tmp_path / RECORD, binary(IDEAL))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError):
        read_staircase(path)
    assert main([str(path)]) != 0


def test_empty_record_fails(tmp_path):
    path = tmp_path / RECORD
    path.write_text("")
    with pytest.raises(ValueError):
        read_staircase(path)


@pytest.mark.parametrize("damage", ["word", "nan", "field", "order"])
def test_garbled_record_fails(tmp_path, damage):
    path = write(tmp_path / RECORD, binary(IDEAL))
    lines = path.read_text().splitlines()
    fields = lines[100].split()
    if damage == "word":
        fields[1] = "1.2e-3x"
    elif damage == "nan":
        fields[1] = "nan"
    elif damage == "field":
        fields = fields[:-1]
    else:
        fields[0] = "100.5"
    lines[100] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        read_staircase(path)
    assert main([str(path)]) != 0


def test_wrong_columns_fail(tmp_path):
    path = write(tmp_path / RECORD, binary(IDEAL), header="code vd tap_final tap_start")
    with pytest.raises(ValueError):
        read_staircase(path)

