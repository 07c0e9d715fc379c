import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tick import model, netlist, tau, tdc
from tick.main_bench import size_noise
from tick.meta import parse_steps

BENCHES = netlist.ROOT / "benches"
STAIR_CODES = 80            # codes each side of the point: the loop and both calibration groups
STAIR_PERIOD_NS = 40.0      # a code's cycle in benches/inject.sp
NEAR_V = 0.05e-3            # smallest input the model's TDC sweep covers
FAR_CODES = 76              # far calibration group and its dither
SWEEP_MARGIN_TAUS = 0.5     # over a bin at every corner, so the sweep brackets the edges on both sides
RING_BINS = 18              # 2N of tick_tdc, fine codes a lap
RAMP_TAUS = 3.0             # detector input's fall in the TDC sweep, about the latch's own slope at its threshold
VDD_LINE = re.compile(r"^\.param\s+vdd\s*=\s*\S+\s*$", re.IGNORECASE | re.MULTILINE)


# DECK TEXT

def substitute(text, old, new, count=1):
    """Replace old by new, which must occur exactly count times."""
    found = text.count(old)
    if found != count:
        raise RuntimeError(f"expected {count} of {old!r} in the deck, found {found}")
    return text.replace(old, new)


def deck_body(name):
    """A block bench's deck without its title, includes and comments, for assemble()."""
    path = BENCHES / f"{name}.sp"
    if not path.is_file():
        raise RuntimeError(f"no deck {path}")
    lines = path.read_text().splitlines()[1:]
    kept = [line for line in lines if not line.lower().startswith(".include") and not line.startswith("*")]
    return "\n".join(kept) + "\n"


def at_supply(env, folder, vdd):
    """The environment with the header's supply set to vdd, in a folder of its own."""
    folder = Path(folder) / f"vdd_{vdd:.3f}"
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    if len(VDD_LINE.findall(header)) != 1:
        raise RuntimeError(f"{env['SIGNOFF_HEADER']} does not set vdd in exactly one .param line")
    path = folder / "header.spice"
    path.write_text(VDD_LINE.sub(f".param vdd={vdd:.4f}", header))
    return env | {"SIGNOFF_HEADER": str(path), "SIGNOFF_VDD": f"{vdd:.4f}"}, folder


# LATCH

@dataclass(frozen=True)
class Latch:
    tau_s: float
    t0_s: float
    offset_v: float
    point: float            # fractional code of the balance point
    lsb_v: float            # slope of the held input over the fit's codes
    rms_s: float
    held: dict              # held q - qb at each code the run visited


def latch_fit(steps, points):
    """tau, dead time and offset of the latch_tau method, with the balance code and the LSB."""
    low, high = tau.bracket(steps)
    tau_s, offset, rms = tau.fit(points, low, high)
    inputs = np.array([point[1] for point in points])
    delays = np.array([point[2] for point in points])
    intercept, _, _ = tau.line_fit(inputs, delays, offset)

    zeros = max((code, vd) for code, vd, bit in steps if bit == 0)
    ones = min((code, vd) for code, vd, bit in steps if bit == 1)
    balance = zeros[0] + (offset - zeros[1]) / (ones[1] - zeros[1])
    held = {code: vd for code, vd, _ in steps} | {entry[0]: entry[1] for entry in points}
    lsb = float(np.polyfit(list(held), list(held.values()), 1)[0])
    if not lsb > 0:
        raise ValueError(f"the held input does not rise with the code (LSB {lsb:g} V)")
    return Latch(tau_s=tau_s, t0_s=intercept - tau_s * math.log(model.V1), offset_v=offset,
                 point=balance, lsb_v=lsb, rms_s=rms, held=held)


def latch_body():
    """The latch_tau deck with its phases driven straight with 100 ps edges, as the logic's bridge does.

    Through the deck's own kit buffers bias fell late at ss_cold, which held the release back and
    read the dead time about 45 ps long against the whole circuit.
    """
    # KLU gives the same points to the last digit here, in less time
    body = substitute(deck_body("latch_tau"), ".options reltol=1e-4", ".options reltol=1e-4 klu")
    for phase in ("bias", "eq", "inj", "start"):
        body = substitute(body, f"V{phase} {phase}_in 0 pwl(", f"V{phase} {phase} 0 pwl(")
        buffer = re.search(rf"^Xb{phase} {phase}_in .*\n", body, re.MULTILINE)
        if not buffer:
            raise RuntimeError(f"the latch_tau deck has no driver Xb{phase}")
        body = substitute(body, buffer.group(0), "")
    return body


