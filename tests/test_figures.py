import math

import pytest

from tick.figures import bits_differ, metastable_code, nearest, stepped_codes, td_rise_units
from tick.records import Record, read_records


def sweep(boundary, tau_bins=2.0, flips=()):
    """Records of a clean sweep: bits switch at the boundary, t_d grows as -ln|code - m|."""
    records = []
    for index, code in enumerate(stepped_codes()):
        bit = int(code > boundary)
        if index in flips:
            bit = 1 - bit
        distance = max(abs(code - boundary), 0.5)
        td = int(round(40 - tau_bins * math.log(distance)))
        records.append(Record(code, bit, td, int(td >= 30), 0))
    return records


def test_stepped_codes_cover_span():
    codes = stepped_codes()
    assert len(codes) == 96
    assert codes[0] == 0 and codes[-1] == 255
    assert codes[1] == 3 and codes[48] == 129


def test_metastable_code_between_neighbours():
    records = sweep(100.2)
    low = max(r.code for r in records if r.code < 100.2)
    high = min(r.code for r in records if r.code > 100.2)
    assert metastable_code(records) == pytest.approx((low + high) / 2)


def test_metastable_code_ignores_a_noisy_bit():
    clean = metastable_code(sweep(140.0))
    assert metastable_code(sweep(140.0, flips={50})) == pytest.approx(clean)


def test_metastable_code_fails_without_a_change():
    records = [Record(code, 1, 10, 0, 0) for code in stepped_codes()]
    with pytest.raises(ValueError):
        metastable_code(records)


def test_td_rise_uses_the_side_with_more_span():
    # m low: the far code is above it; t_d there is made unequal to the mirror code below
    records = [Record(40, 0, 30, 1, 0), Record(60, 1, 50, 1, 0), Record(110, 1, 12, 0, 0), Record(10, 0, 20, 0, 0)]
    assert td_rise_units(records, 60.0) == 50 - 12
    # m high: the far code is below it
    records = [Record(150, 0, 15, 0, 0), Record(200, 1, 44, 1, 0), Record(250, 1, 30, 1, 0)]
    assert td_rise_units(records, 200.0) == 44 - 15


def test_td_rise_of_a_known_sweep():
    # tau/bin of 2, near code 1.5 LSB away (126 against 127.5), far code 75 or 78: 2 ln(50 / 1.5) = 7.0
    records = sweep(127.5, tau_bins=2.0)
    assert td_rise_units(records, metastable_code(records)) == 7
    records = sweep(127.5, tau_bins=4.0)
    assert td_rise_units(records, metastable_code(records)) == 14


def test_td_rise_sign():
    records = [Record(70, 0, 5, 0, 0), Record(120, 1, 20, 1, 0), Record(170, 1, 25, 1, 0)]
    assert td_rise_units(records, 120.0) == -5


def test_bits_differ_both_ways():
    records = sweep(127.5)
    assert bits_differ(records, 127.5) == 1
    same = [Record(r.code, 1, r.td, r.keep, 0) for r in records]
    assert bits_differ(same, 127.5) == 0


def test_nearest_prefers_lower_code_on_a_tie():
    records = [Record(10, 0, 1, 0, 0), Record(12, 1, 2, 0, 0)]
    assert nearest(records, 11).code == 10
    assert nearest(list(reversed(records)), 11).code == 10


def test_read_records(tmp_path):
    path = tmp_path / "records.txt"
    path.write_text("0 0 12 0 0\n255 1 2047 0 1\n")
    records = read_records(path, expected=2)
    assert records[1] == Record(255, 1, 2047, 0, 1)


@pytest.mark.parametrize("text", [
    "",
    "0 0 12 0\n",
    "0 0 x 0 0\n",
    "256 0 12 0 0\n",
    "0 2 12 0 0\n",
    "0 0 2048 0 0\n",
    "0 0 100 1 1\n",
])
def test_read_records_rejects_garbled(tmp_path, text):
    path = tmp_path / "records.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_records(path)


def test_read_records_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_records(tmp_path / "none.txt")


def test_read_records_count(tmp_path):
    path = tmp_path / "records.txt"
    path.write_text("0 0 12 0 0\n")
    with pytest.raises(ValueError):
        read_records(path, expected=96)
