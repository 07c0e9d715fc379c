import numpy as np
import pytest

from tick import main_bench, netlist
from tick.main_bench import BIT_NS, FIRST_RESET_NS, noise_waves


def points(wave):
    values = wave.split()
    return [(float(at.rstrip("n")), float(level)) for at, level in zip(values[::2], values[1::2])]


def test_noise_drive_is_sample_over_coupling():
    positive, negative, samples = noise_waves(0.4e-3, 0.05, 3)
    rise = points(positive)
    # each bit: hold, step to +a/2, hold, clear
    steps = [level for _, level in rise[2::4]]
    assert steps == pytest.approx(list(samples / 0.05 / 2), rel=1e-5)
    assert [level for _, level in points(negative)[2::4]] == pytest.approx([-value for value in steps], rel=1e-5)


def test_noise_steps_fall_on_clock_edges():
    positive, _, _ = noise_waves(0.4e-3, 0.05, 2)
    times = [at for at, _ in points(positive)[1:]]
    assert times[:4] == pytest.approx([FIRST_RESET_NS + 30.0, FIRST_RESET_NS + 30.1,
                                       FIRST_RESET_NS + BIT_NS + 10.0, FIRST_RESET_NS + BIT_NS + 10.1])
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_noise_is_seeded_and_sized():
    _, _, first = noise_waves(0.4e-3, 0.05, 2000)
    _, _, second = noise_waves(0.4e-3, 0.05, 2000)
    assert np.array_equal(first, second)
    assert np.std(first) == pytest.approx(0.4e-3, rel=0.1)
    _, _, doubled = noise_waves(0.8e-3, 0.05, 2000)
    assert np.std(doubled) == pytest.approx(2 * np.std(first), rel=1e-9)


# STEP CONTROL
def run_control(text, end_at=None):
    """Segments (trtol, from, to) that the control lines of transient() give, in ns.

    A stop condition on a node is taken to be met at end_at. A resume after the run has
    finished would start it again, so it fails here.
    """
    state = {"t": 0.0, "stop": None, "stops": [], "trtol": None, "values": {}, "segments": [], "done": False}

    def number(word):
        word = word.strip()
        if word.startswith("$&"):
            return state["values"][word[2:]]
        return float(word.rstrip("n"))

    def advance():
        if state["done"]:
            raise AssertionError("resume after the run finished")
        ahead = [stop for stop in state["stops"] if stop > state["t"]] + [state["stop"]]
        reached = min(ahead)
        state["segments"].append((state["trtol"], state["t"], reached))
        state["t"] = reached
        state["done"] = reached >= state["stop"]

    def running(line):
        limit = float(line.split(" lt ")[1].split()[0].rstrip("n"))
        alive = state["t"] < limit
        if " and not (" in line:
            alive = alive and (end_at is None or state["t"] < end_at)
        return alive

    def block(lines, start):
        depth, index = 0, start
        while True:
            word = lines[index].split()[0]
            if word in ("while", "if"):
                depth += 1
            elif word == "end":
                if depth == 0:
                    return index
                depth -= 1
            index += 1

    def execute(lines):
        index = 0
        while index < len(lines):
            line = lines[index]
            if line.startswith(("while ", "if ")):
                close = block(lines, index + 1)
                body = lines[index + 1:close]
                if line.startswith("while "):
                    while state["values"]["running"]:
                        execute(body)
                elif state["values"]["running"]:
                    execute(body)
                index = close
            elif line.startswith("set xtrtol="):
                state["trtol"] = int(line.split("=")[1])
            elif line.startswith("stop when time gt "):
                state["stops"].append(number(line.split(" gt ")[1]))
            elif line.startswith("stop when v("):
                if end_at is not None:
                    state["stops"].append(end_at)
            elif line == "delete all":
                state["stops"] = []
            elif line.startswith("tran "):
                state["stop"] = number(line.split()[2])
                advance()
            elif line == "resume":
                advance()
            elif line.startswith("let running = "):
                state["values"]["running"] = running(line)
            elif line.startswith("let "):
                name, expression = line[4:].split(" = ")
                terms = expression.split(" + ")
                state["values"][name] = sum(state["values"][term] if term in state["values"] else number(term)
                                            for term in terms)
            else:
                raise AssertionError(f"unexpected control line {line!r}")
            index += 1

    execute([line.strip() for line in text.splitlines() if line.strip()])
    return state["segments"]


