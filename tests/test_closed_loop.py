import pytest

from tick import closed_loop, tdc


@pytest.mark.parametrize("n", [9, 11])
def test_encode_round_trip(n):
    for td in range(0, 1101):
        fine, a, b = closed_loop.encode(td, n)
        assert tdc.decode(fine, a, b, n) == td
