import os
import sys
from pathlib import Path

import numpy as np

from tick import netlist
from tick.figures import bits_differ, metastable_code, stepped_codes, td_rise_units
from tick.records import read_records

BIT_NS = 80.0
# Clock edges fall at 10 + 20 k ns. rst_n is held for four edges and the logic's own
# synchroniser adds two, so the first reset phase opens at the edge at 130 ns.
FIRST_RESET_NS = 130.0
# A bit's record is written at the start edge of the next bit cycle, 120 ns after its reset edge.
RECORD_NS = 120.0
NOISE_SEED = 20261
NOISE_STEP_V = 0.05

# STEP CONTROL
# ngspice holds trtol at 1 whenever XSPICE devices are present. Only the latch's release and the
# TDC's run need a tight limit (trtol 7 there moves t_d by 3 to 4 units, 2 moves a few t_d by one),
# so the deck pauses the transient at fixed points of every bit cycle and switches. The reset and
# inject phases end in settled charge, which a looser limit does not move, so they run at an
# unusually high trtol.
TIGHT_WINDOW_NS = (38.0, 58.0)  # from each reset edge; start rises at 40 ns
TIGHT_TRTOL = 2
LOOSE_TRTOL = 20

# NOISE SIZING
NOISE_DECK = """
* drivers held in the reset phase, codes at mid-span
Vdd vdd 0 dc {vdd} ac 1
Veq eq_in 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
Xbeq eq_in 0 0 vdd vdd eq sky130_fd_sc_hd__buf_2
Xbbias vdd 0 0 vdd vdd bias sky130_fd_sc_hd__buf_2
Xbstart 0 0 0 vdd vdd start sky130_fd_sc_hd__buf_2
Xbinj 0 0 0 vdd vdd inj sky130_fd_sc_hd__buf_2
Xbhigh vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
Xblow 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
Xdiv vdd 0 vref tap_lo tap_hi tick_divider
Xinjq vdd 0 vref tap_lo tap_hi q eq inj low high high high high high high high tick_inject
Xinjqb vdd 0 vref tap_lo tap_hi qb eq inj high low low low low low low low tick_inject
Xlatch vdd 0 vref q qb eq bias start tick_latch
Xdet vdd 0 q qb stop bit tick_detect
Vnp noise_p 0 pwl(0 0 5n 0 5.1n {step})
Vnn noise_n 0 pwl(0 0 5n 0 5.1n {-step})
XCnp q noise_p sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCnn qb noise_n sky130_fd_pr__cap_mim_m3_1 w=1 l=1

.control
* kT/C that eq leaves on q and qb, from the reset network's own noise
noise v(q,qb) Vdd dec 20 1e3 1e12
setplot noise2
let sigma = onoise_total
echo "noise_sigma_v = $&sigma"
* coupling of the noise capacitors once q and qb float
tran 10p 10n 0 20p
let vd = v(q) - v(qb)
meas tran vd_before find vd at=4.9n
meas tran vd_after find vd at=9.9n
let coupling = (vd_after - vd_before) / {2*step}
echo "noise_coupling = $&coupling"
.endc
.end
"""

# WHOLE CIRCUIT
MAIN_DECK = """
* trapezoidal steps, KLU and a 2 ns step ceiling: the run is long and mostly idle between clock edges
.options method=trap klu
.model tick_logic d_cosim simulation="ivlng" sim_args=["tick_main"] delay=100p
Vdd vdd 0 {vdd}
* clock through a kit resistor, 100 ps edges
Vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
XRclk clk_src clk 0 sky130_fd_pr__res_high_po w=1.41 l=3.1
Xcore vdd 0 clk q qb tick_core
* per-bit noise, stepped while q and qb float and cleared while eq holds them
Vnp noise_p 0 pwl({noise_p})
Vnn noise_n 0 pwl({noise_n})
XCnp q noise_p sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCnn qb noise_n sky130_fd_pr__cap_mim_m3_1 w=1 l=1

.control
{transient}
meas tran t_eq_fall when v(xcore.eq)={half} fall=1
meas tran supply_avg avg i(Vdd) from={first}n to={last}n
let t_eq_ns = t_eq_fall*1e9
let supply_a = -supply_avg
let t_end_ns = time[length(time)-1]*1e9
echo "t_eq_ns = $&t_eq_ns"
echo "supply_a = $&supply_a"
echo "t_end_ns = $&t_end_ns"
rusage all
.endc
.end
"""


def transient(stop_ns, end=()):
    """Control lines that run the transient to stop_ns with each bit cycle's window at TIGHT_TRTOL.

    end holds (vector, level) pairs, the level a number or a deck placeholder, and the run also
    stops once every vector is above its level. A resume after the run has finished would start
    it again, so each one is guarded.
    """
    last = "[length(time)-1]"
    running = f"let running = time{last} lt {stop_ns - 0.001:.3f}n"
    end_stops = []
    if end:
        reached = " and ".join(f"{vector}{last} gt {level}" for vector, level in end)
        running += f" and not ({reached})"
        end_stops = ["stop " + " ".join(f"when {vector} gt {level}" for vector, level in end)]
    opens = FIRST_RESET_NS + TIGHT_WINDOW_NS[0]
    width = TIGHT_WINDOW_NS[1] - TIGHT_WINDOW_NS[0]

    def stretch(trtol, edge, step):
        return ["delete all", f"set xtrtol={trtol}", f"let {edge} = window_open + {step:g}n",
                f"stop when time gt $&{edge}", *end_stops, "resume", running]

    lines = [f"set xtrtol={LOOSE_TRTOL}", f"stop when time gt {opens:g}n", *end_stops, f"tran 2n {stop_ns:.0f}n",
             f"let window_open = {opens:g}n", running, "while running"]
    lines += ["  " + line for line in stretch(TIGHT_TRTOL, "window_close", width)]
    lines += ["  if running"]
    lines += ["    " + line for line in stretch(LOOSE_TRTOL, "window_open", BIT_NS)]
    lines += ["  end", "end", "delete all"]
    return "\n".join(lines)


