import os
import shutil
import subprocess
import sys
from pathlib import Path

from tick.records import TD_TOP, read_records

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests/faults/cut_stop.patch"
BITS = 2


def project_copy(folder):
    copy = folder / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache"))
    return copy


def test_cut_stop_path_gives_timeouts(tmp_path):
    copy = project_copy(tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, check=True, capture_output=True)
    subprocess.run(["make", "rtl"], cwd=copy, check=True, capture_output=True)
    # the layout script runs under this interpreter, because make layout would build a second venv in the copy
    subprocess.run([sys.executable, "layout/core.py"], cwd=copy, check=True, capture_output=True)
    environment = dict(os.environ, TICK_MAIN_BITS=str(BITS))
    result = subprocess.run(["signoff", "sim", "signoff/tick.toml", "main", "--corner", "tt"], cwd=copy,
                            env=environment, capture_output=True, text=True, timeout=1800)
    folder = copy / "build/signoff/tick.sim.main/spec/main/tt"
    log = (folder / "command.log").read_text() if (folder / "command.log").exists() else result.stdout
    assert "Traceback" not in log, log
    records = read_records(folder / "records.txt")
    assert len(records) >= BITS
    for record in records[:BITS]:
        assert record.timeout == 1
        assert record.keep == 0
        assert record.td == TD_TOP