def measure_latch(env, folder):
    body = latch_body()
    deck = "latch regeneration about the balance point\n" + netlist.assemble(env, body, core=False)
    text = netlist.run_ngspice(folder, "latch_tau", deck)
    return latch_fit(parse_steps(text), tau.parse_points(text))


# STAIRCASE

def code_sources(codes, period_ns=STAIR_PERIOD_NS):
    """PWL sources of code and ~code: code k of the list from the start of cycle k + 1, 1 ns after eq rises."""
    lines = []
    for inverted, prefix in ((0, "Vc"), (1, "Vcb")):
        for bit in range(8):
            def level(code):
                return "{vdd}" if ((code >> bit) & 1) ^ inverted else "0"
            points = [f"0 {level(codes[0])}"]
            for index in range(1, len(codes)):
                if level(codes[index]) != level(codes[index - 1]):
                    at = (index + 1) * period_ns + 1.0
                    points += [f"{at:g}n {level(codes[index - 1])}", f"{at + 0.1:g}n {level(codes[index])}"]
            node = f"code{'_b' if inverted else ''}{bit}_in"
            lines.append(f"{prefix}{bit} {node} 0 pwl({' '.join(points)})")
    return "\n".join(lines) + "\n"


def staircase_body(codes):
    body = deck_body("inject")
    body = substitute(body, ".param period=40n", f".param period={STAIR_PERIOD_NS:g}n")
    sources = [line for line in body.splitlines() if re.match(r"^Vcb?\d ", line)]
    if len(sources) != 16:
        raise RuntimeError(f"expected 16 code sources in the inject deck, found {len(sources)}")
    for line in sources[1:]:
        body = substitute(body, line + "\n", "")
    body = substitute(body, sources[0] + "\n", code_sources(codes))
    body = substitute(body, "tran 0.5n 10.28u", f"tran 0.5n {(len(codes) + 1) * STAIR_PERIOD_NS:g}n")
    body = substitute(body, "vector(256)", f"vector({len(codes)})", count=4)
    return substitute(body, "while k < 256", f"while k < {len(codes)}")


