import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
# configuration, bench, corners, mismatch samples, further arguments
RUNS = (
    ("signoff/tick.toml", "latch_tau", CORNERS, 0, ()),
    ("signoff/tick.toml", "tdc_bin", CORNERS, 0, ()),
    ("signoff/tick.toml", "tdc_hold", ("ff_cold",), 0, ()),
    ("signoff/tick.toml", "inject", CORNERS, 0, ()),
    ("signoff/tick.toml", "inject", ("ff_cold",), 0, ("--at", "temp=105", "--at", "vdd=1.62")),
    ("signoff/tick.toml", "meta", CORNERS, 0, ()),
    ("signoff/tick.toml", "meta", ("tt",), 30, ()),
    ("signoff/tick.toml", "inject_carry", CORNERS, 0, ()),
    ("signoff/tick.toml", "inject_carry", ("tt",), 30, ()),
    ("signoff/tick.toml", "main", CORNERS, 0, ()),
    ("signoff/tick.toml", "cosim", CORNERS, 0, ()),
    ("signoff/tick.toml", "model", CORNERS, 0, ()),
    ("signoff/tick.toml", "agree", CORNERS, 0, ()),
    ("signoff/tick.toml", "loop_bench", ("tt",), 0, ()),
    ("signoff/tick.toml", "flow", ("tt",), 0, ()),
    ("signoff/tick_latch.toml", "latch_tau", CORNERS, 0, ()),
    ("signoff/tick_inject.toml", "inject", CORNERS, 0, ()),
)


def start(command, log):
    """A child whose own rusage, with that of everything it waited for, wait4 returns."""
    return subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)


def run_all(jobs, cores):
    """(name, user seconds, wall seconds, exit code) of each job, at most cores at a time.

    Each job's user time is its own process tree's, so running several at once does not inflate it.
    """
    pending = list(jobs)
    running = {}
    results = []
    while pending or running:
        while pending and len(running) < cores:
            name, command, log_path = pending.pop(0)
            log = open(log_path, "w")
            process = start(command, log)
            running[process.pid] = (name, time.monotonic(), log)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        name, began, log = running.pop(pid)
        log.close()
        results.append((name, usage.ru_utime, time.monotonic() - began, os.waitstatus_to_exitcode(status)))
    return sorted(results)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    cores = int(argv[0]) if argv else 7
    folder = ROOT / "build/times"
    folder.mkdir(parents=True, exist_ok=True)
    jobs = []
    for config, bench, corners, samples, extra in RUNS:
        for corner in corners:
            suffix = f" {samples} samples" if samples else ""
            suffix += "".join(f" {word}" for word in extra if word != "--at")
            name = f"{Path(config).stem} {bench} {corner}{suffix}"
            out = folder / f"{Path(config).stem}.{bench}.{corner}.{samples}{'.at' if extra else ''}"
            command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", str(samples),
                       "--out", str(out), *extra]
            jobs.append((name, command, folder / f"{out.name}.log"))
    failed = 0
    lines = ["| Run | CPU (user) min | Wall min | Exit |", "|---|---|---|---|"]
    for name, user, wall, code in run_all(jobs, cores):
        lines.append(f"| {name} | {user / 60:.2f} | {wall / 60:.2f} | {code} |")
        failed += code != 0
    table = "\n".join(lines) + "\n"
    (folder / "times.md").write_text(table)
    print(table, end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