def run_end_ns(bits):
    """End of the transient, 2 ns after the last bit's record is written."""
    return FIRST_RESET_NS + BIT_NS * (bits - 1) + RECORD_NS + 2.0


def run_figures(text):
    """Time points and rejected steps of the transient, from ngspice's rusage report."""
    return {"time_points": int(netlist.measured(text, "Transient timepoints")),
            "rejected_points": int(netlist.measured(text, "Rejected timepoints"))}


def noise_waves(sigma, coupling, bits, seed=NOISE_SEED):
    """PWL points of the two noise drives: one Gaussian sample a bit, sized to sigma at q-qb."""
    samples = np.random.default_rng(seed).normal(0.0, sigma, bits)
    drive = samples / coupling
    positive, negative = ["0 0"], ["0 0"]
    held = 0.0
    for index, amplitude in enumerate(drive):
        start = FIRST_RESET_NS + BIT_NS * index
        # steps ride on clock edges (inj's edge, then the next reset phase's falling edge),
        # so they add no breakpoints of their own
        for at, level in ((start + 30.0, amplitude / 2), (start + BIT_NS + 10.0, 0.0)):
            positive += [f"{at:.1f}n {held:.6g}", f"{at + 0.1:.1f}n {level:.6g}"]
            negative += [f"{at:.1f}n {-held:.6g}", f"{at + 0.1:.1f}n {-level:.6g}"]
            held = level
    return " ".join(positive), " ".join(negative), samples


def size_noise(env, folder):
    vdd = float(env["SIGNOFF_VDD"])
    body = NOISE_DECK.replace("{step}", f"{NOISE_STEP_V}").replace("{-step}", f"{-NOISE_STEP_V}")
    body = body.replace("{2*step}", f"{2 * NOISE_STEP_V}")
    text = netlist.run_ngspice(folder, "noise", "noise sizing of the latch nodes\n" + netlist.assemble(env, body, core=False))
    sigma = netlist.measured(text, "noise_sigma_v")
    coupling = netlist.measured(text, "noise_coupling")
    if not 0 < sigma < 0.01 or not 0 < coupling < 1:
        raise RuntimeError(f"implausible noise sizing: sigma {sigma} V, coupling {coupling} at {vdd} V")
    return sigma, coupling


def run_main(env, folder, bits):
    vdd = float(env["SIGNOFF_VDD"])
    sigma, coupling = size_noise(env, folder)
    noise_p, noise_n, _ = noise_waves(sigma, coupling, bits)
    netlist.logic_binary(folder)
    (folder / "records.txt").unlink(missing_ok=True)
    stop = run_end_ns(bits)
    body = (MAIN_DECK.replace("{transient}", transient(stop))
            .replace("{noise_p}", noise_p).replace("{noise_n}", noise_n).replace("{half}", f"{vdd / 2}")
            .replace("{first}", f"{FIRST_RESET_NS:.0f}").replace("{last}", f"{FIRST_RESET_NS + BIT_NS * bits:.0f}"))
    text = netlist.run_ngspice(folder, "main", "whole circuit, stepped code\n" + netlist.assemble(env, body), stops=True)
    t_eq = netlist.measured(text, "t_eq_ns")
    expected = FIRST_RESET_NS + 20.0
    if abs(t_eq - expected) > 2.0:
        raise RuntimeError(f"first eq fall at {t_eq:.2f} ns, the noise timing assumes {expected:.0f} ns")
    t_end = netlist.measured(text, "t_end_ns")
    if abs(t_end - stop) > 0.01:
        raise RuntimeError(f"the transient ended at {t_end:.3f} ns, not at {stop:.0f} ns")
    supply = netlist.measured(text, "supply_a")
    records = read_records(folder / "records.txt")
    if len(records) < bits:
        raise RuntimeError(f"{len(records)} records for {bits} bits")
    return records[:bits], supply * vdd, sigma, coupling, run_figures(text)


def write_table(path, records):
    lines = ["bit code value td keep timeout"]
    lines += [f"{index:3d} {r.code:4d} {r.bit:5d} {r.td:4d} {r.keep:4d} {r.timeout:7d}" for index, r in enumerate(records)]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    env = netlist.environment()
    folder = Path(env["SIGNOFF_DIR"])
    bits = int(os.environ.get("TICK_MAIN_BITS", "96"))
    records, power_w, sigma, coupling, effort = run_main(env, folder, bits)
    write_table(folder / "bits.txt", records)
    print(f"noise_sigma_mv = {sigma * 1e3:.4f}")
    for name, value in effort.items():
        print(f"{name} = {value}")
    print(f"records = {len(records)}")
    print(f"timeouts = {sum(r.timeout for r in records)}")
    print(f"kept = {sum(r.keep for r in records)}")
    print(f"power_uw = {power_w * 1e6:.2f}")
    if bits != 96:
        return 0
    if [r.code for r in records] != stepped_codes(bits):
        raise RuntimeError("the recorded codes are not the stepped sweep")
    point = metastable_code(records)
    print(f"metastable_code = {point:.1f}")
    print(f"td_rise_units = {td_rise_units(records, point)}")
    print(f"bits_differ = {bits_differ(records, point)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
