import math
from dataclasses import dataclass, replace

import numpy as np

CODES = 256
V1 = 1e-3  # input at which t_d equals the dead time t_0


@dataclass(frozen=True)
class Parameters:
    """The latch, array and TDC at one corner and supply, each from the bench figure named beside it."""

    tau_s: float            # latch_tau fit, tau_ps
    t0_s: float             # latch_tau fit, start-to-stop time at V1 from the balance point
    offset_v: float         # latch_tau fit, offset_mv (balance input at q - qb)
    first_code: int         # inject staircase, first code measured
    steps_v: np.ndarray     # inject staircase, held q - qb from first_code up, one a code
    noise_v: float          # latch .noise, noise_sigma_mv at q - qb
    bin_s: float            # tdc_bin, bin_ps
    origin_units: float     # tdc_bin, decode_origin_units
    range_s: float          # tdc_bin, range_ns
    edges_s: np.ndarray     # tdc_bin sweep, start-to-stop times where the decoded code steps up by one
    edge_code: int          # tdc_bin sweep, decoded code just below the first edge

    def __post_init__(self):
        steps = np.asarray(self.steps_v, dtype=float)
        edges = np.asarray(self.edges_s, dtype=float)
        if steps.ndim != 1 or len(steps) < 2 or not np.all(np.isfinite(steps)):
            raise ValueError("the staircase needs at least two finite steps")
        if not 0 <= self.first_code <= CODES - len(steps):
            raise ValueError(f"the staircase from code {self.first_code} leaves the span")
        if np.any(np.diff(steps) <= 0):
            raise ValueError("the staircase must rise with the code")
        if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise ValueError("the TDC's bin edges must be finite and rise")
        for name in ("tau_s", "t0_s", "bin_s", "range_s"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be positive, got {value}")
        for name in ("offset_v", "origin_units"):
            if not math.isfinite(getattr(self, name)):
                raise ValueError(f"{name} must be finite")
        if not (math.isfinite(self.noise_v) and self.noise_v >= 0):
            raise ValueError(f"noise_v must not be negative, got {self.noise_v}")
        object.__setattr__(self, "steps_v", steps)
        object.__setattr__(self, "edges_s", edges)

    @property
    def last_code(self):
        return self.first_code + len(self.steps_v) - 1

    @property
    def lsb_v(self):
        return (self.steps_v[-1] - self.steps_v[0]) / (len(self.steps_v) - 1)

    @property
    def tau_bins(self):
        return self.tau_s / self.bin_s


# EQUATIONS

def array_v(p, code):
    """Held q - qb of the array at a code, from the staircase.

    Codes outside the measured part are extended at its LSB. Only the coarse climb reaches them,
    far from the point, where t_d is near its floor and only its trend matters.
    """
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} outside 0 to {CODES - 1}")
    if code < p.first_code:
        return p.steps_v[0] - (p.first_code - code) * p.lsb_v
    if code > p.last_code:
        return p.steps_v[-1] + (code - p.last_code) * p.lsb_v
    return p.steps_v[code - p.first_code]


def input_v(p, code, noise_v=0.0):
    """dVi = V(code) - V_os + noise."""
    return array_v(p, code) - p.offset_v + noise_v


def resolution_s(p, dvi):
    """t_d = t_0 + tau ln(V_1 / |dVi|), infinite at balance."""
    if dvi == 0:
        return math.inf
    return p.t0_s + p.tau_s * math.log(V1 / abs(dvi))


def tdc_code(p, delay_s):
    """The TDC's decoded t_d for a start-to-stop time, or None past its range (a timeout).

    Inside the sweep the code counts the edges passed. Beyond it the bins continue at the mean bin
    from the nearest edge, and with no edges at all they are floor(t/bin + origin).
    """
    if not delay_s < p.range_s:
        return None
    if len(p.edges_s) == 0:
        return max(0, math.floor(delay_s / p.bin_s + p.origin_units))
    if delay_s < p.edges_s[0]:
        code = p.edge_code + math.floor((delay_s - p.edges_s[0]) / p.bin_s) + 1
    elif delay_s >= p.edges_s[-1]:
        code = p.edge_code + len(p.edges_s) + math.floor((delay_s - p.edges_s[-1]) / p.bin_s)
    else:
        code = p.edge_code + int(np.searchsorted(p.edges_s, delay_s, side="right"))
    return max(0, code)


def sample(p, code, noise_v=0.0):
    """(t_d in TDC units or None for a timeout, bit) of one bit cycle; the bit is the sign of dVi."""
    dvi = input_v(p, code, noise_v)
    return tdc_code(p, resolution_s(p, dvi)), int(dvi > 0)


def balance_code(p):
    """Fractional code where dVi crosses zero, from the staircase; None outside the measured part."""
    inputs = p.steps_v - p.offset_v
    above = np.nonzero(inputs > 0)[0]
    if len(above) == 0 or above[0] == 0:
        return None
    high = int(above[0])
    low_input, high_input = inputs[high - 1], inputs[high]
    return p.first_code + high - 1 + float(-low_input / (high_input - low_input))


def step_at_point(p):
    """Array step (V) between the two codes about the balance point."""
    point = balance_code(p)
    if point is None:
        raise ValueError("the balance point lies outside the measured staircase")
    low = min(int(math.floor(point)), p.last_code - 1)
    return array_v(p, low + 1) - array_v(p, low)


# PLANT

class Plant:
    """The latch, array and TDC as the loop sees them, one bit cycle a call.

    shift_v adds to every input (a disturbance or a moved point). A droop swaps in the
    parameters of the drooped supply.
    """

    def __init__(self, p, seed, noise=True):
        self.parameters = p
        self.random = np.random.default_rng(seed)
        self.noise = noise
        self.shift_v = 0.0
        self.stuck = False  # no stop at all, every cycle a timeout

    def sample(self, code):
        noise_v = self.random.normal(0.0, self.parameters.noise_v) if self.noise else 0.0
        td, bit = sample(self.parameters, code, noise_v + self.shift_v)
        if self.stuck:
            return None, 0
        return td, bit


def uniform(lsb_v=0.4e-3, point=127.5, tau_s=80e-12, bin_s=30e-12, noise_v=0.35e-3,
            t0_s=1.2e-9, origin_units=-4.6, range_s=20e-9):
    """An ideal array over the whole span and uniform TDC bins, for the logic's own bench."""
    steps = lsb_v * (np.arange(CODES) - 127.5)
    offset = lsb_v * (point - 127.5)
    return Parameters(tau_s=tau_s, t0_s=t0_s, offset_v=offset, first_code=0, steps_v=steps,
                      noise_v=noise_v, bin_s=bin_s, origin_units=origin_units, range_s=range_s,
                      edges_s=np.array([]), edge_code=0)


def with_point(p, point):
    """The same parameters with the balance point moved to a fractional code."""
    low = min(max(int(math.floor(point)), 0), CODES - 2)
    fraction = point - low
    reference = array_v(p, low) + fraction * (array_v(p, low + 1) - array_v(p, low))
    return replace(p, offset_v=float(reference))