def read_staircase(path, codes):
    """Held q - qb (V) at each code of the list, from the inject deck's record."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no staircase record {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0][:2] != ["code", "vd"]:
        raise ValueError(f"{path}: expected a header 'code vd ...'")
    if len(lines) - 1 != len(codes):
        raise ValueError(f"{path} holds {len(lines) - 1} codes, expected {len(codes)}")
    held = []
    for index, fields in enumerate(lines[1:]):
        try:
            number, vd = float(fields[0]), float(fields[1])
        except (ValueError, IndexError) as error:
            raise ValueError(f"{path}: row {index} is garbled: {' '.join(fields)}") from error
        if number != index or not math.isfinite(vd):
            raise ValueError(f"{path}: row {index} reads {' '.join(fields)}")
        held.append(vd)
    return np.array(held)


def stair_codes(point):
    centre = int(round(point))
    return list(range(max(0, centre - STAIR_CODES), min(model.CODES - 1, centre + STAIR_CODES) + 1))


def run_staircase(env, folder, codes):
    """Held q - qb (V) at each code of the list, one code a cycle of the inject deck."""
    (Path(folder) / "inject_staircase.txt").unlink(missing_ok=True)
    deck = "injection staircase about the point\n" + netlist.assemble(env, staircase_body(codes), core=False)
    netlist.run_ngspice(folder, "inject", deck)
    return read_staircase(Path(folder) / "inject_staircase.txt", codes)


def measure_staircase(env, folder, point):
    codes = stair_codes(point)
    return codes[0], run_staircase(env, folder, codes)


# TDC

@dataclass(frozen=True)
class Sweep:
    bin_s: float
    range_s: float
    origin_units: float
    edges_s: np.ndarray
    edge_code: int


def wire_line(name):
    """A wire-load line of the whole circuit, so that a bench loads a net as tick_core does."""
    lines = [line for line in netlist.WIRES.read_text().splitlines() if line.split()[:1] == [name]]
    if len(lines) != 1:
        raise RuntimeError(f"{netlist.WIRES.name} holds {len(lines)} lines named {name}")
    return lines[0]


def tdc_body(ramp_s):
    """The tdc_bin deck with start driven straight and stop from the detector, which the sweep and the probes share.

    start is driven straight with 100 ps edges, as the logic's bridge does, and stop comes from the
    detector, whose latch-side input falls from vdd/2 to 0 in ramp_s. The free-running lap's run also
    times the detector.
    """
    body = deck_body("tdc_bin")
    # At the default tolerance the ring ran about 1% slow in this deck, which then read a unit low at
    # 48 units against the whole circuit at tt.
    body = substitute(body, ".option klu", ".option klu reltol=1e-4")
    body = substitute(body, "Vstart start_in 0 pulse(", "Vstart start 0 pulse(")
    body = substitute(body, "Xbstart start_in 0 0 vdd vdd start sky130_fd_sc_hd__buf_2\n", "")
    body = substitute(body, "Xbstop stop_in 0 0 vdd vdd stop sky130_fd_sc_hd__buf_2\n",
                      "Vmid mid 0 {vdd/2}\nEq q mid stop_in 0 -0.5\nEqb qb mid stop_in 0 0.5\n"
                      f"Xdetect vdd 0 q qb stop bit tick_detect\n{wire_line('Cw_stop').replace('vss', '0')}\n")
    body = substitute(body, "{t_start+1.25*lap} 100p", f"{{t_start+stop_first}} {ramp_s:.4g}")
    body = substitute(body, "{2.75*lap+settle+0.4n}", "{4*lap+settle+0.4n-stop_first}")
    body = substitute(body, "period/18", f"period/{RING_BINS}")
    body = substitute(body, ".param lap=1.5n", ".param lap=1.5n\n.param stop_first={1.25*lap}")
    return substitute(body, "save v(xdut.x0) v(vdd)\ntran 10p 8.5n 0 10p\n",
                      "save v(xdut.x0) v(vdd) v(stop_in) v(stop)\ntran 10p 8.5n 0 10p\n"
                      "meas tran detector_delay trig v(stop_in) val=$&half rise=1 targ v(stop) val=$&half rise=1\n")


def sweep_body(first_s, last_s, step_bins, ramp_s):
    """The tdc_bin deck with stop swept from first_s to last_s after start, step_bins of a bin a step."""
    share = RING_BINS / step_bins
    body = substitute(tdc_body(ramp_s), "{cycle+lap/72}", f"{{cycle+lap/{share:g}}}")
    body = substitute(body, "alterparam lap = $&period",
                      f"let stop_at = {first_s:.6g} - detector_delay\n"
                      "alterparam lap = $&period\nalterparam stop_first = $&stop_at")
    return substitute(body, "let stop_time = 126*cycle + 0.05e-9",
                      f"let sweep_steps = floor({last_s - first_s:.6g}/(period/{share:g})) + 1\n"
                      'echo "sweep_steps = $&sweep_steps"\n'
                      "let stop_time = sweep_steps*cycle + 0.05e-9")


def lap_body(ramp_s):
    """The free-running lap of the tdc_bin deck alone, with the detector's delay for a ramp of ramp_s."""
    body = tdc_body(ramp_s)
    body = body[:body.index("alterparam lap = $&period")]
    return body + 'echo "lap $&period $&detector_delay"\n.endc\n.end\n'


CYCLE_PARAMS = (".param t_clear={2*lap+1n}", ".param t_start={t_clear+1.5n}", ".param settle={lap+1n}",
                ".param cycle={t_start+4*lap+settle}")


@dataclass(frozen=True)
class Lap:
    period_s: float
    detector_s: float       # detector input's half-way crossing to stop's

    @property
    def cycle_s(self):
        """One stop's cycle in the tdc_bin deck: clear, start, four laps and the settle before the read."""
        return 7 * self.period_s + 3.5e-9

    @property
    def start_s(self):
        return 2 * self.period_s + 2.5e-9

    @property
    def range_s(self):
        return 64 * self.period_s


def read_lap(text):
    lines = [line.split() for line in text.splitlines() if line.startswith("lap ")]
    if len(lines) != 1 or len(lines[0]) != 3:
        raise ValueError("expected one line 'lap PERIOD DETECTOR_DELAY'")
    try:
        period, detector = float(lines[0][1]), float(lines[0][2])
    except ValueError as error:
        raise ValueError(f"garbled lap line: {' '.join(lines[0])}") from error
    if not (math.isfinite(period) and math.isfinite(detector)) or not (0 < period < 10e-9 and 0 < detector < 2e-9):
        raise ValueError(f"lap line out of range: {' '.join(lines[0])}")
    return Lap(period_s=period, detector_s=detector)


