import math
import resource
import sys
import time
from pathlib import Path

import numpy as np

from tick import model, model_params, netlist

POINTS_MV = (1, 2, 5, 10, 20)
STOP_TOLERANCE_S = 2e-12    # stop's placement in the TDC run, against the model's time
READ_NS = 31.9
CORE = netlist.ROOT / "cells/tick_core.spice"
CORE_PORTS = ".subckt tick_core vdd vss clk q qb"
PHASE_PORTS = "eq bias start inj clr stop bit"
CODE_PORTS = " ".join([f"code{k}" for k in range(7, -1, -1)] + [f"code_b{k}" for k in range(7, -1, -1)])

BODY = """
* sub-mV inputs: tighter than the default tolerance
.options reltol=1e-4 klu
.param c7=0 c6=0 c5=0 c4=0 c3=0 c2=0 c1=0 c0=0
.csparam half={vdd/2}
Vdd vdd 0 {vdd}

* PHASES
* straight onto the blocks' pins with 100 ps edges, as the logic's bridges drive them
Veq eq 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
Vclr clr 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
Vinj inj 0 pwl(0 0 12n 0 12.1n {vdd})
Vbias bias 0 pwl(0 {vdd} 22n {vdd} 22.1n 0)
Vstart start 0 pwl(0 0 22n 0 22.1n {vdd})

* CODE
{codes}

Xcore vdd 0 0 q qb {phases} {outputs} {code_ports} tick_analog
"""


def analog_core():
    """tick_core without its logic, with the phase, code and TDC nets brought out as pins."""
    text = CORE.read_text()
    if text.count(CORE_PORTS) != 1 or text.count("* LOGIC") != 1:
        raise RuntimeError(f"{CORE} no longer has the ports and LOGIC section this bench expects")
    analog = text[:text.index("* LOGIC")]
    ports = f".subckt tick_analog vdd vss clk q qb {PHASE_PORTS} {' '.join(model_params.output_names())} {CODE_PORTS}"
    return analog.replace(CORE_PORTS, ports) + ".ends tick_analog\n"


def code_bits(code):
    if not 0 <= code < model.CODES:
        raise ValueError(f"code {code} outside the span")
    return [(code >> bit) & 1 for bit in range(7, -1, -1)]


def points_body(codes):
    lines = [f"Vc{k} code{k} 0 {{c{k}*vdd}}" for k in range(7, -1, -1)]
    lines += [f"Vcb{k} code_b{k} 0 {{(1-c{k})*vdd}}" for k in range(7, -1, -1)]
    body = (BODY.replace("{codes}", "\n".join(lines)).replace("{phases}", PHASE_PORTS)
            .replace("{outputs}", " ".join(model_params.output_names())).replace("{code_ports}", CODE_PORTS))

    control = [".control", "set num_threads=1"]
    outputs = model_params.output_names()
    # The TDC samples its own ring, so a 100 ps step ceiling does not move the decoded t_d; the
    # start-to-stop times moved by about 1 ps against a 5 ps ceiling at tt.
    for code in codes:
        control += [f"alterparam c{7 - index} = {bit}" for index, bit in enumerate(code_bits(code))]
        control += ["reset", "tran 100p 32n", "let vd = v(q) - v(qb)",
                    "meas tran vd_hold find vd at=21.9n",
                    "meas tran td trig v(start) val=$&half rise=1 targ v(stop) val=$&half rise=1"]
        control += [f"meas tran out_{name} find v({name}) at={READ_NS}n" for name in outputs]
        levels = " ".join(f"$&out_{name}" for name in outputs)
        control += [f'echo "agree {code} $&vd_hold $&td $&half {levels}"']
    control += [".endc", ".end"]
    return analog_core() + body + "\n".join(control) + "\n"


