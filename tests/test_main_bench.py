import numpy as np
import pytest

from tick.main_bench import BIT_NS, FIRST_RESET_NS, noise_waves


def points(wave):
    values = wave.split()
    return [(float(at.rstrip("n")), float(level)) for at, level in zip(values[::2], values[1::2])]


def test_noise_drive_is_sample_over_coupling():
    positive, negative, samples = noise_waves(0.4e-3, 0.05, 3)
    rise = points(positive)
    # each bit: hold, step to +a/2, hold, clear
    steps = [level for _, level in rise[2::4]]
    assert steps == pytest.approx(list(samples / 0.05 / 2), rel=1e-5)
    assert [level for _, level in points(negative)[2::4]] == pytest.approx([-value for value in steps], rel=1e-5)


def test_noise_steps_fall_on_clock_edges():
    positive, _, _ = noise_waves(0.4e-3, 0.05, 2)
    times = [at for at, _ in points(positive)[1:]]
    assert times[:4] == pytest.approx([FIRST_RESET_NS + 30.0, FIRST_RESET_NS + 30.1,
                                       FIRST_RESET_NS + BIT_NS + 10.0, FIRST_RESET_NS + BIT_NS + 10.1])
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_noise_is_seeded_and_sized():
    _, _, first = noise_waves(0.4e-3, 0.05, 2000)
    _, _, second = noise_waves(0.4e-3, 0.05, 2000)
    assert np.array_equal(first, second)
    assert np.std(first) == pytest.approx(0.4e-3, rel=0.1)
    _, _, doubled = noise_waves(0.8e-3, 0.05, 2000)
    assert np.std(doubled) == pytest.approx(2 * np.std(first), rel=1e-9)
