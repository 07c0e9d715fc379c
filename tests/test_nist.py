import math
import subprocess
import sys
from pathlib import Path

import pytest

from tick.nist import (bits_of, block_frequency, cusum, frequency, igamc, main, p_values,
                       proportion, runs)

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def stream(name):
    return bits_of((CASES / name).read_text())


def six_digits(value):
    return float(f"{value:.6g}")


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "tick.nist", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


# INCOMPLETE GAMMA
# Closed forms for a = 1/2 and integer a, where Q(n, x) = exp(-x) sum x^k / k! over k < n
@pytest.mark.parametrize("a, x, expected", [
    (1.0, 0.0, 1.0),
    (1.0, 2.5, 0.0820849986238988),      # exp(-2.5)
    (0.5, 1.0, 0.157299207050285),       # erfc(1)
    (1.5, 0.5, 0.801251956901201),
    (3.0, 2.0, 0.676676416183063),       # 5 exp(-2)
    (2.0, 30.0, 2.90086312034045e-12),   # 31 exp(-30)
])
def test_igamc_table(a, x, expected):
    assert igamc(a, x) == pytest.approx(expected, rel=1e-10)


def test_igamc_rejects_bad_arguments():
    with pytest.raises(ValueError, match="a > 0"):
        igamc(0.0, 1.0)
    with pytest.raises(ValueError, match="x >= 0"):
        igamc(1.0, -1.0)


# WORKED EXAMPLES OF SECTION 2
def test_frequency_examples():
    assert six_digits(frequency(bits_of("1011010101"))) == 0.527089
    assert six_digits(frequency(stream("nist_pi100.txt"))) == 0.109599


def test_block_frequency_examples():
    assert six_digits(block_frequency(bits_of("0110011010"), 3)) == 0.801252
    assert six_digits(block_frequency(stream("nist_pi100.txt"), 10)) == 0.706438


def test_runs_examples():
    assert six_digits(runs(bits_of("1001101011"))) == 0.147232
    assert six_digits(runs(stream("nist_pi100.txt"))) == 0.500798


def test_cusum_examples():
    assert six_digits(cusum(bits_of("1011010111"))) == 0.411659
    assert six_digits(cusum(stream("nist_pi100.txt"))) == 0.219194
    assert six_digits(cusum(stream("nist_pi100.txt"), reverse=True)) == 0.114866


# STREAMS EACH TEST REJECTS
def test_frequency_rejects_excess_ones():
    bits = stream("nist_frequency_reject.txt")
    assert len(bits) == 128 and sum(bits) == 80

    # S = 32, s_obs = 32 / sqrt(128), P = erfc(2) = 0.004678
    assert frequency(bits) == pytest.approx(math.erfc(2.0), rel=1e-9)
    assert frequency(bits) < 0.01


def test_block_frequency_rejects_uneven_blocks():
    bits = stream("nist_block_reject.txt")
    assert frequency(bits) == 1.0

    # Blocks of 22 and 10 ones, chi2 = 4 * 32 * 4 * (6/32)^2 = 18, P = Q(2, 9) = 10 exp(-9)
    assert block_frequency(bits) == pytest.approx(10.0 * math.exp(-9.0), rel=1e-9)
    assert block_frequency(bits) < 0.01


def test_cusum_rejects_long_excursion():
    bits = stream("nist_cusum_reject.txt")
    assert frequency(bits) == 1.0

    # z = 32 both ways, z / sqrt(128) = 2 sqrt(2), P = 4 Q(2 sqrt(2)) = 2 erfc(2) = 0.009355
    for reverse in (False, True):
        assert cusum(bits, reverse) == pytest.approx(2.0 * math.erfc(2.0), rel=1e-6)
        assert cusum(bits, reverse) < 0.01


def test_runs_rejects_alternation():
    bits = stream("nist_runs_reject.txt")
    assert frequency(bits) == 1.0

    # V = 128 against 2 n pi (1 - pi) = 64, spread 2 sqrt(256) / 4 = 8, P = erfc(8)
    assert runs(bits) == pytest.approx(math.erfc(8.0), rel=1e-9)
    assert runs(bits) < 0.01


