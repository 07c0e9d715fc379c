import sys

from tick.bench_times import run_all

BUSY = [sys.executable, "-c", "total = 0\nfor k in range(3_000_000): total += k"]
IDLE = [sys.executable, "-c", "import time; time.sleep(0.3)"]


def test_user_time_is_each_jobs_own(tmp_path):
    jobs = [("busy", BUSY, tmp_path / "busy.log"), ("idle", IDLE, tmp_path / "idle.log")]
    results = {name: (user, wall, code) for name, user, wall, code in run_all(jobs, cores=2)}
    busy_user, _, busy_code = results["busy"]
    idle_user, idle_wall, idle_code = results["idle"]
    assert busy_code == 0 and idle_code == 0
    assert busy_user > 2 * idle_user
    assert idle_wall >= 0.3 > idle_user


def test_failed_job_keeps_its_exit_code(tmp_path):
    jobs = [("fails", [sys.executable, "-c", "raise SystemExit(3)"], tmp_path / "fails.log")]
    assert run_all(jobs, cores=1)[0][3] == 3
