import math
import sys

from tick import post

SPAN = 255
CARRIES = ((31, 32), (63, 64), (127, 128), (191, 192))
CODES = (0, SPAN) + tuple(code for pair in CARRIES for code in pair)


def parse_carries(text):
    """Held differential (V) of each code from the 'carry CODE VD' lines; every code of CODES once."""
    held = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "carry":
            continue
        if len(fields) != 3:
            raise ValueError(f"garbled carry line: {line!r}")
        try:
            code = int(fields[1])
            vd = float(fields[2])
        except ValueError as error:
            raise ValueError(f"garbled carry line: {line!r}") from error
        if code not in CODES:
            raise ValueError(f"code {code} is not one of the bench's codes")
        if code in held:
            raise ValueError(f"code {code} appears twice")
        if not math.isfinite(vd):
            raise ValueError(f"code {code} has no finite level: {line!r}")
        held[code] = vd
    missing = [code for code in CODES if code not in held]
    if missing:
        raise ValueError(f"no level for codes {' '.join(map(str, missing))}")
    return held


def carry_dnl(held):
    """End-point LSB (V, signed) and each carry's step error in LSB, keyed by the upper code."""
    lsb = (held[SPAN] - held[0]) / SPAN
    if lsb == 0:
        raise ValueError("the span has no height")
    return lsb, {high: (held[high] - held[low]) / lsb - 1 for low, high in CARRIES}


def figures(held):
    lsb, errors = carry_dnl(held)
    return {
        "lsb_mv": f"{lsb * 1e3:.5g}",
        "middle_step_mv": f"{(held[128] - held[127]) * 1e3:.5g}",
        "dnl_carry_lsb": f"{max(abs(error) for error in errors.values()):.4g}",
    }


def main(argv=None):
    return post.run("run.log", lambda path: parse_carries(path.read_text()), figures, argv)


if __name__ == "__main__":
    sys.exit(main())
