import math
import sys

import numpy as np

from tick import post
from tick.meta import SPAN, parse_steps

GRID = 4001


def parse_points(text):
    """(code, vd, td, cm_min, bit) of each 'point CODE VD TD CM BIT' line, in run order."""
    points = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "point":
            continue
        if len(fields) != 6:
            raise ValueError(f"garbled point line: {line!r}")
        try:
            code = int(float(fields[1]))
            vd, td, cm_min = (float(field) for field in fields[2:5])
            bit = int(float(fields[5]))
        except ValueError as error:
            raise ValueError(f"garbled point line: {line!r}") from error
        if not 0 <= code <= SPAN or bit not in (0, 1):
            raise ValueError(f"point out of range: {line!r}")
        if not all(math.isfinite(value) for value in (vd, td, cm_min)) or td <= 0:
            raise ValueError(f"point without a resolution time: {line!r}")
        points.append((code, vd, td, cm_min, bit))
    return points


def bracket(steps):
    """Held inputs (V) of the adjacent codes that gave 0 and 1 in the bisection."""
    zeros = [(code, vd) for code, vd, bit in steps if bit == 0]
    ones = [(code, vd) for code, vd, bit in steps if bit == 1]
    if not zeros or not ones:
        raise ValueError("the bisection found no change of bit inside the span")
    below, above = max(zeros), min(ones)
    if above[0] != below[0] + 1:
        raise ValueError(f"the bisection did not close: 0 at {below[0]}, 1 at {above[0]}")
    return below[1], above[1]


def line_fit(inputs, delays, offset):
    """Least-squares a and tau of td = a - tau ln|vd - offset|, and the squared residual."""
    logs = np.log(np.abs(inputs - offset))
    design = np.column_stack([np.ones_like(logs), -logs])
    solution, _, _, _ = np.linalg.lstsq(design, delays, rcond=None)
    residual = delays - design @ solution
    return solution[0], solution[1], float(residual @ residual)


def fit(points, low, high):
    """tau (s), offset (V) and rms residual (s) of td = a - tau ln|vd - V_os|.

    V_os is searched over the interval that the bisection leaves between the codes
    that gave 0 and 1, since the balance point must lie there.
    """
    if len(points) < 4:
        raise ValueError(f"only {len(points)} fit points")
    for code, vd, _, _, bit in points:
        if bit != int(vd > high):
            raise ValueError(f"point at code {code} resolved the wrong way for its input")
        if low <= vd <= high:
            raise ValueError(f"point at code {code} lies inside the balance interval")
    inputs = np.array([point[1] for point in points])
    delays = np.array([point[2] for point in points])
    if not (inputs < low).any() or not (inputs > high).any():
        raise ValueError("the fit needs points on both sides of the balance point")

    candidates = np.linspace(low, high, GRID)
    errors = [line_fit(inputs, delays, offset)[2] for offset in candidates]
    offset = float(candidates[int(np.argmin(errors))])
    _, tau, error = line_fit(inputs, delays, offset)
    if tau <= 0:
        raise ValueError(f"t_d does not fall with the input (tau {tau:g} s)")
    return tau, offset, math.sqrt(error / len(points))


def figures(log):
    steps, points = log
    low, high = bracket(steps)
    tau, offset, rms = fit(points, low, high)
    return {
        "tau_ps": f"{tau * 1e12:.3f}",
        "offset_mv": f"{offset * 1e3:.4f}",
        "fit_rms_ps": f"{rms * 1e12:.3f}",
        "cm_min_v": f"{min(point[3] for point in points):.4f}",
    }


def read_log(path):
    text = path.read_text()
    return parse_steps(text), parse_points(text)


def main(argv=None):
    return post.run("run.log", read_log, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