def measure_lap(env, folder, ramp_s):
    deck = "TDC ring's free-running lap and the detector's delay\n" + netlist.assemble(env, lap_body(ramp_s), core=False)
    return read_lap(netlist.run_ngspice(folder, "tdc_lap", deck))


def probe_wave(delays_s, ramp_s, lap):
    """PWL of the detector's input: one ramp a cycle, timed so that stop reaches its pin delays_s[k] after start.

    start crosses half-way 50 ps into its 100 ps edge, and stop one detector delay after the ramp's
    middle. stop falls where the tdc_bin sweep lets it fall, after the read and before the next clear.
    """
    points = ["0 0"]
    for index, delay in enumerate(delays_s):
        if not 0.5 * lap.period_s + ramp_s < delay < 4.5 * lap.period_s:
            raise ValueError(f"a stop {delay * 1e9:.3f} ns after start leaves the deck's cycle")
        start = index * lap.cycle_s + lap.start_s
        rise = start + 50e-12 + delay - ramp_s / 2 - lap.detector_s
        fall = start + ramp_s + 5 * lap.period_s + 1.4e-9
        points += [f"{rise:.6e} 0", f"{rise + ramp_s:.6e} {{vdd}}", f"{fall:.6e} {{vdd}}", f"{fall + 100e-12:.6e} 0"]
    return " ".join(points)


def probe_body(delays_s, ramp_s, lap):
    """The tdc_bin deck at the measured lap, with stop placed once a cycle at each of delays_s."""
    body = tdc_body(ramp_s)
    circuit = body[:body.index(".control")]
    for timing in CYCLE_PARAMS:
        if timing not in circuit:
            raise RuntimeError(f"the tdc_bin deck no longer sets {timing}, which the probes' timing assumes")
    circuit = substitute(circuit, ".param lap=1.5n", f".param lap={lap.period_s!r}")
    stop = re.search(r"^Vstop stop_in 0 pulse\(.*\)\n", circuit, re.MULTILINE)
    if not stop:
        raise RuntimeError("the tdc_bin deck has no stop pulse Vstop")
    circuit = substitute(circuit, stop.group(0), f"Vstop stop_in 0 pwl({probe_wave(delays_s, ramp_s, lap)})\n")

    outputs = " ".join(f"v({name})" for name in ["vdd"] + output_names())
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"save v(start) v(stop) {outputs}",
             f"tran {lap.cycle_s!r} {len(delays_s) * lap.cycle_s + 0.05e-9!r}"]
    for index in range(1, len(delays_s) + 1):
        lines += [f"meas tran pin_delay trig v(start) val=$&half rise={index} targ v(stop) val=$&half rise={index}",
                  f'echo "probe {index} $&pin_delay"']
    lines += [f"linearize {outputs}", f"wrdata tdc_probe.txt {outputs}", ".endc", ".end"]
    return circuit + "\n".join(lines) + "\n"


def read_probe_delays(text, count):
    """Start-to-stop times at the pins of each probe cycle, in order."""
    delays = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "probe":
            continue
        try:
            index, delay = int(fields[1]), float(fields[2])
        except (ValueError, IndexError) as error:
            raise ValueError(f"garbled probe line: {line!r}") from error
        if len(fields) != 3 or index != len(delays) + 1 or not (math.isfinite(delay) and delay > 0):
            raise ValueError(f"probe line out of order or without a delay: {line!r}")
        delays.append(delay)
    if len(delays) != count:
        raise ValueError(f"{len(delays)} probe delays, expected {count}")
    return delays


def measure_probes(env, folder, delays_s, ramp_s):
    """The TDC's decoded code with stop at each start-to-stop time, and the times stop came at the pins."""
    folder = Path(folder)
    lap = measure_lap(env, folder, ramp_s)
    (folder / "tdc_probe.txt").unlink(missing_ok=True)
    deck = "TDC read with stop at the model's start-to-stop times\n" + netlist.assemble(
        env, probe_body(delays_s, ramp_s, lap), core=False)
    text = netlist.run_ngspice(folder, "tdc_probe", deck)
    placed = read_probe_delays(text, len(delays_s))
    codes = sweep_codes(folder / "tdc_probe.txt", len(delays_s))
    return lap, placed, codes


