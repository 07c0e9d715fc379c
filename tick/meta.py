import sys

from tick import post

SPAN = 255


def parse_steps(text):
    """(code, vd, bit) of each 'step CODE VD BIT' line, in run order."""
    steps = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "step":
            continue
        if len(fields) != 4:
            raise ValueError(f"garbled step line: {line!r}")
        try:
            code = int(float(fields[1]))
            vd = float(fields[2])
            bit = int(float(fields[3]))
        except ValueError as error:
            raise ValueError(f"garbled step line: {line!r}") from error
        if not 0 <= code <= SPAN or bit not in (0, 1):
            raise ValueError(f"step out of range: {line!r}")
        steps.append((code, vd, bit))
    return steps


def margin(steps):
    """Margin (mV), offset (mV) and metastable code from the end runs and the halvings.

    The first two steps are codes 0 and 255. The point lies between the highest code
    that gave 0 and the lowest that gave 1, which must be adjacent.
    """
    if len(steps) < 3:
        raise ValueError(f"only {len(steps)} steps")
    (first, vd_low, bit_low), (last, vd_high, bit_high) = steps[0], steps[1]
    if (first, last) != (0, SPAN):
        raise ValueError("the first two steps must be codes 0 and 255")
    lsb_mv = (vd_high - vd_low) / SPAN * 1e3
    if lsb_mv <= 0:
        raise ValueError(f"the span does not rise with code (LSB {lsb_mv:.4f} mV)")
    if bit_low == 1:
        return 0.0, -SPAN / 2 * lsb_mv, -0.5, lsb_mv
    if bit_high == 0:
        return 0.0, SPAN / 2 * lsb_mv, SPAN + 0.5, lsb_mv
    zeros = [code for code, _, bit in steps if bit == 0]
    ones = [code for code, _, bit in steps if bit == 1]
    below, above = max(zeros), min(ones)
    if above != below + 1:
        raise ValueError(f"the bisection did not close: 0 at {below}, 1 at {above}")
    point = below + 0.5
    margin_mv = min(point, SPAN - point) * lsb_mv
    offset_mv = (point - SPAN / 2) * lsb_mv
    return margin_mv, offset_mv, point, lsb_mv


def figures(steps):
    margin_mv, offset_mv, point, _ = margin(steps)
    return {"metastable_code": f"{point:.1f}", "offset_mv": f"{offset_mv:.3f}", "margin_mv": f"{margin_mv:.3f}"}


def main(argv=None):
    return post.run("run.log", lambda path: parse_steps(path.read_text()), figures, argv)


if __name__ == "__main__":
    sys.exit(main())
