import math
import sys
from dataclasses import replace

import numpy as np

from tick import closed_loop, model

MARGIN = 4.0
SEED = 4101
SETTLE_BITS = 4096
CLIMB_SETS = 27              # sets allowed for the coarse climb from an end of the span
WALK_SETS = 200
WALK_ERROR = 0.1             # codes
MOVE_SETS = 48               # two 8-set blocks to judge the loss and a climb of 27 sets, with room
DROOP_ERROR = 1.0            # TDC units of threshold
SLOPE_ERROR = 0.10           # of tau/bin


def typical(**changes):
    return model.uniform(**changes)


def slow(**changes):
    return model.uniform(tau_s=129e-12, bin_s=42e-12, **changes)


class Bench:
    def __init__(self):
        self.checks = []
        self.figures = {}
        self.unknown = []
        self.crashed = []

    def check(self, name, passed, detail):
        self.checks.append((name, bool(passed), detail))
        print(f"check {name}: {'pass' if passed else 'FAIL'} ({detail})", flush=True)

    def figure(self, name, value):
        self.figures[name] = value

    def run(self, parameters, bits, seed=SEED, **options):
        plant = model.Plant(parameters, seed=seed)
        return closed_loop.run(plant, bits, margin=options.pop("margin", MARGIN), unknown=self.unknown,
                               **options)

    @property
    def failures(self):
        return sum(not passed for _, passed, _ in self.checks)


# MEASURES

def tracker_starts(cycles):
    """Indices where the tracker took over from the climb."""
    return [index for index in range(len(cycles))
            if cycles[index].tracking and (index == 0 or not cycles[index - 1].tracking)]


def first_tracking(cycles, start=0):
    for index in range(start, len(cycles)):
        if cycles[index].tracking:
            return index
    return None


def probe_codes(cycles, start, end=None):
    return np.array([c.code for c in cycles[start:end] if c.kind in ("upper", "lower")], dtype=float)


def kept_bits(cycles, start=0, end=None):
    return [c.bit_out for c in cycles[start:end] if c.valid and c.keep]


def ones_fraction(bits):
    return float(np.mean(bits)) if bits else math.nan


def expected_threshold(parameters, center, margin):
    """t_f of the far group about a centre code, noise off, plus K tau/bin."""
    far = [40, 44, 48, 52, 57, 62, 68, 74]
    tds = []
    for distance in far:
        for code in (center + distance, center - distance):
            code = min(max(code, 0), model.CODES - 1)
            td, _ = model.sample(parameters, code)
            if td is None:
                raise ValueError(f"calibration code {code} times out in the model")
            tds.append(td)
    return float(np.mean(tds)) + margin * parameters.tau_bins


def hidden_calibration(cycles):
    """Number of calibration bits that came out with valid high."""
    return sum(1 for c in cycles if c.kind == "cal" and c.taken and c.valid)


# CASES

def converge(bench, name, parameters, start_code, point):
    bits = 4 * SETTLE_BITS // 2 + SETTLE_BITS
    cycles = bench.run(model.with_point(parameters, point), bits, code_in=start_code)
    first = first_tracking(cycles)
    limit = CLIMB_SETS * (4 + 1) + 2
    bench.check(f"{name}_climb", first is not None and first <= limit,
                f"tracker from bit {first}, limit {limit} (each climb set drops the bit issued before its end)")
    codes = probe_codes(cycles, bits - 2000)
    error = abs(codes.mean() - point) if len(codes) else math.inf
    bench.check(f"{name}_tracks", error < 0.25, f"mean probe code {codes.mean() if len(codes) else 'none'}, "
                f"point {point}")
    starts = tracker_starts(cycles)
    kept = [i for i, c in enumerate(cycles) if c.keep and c.valid]
    early = [i for i in kept if not any(start + SETTLE_BITS <= i for start in starts if start <= i)
             or not cycles[i].tracking]
    bench.check(f"{name}_settle", kept and not early,
                f"{len(kept)} kept, {len(early)} inside a settle; tracker starts {starts}")
    bench.figure(f"{name}_tracker_starts", len(starts))
    bench.check(f"{name}_calibration_hidden", hidden_calibration(cycles) == 0,
                f"{hidden_calibration(cycles)} calibration bits with valid")
    return cycles


