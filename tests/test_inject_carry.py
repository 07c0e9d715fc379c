import pytest

from tick.inject_carry import CODES, carry_dnl, figures, main, parse_carries

LSB_V = 0.38e-3
IDEAL = [1, 2, 4, 8, 16, 32, 64, 128]


def level(code, weights):
    return sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) * LSB_V


def log(weights, codes=CODES):
    return "".join(f"carry {code} {level(code, weights) - 127.5 * LSB_V:.9e}\n" for code in codes)


# FIGURES

def test_ideal_array_has_no_carry_error():
    lsb, errors = carry_dnl(parse_carries(log(IDEAL)))
    assert lsb == pytest.approx(LSB_V)
    assert max(abs(error) for error in errors.values()) == pytest.approx(0, abs=1e-6)


def test_msb_a_twentieth_heavy():
    # bit 7 at 128.05 units: the 127 to 128 step is 1.05 units against an LSB of 255.05/255
    weights = IDEAL[:7] + [128.05]
    results = figures(parse_carries(log(weights)))
    assert float(results["dnl_carry_lsb"]) == pytest.approx(1.05 / (255.05 / 255) - 1, rel=1e-3)
    assert float(results["lsb_mv"]) == pytest.approx(0.38 * 255.05 / 255, rel=1e-4)


def test_middle_step_is_the_carry_of_bit_7():
    # bit 7 one unit heavy: the 127 to 128 step is two units, and its sign follows the array's
    assert float(figures(parse_carries(log(IDEAL[:7] + [129])))["middle_step_mv"]) == pytest.approx(2 * 0.38)
    inverted = {code: -held for code, held in parse_carries(log(IDEAL)).items()}
    assert float(figures(inverted)["middle_step_mv"]) == pytest.approx(-0.38)


def test_bit_0_at_twice_its_weight_flattens_the_msb_carry():
    # 128 - (2 + 2 + 4 + ... + 64) = 0: the step at 127 to 128 vanishes and the row's 0.99 is exceeded
    _, errors = carry_dnl(parse_carries(log([2] + IDEAL[1:])))
    assert errors[128] == pytest.approx(-1)
    assert max(abs(error) for error in errors.values()) > 0.99


def test_bit_6_at_twice_its_weight_is_caught():
    _, errors = carry_dnl(parse_carries(log(IDEAL[:6] + [128, 128])))
    assert errors[64] > 0.99


def test_flat_span_fails():
    with pytest.raises(ValueError):
        carry_dnl({code: 0.0 for code in CODES})


# RECORD

def test_missing_code_fails():
    with pytest.raises(ValueError, match="127"):
        parse_carries(log(IDEAL, [code for code in CODES if code != 127]))


@pytest.mark.parametrize("line", ["carry 128", "carry 128 0.1 0.2", "carry x 0.1", "carry 128 nan", "carry 128 1e-3x"])
def test_garbled_line_fails(line):
    text = log(IDEAL, [code for code in CODES if code != 128]) + line + "\n"
    with pytest.raises(ValueError):
        parse_carries(text)


def test_repeated_or_foreign_code_fails():
    with pytest.raises(ValueError):
        parse_carries(log(IDEAL) + "carry 0 0.0\n")
    with pytest.raises(ValueError):
        parse_carries(log(IDEAL) + "carry 100 0.0\n")


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("ngspice banner\n" + log(IDEAL) + "Note: done\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"lsb_mv", "middle_step_mv", "dnl_carry_lsb"}
    assert float(printed["lsb_mv"]) == pytest.approx(0.38)
    assert float(printed["middle_step_mv"]) == pytest.approx(0.38)


def test_main_fails_without_a_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) != 0
