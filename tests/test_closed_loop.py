import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tick import closed_loop, model, tdc


@pytest.mark.parametrize("n", [9, 11])
def test_encode_round_trip(n):
    for td in range(0, 1101):
        fine, a, b = closed_loop.encode(td, n)
        assert tdc.decode(fine, a, b, n) == td


ROOT = Path(__file__).resolve().parents[1]


def probe_mean(cycles, start):
    return float(np.mean([c.code for c in cycles[start:] if c.kind in ("upper", "lower")]))


# HARNESS
def test_loop_finds_the_point_from_code_zero():
    plant = model.Plant(model.with_point(model.uniform(), 60.0), seed=7)
    unknown = []
    cycles = closed_loop.run(plant, 3000, code_in=0, unknown=unknown)
    assert len(cycles) == 3000
    assert cycles[0].code == 0 and not cycles[0].tracking
    assert any(c.tracking for c in cycles[:150])
    assert abs(probe_mean(cycles, 2000) - 60.0) < 0.5
    assert unknown == [0]


def test_runs_are_repeatable():
    runs = []
    for _ in range(2):
        plant = model.Plant(model.with_point(model.uniform(), 90.3), seed=3)
        runs.append([(c.code, c.td, c.keep, c.alarm) for c in closed_loop.run(plant, 400, code_in=80)])
    assert runs[0] == runs[1]


def test_open_loop_follows_code_in_and_the_raw_threshold():
    plant = model.Plant(model.with_point(model.uniform(), 127.5), seed=5)
    events = {index: (lambda plant, value=3 * index: {"code_in": value}) for index in range(40)}
    cycles = closed_loop.run(plant, 40, loop_en=False, code_in=0, threshold=33, events=events)
    for index in range(1, 39):
        assert cycles[index].code == 3 * (index - 1)
        assert cycles[index].valid == 1 and cycles[index].alarm == 0
        assert cycles[index].keep == int(cycles[index].td is not None and cycles[index].td >= 33)


def test_events_reach_the_plant_and_the_pins():
    plant = model.Plant(model.with_point(model.uniform(), 127.5), seed=5)
    seen = []

    def stick(plant):
        plant.stuck = True
        seen.append("stuck")
        return {"set_len": 2}

    cycles = closed_loop.run(plant, 30, code_in=127, events={10: stick})
    assert seen == ["stuck"]
    assert all(c.td is None for c in cycles[10:])
    assert all(c.timeout == 1 for c in cycles[11:-1] if c.taken and c.valid)
    assert cycles[-2].set_len_clamped == 1


def test_event_with_an_unknown_pin_fails():
    plant = model.Plant(model.uniform(), seed=1)
    with pytest.raises(ValueError):
        closed_loop.run(plant, 20, events={5: lambda plant: {"setlen": 8}})


def test_margin_outside_the_pin_fails():
    plant = model.Plant(model.uniform(), seed=1)
    with pytest.raises(ValueError):
        closed_loop.run(plant, 10, margin=200.0)


@pytest.mark.parametrize("words", [["V", "1", "0"], ["V"] + ["1"] * 10, ["V", "1", "0", "x", "0", "0", "0", "0", "0", "0"]])
def test_garbled_result_lines_fail(words):
    pending = closed_loop.deque([closed_loop.Cycle(code=1, kind="upper", tracking=True, spot=1.0, td=30, bit=1)])
    with pytest.raises((RuntimeError, ValueError)):
        closed_loop._take(pending, words)


def test_result_without_a_bit_fails():
    with pytest.raises(RuntimeError):
        closed_loop._take(closed_loop.deque(), ["V"] + ["0"] * 9)


def test_result_line_fields_land_in_place():
    cycle = closed_loop.Cycle(code=1, kind="upper", tracking=True, spot=1.0, td=30, bit=1)
    closed_loop._take(closed_loop.deque([cycle]), "V 1 1 37 1 0 0 1 2432 171".split())
    assert (cycle.valid, cycle.bit_out, cycle.td_out, cycle.keep, cycle.timeout, cycle.alarm,
            cycle.set_len_clamped) == (1, 1, 37, 1, 0, 0, 1)
    assert cycle.threshold == 38.0 and cycle.tau_bins == pytest.approx(2.671875)
    assert cycle.taken


# PLANTED FAULT
def copy_for_fault(folder):
    for name in ("rtl", "benches", "tick", "tests/faults"):
        shutil.copytree(ROOT / name, folder / name)


CONVERGE = """
import numpy as np
from tick import closed_loop, model
plant = model.Plant(model.with_point(model.uniform(), 60.0), seed=7)
cycles = closed_loop.run(plant, 2000, code_in=0)
print(np.mean([c.code for c in cycles[1500:] if c.kind in ("upper", "lower")]))
"""


def converge_in(folder):
    result = subprocess.run([sys.executable, "-c", CONVERGE], cwd=folder, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stderr
    return float(result.stdout.split()[-1])


def test_inverted_loop_patch_walks_away_from_the_point(tmp_path):
    copy_for_fault(tmp_path)
    assert abs(converge_in(tmp_path) - 60.0) < 0.5
    patch = (tmp_path / "tests" / "faults" / "loop_inverted.patch").read_text()
    assert patch.startswith("Deliberate test bug")
    applied = subprocess.run(["patch", "-p1"], input=patch, cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert abs(converge_in(tmp_path) - 60.0) > 10