def walk_away(bench, set_len, point=127.4):
    parameters = model.with_point(typical(noise_v=0.4e-3), point)
    span = WALK_SETS * set_len * 65 // 64
    bits = 2 * SETTLE_BITS + span
    cycles = bench.run(parameters, bits, code_in=round(point), set_len=set_len)
    window = [c for c in cycles[-span:] if c.kind in ("upper", "lower")]
    mean = float(np.mean([c.code for c in window])) if window else math.nan
    bench.figure(f"walk_error_{set_len}_codes", abs(mean - point))
    if set_len == 4:
        for probe in ("upper", "lower"):
            kept = [c.bit_out for c in cycles[-span:] if c.valid and c.keep and c.kind == probe]
            bench.figure(f"kept_ones_{probe}_probe", ones_fraction(kept))
    bench.check(f"walk_away_{set_len}", abs(mean - point) < WALK_ERROR and all(c.tracking for c in
                cycles[-span:]),
                f"mean probe code {mean:.3f} over the last {WALK_SETS} sets, point {point}")


def moved_point(bench):
    parameters = model.with_point(typical(), 100.0)
    moved = model.with_point(typical(), 113.0)
    at = 6000
    bits = at + 1200

    def move(plant):
        plant.parameters = moved

    cycles = bench.run(parameters, bits, code_in=100, events={at: move})
    settled = None
    for index in range(at, bits - 16):
        window = probe_codes(cycles, index, index + 16)
        if cycles[index].tracking and len(window) and abs(window.mean() - 113.0) < 1.5:
            settled = index
            break
    sets = (settled - at) / 4 if settled is not None else math.inf
    bench.figure("move_13_sets", sets)
    bench.check("move_13", sets <= MOVE_SETS, f"tracking within 1.5 codes of 113 after {sets} sets, "
                f"limit {MOVE_SETS}")


def droop(bench):
    before = model.with_point(typical(), 120.0)
    after = replace(before, tau_s=before.tau_s * 1.3, bin_s=before.bin_s * 1.1, t0_s=before.t0_s * 1.2)
    at = 7000
    bits = at + 3 * 2048 + 512

    def sag(plant):
        plant.parameters = after

    cycles = bench.run(before, bits, code_in=120, events={at: sag})
    results = []
    for label, parameters, index in (("before", before, at - 1), ("after", after, bits - 2)):
        cycle = cycles[index]
        center = round(cycle.spot)
        expected = expected_threshold(parameters, center, MARGIN)
        bench.figure(f"droop_threshold_{label}_units", cycle.threshold)
        bench.figure(f"droop_tau_bins_{label}", cycle.tau_bins)
        results.append((label, cycle, expected, parameters))
    for label, cycle, expected, parameters in results:
        slope_error = abs(cycle.tau_bins / parameters.tau_bins - 1)
        bench.check(f"droop_threshold_{label}",
                    abs(cycle.threshold - expected) < DROOP_ERROR and slope_error < SLOPE_ERROR,
                    f"threshold {cycle.threshold:.2f} against {expected:.2f}, tau/bin {cycle.tau_bins:.3f} "
                    f"against {parameters.tau_bins:.3f}")
    rise = results[1][1].threshold - results[0][1].threshold
    wanted = results[1][2] - results[0][2]
    bench.check("droop_follows", abs(rise - wanted) < DROOP_ERROR and rise * wanted > 0,
                f"threshold moved {rise:.2f}, rule on the model {wanted:.2f}")


def beyond_end(bench, side):
    parameters = typical()
    if side == "high":
        offset = parameters.steps_v[-1] + 1e-3
        start = 200
    else:
        offset = parameters.steps_v[0] - 1e-3
        start = 50
    cycles = bench.run(replace(parameters, offset_v=offset), 8000, code_in=start)
    kept = kept_bits(cycles)
    late_alarm = all(c.alarm for c in cycles[2000:] if c.taken and c.valid)
    bench.check(f"beyond_{side}", not kept and late_alarm,
                f"{len(kept)} kept bits, alarm {'held' if late_alarm else 'not held'} after bit 2000")


def disturbed(bench, label, shift):
    """Kept bits' ones fraction and the alarm latency once a disturbance starts; figures only."""
    parameters = model.with_point(typical(), 127.4)
    at = 7000
    bits = at + 4000
    events = {index: (lambda plant, value=shift(index - at): setattr(plant, "shift_v", value))
              for index in range(at, bits)}
    cycles = bench.run(parameters, bits, code_in=127, events=events)
    kept = kept_bits(cycles, at)
    alarms = [index for index in range(at, bits) if cycles[index].alarm]
    bench.figure(f"{label}_kept_bits", len(kept))
    if kept:
        bench.figure(f"{label}_kept_ones", ones_fraction(kept))
    bench.figure(f"{label}_alarm_bits", len(alarms))
    if alarms:
        bench.figure(f"{label}_alarm_latency_bits", alarms[0] - at)
    else:
        print(f"{label}: no alarm within {bits - at} bits", flush=True)
    print(f"{label}: ones fraction of kept bits before the disturbance "
          f"{ones_fraction(kept_bits(cycles, SETTLE_BITS, at)):.3f}", flush=True)


