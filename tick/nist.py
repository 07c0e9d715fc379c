import argparse
import math
import sys

ALPHA = 0.01
BLOCK = 32
RECOMMENDED_LENGTH = 100                # Sections 2.1.7, 2.2.7, 2.3.7 and 2.13.7

GAMMA_EPSILON = 1e-15
GAMMA_ITERATIONS = 1000
TINY = 1e-300


# INCOMPLETE GAMMA

def _igam_series(a, x):
    term = 1.0 / a
    total = term
    for n in range(1, GAMMA_ITERATIONS):
        term *= x / (a + n)
        total += term
        if abs(term) < abs(total) * GAMMA_EPSILON:
            return total * math.exp(-x + a * math.log(x) - math.lgamma(a))
    raise ArithmeticError(f"igamc series did not converge for a={a}, x={x}")


def _igamc_fraction(a, x):
    # Modified Lentz evaluation of the continued fraction for Q(a, x).
    b = x + 1.0 - a
    c = 1.0 / TINY
    d = 1.0 / b
    h = d
    for n in range(1, GAMMA_ITERATIONS):
        an = -n * (n - a)
        b += 2.0
        d = an * d + b
        if abs(d) < TINY:
            d = TINY
        c = b + an / c
        if abs(c) < TINY:
            c = TINY
        d = 1.0 / d
        delta = d * c
        h *= delta
        if abs(delta - 1.0) < GAMMA_EPSILON:
            return h * math.exp(-x + a * math.log(x) - math.lgamma(a))
    raise ArithmeticError(f"igamc continued fraction did not converge for a={a}, x={x}")


def igamc(a, x):
    """Regularised upper incomplete gamma function Q(a, x) = Gamma(a, x) / Gamma(a)."""
    if a <= 0:
        raise ValueError(f"igamc needs a > 0, got a={a}")
    if x < 0:
        raise ValueError(f"igamc needs x >= 0, got x={x}")
    if x == 0:
        return 1.0
    if x < a + 1.0:
        return max(0.0, 1.0 - _igam_series(a, x))
    return _igamc_fraction(a, x)


def normal_cdf(z):
    return 0.5 * math.erfc(-z / math.sqrt(2.0))


# BIT STREAMS

def bits_of(text):
    """List of 0 and 1 from ASCII text, whitespace ignored."""
    bits = []
    line, column = 1, 0
    for char in text:
        column += 1
        if char == "\n":
            line, column = line + 1, 0
        elif char in "01":
            bits.append(int(char))
        elif not char.isspace():
            raise ValueError(f"character {char!r} at line {line}, column {column} is not 0 or 1")
    return bits


def _checked(bits, least, test):
    bits = [int(bit) for bit in bits]
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError(f"{test}: the stream holds values other than 0 and 1")
    if len(bits) < least:
        raise ValueError(f"{test}: the stream has {len(bits)} bits and the test needs at least "
                         f"{least} (the document recommends {RECOMMENDED_LENGTH} or more)")
    return bits


# TESTS
# Sections of NIST SP 800-22 Rev. 1a, "A Statistical Test Suite for Random and Pseudorandom
# Number Generators for Cryptographic Applications".

def frequency(bits):
    """Frequency (monobit) test, Section 2.1."""
    bits = _checked(bits, 1, "frequency")
    total = sum(2 * bit - 1 for bit in bits)
    s_obs = abs(total) / math.sqrt(len(bits))
    return math.erfc(s_obs / math.sqrt(2.0))


def block_frequency(bits, block=BLOCK):
    """Frequency test within a block, Section 2.2. Bits past the last whole block are unused."""
    if block < 1:
        raise ValueError(f"block_frequency: the block length must be at least 1, got {block}")
    bits = _checked(bits, block, f"block_frequency with M={block}")
    count = len(bits) // block
    chi_square = 4.0 * block * sum(
        (sum(bits[i * block:(i + 1) * block]) / block - 0.5) ** 2 for i in range(count))
    return igamc(count / 2.0, chi_square / 2.0)


def cusum(bits, reverse=False):
    """Cumulative-sums test, Section 2.13, forward (mode 0) or reverse (mode 1)."""
    bits = _checked(bits, 1, "cusum")
    if reverse:
        bits = bits[::-1]
    n = len(bits)
    partial = 0
    z = 0
    for bit in bits:
        partial += 2 * bit - 1
        z = max(z, abs(partial))

    # Sum bounds follow the reference implementation, which truncates toward zero.
    root = math.sqrt(n)
    first = sum(normal_cdf((4 * k + 1) * z / root) - normal_cdf((4 * k - 1) * z / root)
                for k in range(int((-n / z + 1) / 4), int((n / z - 1) / 4) + 1))
    second = sum(normal_cdf((4 * k + 3) * z / root) - normal_cdf((4 * k + 1) * z / root)
                 for k in range(int((-n / z - 3) / 4), int((n / z - 1) / 4) + 1))
    return min(1.0, max(0.0, 1.0 - first + second))


def runs(bits):
    """Runs test, Section 2.3, with its frequency prerequisite (P = 0 when it fails)."""
    bits = _checked(bits, 2, "runs")
    n = len(bits)
    pi = sum(bits) / n
    tau = 2.0 / math.sqrt(n)

    # A constant stream of under 16 bits passes the prerequisite yet leaves the statistic
    # undefined, so it is given P = 0 like any other stream that fails it.
    if abs(pi - 0.5) >= tau or pi in (0.0, 1.0):
        return 0.0
    v_obs = 1 + sum(bits[k] != bits[k + 1] for k in range(n - 1))
    spread = 2.0 * math.sqrt(2.0 * n) * pi * (1.0 - pi)
    return math.erfc(abs(v_obs - 2.0 * n * pi * (1.0 - pi)) / spread)


def p_values(bits, block=BLOCK):
    """P-value of each test by name, in the order the command line prints them."""
    return {
        "frequency": frequency(bits),
        "block_frequency": block_frequency(bits, block),
        "cusum_forward": cusum(bits),
        "cusum_reverse": cusum(bits, reverse=True),
        "runs": runs(bits),
    }


# PROPORTION

def proportion(sequences, alpha=ALPHA, block=BLOCK):
    """Fraction of sequences passing each test (P >= alpha), and the least of the four."""
    passed = {"frequency": 0, "block_frequency": 0, "cusum": 0, "runs": 0}
    count = 0
    for bits in sequences:
        values = p_values(bits, block)
        count += 1
        passed["frequency"] += values["frequency"] >= alpha
        passed["block_frequency"] += values["block_frequency"] >= alpha
        # cusum passes only when both directions pass, the stricter count
        passed["cusum"] += min(values["cusum_forward"], values["cusum_reverse"]) >= alpha
        passed["runs"] += values["runs"] >= alpha
    if count == 0:
        raise ValueError("proportion: no sequences given")
    fractions = {name: total / count for name, total in passed.items()}
    return fractions, min(fractions.values())


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tick.nist",
                                     description="NIST SP 800-22 Rev. 1a tests of a file of ASCII 0 and 1")
    parser.add_argument("file")
    parser.add_argument("--block", type=int, default=BLOCK, help="block length M (default 32)")
    args = parser.parse_args(argv)

    try:
        with open(args.file, encoding="utf-8", errors="replace") as stream:
            text = stream.read()
        bits = bits_of(text)
        if not bits:
            raise ValueError("the file holds no bits")
        values = p_values(bits, args.block)
    except (OSError, ValueError) as error:
        print(f"tick.nist: {args.file}: {error}", file=sys.stderr)
        return 2

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