def parse_points(text, vdd):
    """(code, held input, start-to-stop time, decoded t_d) of each 'agree' line, in run order."""
    rows = []
    width = 5 + len(model_params.output_names())
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "agree":
            continue
        if len(fields) != width:
            raise ValueError(f"garbled point line: {line!r}")
        try:
            code = int(fields[1])
            values = [float(field) for field in fields[2:]]
        except ValueError as error:
            raise ValueError(f"garbled point line: {line!r}") from error
        held, delay, half = values[:3]
        supply = 2 * half
        if not all(math.isfinite(value) for value in values) or delay <= 0 or abs(supply - vdd) > 1e-6:
            raise ValueError(f"point without a resolution time: {line!r}")
        td = model_params.decode_levels(np.array(values[3:]) / supply, f"point at code {code}")
        rows.append((code, held, delay, td))
    return rows


def point_codes(latch):
    """Codes nearest each input of POINTS_MV on both sides of the balance point, by name."""
    codes = {}
    for millivolts in POINTS_MV:
        for sign, side in ((1, "plus"), (-1, "minus")):
            code = int(round(latch.point + sign * millivolts * 1e-3 / latch.lsb_v))
            codes[f"{side}_{millivolts}mv"] = code
    return codes


def model_delays(latch, named, rows):
    """dVi of each point and the start-to-stop time that the model gives it."""
    if [row[0] for row in rows] != list(named.values()):
        raise ValueError("the points ran do not match the codes asked for")
    inputs = []
    for name, (code, held, _, _) in zip(named, rows):
        dvi = held - latch.offset_v
        if (dvi > 0) != name.startswith("plus"):
            raise ValueError(f"{name}: the input at code {code} lies on the wrong side ({dvi * 1e3:.3f} mV)")
        inputs.append((dvi, model.resolution_s(latch, dvi)))
    return inputs


def compare(named, rows, inputs, model_codes):
    """Figures of each point and the largest |transistors - model| in TDC units."""
    if not len(named) == len(rows) == len(inputs) == len(model_codes):
        raise ValueError("the points, the model's inputs and the TDC's reads do not line up")
    figures = {}
    worst = 0
    for name, (_, _, delay, td), (dvi, model_s), model_td in zip(named, rows, inputs, model_codes):
        worst = max(worst, abs(td - model_td))
        figures |= {f"{name}_dvi_mv": dvi * 1e3, f"{name}_td_units": td, f"{name}_model_units": model_td,
                    f"{name}_td_ps": delay * 1e12, f"{name}_model_ps": model_s * 1e12}
    return figures, worst


def placement_error(wanted, placed):
    """Largest distance (s) between the start-to-stop times asked of the TDC run and those it got."""
    if len(wanted) != len(placed):
        raise ValueError(f"{len(placed)} stops placed for {len(wanted)} times")
    error = max(abs(got - asked) for asked, got in zip(wanted, placed))
    if error > STOP_TOLERANCE_S:
        raise RuntimeError(f"a stop came {error * 1e12:.2f} ps from its time, over {STOP_TOLERANCE_S * 1e12:g} ps")
    return error


def main():
    env = netlist.environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    started = time.process_time()

    latch = model_params.measure_latch(env, folder)
    named = point_codes(latch)
    deck = "latch, detector and TDC of the whole circuit at fixed inputs\n" + netlist.assemble(
        env, points_body(list(named.values())), core=False)
    rows = parse_points(netlist.run_ngspice(folder, "points", deck), vdd)

    # The TDC block is read at the model's own start-to-stop times, which needs no bin edges.
    inputs = model_delays(latch, named, rows)
    wanted = [model_s for _, model_s in inputs]
    lap, placed, model_codes = model_params.measure_probes(env, folder, wanted,
                                                           model_params.RAMP_TAUS * latch.tau_s)
    error = placement_error(wanted, placed)
    figures, worst = compare(named, rows, inputs, model_codes)

    for name, value in {"tau_ps": latch.tau_s * 1e12, "t0_ns": latch.t0_s * 1e9, "offset_mv": latch.offset_v * 1e3,
                        "bin_ps": lap.period_s / model_params.RING_BINS * 1e12,
                        "stop_error_ps": error * 1e12}.items():
        print(f"{name} = {value:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"error_units = {worst}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"cpu_min = {(time.process_time() - started + children) / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