def output_names(n=RING_BINS // 2):
    names = ["done"] + [f"fine{k}" for k in range(n)]
    return names + [f"coarse_{side}{k}" for side in "ab" for k in range(tdc.COARSE_BITS)]


def decode_levels(shares, where):
    """Decoded code from the TDC's outputs as fractions of vdd, in output_names() order.

    The counter not in use may still be settling and is then taken as 0. Every other output must
    be a clear level.
    """
    n = RING_BINS // 2
    shares = np.asarray(shares, dtype=float)
    if shares.shape != (len(output_names()),) or not np.all(np.isfinite(shares)):
        raise ValueError(f"{where}: expected {len(output_names())} finite TDC outputs")
    bits = (shares >= 0.5).astype(int)
    unclear = (shares > tdc.UNRESOLVED[0]) & (shares < tdc.UNRESOLVED[1])
    if unclear[0] or not bits[0]:
        raise ValueError(f"{where}: done is not set")
    if unclear[1:1 + n].any():
        raise ValueError(f"{where}: a fine bit is unresolved")
    fine = [int(bit) for bit in bits[1:1 + n]]
    used = 0 if tdc.counter_in_use(fine, n) == "a" else 1
    counts = []
    for side in range(2):
        start = 1 + n + side * tdc.COARSE_BITS
        word = slice(start, start + tdc.COARSE_BITS)
        if unclear[word].any():
            if side == used:
                raise ValueError(f"{where}: the counter in use is unresolved")
            counts.append(0)
        else:
            counts.append(sum(int(bit) << k for k, bit in enumerate(bits[word])))
    return tdc.decode(fine, counts[0], counts[1], n)


def sweep_codes(path, steps):
    """Decoded code of every step of a stop sweep record (tick.tdc's columns), the first row left out."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no sweep record {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) - 2 != steps:
        raise ValueError(f"{path} holds {len(lines) - 2} steps, expected {steps}")
    names = [name.lower().removeprefix("v(").removesuffix(")") for name in lines[0]]
    expected = ["time", "vdd"] + output_names()
    if names != expected:
        raise ValueError(f"{path}: expected the columns {' '.join(expected)}")
    codes = []
    for row, fields in enumerate(lines[2:]):
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise ValueError(f"{path}: step {row} is not numeric") from error
        if len(values) != len(names) or not values[1] > 0:
            raise ValueError(f"{path}: step {row} is garbled")
        codes.append(decode_levels(np.array(values[2:]) / values[1], f"{path}: step {row}"))
    return codes


def bin_edges(codes, delay_s, step_s):
    """Times where the code steps up, midway between the steps that bracket each; a step back fails."""
    if tdc.monotonic_error(codes) != 0:
        raise ValueError("the decoded code steps back in the sweep")
    edges = []
    for k in range(1, len(codes)):
        rise = codes[k] - codes[k - 1]
        before = delay_s + (k - 1) * step_s
        edges += [before + step_s * (j + 1) / (rise + 1) for j in range(rise)]
    if not edges:
        raise ValueError("the sweep crosses no bin edge")
    return np.array(edges)


def sweep_figures(codes, period_s, delay_s, step_bins, range_s):
    bin_s = period_s / RING_BINS
    edges = bin_edges(codes, delay_s, step_bins * bin_s)
    # Taken at the edges, so that floor(t/bin + origin) is the code; tdc_bin's mean of code - t/bin
    # over the sweep reads about half a unit lower.
    origin = float(np.mean(codes[0] + np.arange(1, len(edges) + 1) - edges / bin_s))
    return Sweep(bin_s=bin_s, range_s=range_s, origin_units=origin, edges_s=edges, edge_code=codes[0])


def measure_tdc(env, folder, first_s, last_s, step_bins, ramp_s):
    folder = Path(folder)
    (folder / "tdc_sweep.txt").unlink(missing_ok=True)
    deck = "TDC stop sweep over the times the model uses\n" + netlist.assemble(
        env, sweep_body(first_s, last_s, step_bins, ramp_s), core=False)
    text = netlist.run_ngspice(folder, "tdc_sweep", deck)
    period, delay = tdc.read_timing(folder / "tdc_sweep.log")
    range_s = netlist.measured(text, "range_ns") * 1e-9
    # stop must come half a lap and a nanosecond before the read, and fall before the next clear
    if last_s / period > 4.5 or (last_s - first_s) / period > 1.5:
        raise RuntimeError(f"the sweep to {last_s * 1e9:.3f} ns leaves the deck's cycle ({period * 1e9:.3f} ns laps)")
    codes = sweep_codes(folder / "tdc_sweep.txt", int(netlist.measured(text, "sweep_steps")))
    return sweep_figures(codes, period, delay, step_bins, range_s)


# MODEL PARAMETERS

def sweep_window(latch, far_v, near_v):
    """Start-to-stop times of the inputs far_v and near_v, widened by a margin."""
    margin = SWEEP_MARGIN_TAUS * latch.tau_s
    return (latch.t0_s + latch.tau_s * math.log(model.V1 / far_v) - margin,
            latch.t0_s + latch.tau_s * math.log(model.V1 / near_v) + margin)


def held_mismatch(latch, first_code, steps):
    """Largest difference (V) between the latch run's held inputs and the staircase at the same codes."""
    shared = [code for code in latch.held if first_code <= code < first_code + len(steps)]
    if not shared:
        raise ValueError("the latch run and the staircase share no code")
    return max(abs(latch.held[code] - steps[code - first_code]) for code in shared)


def measure(env, folder, vdd):
    """Parameters of the model at supply vdd from the block runs, and the fit's own checks."""
    env, folder = at_supply(env, folder, vdd)
    latch = measure_latch(env, folder)
    first_code, steps = measure_staircase(env, folder, latch.point)
    first_s, last_s = sweep_window(latch, FAR_CODES * latch.lsb_v, NEAR_V)
    sweep = measure_tdc(env, folder, first_s, last_s, 0.5, RAMP_TAUS * latch.tau_s)
    sigma, _ = size_noise(env, folder)
    parameters, checks = assemble_parameters(latch, first_code, steps, sigma, sweep)
    return parameters, checks | {"tdc_edges": len(sweep.edges_s)}


def assemble_parameters(latch, first_code, steps, sigma, sweep):
    """The model's parameters from the block runs, and the checks that every supply prints."""
    parameters = model.Parameters(tau_s=latch.tau_s, t0_s=latch.t0_s, offset_v=latch.offset_v,
                                  first_code=first_code, steps_v=steps, noise_v=sigma, bin_s=sweep.bin_s,
                                  origin_units=sweep.origin_units, range_s=sweep.range_s,
                                  edges_s=sweep.edges_s, edge_code=sweep.edge_code)
    checks = {"fit_rms_ps": latch.rms_s * 1e12,
              "held_mismatch_mv": held_mismatch(latch, first_code, steps) * 1e3}
    return parameters, checks


def measure_droop(env, folder, vdd, nominal):
    """Parameters at the drooped supply vdd, with the TDC's edges scaled by the drooped ring's own lap.

    The latch, staircase and noise are run again. Under a 50 mV droop the edges keep their spacing as a
    share of the lap to within the sweep's half-bin step (tt and ss_cold), so the nominal sweep's edges
    are scaled rather than swept again.
    """
    env, folder = at_supply(env, folder, vdd)
    latch = measure_latch(env, folder)
    first_code, steps = measure_staircase(env, folder, latch.point)
    lap = measure_lap(env, folder, RAMP_TAUS * latch.tau_s)
    scale = lap.period_s / (RING_BINS * nominal.bin_s)
    sigma, _ = size_noise(env, folder)
    sweep = Sweep(bin_s=lap.period_s / RING_BINS, range_s=lap.range_s, origin_units=nominal.origin_units,
                  edges_s=nominal.edges_s * scale, edge_code=nominal.edge_code)
    parameters, checks = assemble_parameters(latch, first_code, steps, sigma, sweep)
    return parameters, checks | {"lap_scale": scale}


def figures(p):
    """The parameters as the model bench prints them."""
    point = model.balance_code(p)
    if point is None:
        raise ValueError("the balance point lies outside the measured staircase")
    return {
        "tau_ps": p.tau_s * 1e12,
        "t0_ns": p.t0_s * 1e9,
        "offset_mv": p.offset_v * 1e3,
        "point_code": point,
        "lsb_mv": p.lsb_v * 1e3,
        "step_mv": model.step_at_point(p) * 1e3,
        "noise_mv": p.noise_v * 1e3,
        "bin_ps": p.bin_s * 1e12,
        "origin_units": p.origin_units,
        "range_ns": p.range_s * 1e9,
        "tau_bins": p.tau_bins,
    }
