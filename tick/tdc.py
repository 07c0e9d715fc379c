import math
import sys
from pathlib import Path

from tick import post

RECORD = "tdc_sweep.txt"
COARSE_BITS = 6
STEPS_PER_STAGE = 14  # 1.75 ring periods in quarter bins
TIMING_LOG = "run.log"
UNRESOLVED = (0.25, 0.75)  # of vdd; an output between these at the read is not a logic level


def _check_fine(fine_bits, n):
    if n < 3 or n % 2 == 0:
        raise ValueError(f"the ring needs an odd number of stages, got {n}")
    if len(fine_bits) != n:
        raise ValueError(f"expected {n} fine bits, got {len(fine_bits)}")
    if any(bit not in (0, 1) for bit in fine_bits):
        raise ValueError(f"fine bits must be 0 or 1: {list(fine_bits)}")


def lap_position(fine_bits, n):
    """Position in the lap, 0 to 2N-1, from the fine code; bubbles cost one bin since it counts ones."""
    _check_fine(fine_bits, n)
    ones = sum(fine_bits)
    if fine_bits[0]:
        return ones
    return 0 if ones == 0 else 2 * n - ones


def counter_in_use(fine_bits, n):
    """'a' or 'b': A steps at position 1 of a lap and B at N+1, and the one whose step is farther away is used."""
    distance = (lap_position(fine_bits, n) - 1) % (2 * n)
    return "a" if n <= 2 * distance < 3 * n else "b"


def decode(fine_bits: list[int], a: int, b: int, n: int) -> int:
    """Start-to-stop time in bins from the fine code (fine[0] first) and the two lap counts."""
    for name, count in (("a", a), ("b", b)):
        if not 0 <= count < 1 << COARSE_BITS:
            raise ValueError(f"count {name} = {count} is outside {COARSE_BITS} bits")
    position = lap_position(fine_bits, n)
    if counter_in_use(fine_bits, n) == "a":
        return 2 * n * (a - 1) + position
    if position <= n:
        return 2 * n * b + position
    return 2 * n * (b - 1) + position


# SWEEP RECORD

def _column_names(header):
    names = []
    for word in header:
        name = word.lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    return names


def read_sweep(path):
    """Steps of the sweep as (fine bits, a, b, done), from the voltages read once a step.

    The first row is the state before the first step and is left out. A counter that stepped just as stop came
    may still be settling. The decode never uses that counter, so the unused counter may read unresolved (it is
    then taken as 0); every other output must be a clear level.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no sweep record {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path} holds no steps")
    names = _column_names(lines[0])
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: a column name repeats")
    column = {name: index for index, name in enumerate(names)}

    n = sum(1 for name in names if name.startswith("fine"))
    expected = ["time", "vdd", "done"] + [f"fine{k}" for k in range(n)]
    expected += [f"coarse_{side}{k}" for side in "ab" for k in range(COARSE_BITS)]
    missing = [name for name in expected if name not in column]
    if missing or len(names) != len(expected):
        raise ValueError(f"{path}: expected the columns {' '.join(expected)}, got {' '.join(names)}")
    if n < 3 or n % 2 == 0:
        raise ValueError(f"{path}: {n} fine columns, the ring needs an odd number of at least 3")
    if len(lines) - 2 != STEPS_PER_STAGE * n:
        raise ValueError(f"{path} holds {len(lines) - 2} steps, expected {STEPS_PER_STAGE * n}")

    steps = []
    last_time = -math.inf
    for number, fields in enumerate(lines[1:]):
        if len(fields) != len(names):
            raise ValueError(f"{path}: row {number} has {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise ValueError(f"{path}: row {number} is not numeric: {' '.join(fields)}") from error
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}: row {number} is not finite")
        if values[column["time"]] <= last_time:
            raise ValueError(f"{path}: row {number} does not follow the one before in time")
        last_time = values[column["time"]]
        if number == 0:
            continue

        vdd = values[column["vdd"]]
        if vdd <= 0:
            raise ValueError(f"{path}: row {number} has a supply of {vdd:g} V")

        def level(name):
            share = values[column[name]] / vdd
            if UNRESOLVED[0] < share < UNRESOLVED[1]:
                return None
            return int(share >= 0.5)

        def resolved(name):
            bit = level(name)
            if bit is None:
                raise ValueError(f"{path}: row {number}: {name} reads {values[column[name]] / vdd:.2f} vdd, "
                                 "neither low nor high")
            return bit

        fine = [resolved(f"fine{k}") for k in range(n)]
        used = counter_in_use(fine, n)
        counts = {}
        for side in "ab":
            bits = [resolved(f"coarse_{side}{k}") if side == used else level(f"coarse_{side}{k}")
                    for k in range(COARSE_BITS)]
            counts[side] = 0 if None in bits else sum(bit << k for k, bit in enumerate(bits))
        steps.append((fine, counts["a"], counts["b"], resolved("done")))
    return steps


# FIGURES

def monotonic_error(codes):
    """Largest drop from any code to any later one, 0 when the codes never go back."""
    if not codes:
        raise ValueError("no codes to compare")
    worst, highest = 0, codes[0]
    for code in codes[1:]:
        worst = max(worst, highest - code)
        highest = max(highest, code)
    return worst


def read_timing(path):
    """Ring period (s) and the first cycle's start-to-stop time at the pins (s), from the 'timing' line."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no bench log {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.startswith("timing")]
    if len(lines) != 1 or len(lines[0]) != 3:
        raise ValueError(f"{path}: expected one line 'timing PERIOD DELAY'")
    try:
        period, delay = float(lines[0][1]), float(lines[0][2])
    except ValueError as error:
        raise ValueError(f"{path}: garbled timing line {' '.join(lines[0])}") from error
    if not (math.isfinite(period) and math.isfinite(delay)) or period <= 0 or delay <= 0:
        raise ValueError(f"{path}: timing line out of range: {' '.join(lines[0])}")
    return period, delay


def decode_origin(codes, period, delay, n):
    """Mean of the decoded code less the start-to-stop time in bins.

    Step k places stop k quarter bins after the first cycle's, whose time at the pins is the delay.
    """
    bin_time = period / (2 * n)
    offsets = [code - (delay / bin_time + k / 4) for k, code in enumerate(codes)]
    return sum(offsets) / len(offsets)


def figures(steps, timing=None):
    if not steps:
        raise ValueError("no steps to decode")
    n = len(steps[0][0])
    low = [number for number, step in enumerate(steps) if not step[3]]
    if low:
        raise ValueError(f"done is low at step {low[0]} ({len(low)} steps in all)")
    codes = [decode(fine, a, b, n) for fine, a, b, _ in steps]
    # The sweep covers 3.5N bins, so a stuck or dead TDC shows as a short span rather than as zero error.
    span = max(codes) - min(codes)
    if span < 3 * n:
        raise ValueError(f"the codes span {span} bins, short of the {3 * n} that the sweep must cover")
    results = {"monotonic_error_units": monotonic_error(codes), "decoded_steps": len(codes)}
    if timing is not None:
        results["decode_origin_units"] = round(decode_origin(codes, *timing, n), 3)
    return results


def read_bench(path):
    path = Path(path)
    return read_sweep(path), read_timing(path.parent / TIMING_LOG)


def main(argv=None):
    return post.run(RECORD, read_bench, lambda record: figures(*record), argv)


if __name__ == "__main__":
    sys.exit(main())