def test_window_is_tight_around_every_start_edge_and_loose_elsewhere():
    stop = FIRST_RESET_NS + BIT_NS * 97.5
    segments = run_control(main_bench.transient(stop))
    loose = main_bench.LOOSE_TRTOL
    assert loose > 1
    tight_trtol = main_bench.TIGHT_TRTOL
    assert tight_trtol < loose
    assert segments[:3] == [(loose, 0.0, 168.0), (tight_trtol, 168.0, 188.0), (loose, 188.0, 248.0)]
    tight = [(start, end) for trtol, start, end in segments if trtol == tight_trtol]
    assert len(tight) == 98
    assert all((start - FIRST_RESET_NS) % BIT_NS == pytest.approx(38.0) for start, _ in tight)
    assert all(end - start == pytest.approx(20.0) for start, end in tight[:-1])
    assert all(earlier[2] == later[1] for earlier, later in zip(segments, segments[1:]))
    assert segments[-1][2] == stop


def test_run_ends_on_the_end_condition_without_a_further_resume():
    text = main_bench.transient(10490, [("v(a)", 1.62), ("v(b)", 1.62)])
    assert run_control(text, end_at=5000.5)[-1] == (main_bench.LOOSE_TRTOL, 4988.0, 5000.5)
    assert run_control(text, end_at=4970.0)[-1] == (main_bench.TIGHT_TRTOL, 4968.0, 4970.0)
    assert run_control(text)[-1][2] == 10490


def test_end_condition_stands_after_every_delete():
    text = main_bench.transient(10490, [("v(xcore.code7)", "{high}"), ("v(xcore.code_b7)", "{high}")])
    assert text.count("stop when v(xcore.code7) gt {high} when v(xcore.code_b7) gt {high}") == 3
    assert text.count("delete all") == 3


RUSAGE = """Total iterations = 36341
Transient iterations = 36100
Transient timepoints = 9670
Accepted timepoints = 7388
Rejected timepoints = 2282
"""


def test_time_points_are_read_from_rusage():
    assert main_bench.run_figures(RUSAGE) == {"time_points": 9670, "rejected_points": 2282}
    with pytest.raises(RuntimeError):
        main_bench.run_figures(RUSAGE.replace("Rejected timepoints = 2282\n", ""))
    with pytest.raises(ValueError):
        main_bench.run_figures(RUSAGE.replace("= 2282", "= many"))


PAUSED = """1 : condition met: stop  when time > 1.68e-07
doAnalyses: Too many iterations without convergence

tran simulation interrupted
2 : condition met: stop  when time > 1.88e-07
doAnalyses: pause requested

simulation interrupted
"""


def test_planned_stops_pass_and_anything_else_fails():
    netlist.check_log(PAUSED, "main.log", stops=True)
    with pytest.raises(RuntimeError):
        netlist.check_log(PAUSED, "main.log")
    unplanned = PAUSED.replace("2 : condition met: stop  when time > 1.88e-07\n", "")
    with pytest.raises(RuntimeError):
        netlist.check_log(unplanned, "main.log", stops=True)
    for tail in ("Note: run starting\n", "tran simulation(s) aborted\n", "Error: no such vector\n"):
        with pytest.raises(RuntimeError):
            netlist.check_log(PAUSED + tail, "main.log", stops=True)


def test_aborted_analysis_fails_without_stops_too():
    netlist.check_log("Note: simulation executed\n", "run.log")
    with pytest.raises(RuntimeError, match="aborted"):
        netlist.check_log("doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n", "run.log")


def test_run_ends_just_after_the_last_record():
    assert main_bench.run_end_ns(96) == pytest.approx(7852.0)
    assert main_bench.run_end_ns(12) == pytest.approx(1132.0)