def test_runs_prerequisite():
    # pi = 100/128, |pi - 1/2| = 0.28 >= tau = 2 / sqrt(128) = 0.18
    assert runs([1] * 100 + [0] * 28) == 0.0
    assert runs([1] * 10) == 0.0


# SHORT AND BAD STREAMS
def test_short_streams_fail():
    with pytest.raises(ValueError, match="block_frequency with M=32: the stream has 31 bits"):
        block_frequency([0, 1] * 15 + [1])
    with pytest.raises(ValueError, match="runs: the stream has 1 bits"):
        runs([1])
    with pytest.raises(ValueError, match="frequency: the stream has 0 bits"):
        frequency([])
    with pytest.raises(ValueError, match="cusum: the stream has 0 bits"):
        cusum([])
    with pytest.raises(ValueError, match="at least 1"):
        block_frequency([0, 1] * 64, 0)


def test_values_other_than_bits_fail():
    with pytest.raises(ValueError, match="other than 0 and 1"):
        frequency([0, 1, 2])
    with pytest.raises(ValueError, match=r"'x' at line 2, column 3"):
        bits_of("0101\n01x1\n")


# PROPORTION
def test_proportion_of_each_test():
    good = stream("nist_pi100.txt") + stream("nist_pi100.txt")[:28]
    assert all(value >= 0.01 for value in p_values(good).values())

    # The cusum stream also fails block frequency, the frequency stream fails all but runs
    sequences = [good, stream("nist_cusum_reject.txt"), stream("nist_runs_reject.txt"),
                 stream("nist_frequency_reject.txt")]
    fractions, least = proportion(sequences)
    assert fractions == {"frequency": 0.75, "block_frequency": 0.5, "cusum": 0.5, "runs": 0.75}
    assert least == 0.5

    # The block stream fails block frequency and runs
    fractions, least = proportion(sequences + [stream("nist_block_reject.txt")])
    assert fractions == {"frequency": 0.8, "block_frequency": 0.4, "cusum": 0.6, "runs": 0.6}
    assert least == 0.4


def test_proportion_cusum_needs_both_directions():
    # Forward P 0.219 passes, reverse 0.115 passes, so alpha 0.2 fails only the reverse
    fractions, _ = proportion([stream("nist_pi100.txt")], alpha=0.2)
    assert fractions["cusum"] == 0.0


def test_proportion_passes_at_alpha():
    bits = stream("nist_pi100.txt")
    fractions, _ = proportion([bits], alpha=frequency(bits))
    assert fractions["frequency"] == 1.0


def test_proportion_needs_sequences():
    with pytest.raises(ValueError, match="no sequences"):
        proportion([])


# COMMAND LINE
def test_cli_prints_five_values():
    result = run_cli(CASES / "nist_pi100.txt", "--block", "10")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "frequency = 0.109599",
        "block_frequency = 0.706438",
        "cusum_forward = 0.219194",
        "cusum_reverse = 0.114866",
        "runs = 0.500798",
    ]


def test_cli_default_block(capsys):
    assert main([str(CASES / "nist_block_reject.txt")]) == 0
    assert "block_frequency = 0.0012341\n" in capsys.readouterr().out


def test_cli_garbled_file():
    result = run_cli(CASES / "nist_garbled.txt")
    assert result.returncode == 2
    assert "character '2' at line 2, column 5" in result.stderr
    assert result.stdout == ""


def test_cli_empty_file(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text(" \n\n")
    result = run_cli(empty)
    assert result.returncode == 2
    assert "no bits" in result.stderr


def test_cli_missing_file(tmp_path):
    result = run_cli(tmp_path / "absent.txt")
    assert result.returncode == 2
    assert "No such file" in result.stderr


def test_cli_short_file(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("0110100111\n")
    result = run_cli(short)
    assert result.returncode == 2
    assert "block_frequency with M=32" in result.stderr
