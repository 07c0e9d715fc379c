import pytest

from tick.meta import margin, parse_steps

LSB = 0.4e-3


def run_log(point, steps=8):
    """Bisection log of an ideal latch whose point lies at the given code."""
    lines = ["noise before", f"step 0 {-127.5 * LSB} {int(0 > point)}", f"step 255 {127.5 * LSB} {int(255 > point)}"]
    low, high = 0, 255
    for _ in range(steps):
        code = (low + high) // 2
        bit = int(code > point)
        lines.append(f"step {code} {(code - 127.5) * LSB} {bit}")
        if bit:
            high = code
        else:
            low = code
    return "\n".join(lines)


def test_margin_near_low_end():
    margin_mv, offset_mv, point, lsb_mv = margin(parse_steps(run_log(40.3)))
    assert point == 40.5
    assert lsb_mv == pytest.approx(0.4)
    assert margin_mv == pytest.approx(40.5 * 0.4)
    assert offset_mv == pytest.approx((40.5 - 127.5) * 0.4)


def test_margin_near_high_end():
    margin_mv, offset_mv, point, _ = margin(parse_steps(run_log(230.7)))
    assert point == 230.5
    assert margin_mv == pytest.approx((255 - 230.5) * 0.4)
    assert offset_mv > 0


def test_point_outside_span_gives_no_margin():
    margin_mv, _, _, _ = margin(parse_steps(run_log(-3)))
    assert margin_mv == 0.0
    margin_mv, _, _, _ = margin(parse_steps(run_log(300)))
    assert margin_mv == 0.0


def test_falling_span_fails():
    steps = [(0, 0.05, 0), (255, -0.05, 1), (127, 0.0, 0)]
    with pytest.raises(ValueError):
        margin(steps)


def test_open_bisection_fails():
    with pytest.raises(ValueError):
        margin(parse_steps(run_log(100.2, steps=4)))


@pytest.mark.parametrize("text", ["", "step 0 0.1\n", "step x 0.1 0\nstep 255 0.1 1\nstep 3 0 0\n", "step 0 -0.05 2\n"])
def test_garbled_log_fails(text):
    with pytest.raises(ValueError):
        margin(parse_steps(text))
