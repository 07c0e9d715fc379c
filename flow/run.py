import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
REPORT_TCL = ROOT / "flow" / "report.tcl"
RTL = ROOT / "rtl" / "tick_ctrl.sv"
DRC_DECK = Path("platforms") / "sky130hd" / "drc" / "sky130hd.lydrc"
PLATFORM_PATH = Path("sky130hd") / "tick_ctrl" / "base"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
DECK_THREADS = re.compile(r"^threads\(\s*\d+\s*\)[ \t]*$", re.MULTILINE)
DECK_MODE = re.compile(r"^deep[ \t]*$", re.MULTILINE)
STEP_CPU = re.compile(r"CPU time: user ([0-9.]+)")


class FlowError(RuntimeError):
    pass


def ring_stages(makefile):
    match = re.search(r"^RING_STAGES\s*[?:]?=\s*(\d+)\s*$", Path(makefile).read_text(), re.MULTILINE)
    if not match:
        raise FlowError(f"no RING_STAGES in {makefile}")
    return int(match.group(1))


def read_figures(path, names):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE.match(line)
        if not match:
            raise FlowError(f"{path}:{number}: unparsed line {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise FlowError(f"{path}:{number}: not a number: {line!r}") from None
        # OpenSTA reports an unconstrained check as a huge slack
        if not abs(value) < 1e6:
            raise FlowError(f"{path}:{number}: no constrained path: {line!r}")
        figures[match.group(1)] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")
    return figures


def corner_slacks(path):
    names = [f"{check}_{corner}_ns" for corner in ("slow", "fast") for check in ("setup", "hold")]
    figures = read_figures(path, names)
    return {corner: min(figures[f"setup_{corner}_ns"], figures[f"hold_{corner}_ns"]) for corner in ("slow", "fast")}


def route_violations(path):
    """Violations listed by the detailed router, one 'violation type:' line each."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    lines = path.read_text().splitlines()
    count = sum(1 for line in lines if line.lstrip().startswith("violation type:"))
    if count == 0 and any(line.strip() for line in lines):
        raise FlowError(f"{path}: text but no violation entries")
    return count


def drc_violations(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    text = path.read_text().strip()
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{path}: not a count: {text[:80]!r}")
    return int(text)


def flat_one_thread_deck(source, target):
    """The kit's DRC deck run flat on one thread, which took 130 s of CPU against 216 s deep on four."""
    if not Path(source).is_file():
        raise FlowError(f"missing DRC deck {source}")
    text = Path(source).read_text()
    for pattern, line in ((DECK_THREADS, "threads(1)"), (DECK_MODE, "flat")):
        text, count = pattern.subn(line, text)
        if count != 1:
            raise FlowError(f"{source}: {count} lines for {line}, expected one")
    Path(target).write_text(text)


def step_cpu(log_dir):
    """User CPU seconds of each step, from the time line that ends its log."""
    seconds = {}
    for log in sorted(Path(log_dir).glob("*.log")):
        found = STEP_CPU.findall(log.read_text(errors="replace"))
        if found:
            seconds[log.stem] = float(found[-1])
    return seconds


def tree_cpu_minutes():
    """User CPU of this process and of every child it has waited for, as CI counts it."""
    own = resource.getrusage(resource.RUSAGE_SELF).ru_utime
    children = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    return (own + children) / 60


def run(command, log, env):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env, cwd=env["FLOW_HOME"])
    if result.returncode != 0:
        tail = "\n".join(Path(log).read_text().splitlines()[-30:])
        raise FlowError(f"{' '.join(command[:4])} ... failed with {result.returncode}, see {log}\n{tail}")


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) / "orfs" if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "flow"
    work.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow scripts")

    rtl = work / "tick_ctrl.sv"
    shutil.copyfile(RTL, rtl)
    deck = work / "drc_flat.lydrc"
    flat_one_thread_deck(Path(flow_home) / DRC_DECK, deck)

    env = dict(os.environ)
    env.update(
        FLOW_HOME=flow_home,
        WORK_HOME=str(work),
        TICK_ROOT=str(ROOT),
        TICK_RING_STAGES=str(ring_stages(ROOT / "mk" / "rtl.mk")),
        TICK_RTL=str(rtl),
        NUM_CORES="1",
    )
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"KLAYOUT_DRC_FILE={deck}"]

    # Stale results would hide a failed step.
    run(make + ["clean_all"], work / "clean.log", env)
    # One make run for both goals, so that a source edited meanwhile cannot start the flow again
    # under the DRC goal.
    run(make + ["finish", "drc"], work / "finish.log", env)

    reports = work / "reports" / PLATFORM_PATH
    timing = reports / "tick_timing.rpt"
    timing.unlink(missing_ok=True)
    run(make + ["run", f"RUN_SCRIPT={REPORT_TCL}", "RUN_LOG_NAME_STEM=tick_timing",
                f"TICK_TIMING_REPORT={timing}"], work / "timing.log", env)

    logs = work / "logs" / PLATFORM_PATH
    cpu = step_cpu(logs)
    (work / "cpu.txt").write_text("".join(f"{step} = {seconds:.1f}\n" for step, seconds in cpu.items())
                                  + f"total = {sum(cpu.values()):.1f}\n")

    slacks = corner_slacks(timing)
    violations = route_violations(reports / "5_route_drc.rpt") + drc_violations(reports / "6_drc_count.rpt")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")
    print(f"violations = {violations}")
    print(f"cpu_min = {tree_cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
