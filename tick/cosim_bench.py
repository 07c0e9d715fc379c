import os
import re
import subprocess
import sys
from pathlib import Path

from tick import netlist
from tick.main_bench import (BIT_NS, FIRST_RESET_NS, MAIN_DECK, noise_waves, run_figures, size_noise,
                              transient, write_table)
from tick.records import read_records

ROOT = Path(__file__).resolve().parent.parent
MAX_BITS = 128
SET_LEN = 4
FINAL_SETS = 4
KIND_CAL = 4
STOP_NS = FIRST_RESET_NS + BIT_NS * (MAX_BITS + 1.5)
END_LEVEL = 0.9  # of vdd
END_OF_RUN = [("v(xcore.code7)", "{high}"), ("v(xcore.code_b7)", "{high}")]

# The whole circuit of the main run, with the closed-loop logic and a stop on the top's
# end-of-run state (code and code_b both 255).
CONTROL = """
.control
{transient}
meas tran t_eq_fall when v(xcore.eq)={half} fall=1
let last = length(time)-1
let t_eq_ns = t_eq_fall*1e9
let t_end_ns = time[last]*1e9
let end_state = v(xcore.code7)[last] gt {high} and v(xcore.code_b7)[last] gt {high}
echo "t_eq_ns = $&t_eq_ns"
echo "t_end_ns = $&t_end_ns"
echo "end_state = $&end_state"
rusage all
.endc
.end
"""


def cosim_deck():
    circuit, control, _ = re.split(r"^\.control$|^\.endc$", MAIN_DECK, flags=re.MULTILINE)
    if 'sim_args=["tick_main"]' not in circuit or "{transient}" not in control:
        raise RuntimeError("the main run's deck no longer has the shape this bench adapts")
    return (circuit.replace('sim_args=["tick_main"]', 'sim_args=["tick_cosim"]')
            + CONTROL.lstrip("\n").replace("{transient}", transient(STOP_NS, END_OF_RUN)))


def ring_stages():
    if os.environ.get("RING_STAGES"):
        return int(os.environ["RING_STAGES"])
    match = re.search(r"^RING_STAGES\s*[?:]?=\s*(\d+)\s*$", (ROOT / "mk/rtl.mk").read_text(), re.MULTILINE)
    if not match:
        raise RuntimeError("no RING_STAGES in mk/rtl.mk")
    return int(match.group(1))


def build_logic(folder):
    command = ["iverilog", "-g2012", f"-Pcosim_top.N={ring_stages()}", f"-Pcosim_top.SET_LEN={SET_LEN}",
               f"-Pcosim_top.FINAL_SETS={FINAL_SETS}", "-o", str(Path(folder) / "tick_cosim"),
               str(ROOT / "benches/cosim_top.sv"), str(ROOT / "rtl/tick_ctrl.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{result.stdout}{result.stderr}")


def stopped_early(text, stop):
    """True when the run ended on the logic's end-of-run state, False when it ran to stop."""
    t_end = netlist.measured(text, "t_end_ns")
    end_state = netlist.measured(text, "end_state")
    if end_state not in (0.0, 1.0):
        raise RuntimeError(f"end_state reads {end_state}")
    if end_state:
        return True
    if abs(t_end - stop) > 0.01:
        raise RuntimeError(f"the transient ended at {t_end:.3f} ns, neither at {stop:.0f} ns nor on the end state")
    return False


def read_issued(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no issue file {path}")
    issued = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2 or not all(field.isdigit() for field in fields):
            raise ValueError(f"{path}:{number}: expected code and kind: {line!r}")
        issued.append((int(fields[0]), int(fields[1])))
    if not issued:
        raise ValueError(f"{path} holds no bits")
    return issued


# FIGURES
def loop_sets(records, set_len=SET_LEN):
    """Complete sets of set_len samples in order, timeouts left out as the loop leaves them out."""
    if set_len < 1:
        raise ValueError(f"set_len must be positive, got {set_len}")
    samples = [record for record in records if not record.timeout]
    return [samples[index:index + set_len] for index in range(0, len(samples) - set_len + 1, set_len)]


def mean_td(records):
    return sum(record.td for record in records) / len(records)


def td_rise_units(records, set_len=SET_LEN, final_sets=FINAL_SETS):
    """Mean t_d of the last final_sets sets less the mean t_d of the first set."""
    sets = loop_sets(records, set_len)
    if len(sets) < final_sets + 1:
        raise ValueError(f"{len(sets)} complete sets, the figure needs {final_sets + 1}")
    final = [record for chunk in sets[-final_sets:] for record in chunk]
    return mean_td(final) - mean_td(sets[0])


def write_sets(path, records, set_len=SET_LEN):
    lines = ["set codes mean_td"]
    for index, chunk in enumerate(loop_sets(records, set_len)):
        codes = ",".join(str(record.code) for record in chunk)
        lines.append(f"{index:3d} {codes:>16s} {mean_td(chunk):7.2f}")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    env = netlist.environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    sigma, coupling = size_noise(env, folder)
    noise_p, noise_n, _ = noise_waves(sigma, coupling, MAX_BITS)
    build_logic(folder)
    for name in ("records.txt", "issued.txt"):
        (folder / name).unlink(missing_ok=True)

    body = (cosim_deck().replace("{noise_p}", noise_p).replace("{noise_n}", noise_n)
            .replace("{half}", f"{vdd / 2}").replace("{high}", f"{END_LEVEL * vdd:g}"))
    deck = "closed loop from code 0, whole circuit\n" + netlist.assemble(env, body)
    text = netlist.run_ngspice(folder, "cosim", deck, stops=True)
    stopped = stopped_early(text, STOP_NS)
    t_eq = netlist.measured(text, "t_eq_ns")
    expected = FIRST_RESET_NS + 20.0
    if abs(t_eq - expected) > 2.0:
        raise RuntimeError(f"first eq fall at {t_eq:.2f} ns, the noise timing assumes {expected:.0f} ns")

    records = read_records(folder / "records.txt")
    issued = read_issued(folder / "issued.txt")
    if records[0].code != 0:
        raise RuntimeError(f"the loop started at code {records[0].code}, not 0")
    write_table(folder / "bits.txt", records)
    write_sets(folder / "sets.txt", records)

    sets = loop_sets(records)
    final = [record for chunk in sets[-FINAL_SETS:] for record in chunk]
    print(f"noise_sigma_mv = {sigma * 1e3:.4f}")
    for name, value in run_figures(text).items():
        print(f"{name} = {value}")
    print(f"bits = {len(issued)}")
    print(f"calibration_bits = {sum(kind == KIND_CAL for _, kind in issued)}")
    print(f"records = {len(records)}")
    print(f"timeouts = {sum(r.timeout for r in records)}")
    print(f"stopped_early = {int(stopped)}")
    print(f"sets = {len(sets)}")
    print(f"codes_visited = {len({code for code, _ in issued})}")
    print(f"final_code_mean = {sum(r.code for r in final) / len(final):.2f}")
    print(f"first_set_td = {mean_td(sets[0]):.2f}")
    print(f"final_sets_td = {mean_td(final):.2f}")
    print(f"td_rise_units = {td_rise_units(records):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
