import resource
import sys
import time
from pathlib import Path

import numpy as np

from tick import closed_loop, model, model_params, netlist, nist

# The far calibration group sits 40 to 74 codes from the point, about 20 mV at a 0.4 mV LSB, so
# K = 4 keeps inputs under about 0.37 mV. That is one sigma of the latch's own noise (0.26 to 0.36 mV
# over the corners), where a kept bit is decided by noise rather than by the code.
MARGIN = 4.0
SET_LEN = 4
RING = 9
DROOP_V = 0.05

# STREAM
STREAM_SEED = 20262
STREAM_CYCLES = 52000       # 12800 kept bits even at a kept fraction of 0.25
SEQUENCES = 100
SEQUENCE_BITS = 128

# DROOP
DROOP_SEED = 20263
DROOP_AT = 12000            # bit cycle of the droop, well after the 4096-bit settle
DROOP_AFTER = 6000
LEVEL_SETS = 64             # tracker sets needed before the droop, and the sets of the end figures
WINDOW_SETS = 8             # sets averaged when judging the recovery
TD_TOLERANCE = 1.0          # TDC units
CODE_TOLERANCE = 0.25       # codes


def report(figures, prefix=""):
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.6g}", flush=True)


# STREAM

def kept_stream(cycles):
    return [cycle.bit_out for cycle in cycles if cycle.valid and cycle.keep]


def stream_figures(cycles):
    kept = kept_stream(cycles)
    figures = {"kept_fraction": len(kept) / len(cycles), "kept_ones": np.mean(kept) if kept else 0.0}
    needed = SEQUENCES * SEQUENCE_BITS
    if len(kept) < needed:
        raise RuntimeError(f"{len(kept)} kept bits in {len(cycles)} bit cycles, the NIST tests need {needed}")
    sequences = [kept[index * SEQUENCE_BITS:(index + 1) * SEQUENCE_BITS] for index in range(SEQUENCES)]
    fractions, least = nist.proportion(sequences)
    figures["nist_proportion"] = least
    figures |= {f"nist_{name}": value for name, value in fractions.items()}
    return figures


# DROOP

def probe_sets(cycles, start, end=None):
    """(first cycle index, mean t_d, mean code) of each set of probe samples, timeouts left out."""
    samples = [(index, cycle.td, cycle.code) for index, cycle in enumerate(cycles[start:end], start)
               if cycle.kind in ("upper", "lower") and cycle.td is not None]
    sets = []
    for first in range(0, len(samples) - SET_LEN + 1, SET_LEN):
        group = samples[first:first + SET_LEN]
        sets.append((group[0][0], np.mean([entry[1] for entry in group]), np.mean([entry[2] for entry in group])))
    return sets


def sets_until(values, target, tolerance):
    """First set k whose window of sets k onward averages within tolerance of target; None if none does."""
    for k in range(len(values) - WINDOW_SETS + 1):
        if abs(np.mean(values[k:k + WINDOW_SETS]) - target) <= tolerance:
            return k
    return None


def droop_figures(cycles, at, drooped):
    """Sets after the droop until the mean t_d and the code reach the drooped circuit's own levels.

    The mean t_d to regain is the one the loop holds once the code has settled on the drooped point,
    because a droop moves t_d about the point as well (about 2.7 units at ss_cold). A code that never
    settles leaves no such level, and both figures then read the whole window.
    """
    tracking = [index for index, cycle in enumerate(cycles[:at]) if not cycle.tracking]
    start = tracking[-1] + 1 if tracking else 0
    before = probe_sets(cycles, start, at)
    after = probe_sets(cycles, at)
    if len(before) < LEVEL_SETS:
        raise RuntimeError(f"only {len(before)} tracker sets before the droop, {LEVEL_SETS} needed")
    if len(after) < 2 * WINDOW_SETS:
        raise RuntimeError(f"only {len(after)} sets after the droop")
    point = model.balance_code(drooped)
    if point is None:
        raise RuntimeError("the drooped balance point lies outside the measured staircase")

    td_means = [entry[1] for entry in after]
    code_means = [entry[2] for entry in after]
    settled = sets_until(code_means, point, CODE_TOLERANCE)
    converged = settled is not None and len(after) >= settled + 2 * WINDOW_SETS
    regained = None
    if converged:
        level = np.mean(td_means[settled + WINDOW_SETS:])
        regained = sets_until(td_means, level, TD_TOLERANCE)
    if regained is None:
        state = "settled too late to give a level" if settled is not None else "never settled"
        if converged:
            state = "settled but the mean t_d never came back to its level"
        print(f"note: within {len(after)} sets after the droop the code {state}", file=sys.stderr)
    figures = {
        "droop_iterations": len(after) if regained is None else regained,
        "droop_settle_sets": len(after) if settled is None else settled,
        "droop_before_units": np.mean([entry[1] for entry in before[-LEVEL_SETS:]]),
        "droop_end_units": np.mean(td_means[-LEVEL_SETS:]),
        "droop_end_code": np.mean(code_means[-LEVEL_SETS:]),
    }
    if converged:
        figures["droop_level_units"] = level
    return figures


def swap_to(drooped):
    def event(plant):
        plant.parameters = drooped
    return event


# BENCH

def cpu_s(started):
    return time.process_time() - started + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def main():
    env = netlist.environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    started = time.process_time()

    nominal, checks = model_params.measure(env, folder, vdd)
    report(model_params.figures(nominal) | checks)
    drooped, checks = model_params.measure_droop(env, folder, vdd - DROOP_V, nominal)
    report(model_params.figures(drooped) | checks, prefix="droop_")
    print(f"margin_k = {MARGIN:g}", flush=True)
    measured = cpu_s(started)

    cycles = closed_loop.run(model.Plant(nominal, seed=STREAM_SEED), STREAM_CYCLES, loop_en=True,
                             set_len=SET_LEN, margin=MARGIN, n=RING, seed=STREAM_SEED)
    report(stream_figures(cycles))

    cycles = closed_loop.run(model.Plant(nominal, seed=DROOP_SEED), DROOP_AT + DROOP_AFTER, loop_en=True,
                             set_len=SET_LEN, margin=MARGIN, n=RING, events={DROOP_AT: swap_to(drooped)},
                             seed=DROOP_SEED)
    report(droop_figures(cycles, DROOP_AT, drooped))

    total = cpu_s(started)
    print(f"parameters_cpu_min = {measured / 60:.3f}")
    print(f"loop_cpu_min = {(total - measured) / 60:.3f}")
    print(f"cpu_min = {total / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