def timeouts(bench):
    parameters = model.with_point(typical(), 90.0)
    at, length = 6000, 200

    def stick(plant):
        plant.stuck = True

    def free(plant):
        plant.stuck = False

    cycles = bench.run(parameters, at + length + 800, code_in=90, events={at: stick, at + length: free})
    frozen = cycles[at + 4 + 3:at + length]
    codes = {c.code for c in frozen}
    alarm_held = all(c.alarm for c in cycles[at + 4 + 2:at + length + 1] if c.taken and c.valid)
    kept = kept_bits(cycles, at, at + length)
    bench.check("timeouts", len(codes) == 1 and alarm_held and not kept,
                f"codes while stuck {sorted(codes)}, alarm {'held' if alarm_held else 'not held'}, "
                f"{len(kept)} kept")
    falls = [index for index in range(at + length, len(cycles)) if cycles[index].taken and not cycles[index].alarm]
    # Timeouts are also counted over 256-bit blocks, so the alarm may stand until a whole block is clean.
    bench.check("timeouts_release", falls and falls[0] - (at + length) <= 2 * 256 + 4 * 4,
                f"alarm low {falls[0] - (at + length) if falls else 'never'} bits after the stop returned")


class OneSided(model.Plant):
    """A plant whose stop comes only from the q side, so a bit that resolves to 0 times out."""

    broken = False

    def sample(self, code):
        td, bit = super().sample(code)
        if self.broken and bit == 0:
            return None, 0
        return td, bit


def one_sided(bench):
    """Half the bits time out at random, which never makes a run of set_len timeouts."""
    at, length, set_len = 6000, 3000, 16
    plant = OneSided(model.with_point(typical(), 127.4), seed=SEED)

    def brk(plant):
        plant.broken = True

    cycles = closed_loop.run(plant, at + length, set_len=set_len, margin=MARGIN, code_in=127,
                             events={at: brk}, unknown=bench.unknown)
    late = at + 2 * 256 + set_len
    kept = kept_bits(cycles, late)
    alarm = all(c.alarm for c in cycles[late:] if c.taken and c.valid)
    bench.check("one_sided_stop", not kept and alarm,
                f"{len(kept)} kept from bit {late}, alarm {'held' if alarm else 'not held'}")


def span_end(bench):
    """The far calibration group near a span end takes its full distances on the other side."""
    thresholds = {}
    for point in (127.5, 230.0):
        cycles = bench.run(model.with_point(typical(), point), 2 * SETTLE_BITS, code_in=round(point))
        values = [c.threshold for c in cycles[-SETTLE_BITS:] if c.taken]
        thresholds[point] = float(np.mean(values)) if values else math.nan
    difference = abs(thresholds[230.0] - thresholds[127.5])
    bench.check("span_end_threshold", difference <= 0.5,
                f"threshold {thresholds[230.0]:.2f} units at code 230 against {thresholds[127.5]:.2f} "
                f"at mid-span")


def low_pass(bench):
    """A margin that almost no bit passes raises the alarm; the usual margin lowers it again."""
    parameters = model.with_point(typical(), 170.0)
    at, back = 6000, 7000
    events = {at: lambda plant: {"margin": 12.0}, back: lambda plant: {"margin": MARGIN}}
    cycles = bench.run(parameters, 8000, code_in=170, events=events)
    raised = [index for index in range(at, back) if cycles[index].alarm]
    kept = kept_bits(cycles, at + 2, back)
    cleared = [index for index in range(back, len(cycles)) if cycles[index].taken and not cycles[index].alarm]
    bench.check("low_pass", raised and raised[0] - at <= 2 * 256 + 8 and not kept and cleared
                and cleared[0] - back <= 2 * 256 + 8 * 4,
                f"alarm {raised[0] - at if raised else 'never'} bits after the margin rose, {len(kept)} kept, "
                f"low {cleared[0] - back if cleared else 'never'} bits after it fell")


