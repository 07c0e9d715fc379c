import os
import subprocess
from collections import deque
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tick import tdc

IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")

# TDC ENCODE

def encode(td, n):
    """Fine bits (fine[0] first) and both lap counts that tick.tdc.decode reads back as td."""
    lap = 2 * n
    if td < 0:
        raise ValueError(f"td must not be negative, got {td}")
    position = td % lap
    fine = [0] * n
    if 1 <= position <= n:
        fine[:position] = [1] * position
    elif position > n:
        ones = lap - position
        fine[n - ones:] = [1] * ones
    laps = td // lap
    a = laps + 1
    b = laps + 1 if position > n else laps
    if tdc.counter_in_use(fine, n) == "a":
        b = min(b, (1 << tdc.COARSE_BITS) - 1)
    else:
        a = min(a, (1 << tdc.COARSE_BITS) - 1)
    for count in (a, b):
        if count >= 1 << tdc.COARSE_BITS:
            raise ValueError(f"td = {td} is beyond the lap counters of a {n}-stage ring")
    return fine, a, b


# HARNESS

ROOT = Path(__file__).resolve().parents[1]
KINDS = {0: "none", 1: "climb", 2: "upper", 3: "lower", 4: "cal"}
MARGIN_SCALE = 16  # threshold pin carries K with 4 fraction bits while the loop runs
SPOT_SCALE = 1 << 14  # tracker position fraction bits


@dataclass
class Cycle:
    """One bit cycle: what the controller issued, what the plant answered, and what came out."""

    code: int
    kind: str
    tracking: bool
    spot: float              # tracker position x in codes, at issue
    td: int | None           # plant's t_d, None for a timeout
    bit: int
    taken: bool = False      # False when a reset dropped the bit in flight
    valid: int = 0
    bit_out: int = 0
    td_out: int = 0
    keep: int = 0
    timeout: int = 0
    alarm: int = 0
    set_len_clamped: int = 0
    threshold: float = 0.0   # grading threshold of the rule, TDC units
    tau_bins: float = 0.0    # tau/bin of the last calibration

    @property
    def calibration(self):
        return self.kind == "cal"


def binary(n):
    """Build the harness for an n-stage ring when its sources are newer, and return its path.

    The binary is written under a temporary name and moved into place, so that benches running
    side by side never load a half-written file.
    """
    target = ROOT / "build" / "rtl" / f"loop_top_{n}"
    sources = [ROOT / "benches" / "loop_top.sv", ROOT / "rtl" / "tick_ctrl.sv"]
    for source in sources:
        if not source.is_file():
            raise FileNotFoundError(f"harness source {source} is missing")
    if target.is_file() and target.stat().st_mtime >= max(source.stat().st_mtime for source in sources):
        return target
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(f"{target.name}.{os.getpid()}")
    command = [IVERILOG, "-g2012", f"-Ploop_top.N={n}", "-o", str(partial), *map(str, sources)]
    built = subprocess.run(command, capture_output=True, text=True)
    if built.returncode != 0:
        partial.unlink(missing_ok=True)
        raise RuntimeError(f"cannot build {target}:\n{built.stdout}{built.stderr}")
    os.replace(partial, target)
    return target


def _threshold_pin(loop_en, margin, threshold):
    value = round(margin * MARGIN_SCALE) if loop_en else threshold
    if not 0 <= value < 2048:
        raise ValueError(f"threshold pin {value} outside 11 bits")
    return value


def _read_line(process):
    line = process.stdout.readline()
    if not line:
        raise RuntimeError(f"harness ended early (exit {process.wait()}): {process.stderr.read()}")
    return line.split()


def run(plant, bit_cycles, *, loop_en=True, code_in=0, set_len=4, margin=4.0, threshold=12, n=9,
        events=None, seed=None, unknown=None):
    """Run tick_ctrl in Icarus against a live tick.model.Plant for bit_cycles bit cycles.

    Returns one Cycle a bit cycle. events maps a bit-cycle index to a callable taking the plant,
    called before that bit is sampled; it may change the plant (move shift_v, swap parameters, set
    stuck) and may return a dict of pins to change from then on (loop_en, code_in, set_len, margin,
    threshold) or {"reset": True} for a reset pulse 2 ns after that bit's start. margin is K in ln
    units (the pin while loop_en is high), threshold the raw pin in TDC units while it is low.
    seed reseeds the plant's noise. If unknown is a list, the count of output samples that were x
    or z after the first reset is appended to it. Runs are deterministic for a given plant seed.
    """
    if seed is not None:
        plant.random = np.random.default_rng(seed)
    events = events or {}
    pins = {"loop_en": loop_en, "code_in": code_in, "set_len": set_len, "margin": margin,
            "threshold": threshold}
    cycles = []
    pending = deque()
    process = subprocess.Popen([VVP, "-n", str(binary(n))], cwd=ROOT, stdin=subprocess.PIPE,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, bufsize=1)
    try:
        while len(cycles) < bit_cycles:
            words = _read_line(process)
            if words[0] == "V":
                _take(pending, words)
                continue
            if words[0] != "C" or len(words) != 5:
                raise RuntimeError(f"harness line not understood: {' '.join(words)}")
            index = len(cycles)
            reset = False
            if index in events:
                changes = events[index](plant) or {}
                reset = bool(changes.pop("reset", False))
                unknown_pins = set(changes) - set(pins)
                if unknown_pins:
                    raise ValueError(f"event at {index} sets unknown pins {sorted(unknown_pins)}")
                pins.update(changes)
            code = int(words[1])
            td, bit = plant.sample(code)
            cycle = Cycle(code=code, kind=KINDS[int(words[2])], tracking=words[3] == "1",
                          spot=int(words[4]) / SPOT_SCALE, td=td, bit=bit)
            cycles.append(cycle)
            if td is None:
                fine, a, b, done = 0, 0, 0, 0
            else:
                bits, a, b = encode(td, n)
                fine = sum(value << k for k, value in enumerate(bits))
                done = 1
            threshold_pin = _threshold_pin(pins["loop_en"], pins["margin"], pins["threshold"])
            process.stdin.write(f"{fine} {a} {b} {done} {bit} {int(bool(pins['loop_en']))} "
                                f"{pins['code_in']} {threshold_pin} {pins['set_len']} {int(reset)}\n")
            process.stdin.flush()
            if reset:
                pending.clear()
            else:
                pending.append(cycle)

        # the last bit is taken before the next start asks
        while True:
            words = _read_line(process)
            if words[0] == "V":
                _take(pending, words)
            elif words[0] == "C":
                break
            else:
                raise RuntimeError(f"harness line not understood: {' '.join(words)}")
        process.stdin.write("Q\n")
        process.stdin.flush()
        words = _read_line(process)
        if words[0] != "U" or len(words) != 2:
            raise RuntimeError(f"harness did not report unknown outputs: {' '.join(words)}")
        if unknown is not None:
            unknown.append(int(words[1]))
    finally:
        if process.poll() is None:
            process.stdin.close()
            process.kill()
        process.wait()
    return cycles


def _take(pending, words):
    if len(words) != 10:
        raise RuntimeError(f"harness result line not understood: {' '.join(words)}")
    if not pending:
        raise RuntimeError("a result with no bit behind it")
    cycle = pending.popleft()
    values = [int(word) for word in words[1:]]
    (cycle.valid, cycle.bit_out, cycle.td_out, cycle.keep, cycle.timeout, cycle.alarm,
     cycle.set_len_clamped) = values[:7]
    cycle.threshold = values[7] / 64
    cycle.tau_bins = values[8] / 64
    cycle.taken = True
