import math

import pytest

from tick.tau import figures, fit, main, parse_points, read_log

LSB = 0.39e-3
TAU = 55e-12
DEAD = 0.9e-9


def vd_of(code):
    return (code - 127.5) * LSB


def run_log(offset, tau=TAU, far=24):
    """Log of an ideal latch with the given offset (V): bisection steps, then four fit points."""
    def bit(code):
        return int(vd_of(code) > offset)

    def delay(code):
        return DEAD - tau * math.log(abs(vd_of(code) - offset) / 1e-3)

    lines = ["header noise", f"step 0 {vd_of(0)} {bit(0)}", f"step 255 {vd_of(255)} {bit(255)}"]
    low, high = 0, 255
    for _ in range(8):
        code = (low + high) // 2
        lines.append(f"step {code} {vd_of(code)} {bit(code)}")
        if bit(code):
            high = code
        else:
            low = code
    for code in (low - 2, high + 2, low - far, high + far):
        lines.append(f"point {code} {vd_of(code)} {delay(code)} 0.84 {bit(code)}")
    return "\n".join(lines) + "\n"


def figures_of(text, tmp_path):
    path = tmp_path / "run.log"
    path.write_text(text)
    return {name: float(value) for name, value in figures(read_log(path)).items()}


@pytest.mark.parametrize("offset", [0.15e-3, -0.15e-3, 0.9e-3, -2.3e-3])
def test_known_tau_and_offset_of_either_sign(offset, tmp_path):
    result = figures_of(run_log(offset), tmp_path)
    assert result["tau_ps"] == pytest.approx(55.0, rel=0.01)
    assert result["offset_mv"] == pytest.approx(offset * 1e3, abs=0.02)
    assert result["fit_rms_ps"] < 0.1


def test_tau_scales(tmp_path):
    result = figures_of(run_log(0.1e-3, tau=2 * TAU), tmp_path)
    assert result["tau_ps"] == pytest.approx(110.0, rel=0.01)


def test_two_point_estimate_would_be_wrong_here(tmp_path):
    # a latch 0.63 mV off balance, which a two-point estimate at fixed codes misreads by a factor of two
    result = figures_of(run_log(0.63e-3), tmp_path)
    assert result["tau_ps"] == pytest.approx(55.0, rel=0.01)


def test_common_mode_is_the_least(tmp_path):
    text = run_log(0.0).replace(" 0.84 ", " 0.91 ", 1)
    assert figures_of(text, tmp_path)["cm_min_v"] == pytest.approx(0.84)


def test_rising_delay_fails():
    points = [(100, -10e-3, 0.9e-9, 0.8, 0), (125, -1e-3, 0.7e-9, 0.8, 0),
              (130, 1e-3, 0.7e-9, 0.8, 1), (155, 10e-3, 0.9e-9, 0.8, 1)]
    with pytest.raises(ValueError):
        fit(points, -0.2e-3, 0.2e-3)


def test_point_resolving_the_wrong_way_fails():
    points = [(100, -10e-3, 0.9e-9, 0.8, 1), (125, -1e-3, 1.0e-9, 0.8, 0),
              (130, 1e-3, 1.0e-9, 0.8, 1), (155, 10e-3, 0.9e-9, 0.8, 1)]
    with pytest.raises(ValueError):
        fit(points, -0.2e-3, 0.2e-3)


def test_points_on_one_side_fail():
    points = [(130, 1e-3, 1.0e-9, 0.8, 1), (140, 5e-3, 0.95e-9, 0.8, 1),
              (150, 8e-3, 0.92e-9, 0.8, 1), (160, 12e-3, 0.9e-9, 0.8, 1)]
    with pytest.raises(ValueError):
        fit(points, -0.2e-3, 0.2e-3)


@pytest.mark.parametrize("garble", [
    lambda text: "",
    lambda text: text.replace(" 0.84 ", " ", 1),
    lambda text: text.replace(" 0.84 ", " x ", 1),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("point"))[:-1],
])
def test_garbled_log_fails(garble, tmp_path):
    with pytest.raises(ValueError):
        figures_of(garble(run_log(0.1e-3)), tmp_path)


def test_timed_out_point_fails():
    with pytest.raises(ValueError):
        parse_points("point 125 -1e-3 -1 0.8 0\n")


def test_open_bisection_fails(tmp_path):
    text = "\n".join(line for line in run_log(0.0).splitlines() if not line.startswith("step 127 ")
                     and not line.startswith("step 128 "))
    with pytest.raises(ValueError):
        figures_of(text, tmp_path)


def test_missing_record_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.log")]) != 0
    assert "error" in capsys.readouterr().err
