import math
import sys
from pathlib import Path

from tick import post

CODES = 256
RECORD = "inject_staircase.txt"
COLUMNS = ("code", "vd", "tap_start", "tap_final")


def read_staircase(path):
    """Rows of (vd, tap_start, tap_final) in volts, one a code, checked for order and range."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no staircase record {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")
    header, rows = tuple(lines[0]), lines[1:]
    if header != COLUMNS:
        raise ValueError(f"{path}: expected the columns {' '.join(COLUMNS)}, got {' '.join(header)}")
    if len(rows) != CODES:
        raise ValueError(f"{path} holds {len(rows)} codes, expected {CODES}")

    staircase = []
    for code, fields in enumerate(rows):
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}: code {code} has {len(fields)} fields")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise ValueError(f"{path}: code {code} is not numeric: {' '.join(fields)}") from error
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}: code {code} is not finite: {' '.join(fields)}")
        if values[0] != code:
            raise ValueError(f"{path}: row {code} holds code {values[0]:g}")
        staircase.append(tuple(values[1:]))
    return staircase


def lsb(differential):
    """End-point LSB, (Vd(255) - Vd(0)) / 255, keeping its sign."""
    span = differential[-1] - differential[0]
    if span == 0:
        raise ValueError("the staircase has no span")
    return span / (len(differential) - 1)


def dnl(differential):
    """Largest |step / LSB - 1| over the steps."""
    step_lsb = lsb(differential)
    return max(abs((high - low) / step_lsb - 1) for low, high in zip(differential, differential[1:]))


def tap_error(tap_start, tap_final):
    """Worst distance of the tap difference at start from its final value, as a fraction of that value."""
    worst = 0.0
    for early, late in zip(tap_start, tap_final):
        if late <= 0:
            raise ValueError(f"tap difference {late:g} V is not positive")
        worst = max(worst, abs(early - late) / late)
    return worst


def middle_step(differential):
    """Step from code 127 to 128, where the model takes its array step about a balanced latch."""
    middle = CODES // 2
    return differential[middle] - differential[middle - 1]


def figures(staircase):
    differential = [row[0] for row in staircase]
    return {
        "lsb_mv": lsb(differential) * 1e3,
        "middle_step_mv": middle_step(differential) * 1e3,
        "dnl_lsb": dnl(differential),
        "tap_error_pct": tap_error([row[1] for row in staircase], [row[2] for row in staircase]) * 100,
    }


def main(argv=None):
    return post.run(RECORD, read_staircase, figures, argv, style=lambda value: f"{value:.5g}")


if __name__ == "__main__":
    sys.exit(main())
