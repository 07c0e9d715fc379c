import os
import re
import subprocess
from pathlib import Path

import pytest

from tick import records as tick_records
from tick.figures import stepped_codes

ROOT = Path(__file__).resolve().parents[1]
CONTROLLER = ROOT / "rtl" / "tick_ctrl.sv"
BENCH = ROOT / "tests" / "rtl" / "tick_ctrl_tb.sv"
MAIN_TOP = ROOT / "benches" / "main_top.sv"
SMOKE_DECK = ROOT / "benches" / "cosim_smoke.sp"

IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")
YOSYS = os.environ.get("YOSYS", "yosys")
NGSPICE = os.environ.get("NGSPICE", "ngspice")


def compile_verilog(output, *sources, parameters=()):
    command = [IVERILOG, "-g2012", "-o", str(output)]
    command += [f"-P{name}={value}" for name, value in parameters]
    command += [str(source) for source in sources]
    return subprocess.run(command, capture_output=True, text=True)


def failure_count(output):
    counts = re.findall(r"^failures = (\d+)$", output, re.MULTILINE)
    if len(counts) != 1:
        raise ValueError(f"expected one failure count, found {len(counts)}")
    return int(counts[0])


def run_bench(folder, controller=CONTROLLER, ring=11):
    binary = folder / f"tick_ctrl_tb_{ring}"
    built = compile_verilog(binary, BENCH, controller, parameters=[("tick_ctrl_tb.N", ring)])
    assert built.returncode == 0, built.stderr
    return subprocess.run([VVP, "-n", str(binary)], capture_output=True, text=True, timeout=300)


def read_records(path):
    return [tuple(vars(record).values()) for record in tick_records.read_records(path)]


def staircase(index, steps=96):
    return stepped_codes(steps)[index]


# PARSERS
def test_failure_count_reads_the_closing_line():
    assert failure_count("FAIL at 3 ns: x\nfailures = 7\n") == 7
    assert failure_count("samples = 10\nfailures = 0\n") == 0


@pytest.mark.parametrize("output", ["", "samples = 10\n", "failures = 1\nfailures = 0\n", "failures = many\n"])
def test_failure_count_rejects_missing_or_garbled_output(output):
    with pytest.raises(ValueError):
        failure_count(output)


def test_read_records_rejects_short_lines(tmp_path):
    path = tmp_path / "records.txt"
    path.write_text("3 1 201 1 0\n5 1 201\n")
    with pytest.raises(ValueError):
        read_records(path)


def test_staircase_ends_and_rounding():
    assert [staircase(i) for i in (0, 1, 4, 5, 94, 95)] == [0, 3, 11, 13, 252, 255]


# CONTROLLER BENCH
@pytest.mark.parametrize("ring", [11, 17])
def test_bench_passes(tmp_path, ring):
    result = run_bench(tmp_path, ring=ring)
    assert failure_count(result.stdout) == 0, result.stdout
    assert result.returncode == 0
    samples = int(re.search(r"^samples = (\d+)$", result.stdout, re.MULTILINE).group(1))
    assert samples > 6 * 2 * ring


# Each mutant is a slip a designer could make. The bench must report it and exit non-zero.
MUTANTS = {
    "inj at the rising edge": ("else          inj_late <= inj_hold;", "else          inj_late <= 1'b1;"),
    "counter A without its first edge": ("LAP * (int'(coarse_a_q) - 1) + position", "LAP * int'(coarse_a_q) + position"),
    "counter A kept too far round": ("2 * offset < 3 * N", "2 * offset < 3 * N + 2"),
    "counters swapped": ("coarse_a_q   <= coarse_a;", "coarse_a_q   <= coarse_b;"),
    "bit dropped": ("bit_out <= bit_q;", "bit_out <= 1'b0;"),
    "threshold exclusive": ("keep    <= sample_td >= threshold;", "keep    <= sample_td > threshold;"),
    "timeout ignored": ("done_sync <= done_meta;", "done_sync <= 1'b1;"),
    "timeout code one low": ("td      <= 11'(TD_NONE);", "td      <= 11'(TD_MAX);"),
    "code loaded at capture": ("end else if (next_phase == RESET) begin\n      code ",
                               "end else if (next_phase == CAPTURE) begin\n      code "),
    "td left unreset": ("      td      <= 11'd0;\n", ""),
    "start held into reset": ("start    <= next_phase == RESOLVE || next_phase == CAPTURE;",
                              "start    <= next_phase != INJECT;"),
}


@pytest.mark.parametrize("name", sorted(MUTANTS))
def test_bench_catches_mutant(tmp_path, name):
    original, replacement = MUTANTS[name]
    source = CONTROLLER.read_text()
    assert source.count(original) == 1, f"mutant {name!r} no longer matches the controller"
    mutant = tmp_path / "tick_ctrl.sv"
    mutant.write_text(source.replace(original, replacement))
    result = run_bench(tmp_path, controller=mutant)
    assert failure_count(result.stdout) > 0, result.stdout
    assert result.returncode != 0


def test_even_ring_is_refused(tmp_path):
    built = compile_verilog(tmp_path / "even", CONTROLLER, parameters=[("tick_ctrl.N", 10)])
    assert built.returncode != 0


def test_controller_synthesises():
    result = subprocess.run(
        [YOSYS, "-q", "-p", f"read_slang {CONTROLLER}; synth -top tick_ctrl; check -assert"],
        capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr


# WHOLE-CIRCUIT TOP
WRAPPER = """`timescale 1ns/1ps
module wrapper;
  logic clk = 1'b0;
  always #10 clk = ~clk;
  logic [25:0] from_analog;
  logic [20:0] to_analog;
  // fine at position 3, coarse_a 5, coarse_b 9, done 1, bit 0
  assign from_analog = {clk, 11'b00000000111, 6'd5, 6'd9, 1'b1, 1'b0};
  main_top top(.from_analog, .to_analog);
  initial #9000 $finish;
endmodule
"""


@pytest.mark.parametrize("threshold, kept", [(None, 1), (201, 1), (202, 0)])
def test_main_top_records(tmp_path, threshold, kept):
    wrapper = tmp_path / "wrapper.sv"
    wrapper.write_text(WRAPPER)
    built = compile_verilog(tmp_path / "wrapper", wrapper, MAIN_TOP, CONTROLLER)
    assert built.returncode == 0, built.stderr
    plusargs = [] if threshold is None else [f"+threshold={threshold}"]
    result = subprocess.run([VVP, "-n", str(tmp_path / "wrapper"), *plusargs],
                            cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    records = read_records(tmp_path / "records.txt")
    assert len(records) >= 96
    assert [record[0] for record in records[:96]] == [staircase(i) for i in range(96)]
    assert all(record[1:] == (0, 201, kept, 0) for record in records)


def smoke_figures(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+.\deE]+)$", output, re.MULTILINE)}


def test_cosim_smoke_port_map(tmp_path):
    built = compile_verilog(tmp_path / "tick_main", MAIN_TOP, CONTROLLER)
    assert built.returncode == 0, built.stderr
    result = subprocess.run([NGSPICE, "-b", str(SMOKE_DECK)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stderr[-2000:]
    figures = smoke_figures(result.stdout)
    for k in range(5):
        assert figures[f"code_bit{k}"] == staircase(k)
        assert figures[f"code_b_bit{k}"] == 255 - staircase(k)
    assert figures["inj_after_eq_ns"] == pytest.approx(10.0, abs=0.1)
    records = read_records(tmp_path / "records.txt")
    assert len(records) >= 8
    assert records[:8] == [(staircase(i), 0, 201, 1, 0) for i in range(8)]