def set_length(bench):
    parameters = model.with_point(typical(), 140.0)
    # 6 after 2 leaves the set size at 4, so the climb must not restart.
    changes = [(5000, 16, 0, True), (5600, 2, 1, True), (6200, 6, 1, False), (6800, 8, 0, True),
               (7400, 130, 1, True)]
    events = {at: (lambda plant, value=value: {"set_len": value}) for at, value, _, _ in changes}
    cycles = bench.run(parameters, 8000, code_in=140, events=events)
    for at, value, flagged, restart in changes:
        taken = [c for c in cycles[at + 3:at + 40] if c.taken]
        flags = {c.set_len_clamped for c in taken}
        restarted = any(c.kind == "climb" for c in cycles[at + 1:at + 4])
        tracked_before = cycles[at - 1].tracking
        bench.check(f"set_len_{value}", flags == {flagged} and restarted == restart and tracked_before,
                    f"clamped flag {sorted(flags)}, expected {flagged}; climb restarted {restarted}, "
                    f"expected {restart}; "
                    f"tracking before {tracked_before}")


def reset_pulse(bench):
    parameters = model.with_point(typical(), 160.0)
    at = 6002
    cycles = bench.run(parameters, 8000, code_in=33, events={at: lambda plant: {"reset": True}})
    lost = [index for index in range(at - 2, at + 3) if not cycles[index].taken]
    after = cycles[at + 1]
    quiet = not any(c.keep or c.alarm for c in cycles[at + 1:at + 200] if c.taken)
    back = first_tracking(cycles, at + 1)
    bench.check("reset_mid_set", lost == [at] and after.code == 33 and not after.tracking and quiet
                and back is not None and back - at <= CLIMB_SETS * 4 + 8,
                f"bits lost {lost}, first code {after.code}, quiet {quiet}, tracker again after "
                f"{None if back is None else back - at} bits")


def open_loop(bench):
    parameters = model.with_point(typical(), 127.5)
    codes = [int(c) for c in np.linspace(0, 255, 96).round()]
    events = {index: (lambda plant, value=code: {"code_in": value}) for index, code in enumerate(codes)}
    cycles = bench.run(parameters, 96, loop_en=False, code_in=codes[0], threshold=30, events=events)
    wrong = []
    for index, cycle in enumerate(cycles[1:-1], start=1):
        expect_keep = int(cycle.td is not None and cycle.td >= 30)
        if (cycle.code != codes[index - 1] or cycle.kind != "none" or not cycle.valid or cycle.alarm
                or cycle.keep != expect_keep):
            wrong.append(index)
    bench.check("open_loop", not wrong, f"{len(wrong)} bits off (code from code_in, raw threshold)")


def main():
    bench = Bench()
    cases = [
        lambda: converge(bench, "converge_0_to_50", typical(), 0, 50.0),
        lambda: converge(bench, "converge_255_to_50", typical(), 255, 50.0),
        lambda: converge(bench, "converge_0_to_205", typical(), 0, 205.0),
        lambda: converge(bench, "converge_255_to_205", typical(), 255, 205.0),
        lambda: converge(bench, "converge_slow_0_to_50", slow(), 0, 50.0),
        lambda: walk_away(bench, 4),
        lambda: walk_away(bench, 16),
        lambda: walk_away(bench, 128),
        lambda: moved_point(bench),
        lambda: droop(bench),
        lambda: beyond_end(bench, "high"),
        lambda: beyond_end(bench, "low"),
        lambda: disturbed(bench, "lsb_step", lambda i: 0.4e-3),
        lambda: disturbed(bench, "periodic", lambda i: 3 * 0.4e-3 * math.sin(2 * math.pi * i / 512)),
        lambda: timeouts(bench),
        lambda: one_sided(bench),
        lambda: span_end(bench),
        lambda: low_pass(bench),
        lambda: set_length(bench),
        lambda: reset_pulse(bench),
        lambda: open_loop(bench),
    ]
    for case in cases:
        try:
            case()
        except Exception as error:  # a case that cannot run is a failure, and the bench exits non-zero
            bench.crashed.append(error)
            bench.check(f"crash_{len(bench.crashed)}", False, f"{type(error).__name__}: {error}")

    for name, value in bench.figures.items():
        if math.isfinite(value):
            print(f"{name} = {value:.6g}")
        else:
            print(f"{name}: no value (the case above failed)")
    print(f"cases = {len(bench.checks)}")
    print(f"failures = {bench.failures}")
    print(f"unknown_outputs = {sum(bench.unknown)}")
    return 1 if bench.crashed else 0


if __name__ == "__main__":
    sys.exit(main())
